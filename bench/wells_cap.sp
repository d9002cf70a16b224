* OFCC front end, well junction capacitance at the operating point

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* dark photodiode
xpd in vpd drive photodiode
vdrive drive 0 0

* well junctions of the pmos followers, as in the other well decks
xwellnpmain1 xdut.xcore.xmain_np 0 ddnwpsub w=4.4u l=6.24u $ drawn well of xp1, one of two
xwellnpmain2 xdut.xcore.xmain_np 0 ddnwpsub w=4.4u l=6.24u
xwellnpreplica1 xdut.xcore.xreplica_np 0 ddnwpsub w=4.4u l=6.24u
xwellnpreplica2 xdut.xcore.xreplica_np 0 ddnwpsub w=4.4u l=6.24u
xwellbpmain xdut.xcore.xmain_bp 0 ddnwpsub w=10.64u l=5.24u $ drawn well of xbp1
xwellbpreplica xdut.xcore.xreplica_bp 0 ddnwpsub w=10.64u l=5.24u

.control
* 5 kOhm, each junction's capacitance at its own operating voltage
* A ddnwpsub is four diodes (area, two edges and the corner), so their capacitances are added,
* over both wells where a device is split over two.
op
let c_x_main_ff = (@d.xdut.xwellin1.douter[cd] + @d.xdut.xwellin1.douteredge0[cd] + @d.xdut.xwellin1.doutcapcorner[cd] + @d.xdut.xwellin1.doutcaparea[cd] + @d.xdut.xwellin2.douter[cd] + @d.xdut.xwellin2.douteredge0[cd] + @d.xdut.xwellin2.doutcapcorner[cd] + @d.xdut.xwellin2.doutcaparea[cd]) * 1e15
let v_x_main = v(in)
let c_x_replica_ff = (@d.xdut.xwellxr1.douter[cd] + @d.xdut.xwellxr1.douteredge0[cd] + @d.xdut.xwellxr1.doutcapcorner[cd] + @d.xdut.xwellxr1.doutcaparea[cd] + @d.xdut.xwellxr2.douter[cd] + @d.xdut.xwellxr2.douteredge0[cd] + @d.xdut.xwellxr2.doutcapcorner[cd] + @d.xdut.xwellxr2.doutcaparea[cd]) * 1e15
let v_x_replica = v(xdut.xr)
let c_w_main_ff = (@d.xdut.xwelloutn.douter[cd] + @d.xdut.xwelloutn.douteredge0[cd] + @d.xdut.xwelloutn.doutcapcorner[cd] + @d.xdut.xwelloutn.doutcaparea[cd]) * 1e15
let v_w_main = v(outn)
let c_w_replica_ff = (@d.xdut.xwelloutp.douter[cd] + @d.xdut.xwelloutp.douteredge0[cd] + @d.xdut.xwelloutp.doutcapcorner[cd] + @d.xdut.xwelloutp.doutcaparea[cd]) * 1e15
let v_w_replica = v(outp)
let c_np_main_ff = (@d.xwellnpmain1.douter[cd] + @d.xwellnpmain1.douteredge0[cd] + @d.xwellnpmain1.doutcapcorner[cd] + @d.xwellnpmain1.doutcaparea[cd] + @d.xwellnpmain2.douter[cd] + @d.xwellnpmain2.douteredge0[cd] + @d.xwellnpmain2.doutcapcorner[cd] + @d.xwellnpmain2.doutcaparea[cd]) * 1e15
let v_np_main = v(xdut.xcore.xmain_np)
let c_np_replica_ff = (@d.xwellnpreplica1.douter[cd] + @d.xwellnpreplica1.douteredge0[cd] + @d.xwellnpreplica1.doutcapcorner[cd] + @d.xwellnpreplica1.doutcaparea[cd] + @d.xwellnpreplica2.douter[cd] + @d.xwellnpreplica2.douteredge0[cd] + @d.xwellnpreplica2.doutcapcorner[cd] + @d.xwellnpreplica2.doutcaparea[cd]) * 1e15
let v_np_replica = v(xdut.xcore.xreplica_np)
let c_bp_main_ff = (@d.xwellbpmain.douter[cd] + @d.xwellbpmain.douteredge0[cd] + @d.xwellbpmain.doutcapcorner[cd] + @d.xwellbpmain.doutcaparea[cd]) * 1e15
let v_bp_main = v(xdut.xcore.xmain_bp)
let c_bp_replica_ff = (@d.xwellbpreplica.douter[cd] + @d.xwellbpreplica.douteredge0[cd] + @d.xwellbpreplica.doutcapcorner[cd] + @d.xwellbpreplica.doutcaparea[cd]) * 1e15
let v_bp_replica = v(xdut.xcore.xreplica_bp)
print c_x_main_ff v_x_main c_x_replica_ff v_x_replica c_w_main_ff v_w_main c_w_replica_ff v_w_replica c_np_main_ff v_np_main c_np_replica_ff v_np_replica c_bp_main_ff v_bp_main c_bp_replica_ff v_bp_replica
.endc
.end
