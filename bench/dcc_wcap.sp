* OFCC front end, capacitance that the drawn dcc block adds at each W

.include ../ip/tia_top.spice
.include ../ip/tia_core.spice
.include ../ip/ofcc.spice
.include ../ip/tia_fb.spice
.include ../ip/bias.spice
.include ../ip/sink.spice
.include ../ip/dcc.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0 iavg=0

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

* copies of the dcc block, each pin held at the voltage of the same pin in xdut
* An AC source in series with one W reads its admittance with every other pin at AC ground,
* and the copies load nothing in xdut.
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

* outp driven
voutp outpdriven outpcopy dc 0 ac 1
xdccp outpdriven outncopy vicopy cdcopy rssicopy enablecopy sel2kcopy sel5kcopy vbncopy vdd 0 vrefcopy dcc

* outn driven
voutn outndriven outncopy dc 0 ac 1
xdccn outpcopy outndriven vicopy cdcopy rssicopy enablecopy sel2kcopy sel5kcopy vbncopy vdd 0 vrefcopy dcc

.control
set num_threads=1
set worst = 0
set spread = 0

* dark with dcc_en low, then the loop closed at 250 uA, in each code
foreach code 5k 2k
  if $code eq 2k
    alterparam on2k=1
    alterparam on5k=0
  end
  foreach current 0 250
    if $current = 0
      alterparam ondcc=0
      set case = dark
    else
      alterparam ondcc=1
      set case = $current
    end
    alterparam iavg={$current}e-6
    reset

    * Im(Y) / omega at 100 MHz, with the wire load that tia_top puts on the same W
    ac lin 1 100meg 100meg
    let omega = 2 * pi * real(frequency)
    let outp_ff = (imag(-i(voutp)) / omega + @c.xdut.xwdccp.c1[capacitance]) * 1e15
    let outn_ff = (imag(-i(voutn)) / omega + @c.xdut.xwdccn.c1[capacitance]) * 1e15
    let difference_ff = outp_ff - outn_ff
    let c_outp_{$case}_{$code}_ff = outp_ff
    let c_outn_{$case}_{$code}_ff = outn_ff
    let c_outp_outn_{$case}_{$code}_ff = difference_ff
    print c_outp_{$case}_{$code}_ff c_outn_{$case}_{$code}_ff c_outp_outn_{$case}_{$code}_ff

    * keep the larger W and the larger difference
    if outp_ff > $worst
      set worst = "$&outp_ff"
    end
    if outn_ff > $worst
      set worst = "$&outn_ff"
    end
    if abs(difference_ff) > $spread
      let spread_ff = abs(difference_ff)
      set spread = "$&spread_ff"
    end
  end
end
echo "c_w_ff = $worst"
echo "c_w_diff_ff = $spread"
.endc
.end
