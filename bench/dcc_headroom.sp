* OFCC front end, headroom and supply current of the cancellation loop

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=1 iavg=0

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

* copy of the dcc block on a supply of its own
* Every pin of the copy is held at the voltage of the same pin of xdut.xdcc, so the copy carries the
* same currents and i(vddcopy) is the block's supply current, rssi output included.
eoutpcopy outpcopy 0 outp 0 1
eoutncopy outncopy 0 outn 0 1
evicopy vicopy 0 xdut.vi 0 1
erssicopy rssicopy 0 rssi 0 1
eenablecopy enablecopy 0 dcc_en 0 1
esel2kcopy sel2kcopy 0 sel2k 0 1
esel5kcopy sel5kcopy 0 sel5k 0 1
evbncopy vbncopy 0 xdut.vbn 0 1
ecdcopy cdcopy 0 xdut.cd 0 1
evrefcopy vrefcopy 0 xdut.vref 0 1
vddcopy vddcopy 0 {vdd}
xdcccopy outpcopy outncopy vicopy cdcopy rssicopy enablecopy sel2kcopy sel5kcopy vbncopy vddcopy 0 vrefcopy dcc

.control
set num_threads=1
shell rm -f devices.txt

* 5 kOhm, then 2 kOhm, each dark, at 20 uA and at 250 uA
foreach code 5k 2k
  if $code eq 2k
    alterparam on2k=1
    alterparam on5k=0
  end
  foreach current 0 20 250
    alterparam iavg={$current}e-6
    reset
    op
    let idd_{$current}_{$code}_ua = -i(vddcopy) * 1e6
    let rssi_{$current}_{$code}_ua = i(vrssi) * 1e6
    print idd_{$current}_{$code}_ua rssi_{$current}_{$code}_ua

    * margins with the loop closed
    if $current > 0
      echo "$code, $current uA: device, V_DS - V_DS,sat (mV), I_D (uA)" >> devices.txt

      * sink units, below 1 nA a device counts as starved
      let least = 1e6
      foreach device xsink1 xsink2 xsink3 xsink4 xsink5 xsink6 xsink7 xsink8 xsink9 xsink10
        let margin = (@n.xdut.xsink.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xsink.{$device}.nsg13_hv_nmos[vdss]) * 1e3
        let drain = @n.xdut.xsink.{$device}.nsg13_hv_nmos[ids] * 1e6
        if abs(drain) < 1e-3
          if margin > 0
            let margin = 0
          end
        end
        echo "xsink.$device $&margin $&drain" >> devices.txt
        if margin < least
          let least = margin
        end
      end
      let sink_{$current}_{$code}_mv = least
      let x_{$current}_{$code}_v = v(in)
      let rs_{$current}_{$code}_mv = v(xdut.xsink.sink1) * 1e3
      print sink_{$current}_{$code}_mv x_{$current}_{$code}_v rs_{$current}_{$code}_mv

      * copy unit, its cascode and the mirror
      let least = 1e6
      foreach device xsink.xcopy.nsg13_hv_nmos xdcc.xcascode.nsg13_hv_nmos xdcc.xshift.nsg13_hv_pmos xdcc.xdiode.nsg13_hv_pmos xdcc.xoutput.nsg13_hv_pmos
        let margin = (@n.xdut.{$device}[vds] - @n.xdut.{$device}[vdss]) * 1e3
        let drain = @n.xdut.{$device}[ids] * 1e6
        if abs(drain) < 1e-3
          if margin > 0
            let margin = 0
          end
        end
        echo "$device $&margin $&drain" >> devices.txt
        if margin < least
          let least = margin
        end
      end
      let copy_{$current}_{$code}_mv = least
      let copyleast = least
      let cd_{$current}_{$code}_mv = (v(xdut.cd) - v(in)) * 1e3
      print copy_{$current}_{$code}_mv cd_{$current}_{$code}_mv

      * OTA, with the added tail devices at 2 kOhm
      set ota = ( xfn.nsg13_hv_nmos xgp.nsg13_hv_nmos xbn.nsg13_hv_nmos xfp.nsg13_hv_nmos xgn.nsg13_hv_nmos xbp.nsg13_hv_nmos )
      set ota = ( $ota xmp.nsg13_hv_pmos xmpo.nsg13_hv_pmos xmn.nsg13_hv_pmos xmno.nsg13_hv_pmos xmr.nsg13_hv_nmos xmro.nsg13_hv_nmos )
      if $code eq 2k
        set ota = ( $ota xbnk.nsg13_hv_nmos xbpk.nsg13_hv_nmos )
      end
      let least = 1e6
      foreach device $ota
        let margin = (@n.xdut.xdcc.{$device}[vds] - @n.xdut.xdcc.{$device}[vdss]) * 1e3
        let drain = @n.xdut.xdcc.{$device}[ids] * 1e6
        if abs(drain) < 1e-3
          if margin > 0
            let margin = 0
          end
        end
        echo "xdcc.$device $&margin $&drain" >> devices.txt
        if margin < least
          let least = margin
        end
      end
      let ota_{$current}_{$code}_mv = least
      if copyleast < least
        let least = copyleast
      end
      let dcc_{$current}_{$code}_mv = least
      print ota_{$current}_{$code}_mv dcc_{$current}_{$code}_mv
    end
  end
end
.endc
.end
