* OFCC front end, capacitance that the sink pair and the OTA add at X and W

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=1 iavg=20u

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, average current only
xpd in vpd drive photodiode iavg={iavg}
vdrive drive 0 0

* copies of the sink pair and the dcc block, each pin held at the voltage of the same pin in xdut
* The copies sit at the operating point of the closed loop without loading it. An AC source in series
* with a pin reads that pin's admittance with every other pin at AC ground. The sink pair's x and xr
* share no node but vss, vi and cd, so one copy serves both, while each W gets a dcc copy of its own.
eoutp outpcopy 0 outp 0 1
eoutn outncopy 0 outn 0 1
evi vicopy 0 xdut.vi 0 1
ecd cdcopy 0 xdut.cd 0 1
erssi rssicopy 0 rssi 0 1
eenable enablecopy 0 dcc_en 0 1
esel2k sel2kcopy 0 sel2k 0 1
esel5k sel5kcopy 0 sel5k 0 1
evbn vbncopy 0 xdut.vbn 0 1
evref vrefcopy 0 xdut.vref 0 1
ex xcopy0 0 in 0 1
exr xrcopy0 0 xdut.xr 0 1

* sink pair, in and xr driven
vx xcopy xcopy0 dc 0 ac 1
vxr xrcopy xrcopy0 dc 0 ac 1
xsinkcopy xcopy xrcopy vicopy cdcopy 0 sink

* dcc block, outp driven
voutp outpdriven outpcopy dc 0 ac 1
xdccp outpdriven outncopy vicopy cdcopy rssicopy enablecopy sel2kcopy sel5kcopy vbncopy vdd 0 vrefcopy dcc

* dcc block, outn driven
voutn outndriven outncopy dc 0 ac 1
xdccn outpcopy outndriven vicopy cdcopy rssicopy enablecopy sel2kcopy sel5kcopy vbncopy vdd 0 vrefcopy dcc

.control
set num_threads=1

* 5 kOhm, loop closed at 20, 100 and 250 uA, then dark with dcc_en low
foreach current 20 100 250 0
  if $current = 0
    alterparam ondcc=0
    set case = off
  else
    set case = $current
  end
  alterparam iavg={$current}e-6
  reset

  * Im(Y) / omega at 100 MHz, wire loads of tia_top added
  ac lin 1 100meg 100meg
  let omega = 2 * pi * real(frequency)
  let c_in_{$case}_ff = (imag(-i(vx)) / omega + @c.xdut.xwsinkin.c1[capacitance]) * 1e15
  let c_xr_{$case}_ff = (imag(-i(vxr)) / omega + @c.xdut.xwsinkxr.c1[capacitance]) * 1e15
  let c_in_xr_{$case}_ff = c_in_{$case}_ff - c_xr_{$case}_ff
  let c_outp_{$case}_ff = (imag(-i(voutp)) / omega + @c.xdut.xwdccp.c1[capacitance]) * 1e15
  let c_outn_{$case}_ff = (imag(-i(voutn)) / omega + @c.xdut.xwdccn.c1[capacitance]) * 1e15
  let c_outp_outn_{$case}_ff = c_outp_{$case}_ff - c_outn_{$case}_ff
  print c_in_{$case}_ff c_xr_{$case}_ff c_in_xr_{$case}_ff
  print c_outp_{$case}_ff c_outn_{$case}_ff c_outp_outn_{$case}_ff
end
.endc
.end
