# Behavioural model

The model in `scgain/model.py` follows the stage cycle by cycle through charge conservation. In each phase the switches that conduct split the nets of the core into groups. A group that holds a reference, an input pin or an OTA output is driven, and every other group floats and keeps its charge from the previous phase. Phase 1 closes the OTA through C3 and C4, so the output predicts -(C3/C4) vin while x stores the OTA error. In phase 2 C1 takes the input and C2 and the trim branch take the output, and

    vout = -(C1/C2) vin + (1 + C1/C2 + Cx/C2)(vx2 - vx1)

comes out of the same charge equations without being written in. The capacitors are those of the netlist that signoff supplies, so with the extracted core every wiring capacitance at x, t and the plates takes part. The cap_cmim values are measured at the corner with a 1 MHz AC run, one size at a time.

The OTA closes each phase through its DC transfer from `benches/ota_dc.sp`, fitted with a polynomial of degree 9 where the differential output stays within 0.6 V, and the offset of that curve is taken out. Each phase starts from the output kick that charge sharing gives at the switching instant, with the outputs and 1 pF a side (the `cload` of `benches/fixture.sp`) floating. The OTA then slews at twice its slew current over the effective load, and settles with two poles placed from the crossover and phase margin of `benches/ota_ac.sp`, as in "Sigma-delta modelling at black-box level", sections 3.3.3 and 3.3.4. The crossover is scaled from the phase network of the deck to the feedback factor and load of the stage. The windows are 455 ns in phase 1 and 490 ns in phase 2.

With a steady input the charge on C1 and C2 does not move in phase 1, so the finite-gain residual is

    -(1/(b2 A))(1/(b1 A) - e),  b1 = C4/(C3 + C4),  b2 = C2/(C1 + C2 + Cx)

where e is (C3/C4)/(C1/C2) - 1. The phase-1 loop itself settles with C4 over every capacitor at x (0.094 at tt), which the settling uses. The bench prints this closed form beside the cycle-by-cycle result as `finite_gain_residual_pct`.

The noise estimate adds kT/C of the x island frozen when C3 and C4 leave, weighted by (C1 + C2 + Cx)/C1, and the OTA's white input noise at 10 MHz from `benches/ota_ac.sp` held in each phase over a noise bandwidth of pi/2 times the crossover. Switch noise in phase 2 is left out; the noise bench covers it.

## Benches

| Bench | Command | Figures |
|---|---|---|
| model | `python3 -m scgain.modelbench` | `gain_error_diff_pp` (model minus transistors at code 8), the gain errors of both, and the model's own figures |
| model_sfdr | `python3 -m scgain.sfdrbench` | `sfdr_db` and `hd3_db` of the model for 41 cycles of a 10.01 kHz sine in 4096 samples at 1 MHz, 0.8 Vpp differential output, coherent and without a window |

Both benches run the OTA decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at their own corner. The OTA is not a listed cell, so its schematic comes from the decks' own `.include spice/ota.spice`, as it does when signoff runs the decks, and the bias block comes from the netlist. The model bench also runs `benches/amplify.sp` at code 8 on the whole stage, extracted core, and reads the transistor gain from its two levels as the trim bench does. Every simulation runs once.

`make hd3` runs one period of a 10 kHz sine at full scale through the whole stage at tt (`benches/sine.sp`, about 110 us), takes its spectrum from the 100 end-of-phase-2 samples and compares its third harmonic with the model's. It is outside CI.

## Results

These figures come from `signoff sim ... model --corner tt,ss_cold,ff_hot` on the extracted core, with the bias block and the clock generator as schematics.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Transistor gain error at code 8 (%) | -0.1014 | -0.1028 | -0.1023 |
| Model gain error at code 8 (%) | -0.1039 | -0.0994 | -0.1108 |
| Model minus transistors (pp), limit 0.03 | -0.0025 | +0.0034 | -0.0085 |
| Finite-gain residual, closed form (%) | -0.0045 | -0.0046 | -0.0055 |
| C3/C4 against C1/C2 (%) | -0.048 | -0.043 | -0.053 |
| Settling error of a 0.8 Vpp step (%) | 0.0041 | 0.0045 | 0.0049 |
| Input noise (uVrms) | 83.9 | 77.2 | 95.6 |

The model bench took 92 s at tt, almost all of it in the amplify transient. The SFDR bench took 8 s at tt and read 122.7 dB, limited by its third harmonic. Note that the model holds no charge injection, no nonlinear junction capacitance and no device noise, so its SFDR is that of the OTA's gain curve alone.

One run of `make hd3` (13.7 min) read a third harmonic of -89.8 dBc on the whole stage at tt with the extracted core, and an SFDR of 89.8 dB. The model reads -122.7 dBc, so it misses the transistors' third harmonic by 33 dB against the 6 dB that the target asks, and `make hd3` fails. The source of the transistors' third harmonic has not been looked for. Both SFDR figures are above the 66 dB of the stretch row.
