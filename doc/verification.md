# Verification

Every row of the specification has one bench in `signoff/scgain.toml`, run by `signoff run` in CI on the
schematic of every block with its estimated wire loads. The core is not drawn yet, so no figure here comes from
an extracted layout. The sequencer is simulated at transistor level from the kit's cell SPICE, through the
netlist that Yosys synthesises in the build.

## Benches

| Bench | Rows | What it does |
|---|---|---|
| amplify | amplify_typical, amplify_corners | two differential inputs of -0.09 and +0.09 V through 1 kOhm a side, stepped 5 ns into phase 1, read on the rising clk edges 8 and 10 |
| trim | gain_error | `python3 -m scgain.trimbench`: amplify at code 8, 1.2 V and 27 C, the code from `scgain.trim`, then amplify at that code at 1.08 and 1.32 V, 0 and 85 C; prints the worst error |
| offset | input_offset | both inputs at vcm, output at edge 8 over the nominal gain |
| settle | settling | a 0.8 Vpp differential output step 5 ns into phase 1, against the same circuit with the last two cycles four times longer; the first sample after the step and the steady full-scale sample before it, worst of the two |
| wakeup | wakeup | en 200 ns before and 300 ns after a rising clk edge, C3 outer plates preset to opposite rails; the last end-of-phase-2 sample by en + 10 us against the one three cycles later, set to 100 % if rdy is low |
| powerdown | powerdown_current | en low, clk at 1 MHz, 0.2 V across the inputs; supply and input current over four cycles |
| power | active_power | full-scale input changing sign every cycle, supply power over two cycles after rdy |
| noise | input_noise | `python3 -m scgain.noisebench`: kT/C of the charge frozen on x from the capacitor values in the netlist, and the OTA and phase-2 switch terms from .noise of the core held in each phase, integrated from 10 kHz to 1 GHz; an estimate |
| vground | virtual_ground_ratio | x at the end of both phases for two inputs; the change of x over the change of its phase-to-phase step |
| loop | ota_stability, cmfb_stability | Middlebrook voltage and current injection at the OTA outputs, differential and common mode, in both phase networks with the switches held |
| startup | bias_startup | the bias block alone with its gate loads, from en rising to the unit currents within 5 % |

The whole-stage benches (amplify, offset, settle, wakeup, power, vground) are plain ngspice decks that
`python3 -m scgain.deckbench DECK` runs through the sign-off's header and netlist. ngspice stops about one such
run in ten with "timestep too small" at a digital transition, and the same run finishes with other
integration settings, so the runner repeats a stopped run with the kit's default abstol and vntol, then with
trapezoidal integration, then with both and a 7 ns maximum step, and its log says so. powerdown, loop and
startup run as decks.

Every transient bench starts from the operating point with en low, holds en low for 100 ns so that every
flip-flop is reset, drives clk from a kit buffer (sg13g2_buf_2) with 300 fF of line, and reads its samples
on the rising edge of the clk pin. The loop and noise benches give x and cmfb their DC level through bench-only
noiseless servo resistors of 2 MOhm, which open above 150 kHz.

## CPU time

The times below are the wall time of one run at tt on one core (ff_hot for powerdown), read from the run
folders of the CI run on a clean clone while eight runs shared the eight cores. A whole-stage transient of about
10 us takes 40 to 65 s, against the plan's 30 s; the wakeup run includes one repeated run.

| Bench | Run | Time |
|---|---|---|
| amplify | tt | 64 s |
| trim | tt sample 1, five transients | 289 s |
| offset | tt sample 1 | 39 s |
| settle | tt, 0 C, two transients | 111 s |
| wakeup | tt, two transients, one of them repeated | 319 s |
| power | tt | 57 s |
| powerdown | ff_hot | 16 s |
| vground | tt | 55 s |
| noise | tt, two .noise runs | 5 s |
| loop | tt, 0 C, eight AC runs | 10 s |
| startup | tt, 0 C | 1 s |

The whole of `.ci/run` took 14 min 17 s of wall time (96 min of CPU) on 8 cores, most of it the signoff
run's 834 s of simulation, and ended with SIGNOFF OPEN. Three runs were repeated by the runner (amplify and trim at ss_cold
sample 1, wakeup at tt), each finishing at the second setting.

## Results of the CI run

All figures are from the schematic, in the `signoff run` of `.ci/run` on a clean clone with a copy of the
shared folder beside it; the circuits and benches are those of this landing, and the record was added after
the run. Each row was judged at tt, ss_cold and ff_hot, at 0 and 85 C where the row asks for it, and over the
mismatch samples it names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_error | +-0.15 % | -0.058 % (range -0.058 to +0.057) | ss_cold sample 2 | met |
| input_offset | +-1 mV | 0.062 mV, mean plus 3 sigma of 16 samples | tt | met |
| settling | 0.05 % | 0.0010 % | ff_hot, 85 C | met |
| wakeup | 0.1 % | 0.0016 % | ss_cold | met |
| powerdown_current | 200 nA | 536 nA | ff_hot | missed, pending |
| active_power | 270 uW | 165 uW | tt | met |
| input_noise | 120 uVrms | 90 uVrms, estimate | tt | met |
| virtual_ground_ratio (stretch) | at least 20 | 129 | tt | met |
| amplify_typical | 3.97 to 4.03 | 3.9983 | tt | met |
| amplify_corners | 3.97 to 4.03 | 3.9960 (range 3.9960 to 3.9989) | ss_cold sample 3 | met |
| ota_stability | 60 deg | 91.7 deg | ff_hot, 85 C | met |
| cmfb_stability | 45 deg | 89.7 deg | ff_hot, 85 C | met |
| bias_startup | 3 us | 0.88 us | ss_cold, 85 C | met |
| model_agreement, sfdr | | not built | | pending |
| logic rows | | not built | | pending |

The planted fault `startup_sense_net` puts the start-up sense device of the bias on pcas instead of ncas,
and the faults check of the CI run catches it in the bias_startup row. In a run of the startup bench on a
patched copy at tt, the reference stayed at zero current at 85 C and read 11.9 us.

## Outside CI

`make crossings` runs amplify and settle at ss_cold with the input common mode at vcm + 0.1 V and
vcm - 0.1 V (findings 4 and 12 of the design review), schematic, nominal sample.

| Bench | vcm + 0.1 V | vcm - 0.1 V | Limit |
|---|---|---|---|
| amplify gain | 3.9987 | 3.9976 | 3.97 to 4.03 |
| settle, 0 C | 0.00043 % | 0.00040 % | 0.05 % |
| settle, 85 C | 0.00013 % | 0.00009 % | 0.05 % |

No crossing missed. The other crossings of the specification (ss at 0 C and 1.32 V, ss at 85 C, ff at 1.08 V
and 85 C, sf, fs, passives at the opposite corner) are not run yet and stand in `signoff/pending`.

`make codes` runs amplify at tt, nominal sample, at the trim codes of finding 10. The code step is 0.095 % and
the range -0.71 % to +0.73 %, so the estimated 1.5 fF at t leaves the step within 5 % of 0.1 %.

| Code | 0 | 7 | 8 | 15 |
|---|---|---|---|---|
| Gain | 4.0292 | 4.0021 | 3.9983 | 3.9715 |
| Error | +0.73 % | +0.05 % | -0.04 % | -0.71 % |

![Gain against trim code](trim_codes.png)
