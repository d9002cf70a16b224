* OFCC characterisation inside tia_core

.include tia_top_char.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=0 ondcc=0 onccen=0
.param az=0 ax=0 aw=0 ay=0 axv=0 azc=0 afb=0
.param cxbig=1e-18 vfb=1.65

* front end with Cc and the head of the main string brought out
xdut in outn outp zcmc zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 ccen fbn tia_top_char
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* Cc enable, driven like the selects
rccenup vdd ccen {1k + (1 - onccen) * 1T}
rccendown ccen 0 {1k + onccen * 1T}

* DC servo
* At DC it ties W to X, so the open-loop OFCC holds its operating point. Seen from X its
* admittance is multiplied by the OFCC's open-loop gain, so it is made large enough to leave
* the X port untouched above 1 MHz.
lservo outn in 1e9

* drives
iz 0 xdut.xcore.zm dc 0 ac {az}
ix 0 in dc 0 ac {ax}
iw 0 outn dc 0 ac {aw}
vzc zcmc 0 dc 1.5 ac {azc}
vfb fbn 0 dc {vfb} ac {afb}

* X held at AC ground or driven, through cxbig
cxbig in xdrv {cxbig}
vxdrv xdrv 0 dc 0 ac {axv}

.control
shell rm -f model_char.raw
set appendwrite

* operating point, then fbn at the level of W
op
let wdc = v(outn)
alterparam vfb = $&wdc
reset
op
write model_char.raw v(in) v(outn) v(xdut.xcore.zm) v(fbn) v(vdd) v(sel2k) v(sel5k) v(ccen)

* OFCC, Cc off then on
foreach state 0 1
  alterparam onccen = $state
  reset
  op
  write model_char.raw v(in) v(outn) v(xdut.xcore.zm) v(fbn) v(vdd) v(sel2k) v(sel5k) v(ccen)
  alterparam az = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw v(xdut.xcore.zm) v(outn)
  alterparam az = 0
  alterparam ax = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw v(in) v(xdut.xcore.zm) i(vzc)
  alterparam ax = 0
  alterparam aw = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw v(outn)
  alterparam aw = 0
  alterparam ay = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw v(in)
  alterparam ay = 0
  alterparam cxbig = 1
  alterparam axv = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw i(vxdrv)
  alterparam cxbig = 1e-18
  alterparam axv = 0
  alterparam azc = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw i(vzc)
  alterparam azc = 0
end

* feedback network, 2k with Cc, then 5k without
foreach setting 2k 5k
  if $setting eq 2k
    alterparam on2k = 1
    alterparam on5k = 0
    alterparam onccen = 1
  else
    alterparam on2k = 0
    alterparam on5k = 1
    alterparam onccen = 0
  end
  alterparam cxbig = 1
  alterparam afb = 1
  reset
  op
  write model_char.raw v(in) v(outn) v(xdut.xcore.zm) v(fbn) v(vdd) v(sel2k) v(sel5k) v(ccen)
  ac dec 20 1k 10G
  write model_char.raw i(vfb) i(vxdrv)
  alterparam afb = 0
  alterparam axv = 1
  reset
  ac dec 20 1k 10G
  write model_char.raw i(vxdrv)
  alterparam axv = 0
end

* noise densities, both switches open and Cc off
alterparam on2k = 0
alterparam on5k = 0
alterparam onccen = 0
alterparam cxbig = 1e-18
alterparam ax = 1
reset
noise v(xdut.xcore.zm) ix dec 20 1k 1G
setplot previous
write model_char.raw onoise_spectrum
noise v(in) ix dec 20 1k 1G
setplot previous
write model_char.raw onoise_spectrum
alterparam cxbig = 1
reset
noise v(xdut.xcore.zm) ix dec 20 1k 1G
setplot previous
write model_char.raw onoise_spectrum
.endc
.end
