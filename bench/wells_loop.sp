* OFCC front end, loop gain with the inner well junctions
.include loop.sp

* well junctions of the pmos followers, reached by their extracted net names
* Each size is a well that layout/tia_core.py draws; xp1 is split over two.
xwellnpmain1 xdut.xcore.xmain_np 0 ddnwpsub w=4.4u l=6.24u $ drawn well of xp1, one of two, 10 fF at np
xwellnpmain2 xdut.xcore.xmain_np 0 ddnwpsub w=4.4u l=6.24u
xwellnpreplica1 xdut.xcore.xreplica_np 0 ddnwpsub w=4.4u l=6.24u
xwellnpreplica2 xdut.xcore.xreplica_np 0 ddnwpsub w=4.4u l=6.24u
xwellbpmain xdut.xcore.xmain_bp 0 ddnwpsub w=10.64u l=5.24u $ drawn well of xbp1, 14 fF at bp
xwellbpreplica xdut.xcore.xreplica_bp 0 ddnwpsub w=10.64u l=5.24u
