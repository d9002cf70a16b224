* OFCC front end, loop gain with the inner well junctions
.include loop.sp

* well junctions of the pmos followers, reached by their flattened names
* Each size is the NWell that the pmosHV PCell draws for that device alone.
xwellnpmain xcore.xmain.np 0 ddnwpsub w=5.44u l=5.24u $ PCell well of xp1, 10 fF at np
xwellnpreplica xcore.xreplica.np 0 ddnwpsub w=5.44u l=5.24u
xwellbpmain xcore.xmain.bp 0 ddnwpsub w=9.34u l=5.24u $ PCell well of xbp1, 13 fF at bp
xwellbpreplica xcore.xreplica.bp 0 ddnwpsub w=9.34u l=5.24u
