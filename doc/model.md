# Behavioural model

The model in `scgain/model.py` follows the stage cycle by cycle through charge conservation. In each phase the switches that conduct split the nets of the core into groups. A group that holds a reference, an input pin or an OTA output is driven, and every other group floats and keeps its charge from the previous phase. Phase 1 closes the OTA through C3 and C4, so the output predicts -(C3/C4) vin while x stores the OTA error. In phase 2 C1 takes the input and C2 and the trim branch take the output, and

    vout = -(C1/C2) vin + (1 + C1/C2 + Cx/C2)(vx2 - vx1)

comes out of the same charge equations without being written in. The capacitors are those of the netlist that signoff supplies, so with the extracted core every wiring capacitance at x, t and the plates takes part. The cap_cmim values are measured at the corner with a 1 MHz AC run, one size at a time.

The OTA closes each phase through its DC transfer from `benches/ota_dc.sp`, fitted with a polynomial of degree 9 where the differential output stays within 0.6 V, and the offset of that curve is taken out. Each phase starts from the output kick that charge sharing gives at the switching instant, with the outputs and 1 pF a side (the `cload` of `benches/fixture.sp`) floating. The OTA then slews at twice its slew current over the effective load, and settles with two poles placed from the crossover and phase margin of `benches/ota_ac.sp`, as in "Sigma-delta modelling at black-box level", sections 3.3.3 and 3.3.4. The crossover is scaled from the phase network of the deck to the feedback factor and load of the stage. The windows are 455 ns in phase 1 and 490 ns in phase 2.

When p1e opens the x-side switches of C3 and C4, x takes a small step from the charge that the two NMOS switches leave on it, and keeps it through phase 2. The step depends on the phase-1 output, so the model adds it to x between the phases as a degree-5 polynomial of that output. Phase 2 then carries it to the output as about -5.5 times the step (1/b2 below). The polynomial comes from `benches/opening_step.sp` at the corner. That deck runs the core alone (the netlist that signoff supplies) from the ideal bias references for 29 clock cycles, with nine input levels one cycle each after 20 warm-up cycles, and reads the differential x 3 ns before and 2 ns after each falling p1e crossing. The phase lines are linear ramps placed at the tt figures of the clock generator at every corner, and a bench-only servo holds the CMFB charge until the clock starts. The model refuses a phase-1 output more than 5 % of the measured span beyond the outermost level.

With a steady input the charge on C1 and C2 does not move in phase 1, so the finite-gain residual is

    -(1/(b2 A))(1/(b1 A) - e),  b1 = C4/(C3 + C4),  b2 = C2/(C1 + C2 + Cx)

where e is (C3/C4)/(C1/C2) - 1. The phase-1 loop itself settles with C4 over every capacitor at x (0.094 at tt), which the settling uses. The bench prints this closed form beside the cycle-by-cycle result as `finite_gain_residual_pct`.

The noise estimate adds kT/C of the x island frozen when C3 and C4 leave, weighted by (C1 + C2 + Cx)/C1, and the OTA's white input noise at 10 MHz from `benches/ota_ac.sp` held in each phase over a noise bandwidth of pi/2 times the crossover. Switch noise in phase 2 is left out; the noise bench covers it.

## Benches

| Bench | Command | Figures |
|---|---|---|
| model | `python3 -m scgain.modelbench` | `gain_error_diff_pp` (model minus transistors at code 8), the gain errors of both, and the model's own figures |
| model_sfdr | `python3 -m scgain.sfdrbench` | `sfdr_db` and `hd3_db` of the model for 41 cycles of a 10.01 kHz sine in 4096 samples at 1 MHz, 0.8 Vpp differential output, coherent and without a window; `sfdr_held_db` and `hd3_held_db` for the same sine held over each cycle |

Both benches run the OTA decks and the opening deck through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at their own corner. The OTA is not a listed cell, so its schematic comes from the decks' own `.include spice/ota.spice`, as it does when signoff runs the decks, and the bias block comes from the netlist. The model bench also runs `benches/amplify.sp` at code 8 on the whole stage, extracted core, and reads the transistor gain from its two levels as the trim bench does. Every simulation runs once.

`make hd3` runs one period of a 10 kHz sine at full scale through the whole stage at tt (`benches/sine.sp`, about 110 us), takes its spectrum from the 100 end-of-phase-2 samples and compares its third harmonic with the model's. It is outside CI.

A sine keeps moving after the prediction. C3 and C4 leave x when p1e falls, half a clock before the ADC sample, so the SFDR bench gives phase 1 the input of that instant (`PREDICTION_LEAD`, 0.5 us) and phase 2 the input at the sample. The change of the input after the prediction (about 3 % of the swing at 10 kHz) is corrected with the plain error 1/(b2 A), so the OTA's curvature reaches the output through that change as well as through the prediction error of a held input.

## Results

These figures come from `signoff sim ... model --corner tt,ss_cold,ff_hot` at commit ac26600 on the extracted core, with the bias block and the clock generator as schematics. The CI run of commit 3f11e1a read the same model_agreement figures (+0.0004, +0.0066 and +0.0040 pp) and an SFDR of 91.9 dB.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Transistor gain error at code 8 (%) | -0.1014 | -0.1028 | -0.1023 |
| Model gain error at code 8 (%) | -0.1010 | -0.0962 | -0.0983 |
| Model minus transistors (pp), limit 0.03 | +0.0004 | +0.0066 | +0.0040 |
| Finite-gain residual, closed form (%) | -0.0045 | -0.0046 | -0.0055 |
| C3/C4 against C1/C2 (%) | -0.048 | -0.043 | -0.053 |
| Step of x at the opening, linear (uV per V of output) | -25.0 | -7.5 | -30.4 |
| Step of x at the opening, cubic (uV per V^3 of output) | +228 | +9.9 | +63 |
| Settling error of a 0.8 Vpp step (%) | 0.0041 | 0.0046 | 0.0050 |
| Input noise (uVrms) | 83.9 | 77.2 | 95.6 |

The model bench took 89 s at tt, most of it in the amplify transient and about 14 s in the opening deck. The SFDR bench took 19 s at tt and read 91.9 dB for both the moving and the held sine, limited by the third harmonic. Without the opening step the same runs read -0.0025, +0.0034 and -0.0085 pp and an SFDR of 111.5 dB (moving) and 122.7 dB (held). Note that the model holds no other charge injection, no nonlinear junction capacitance and no device noise.

## Third harmonic of the whole stage

One run of `make hd3` (13.7 min) read a third harmonic of -89.8 dBc on the transistors at tt with the extracted core. The model read -111.5 dBc without the opening step, a miss of 21.7 dB against the 6 dB that the check allows. With the step it reads -91.9 dBc (`model_sfdr` at tt), 2.1 dB from the transistors. `make hd3` at commit 19f5ba4, with the step in the model, ran both records again and read -89.8 dBc for the stage and -91.9 dBc for the model, so the check passes (doc/verification.md). The harmonic belongs to the circuit, not to the simulator, and it comes from the charge that reaches x when p1e opens the x-side switches of C3 and C4.

The diagnostic records come from `signoff/hd3/diag.toml`, with decks that `tools/hd3_decks.py` writes from `benches/sine.sp` into `build/hd3/diag`. You run one of them as follows:

    python3 tools/hd3_decks.py build/hd3/diag
    signoff sim signoff/hd3/diag.toml sine_held --corner tt --samples 0 --out build/hd3/sine_held

Every figure below is at tt, with the extracted core and the bias block, the clock generator and the sequencer as schematics.

| Run | Record | Figure |
|---|---|---|
| `make hd3` | 100 samples of one 10 kHz period, 0.8 Vpp | HD3 -89.8 dBc |
| `sine_half` (13.4 min) | the same at 0.4 Vpp | HD3 -97.6 dBc |
| `sine_held` (13.2 min) | the same sine values at 0.8 Vpp, each held through its cycle from 7 ns into phase 1 | HD3 -89.83 dBc, HD2 -113.3 dBc |
| `levels_tight` (7.6 min) | 9 of those levels, two cycles each, reltol 5e-5, vntol 1e-6, trtol 1 | HD3 -89.76 dBc from a degree-5 fit |
| `levels_x` (4.2 min) | 21 levels, one cycle each, with x and the phase lines | HD3 -90.05 dBc; cubic terms below |
| `model_sfdr` | the model without the opening step, moving and held sine | HD3 -111.5 and -122.7 dBc |
| `model` | the model without the opening step against the amplify bench | `gain_error_diff_pp` -0.0025 |
| `model_sfdr` | the model with the opening step, moving and held sine | HD3 -91.9 and -91.9 dBc |

The held record gives the same harmonic as the moving sine, so the harmonic is static and the motion of the input within the cycle is not its source. The held record also gives the stage's transfer at 100 levels. Its incremental gain is 3.99658 at zero and 3.99540 at the ends of the swing, a compression of 0.03 %. A degree-5 polynomial fitted to that transfer predicts -98.1 dBc at half amplitude, within 0.5 dB of the `sine_half` record, so one static curve explains both amplitudes. Its quintic term is why the harmonic fell by 7.8 dB and not by the 12 dB of a pure cubic.

With tolerances ten times tighter and 2.4 times as many time points, the output at each of the 9 levels moved by less than 3 uV and the harmonic by less than 0.5 dB, so the simulator's tolerances do not set it. The spectrum method of `tools/sine_spectrum.py` is checked in `tests/test_sine_spectrum.py` with a synthetic record of known harmonics (the sample on the rising clk edge, an offset, a second harmonic, the leakage of a drift and garbled or short records).

The `levels_x` record splits the output's cubic term by where it enters. Its coefficients are on the differential input in volts, and the output carries k = 1/b2 = 5.5 times any step of x.

| Term | Linear | Cubic |
|---|---|---|
| Output at the end of phase 2 | 3.99659 | -0.0975 |
| x at the end of phase 2 less x stored at the end of phase 1 | -4.2e-5 | -5.0e-4 |
| Step of x when p1e opens the x-side switches, from 3 ns before to 2 ns after its 50 % crossing | -1.5e-4 | +0.0184 |

The stored OTA error carries the OTA's curvature as the model expects, and after the compensation it gives only about 3 % of the output's cubic term. The step of x at the opening of the switches, times -k, gives -0.102, which is the output's cubic term within 5 %. That step is the charge that x keeps as the two NMOS switches turn off, and it depends on the signal although the differential x stays within 0.5 mV. The model now takes that step from `benches/opening_step.sp`, as described at the top of this page.

The block deck gives a smaller step than the whole stage. At tt its odd part is 60 to 75 % of the one in the `levels_x` record, its common-mode step is -4.4 mV against -5.3 mV, and the x common mode still creeps by about 0.2 mV a cycle at the end of the warm-up, which moves the differential step by about 0.5 uV per mV. Driving the core from the clock generator instead of the ramps changed only the even part of the step at tt (51 s against 9 s for 14 cycles). The remaining difference is expected to come from the ideal bias references and the CMFB operating point (output common mode 0.62 V in the deck, 0.60 V in the stage), which were not tried.

These attempts did not explain the harmonic before the opening step was added:

- The input moving through the cycle. The model gives it -111.5 dBc, and the held transistor record reads the same -89.8 dBc as the moving one.
- A numerical floor of the simulator. The harmonic falls with the amplitude, and tighter tolerances leave it within 0.5 dB.
- Incomplete settling. The output changes by less than 1 uV over the last 200 ns of phase 2.
- The OTA's curvature through the stored error. It accounts for about 3 % of the cubic term, as the model computes it.
- A drift or leakage of the record into bin 3. The other bins of both records stay below -106 dBc.
