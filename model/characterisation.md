# OFCC characterisation file

The model bench simulates the OFCC inside tia_core at one corner and writes what it measured into one JSON file, `characterisation.json`, in its run folder. The model reads nothing else. Every quantity is a small-signal response at the operating point that a DC servo sets, with both feedback switches open unless a key says otherwise.

## Operating point

The servo is a large inductor from W (outn) to X (in), so at DC the OFCC follows itself (W = X) and no current flows in the feedback strings. The head of the main feedback string (fbn) is driven by its own voltage source at the DC level of W, so the strings load that source and not W. The photodiode is absent. The wells at the ports, the replica's dummy capacitor, the limiting stage, the replica's Z-copy load and the select drivers are those of the ac bench. The main Z-copy output is held at 1.5 V by a source, which its 10 kOhm load would hold within a few mV.

## Layout

| key | type | meaning |
|---|---|---|
| format | string | `ofcc-characterisation 1` |
| corner | object | `name`, `process`, `vdd` (V), `temp` (C) |
| operating_point | object | `x`, `w`, `z` (V), the DC levels of X, W and Z of the main OFCC |
| frequency | list | frequencies of every small-signal response (Hz), rising |
| ccen0, ccen1 | object | responses of the OFCC with Cc disabled and enabled, keys below |
| network2k, network5k | object | responses of the feedback network with that switch on, keys below |
| noise | object | noise densities with Cc disabled and both switches open, keys below |
| fixture | object | `c_pd` (F) and `r_pd` (Ohm) of the bench photodiode, `c_dummy_wire` (F) |

A response is an object `{"re": [...], "im": [...]}` of the same length as its frequency list. A current is counted positive when it flows into the node that names it.

### Responses of the OFCC (ccen0 and ccen1)

| key | drive | response |
|---|---|---|
| z_from_iz | 1 A into Z | V(Z), the Z-node impedance |
| w_from_iz | 1 A into Z | V(W) |
| x_from_ix | 1 A into X, X otherwise open | V(X) |
| z_from_ix | 1 A into X, X otherwise open | V(Z) |
| zc_from_ix | 1 A into X, ZC held at 1.5 V | current out of ZC into the 1.5 V source |
| w_from_iw | 1 A into W | V(W), the W-port impedance with its load |
| x_from_vy | 1 V on Y, X open | V(X) |
| yx | 1 V on X through a large capacitor | current into X (the X-port admittance with both switches open) |
| yzc | 1 V on ZC | current into ZC (the Z-copy port admittance) |

### Responses of the feedback network (network2k and network5k)

The setting's switch is on and the other is off. Cc is enabled for 2k and disabled for 5k, as in tia_top. X is held at AC ground by a large capacitor except in `yx_on`, and fbn is held at AC ground except in the first two keys.

| key | drive | response |
|---|---|---|
| y_fb | 1 V on fbn | current into fbn |
| x_from_vfb | 1 V on fbn | current that the network delivers into X |
| yx_on | 1 V on X through a large capacitor | current into X (OFCC and network) |

### Noise densities

| key | unit | meaning |
|---|---|---|
| frequency | Hz | frequencies of the densities, rising |
| vz_open | V/rtHz | at Z, X open |
| vz_short | V/rtHz | at Z, X at AC ground |
| vx_open | V/rtHz | at X, X open |
