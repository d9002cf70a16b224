# OFCC small-signal model

The model describes each OFCC of the front end by a handful of one-pole relations, fits them to the characterisation file that the model bench writes (`characterisation.md`), and closes the transimpedance loop around them with the feedback network of a gain setting. From the closed loop you get the transimpedance, its bandwidth, the loop gain and phase margin, the step response and the input-referred noise, each from the same nodal equations.

## Using the model

```python
import model

characterisation = model.read_characterisation("characterisation.json")
params = model.fit(characterisation)
print(params.report())
print(model.bandwidth(params, "5k") / 1e6, "MHz")
```

A file that is missing, is not JSON, lacks a key, has a list of the wrong length, holds a non-finite number, carries another `format` string or has frequencies that do not rise raises `model.ModelError`, and the message names the file and the key. A fit that does not converge raises the same error. `params.as_table()` returns every fitted value as `(name, value, unit)`, followed by the noise densities at 1 MHz and 100 MHz, the number of clamped noise points and the rms relative residual of every fit. `params.to_dict()` and `Parameters.from_dict()` store and restore a fit.

| Function | Returns |
|---|---|
| `transimpedance(params, setting, frequency, c_pd, r_pd)` | H = -V_W / I_in of the main half (Ohm, complex) |
| `bandwidth(params, setting, c_pd)` | first -3 dB frequency relative to the 1 MHz value (Hz) |
| `ratio(params)` | \|H_5k\| / \|H_2k\| at 1 MHz |
| `loop_gain(params, setting, frequency, c_pd)` | return ratio T of the mirror source (complex) |
| `phase_margin(params, setting, c_pd)` | 180 deg plus the phase of T where \|T\| = 1 (deg) |
| `step(params, setting, time, amplitude, c_pd)` | outp - outn after a current step at time 0 (V) |
| `overshoot_pct(params, setting, c_pd)` | peak above the DC value within 50 ns, in percent of it |
| `input_noise_density(params, setting, frequency, c_pd)` | input-referred noise (A/rtHz) |
| `input_noise(params, setting, fmin, fmax, c_pd)` | integrated input noise, 1 kHz to 120 MHz by default (A rms) |

The setting is `"2k"`, `"5k"` or `"both"`. When you leave `c_pd` or `r_pd` out, the fixture values of the characterisation are used. Thermal noise is taken at the corner temperature of the file.

## Relations

Every relation of the OFCC is a function in `ofcc.py`, and both Cc states carry their own set of parameters. The 2k setting and the combined setting run with Cc enabled (`ccen1`), the 5k setting with Cc disabled (`ccen0`).

| Relation | Equation | Fitted from |
|---|---|---|
| X port | Y_X = 1/Z_p + s C_X, with Z_p = R_X + s L_X | x_from_ix, 20 MHz to 1 GHz |
| X pair current | I_p = (V_X - beta V_Y) / Z_p | |
| input follower | beta = beta0 / (1 + s / 2 pi f_beta) | (x_from_vy / x_from_ix) Z_p |
| mirror | alpha = alpha0 / (1 + s / 2 pi f_alpha) | -(z_from_ix / x_from_ix) Z_p / z_from_iz |
| Z node | V_Z = -alpha Z_t I_p, with 1/Z_t = Y_Z | z_from_iz |
| Z admittance | Y_Z = 1/R_Z + s C_Z + s C_Zf / (1 + s R_zf C_Zf) + s Cc / (1 + s R_cc Cc) | z_from_iz, Cc branch from the ccen1 - ccen0 difference |
| W buffer | V_W (1/R_W + s C_W) + I_load = A_B V_Z / R_W | w_from_iw |
| buffer gain | A_B = A_B0 / (1 + s / 2 pi f_B) | (w_from_iz / z_from_iz) (1 + s R_W C_W) |
| Z copy | I_ZC = alpha_c I_p, alpha_c = alpha_c0 / (1 + s / 2 pi f_c) | -zc_from_ix Z_p / x_from_ix |
| Z-copy port | Y_ZC = 1/R_ZC + s C_ZC | yzc |
| feedback pi | series 1/R_F', shunt s C_fw at W, s C_fx at X | x_from_vfb, y_fb, yx_on - yx |

Z_p is the output impedance of the X follower. Its inductance L_X is the usual inductive output of a source follower, and without it the model is less damped than the transistors. I_ZC is the current that the Z copy draws from ZC, in the same sense as the mirror draws alpha I_p from Z, so alpha_c0 is positive.

`z_t(s, r_z, c_z)` is the basic one-pole transimpedance R_Z / (1 + s R_Z C_Z), and `z_node_admittance` adds the two RC branches to it. The Cc branch exists only with Cc enabled.

## Fits

The fits are in `fitting.py`. Each is a least-squares fit of the complex relative error, weighted evenly in log f, from starting values that the low- and high-frequency asymptotes give. A fit with an RC branch is started from several corner frequencies, and the best result is kept. The X port is fitted from 20 MHz to 1 GHz (`X_PORT_BAND_HZ`), the other port RCs and the Z node up to `FIT_BAND_HZ` (3 GHz) and the feedback pi up to `PI_BAND_HZ` (1 GHz). The one-pole gains (alpha, beta, A_B and the Z-copy gain) are fitted from a quarter to three times the closed-loop bandwidth of their setting (`LOOP_BAND_SHARE`), Cc off with 5 kOhm and Cc on with 2 kOhm. That bandwidth comes from a first fit of the gains over 10 MHz to 1 GHz. Over a wider band the mirror's second pole and its peaking near 100 MHz pull a one-pole fit away from the crossover, and the bandwidth error then varies from corner to corner by up to 12 %. The X port needs its own band for two reasons. Below about 20 MHz the X port is inductive in a way that R_X + s L_X cannot follow. Its impedance rises from 681 to 717 Ohm between 1 kHz and 10 MHz at tt, which reads as a capacitance of -1.9 pF at 1 MHz and -54 fF at 10 MHz, so a full-band C_X is biased. The figures at 1 MHz and above are the same with a servo of 1e6 H and of 1e9 H, so they belong to the port and not to the servo. Above about 1.5 GHz the real part of Y_X stops falling, which R_X + s L_X cannot follow, and a fit that includes it gives a C_X and L_X that are wrong around the crossover. Because I_p is taken through the fitted Z_p, alpha, beta and alpha_c carry the same split, so the loop sees the measured product of the pair and the mirror.

A fit that stops without converging raises `ModelError`, and every fit reports its rms relative residual over its band. A large residual means the one-pole form does not hold, which you should read before you trust a figure that depends on it.

The Cc branch is fitted to the difference of the Z admittances of ccen1 and ccen0, over the frequencies where that difference is at least 1e-3 of Y_Z. The rest of the ccen1 Z node is then fitted on its own data with the Cc branch held. Cc and R_cc are not fitted on ccen1 alone, because the Cc branch and the C_Zf branch have nearly the same time constant and cannot be told apart in one response.

R_F' is the real part of x_from_vfb at the lowest frequency, and it must be positive (current delivered into X per volt on fbn). C_fw is fitted to Im(y_fb - x_from_vfb) / omega and C_fx to Im(yx_on - yx - x_from_vfb) / omega, where yx is that of the matching Cc state.

For the combined setting, the conductances and the X-side capacitances of the two networks add. Each single-network measurement of C_fw also holds the other, open string, which puts its whole capacitance on W, while a switched-on uniform string puts about half of it at its W end. With a and b the W shares of the two strings, the measurements are a + 2b and b + 2a. They are solved for a and b, and both switches on give a + b. No ratio between the two strings is assumed, and a negative share raises `ModelError`. The measured values are nearly equal (69.9 and 70.2 fF at tt), so each string carries about 23 fF at W.

## Noise

The OFCC noise is an input voltage e_n in series with Y, a current i_nx in parallel with the X node and a current i_nz in parallel with the Z node, all uncorrelated. With X open, D = |Z_p Y_X|^2 and the ccen0 relations, the three measured densities give three equations at every noise frequency:

| Density | Equation |
|---|---|
| vz_open | S / \|Z_t\|^2 = i_nz^2 + \|alpha\|^2 (i_nx^2 + \|beta\|^2 e_n^2 (omega C_X)^2) / D |
| vz_short | S / \|Z_t\|^2 = i_nz^2 + \|alpha\|^2 \|beta\|^2 e_n^2 / \|Z_p\|^2 |
| vx_open | S = (i_nx^2 \|Z_p\|^2 + \|beta\|^2 e_n^2) / D |

They are solved for the three squares, negative squares are clamped at zero, and the number of clamped points is reported. Between the tabulated frequencies the densities are interpolated in log f and log density. A noise figure asked for outside the table raises `ModelError`.

The input-referred density is the differential output noise of both halves divided by |H| of the main half. Each half carries its own OFCC noise and the thermal noise 4kT/R_F' of its feedback network, and the main half adds 4kT/r_pd of the photodiode leakage. The replica's X sees c_pd + c_dummy_wire of the fixture and no leakage. Its dummy is a fixed capacitor, so it keeps that value when you pass another c_pd. The integral runs over an ngspice `dec 40` sweep from fmin to fmax with fmax added, by the trapezoid rule in f, as the noise bench does.

## Closed loop

Each half is written as (G + sC) x = b, assembled in `loop.py` from the fitted parameters. The unknowns are V_X, I_p, the mirror output a = alpha I_p, V_Z, the inner nodes of the C_Zf and Cc branches, the buffer output b = A_B V_Z, and V_W. The equations are:

| Row | Equation |
|---|---|
| X | I_p + V_X (s (C_X + C_fx + c_pd) + 1/r_pd) + (V_X - V_W) / R_F' = I_in |
| X pair | I_p (1 + s L_X / R_X) - V_X / R_X = -beta V_Y / R_X |
| mirror | a (1 + s / 2 pi f_alpha) = alpha0 I_p |
| Z | V_Z (1/R_Z + s C_Z) + s C_Zf V_zf + s Cc V_cc + a = 0 |
| C_Zf branch | V_zf (1 + s R_zf C_Zf) = V_Z |
| Cc branch | V_cc (1 + s R_cc Cc) = V_Z |
| buffer | b (1 + s / 2 pi f_B) = A_B0 V_Z |
| W | V_W (1 + s R_W (C_W + C_fw)) + R_W (V_W - V_X) / R_F' = b |

The W row is multiplied by R_W, so R_W = 0 gives an ideal buffer, and an infinite pole frequency gives a flat gain. H(s) = -V_W / I_in is about R_F' at low frequency. The loop gain is the return ratio of the mirror: the mirror row is driven by alpha0 times a test current instead of alpha0 I_p, and T = -I_p / I_test.

The bandwidth is found on the ac bench's sweep (`dec 40` from 100 kHz to 10 GHz), from the first point below the 1 MHz value by 3 dB, interpolated in dB against log f as `measure.figures.bandwidth` does. The step response comes from the same G and C. The algebraic rows are eliminated to give a state-space form, and the response to a constant input is exact at every time point through the matrix exponential. The overshoot is the peak of the step response within 50 ns, the time the step bench holds each level, above H at DC.

## Accuracy

The forms and the X-port band were chosen on the four CI corners (tt, slow_cold, slow_hot, fast_hot). The five crossings below were run on the same model without change, but their figures were printed beside those of the CI corners while the forms were chosen, so they are not held out. The model's figures are refits of the characterisation files of `signoff sim signoff/tia.toml model` runs made while the model was built, and the reference is the transistor-level front end with the extracted core (the ac, step and loop benches of the CI run of commit 121e28d and of `make crossings`). Peaking is the maximum of |H| over its 1 MHz value, and the overshoot is that of `overshoot_pct` against the step bench's, taken against the settled level.

| Corner | bandwidth error 2k / 5k | peaking 2k / 5k, model (transistors) | overshoot 2k / 5k, model (transistors) | worst phase margin, model (transistors) |
|---|---|---|---|---|
| tt | -1.9 / -1.6 % | 0.00 / 0.00 (0.00 / 0.00) dB | 0.68 / 0.98 (0.85 / 1.28) % | 66.7 (66.9) deg |
| slow_cold | -1.4 / -1.9 % | 0.00 / 0.00 (0.00 / 0.00) dB | 0.00 / 0.00 (0.00 / 0.00) % | 71.0 (69.7) deg |
| slow_hot | -1.6 / -1.8 % | 0.00 / 0.00 (0.00 / 0.00) dB | 0.03 / 0.21 (0.00 / 0.29) % | 68.9 (68.0) deg |
| fast_hot | -2.7 / -1.7 % | 0.05 / 0.09 (0.07 / 0.08) dB | 5.93 / 6.80 (6.82 / 7.31) % | 60.4 (61.7) deg |
| ff_hot_low | -2.7 / -1.9 % | 0.05 / 0.09 (0.06 / 0.09) dB | 5.89 / 6.83 (6.58 / 7.27) % | 60.4 (61.7) deg |
| sf_cold_low | -1.8 / -1.5 % | 0.00 / 0.00 (0.00 / 0.00) dB | 0.15 / 0.24 (0.27 / 0.49) % | 68.2 (68.1) deg |
| fs_cold_low | -1.8 / -1.6 % | 0.00 / 0.00 (0.00 / 0.00) dB | 0.49 / 0.71 (0.72 / 1.08) % | 67.3 (67.2) deg |
| ss_bcs_hot | -2.5 / -2.2 % | 0.10 / 0.21 (0.11 / 0.22) dB | 6.68 / 8.31 (7.22 / 8.84) % | 59.0 (60.2) deg |
| ff_wcs_cold | -1.2 / -1.7 % | 0.00 / 0.00 (0.00 / 0.00) dB | 0.00 / 0.00 (0.00 / 0.00) % | 73.7 (72.3) deg |

The model's bandwidth must be within 10 % of the transistors at every corner.

## Test cases

`tests/cases/make_model_cases.py` writes the inputs of `tests/test_model.py`:

| File | Contents |
|---|---|
| `model_synthetic.json` | a characterisation computed from the model's own equations with chosen parameters, which the fits must recover within 1 % |
| `model_loops.json` | ideal loops with one pole and with two poles (damping 0.5 and 0.707), with their bandwidth, overshoot and phase margin from the textbook formulas |

The synthetic OFCC carries every element of the model (L_X, C_X, R_W, C_W, both Z branches, Cc, both networks, the photodiode and the noise). The test fits it and compares the transimpedance, the loop gain and the input noise density of all three settings within 1 % with a direct solve of the X, Z and W node equations that the test writes from the chosen values, without the model's matrices.

Run the script again after you change the model relations or the chosen parameters. The tests compare the stored files with what the script computes.

## Limitations

The model is linear and holds only near the operating point of the characterisation, so slewing, clipping and distortion are outside it. Every relation is one-pole up to its fit band, and poles above it are left out. The X port holds only up to about 1 GHz, and the rise of its real part above that is ignored. The beta fit is poor (rms residual up to 10 % at the CI corners), but beta only sets how e_n reaches the output, because Y is at AC ground in the loop. The feedback string is a single pi section, so its distributed delay and the capacitive part of its series admittance are ignored. The Cc branch is taken as the only difference between the Z nodes of the two Cc states. The noise of the W buffer, of the Z-copy output and of the Cc branch resistor is not modelled, and the ccen0 noise densities are used for both Cc states. The replica half adds noise only, and its signal path is not modelled. The noise of vref is part of each half's e_n and is counted in both halves as if it were independent, although it is common to them and cancels in the differential output.

## Records

`make records` runs the model bench and the transistor benches at the four CI corners and then `python3 -m model.records build/records --output doc`, which fits the model at each corner and writes `doc/model_records.md` with two plots. The record compares the model with the extracted core over the photodiode capacitance (0.2, 0.5 and 1.0 pF), over the noise sweep from 1 kHz to 1 GHz and with both selects high, and it lists every pair that differs by more than 10 %. A run that is missing or failed, a line of a run's `post.log` that is not a figure and a model figure that cannot be computed are written into the record as failures, and the script then exits 1.
