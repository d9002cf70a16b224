* OFCC front end, capacitance that the drawn sink pair adds at in and at xr

.include ../ip/tia_top.spice
.include ../ip/tia_core.spice
.include ../ip/ofcc.spice
.include ../ip/tia_fb.spice
.include ../ip/bias.spice
.include ../ip/dcc.spice
.include ../ip/sink.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0 iavg=0

* front end, the core, the bias block and the cancellation loop as schematic fixtures
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, average current only
xpd in vpd drive photodiode iavg={iavg}
vdrive drive 0 0

* pins of the sink pair in xdut
ex xheld 0 in 0 1
exr xrheld 0 xdut.xr 0 1
evi viheld 0 xdut.vi 0 1
ecd cdheld 0 xdut.cd 0 1

* two copies of the sink pair at the operating point of xdut, one driven at x and one at xr
* An AC source in series with a pin reads that pin's admittance with every other pin at AC ground, so
* the coupling between the x and xr routes counts at both. Each copy is driven alone for that reason.
vx xdriven xheld dc 0 ac 1
xsinkx xdriven xrheld viheld cdheld 0 sink
vxr xrdriven xrheld dc 0 ac 1
xsinkxr xheld xrdriven viheld cdheld 0 sink

.control
set num_threads=1

* 5 kOhm, dark with dcc_en low, then the loop closed at 250 uA
foreach current 0 250
  if $current > 0
    alterparam ondcc=1
    alterparam iavg={$current}e-6
  end
  reset

  * Im(Y) / omega at 100 MHz
  ac lin 1 100meg 100meg
  let omega = 2 * pi * real(frequency)
  let c_in = imag(-i(vx)) / omega * 1e15
  let c_xr = imag(-i(vxr)) / omega * 1e15
  if $current > 0
    set c_in_250 = "$&c_in"
    set c_xr_250 = "$&c_xr"
  else
    set c_in_dark = "$&c_in"
    set c_xr_dark = "$&c_xr"
  end
end

* larger of the two states, and the larger difference as a magnitude
let c_in_dark_ff = $c_in_dark
let c_in_250_ff = $c_in_250
let c_xr_dark_ff = $c_xr_dark
let c_xr_250_ff = $c_xr_250
let c_in_ff = c_in_dark_ff
if c_in_250_ff > c_in_dark_ff
  let c_in_ff = c_in_250_ff
end
let c_xr_ff = c_xr_dark_ff
if c_xr_250_ff > c_xr_dark_ff
  let c_xr_ff = c_xr_250_ff
end
let c_diff_ff = abs(c_in_dark_ff - c_xr_dark_ff)
if abs(c_in_250_ff - c_xr_250_ff) > c_diff_ff
  let c_diff_ff = abs(c_in_250_ff - c_xr_250_ff)
end
print c_in_dark_ff c_in_250_ff c_xr_dark_ff c_xr_250_ff
print c_in_ff c_xr_ff c_diff_ff
.endc
.end
