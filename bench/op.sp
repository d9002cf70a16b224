* OFCC front end, operating point
* Written by bench/op_deck.py from ip/, 59 of 113 devices probed.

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

.control
shell rm -f op.raw devices.txt

* 5 kOhm, saturation margin of every device
op
write op.raw v(vdd) v(sel2k) v(sel5k)
print @n.xdut.xcore.xmain.xsp.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xsp.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xsp.nsg13_hv_pmos[ids] > devices.txt
print @n.xdut.xcore.xmain.xp1.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xp1.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xp1.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xn1.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xn1.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xsn.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xsn.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xsn.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xn2.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xn2.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xn2.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xp2.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xp2.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xp2.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xpmi.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xpmi.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xpmi.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xpci.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xpci.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xpci.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xpmo.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xpmo.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xpmo.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xpco.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xpco.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xpco.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xpmc.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xpmc.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xpmc.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xpcc.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xpcc.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xpcc.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xnmi.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xnmi.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xnmi.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xnci.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xnci.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xnci.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xnmo.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xnmo.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xnmo.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xnco.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xnco.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xnco.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xnmc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xnmc.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xnmc.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xncc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xncc.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xncc.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xsbp.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xsbp.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xsbp.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xbp1.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xbp1.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xbp1.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xbn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xbn1.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xbn1.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xsbn.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xsbn.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xsbn.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xbn2.nsg13_hv_nmos[vds] @n.xdut.xcore.xmain.xbn2.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmain.xbn2.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xmain.xbp2.nsg13_hv_pmos[vds] @n.xdut.xcore.xmain.xbp2.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmain.xbp2.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xsp.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xsp.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xsp.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xp1.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xp1.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xp1.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xn1.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xn1.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xsn.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xsn.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xsn.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xn2.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xn2.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xn2.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xp2.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xp2.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xp2.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xpmi.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xpmi.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xpmi.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xpci.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xpci.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xpci.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xpmo.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xpmo.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xpmo.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xpco.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xpco.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xpco.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xpmc.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xpmc.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xpmc.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xpcc.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xpcc.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xpcc.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xnmi.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xnmi.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xnmi.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xnci.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xnci.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xnci.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xnmo.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xnmo.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xnmo.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xnco.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xnco.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xnco.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xnmc.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xnmc.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xnmc.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xncc.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xncc.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xncc.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xsbp.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xsbp.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xsbp.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xbp1.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xbp1.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xbp1.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xbn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xbn1.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xbn1.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xsbn.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xsbn.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xsbn.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xbn2.nsg13_hv_nmos[vds] @n.xdut.xcore.xreplica.xbn2.nsg13_hv_nmos[vdss] @n.xdut.xcore.xreplica.xbn2.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xcore.xreplica.xbp2.nsg13_hv_pmos[vds] @n.xdut.xcore.xreplica.xbp2.nsg13_hv_pmos[vdss] @n.xdut.xcore.xreplica.xbp2.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xbias.xdc.nsg13_hv_nmos[vds] @n.xdut.xbias.xdc.nsg13_hv_nmos[vdss] @n.xdut.xbias.xdc.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xbias.xdn.nsg13_hv_nmos[vds] @n.xdut.xbias.xdn.nsg13_hv_nmos[vdss] @n.xdut.xbias.xdn.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xbias.xsp1.nsg13_hv_nmos[vds] @n.xdut.xbias.xsp1.nsg13_hv_nmos[vdss] @n.xdut.xbias.xsp1.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xbias.xcp1.nsg13_hv_nmos[vds] @n.xdut.xbias.xcp1.nsg13_hv_nmos[vdss] @n.xdut.xbias.xcp1.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xbias.xdp.nsg13_hv_pmos[vds] @n.xdut.xbias.xdp.nsg13_hv_pmos[vdss] @n.xdut.xbias.xdp.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xbias.xsp2.nsg13_hv_nmos[vds] @n.xdut.xbias.xsp2.nsg13_hv_nmos[vdss] @n.xdut.xbias.xsp2.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xbias.xdpc.nsg13_hv_pmos[vds] @n.xdut.xbias.xdpc.nsg13_hv_pmos[vdss] @n.xdut.xbias.xdpc.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xbias.xsn2.nsg13_hv_pmos[vds] @n.xdut.xbias.xsn2.nsg13_hv_pmos[vdss] @n.xdut.xbias.xsn2.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xbias.xdnc.nsg13_hv_nmos[vds] @n.xdut.xbias.xdnc.nsg13_hv_nmos[vdss] @n.xdut.xbias.xdnc.nsg13_hv_nmos[ids] >> devices.txt
print @n.xdut.xbias.xvp.nsg13_hv_pmos[vds] @n.xdut.xbias.xvp.nsg13_hv_pmos[vdss] @n.xdut.xbias.xvp.nsg13_hv_pmos[ids] >> devices.txt
print @n.xdut.xbias.xvn.nsg13_hv_nmos[vds] @n.xdut.xbias.xvn.nsg13_hv_nmos[vdss] @n.xdut.xbias.xvn.nsg13_hv_nmos[ids] >> devices.txt
.endc
.end
