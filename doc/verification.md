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

RESULTS_CPU

## Results of the CI run

RESULTS_CI

## Outside CI

RESULTS_OUTSIDE
