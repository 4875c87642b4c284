# Verification

Every row of the specification has one bench in `signoff/scgain.toml`, run by `signoff run` in CI. The core
(OTA, CMFB and capacitor network) is drawn, and every whole-stage bench simulates its extraction: Magic's
capacitance extraction through `signoff extract`, with the parallel fingers of each device merged into one
device (`make extraction`), which signoff checks against the schematic. The bias block and the clock generator
and the sequencer's power gate are simulated from their schematics, the sequencer at transistor level from
the kit's cell SPICE through the netlist that Yosys synthesises in the build, on the gated rail. `signoff/core.toml` signs off the drawn core alone: the kit's
DRC, LVS, the extraction and the loop bench on the extracted core fed from ideal bias references.

## Benches

| Bench | Rows | What it does |
|---|---|---|
| amplify | amplify_typical, amplify_corners | two differential inputs of -0.09 and +0.09 V through 1 kOhm a side, stepped 5 ns into phase 1 after edge 8, read on the rising clk edges 8 and 9 |
| trim | gain_error | `python3 -m scgain.trimbench`: amplify at code 8, 1.2 V and 27 C, the code from `scgain.trim`, then amplify at that code at 1.08 and 1.32 V, 0 and 85 C; prints the worst error |
| offset | input_offset | both inputs at vcm, output at edge 8 over the nominal gain |
| settle | settling | a 0.8 Vpp differential output step 5 ns into phase 1, against the same circuit with the last two cycles four times longer; the first sample after the step and the steady full-scale sample before it, worst of the two |
| wakeup | wakeup | en 200 ns before and 300 ns after a rising clk edge, C3 outer plates preset to opposite rails; the last end-of-phase-2 sample by en + 10 us against the one three cycles later, set to 100 % if rdy is low |
| powerdown | powerdown_current, powerdown_input_current | en low, clk at 1 MHz, 0.2 V across the inputs; supply and input current over four cycles, and a second power gate with its sequencer on a supply of its own for the gate's current and the gated rail |
| powerup | powerup_rdy_low, powerup_run_time, powerup_ready_time (project rows) | the gated rail started at 0 V with the rdy flip-flop preset high, en 200 ns before and 300 ns after a rising clk edge; the highest rdy in six cycles, and run and rdy after en, worse of the two |
| power | active_power | full-scale input changing sign every cycle, supply power over two cycles after rdy |
| noise | input_noise | `python3 -m scgain.noisebench`: kT/C of the charge frozen on x from the capacitor values of the schematic, and the OTA and phase-2 switch terms from .noise of the core held in each phase, devices grouped by their gate nets, integrated from 10 kHz to 1 GHz; an estimate |
| vground | virtual_ground_ratio | x at the end of both phases for two inputs; the change of x over the change of its phase-to-phase step |
| loop | ota_stability, cmfb_stability | Middlebrook voltage and current injection between the OTA outputs (core pins otap, otan) and the network's outputs, differential and common mode, in both phase networks with the switches held |
| startup | bias_startup | the bias block alone with its gate loads, from en rising to the unit currents within 5 % |
| clkgen | clock_nonoverlap, clock_early_lead, ready_time (project rows) | the clock generator and the synthesised sequencer alone, each through its own supply meter, clk at 1 MHz through 100 Ohm and 300 fF, en restarted by a 300 ns low pulse, then en held low for the blocks' power-down current |
| ota_dc | ota_gain, ota_gain_swing, ota_slew_current (project rows) | the OTA on the bias block with a DC-only behavioural common-mode loop: operating point and saturation margins, open-loop gain at the output common mode and at 0.2 V a side, the DC transfer that the model takes, and the current a side into held outputs with 0.3 V of differential input |
| ota_ac | ota_phase1_margin, ota_phase2_margin (project rows) | open-loop gain, GBW and input capacitance at 1 MHz with 1.2 pF a side, the loop gain in the phase-1 and phase-2 networks with a replica input, the common-mode loop, and the input noise density at 10 MHz |
| ota_tran | | the OTA's cascode levels after en rises, and a full-scale step in the phase-2 network |
| model | model_agreement | `python3 -m scgain.modelbench`: the OTA decks and the cap_cmim values at the corner, the capacitors of the extracted netlist, then the amplify deck at code 8 on the whole stage; prints the model's gain error minus the transistors' (doc/model.md) |
| model_sfdr | sfdr (stretch) | `python3 -m scgain.sfdrbench`: the model's output for 41 cycles of a 10.01 kHz sine in 4096 samples at 1 MHz, 0.8 Vpp differential, coherent and without a window |
| flow | logic_setup_slack, logic_hold_slack, logic_route_violations | `python3 -m scgain.flowbench`: the sequencer through the stock OpenROAD flow (flow/seq/), then its worst setup and hold slack with each of the slow and fast Liberty loaded alone, 5 % derate, and the router's violation count (doc/seq_flow.md); no corner applies |
| logic | logic_bench, logic_unknown | `python3 -m scgain.logicbench`: the Icarus testbench benches/logic/seq_tb.sv with its reference model and reset test, on the RTL and on the gate netlist that Yosys synthesises (doc/seq.md); no corner applies |
| core loop | ota_stability of `signoff/core.toml` | the loop bench on the extracted core alone, with unit currents into NU and PU diodes and the divider taps as ideal references |

Every whole-stage bench is a plain deck that signoff runs with one set of options: gear integration, reltol
5e-4, abstol 1e-11, vntol 1e-5, rshunt 100 GOhm and trtol 2 (doc/failures.md has the reasons). Every transient
bench starts from the operating point with en low, holds en low for 100 ns so that every flip-flop is reset,
drives clk and en from a hub buffer with 300 fF of line, puts 200 fF on each input pin, and reads its samples on
the rising edge of the clk pin. The clock carries a time point every 0.25 to 0.5 ns through each edge and the
2 ns after it and every 2 ns for 20 ns more, and en every 0.25 to 1 ns through its ramp and up to 160 ns after
it (`benches/clock.sp`, `benches/enable.sp`), because a step that fails to converge there is not recovered. The loop and noise benches give x and cmfb their DC level through bench-only
noiseless servo resistors of 2 MOhm, which open above 150 kHz.

## Schematic and extraction

The amplify and settle benches at tt, nominal sample, on the schematic core (`--schematic`) and on the
extracted core, with the design of commit bfea0ad (trtol 2, rshunt 1 TOhm):

| Figure | Schematic | Extracted | Difference |
|---|---|---|---|
| Gain at code 8 | 3.9979 | 3.9960 | -0.048 % |
| Settling error, 0 C | 0.00030 % | 0.00028 % | |
| Settling error, 85 C | 0.00075 % | 0.00059 % | |
| Analysis time of amplify | 93 s | 96 s | |

The gain differs by more than 0.02 %. The drawn x node carries about 85 fF of wiring a side (the schematic
estimated 20 fF), and each C2 unit, the middle unit of its half-row under the TopMetal1 strip that joins the
top plates, carries about 0.09 fF more to x than a C1 unit. That extra feedback capacitance alone lowers the
gain by about 0.07 %. The offset is static and well inside the trim range, which the trim removes, and the
trim's step model takes its wiring at t from the same extraction. Settling differs by less than 0.001 %.

## CPU time

The times below are the wall time of one run, the longest of the bench's runs, read from the run folders of the
CI run at commit 5595f3c on a clean clone with nothing else running, while the runs shared the eight cores. A
whole-stage transient of about 9 us takes 80 to 110 s on the extracted core, against the plan's 30 s.

| Bench | Runs | Longest run | Sum |
|---|---|---|---|
| trim | 12 samples, five transients each | 569 s | 6116 s |
| offset | 16 samples | 94 s | 1331 s |
| amplify | 10 | 111 s | 988 s |
| settle | 6, two transients each | 204 s | 1145 s |
| wakeup | 3, transients of 13 and 14 us | 283 s | 841 s |
| powerup | 3, transients of 7.6 and 8.6 us | 201 s | 567 s |
| model | 3, OTA decks, opening step and one amplify transient | 134 s | 390 s |
| clkgen | 3 | 64 s | 181 s |
| powerdown | 3 | 48 s | 126 s |
| power, vground | 1 each | 100 s | 199 s |
| loop, startup, noise, model_sfdr, ota_dc, ota_ac | 20 | 21 s | 117 s |
| flow, logic | 1 each | 49 s | 50 s |

The stage's checks took 26.5 min and its planted faults 223 s after them, most of that the model bench under the
trim bus fault. `.ci/run` took 30 min 47 s of wall time (206 min of CPU), 47 s over the plan's 30 minutes.
With the clock generator deck's two supply ramps merged into one, `.ci/run` at commit 4082a71 on a clean clone,
with nothing else running, exited 0 in 29 min 42 s (201 min of CPU), both configurations at SIGNOFF PASS.
`.ci/run` at commit 7f5eb88, which changed documents only, on a clean clone of another machine of eight cores
with nothing else running, exited 0 in 42 min 15 s (282 min of CPU), both configurations at SIGNOFF PASS with
the same figures as at commit 5595f3c. The runs read from its folders took longer: the longest trim sample 782 s
against 569 s, the amplify runs 1300 s in sum against 988 s, the offset runs 1927 s against 1331 s; the stage's
checks took 36.3 min and its planted faults 304 s. The CI time stands in `signoff/pending`.
The run of commit 3f11e1a, before the power gate and the time points, took 26 min 32 s.

## Results of the CI run

### Run of commit 5595f3c

`.ci/run` at commit 5595f3c on a clean clone, with a copy of the shared folder beside it and nothing else
running, exited 0 after 30 min 47 s. `signoff/core.toml` and `signoff/scgain.toml` both ended with SIGNOFF PASS:
every row met, no run stopped, and the three planted faults of the stage and the layout fault of the core were
caught. The core is extracted, the bias, clock generator, power gate and sequencer are schematics.

| Row | Limit | Figure | Where |
|---|---|---|---|
| gain_error | +-0.15 % | -0.068 % (range -0.068 to +0.042 %) over 12 samples | ff_hot sample 2 |
| amplify_typical | 3.97 to 4.03 | 3.9957 | tt |
| amplify_corners | 3.97 to 4.03 | 3.9944 to 3.9985 | ff_hot sample 2 |
| input_offset | 1 mV | 0.054 mV | tt, 16 samples |
| settling | 0.05 % | 0.0018 % | ss_cold, 85 C |
| wakeup | 0.1 % | 0.0019 % | ss_cold |
| powerdown_current | 200 nA | 173.5 nA | ff_hot |
| active_power | 270 uW | 166 uW | tt |
| input_noise | 120 uVrms | 88 uVrms | tt |
| virtual_ground_ratio (stretch) | at least 20 | 112 | tt |
| ota_stability | 60 deg | 92.0 deg | ff_hot, 85 C |
| cmfb_stability | 45 deg | 90.2 deg | ff_hot, 85 C |
| bias_startup | 3 us | 0.87 us | ss_cold, 85 C |
| model_agreement | 0.03 pp | +0.011 pp | ss_cold |
| sfdr (stretch) | 66 dB | 92.0 dB | tt, model |
| powerdown_input_current (project row) | 10 nA | 0.24 nA | ff_hot |
| powerup_rdy_low (project row) | 0.1 V | 80 uV | ss_cold |
| powerup_run_time (project row) | 5 us | 3.70 us | ss_cold |
| powerup_ready_time (project row) | 9 us | 7.70 us | ss_cold |
| clock_nonoverlap (project row) | 5 ns | 6.22 ns | ff_hot |
| clock_early_lead (project row) | 3 to 5 ns | 3.40 to 4.61 ns | ff_hot, ss_cold |
| ready_time (project row) | 9 us | 7.27 us | ss_cold |

Each trim sample: tt -0.0472, -0.0585, +0.0424, -0.0436; ss_cold -0.0396, -0.0516, +0.0402, -0.0353; ff_hot
-0.0559, -0.0682, +0.0405, -0.0537 (%). The amplify bench now reads its second level on the first edge after
the step (edge 9), one cycle earlier than before; at tt that reads a gain 0.006 % lower (3.9957 against 3.9960).

Two CI runs before it failed on stopped runs, and their causes are in doc/failures.md: at commit 3d649ff the
amplify run of ss_cold sample 2 and the model bench's amplify run at ss_cold stopped at the rise of p1, and at
commit e66c5c0 the settle run at ff_hot and 0 C stopped 55 ns after en. Every other row of those runs was met
with the figures above within their last digit.

### Runs against the stops, outside CI

The amplify deck was run with ngspice directly, on copies of the decks that signoff writes, over 96 cases: tt,
ss and ff with seeds 1 to 8 at 1.08 and 1.32 V and 0 and 85 C, code 7, on the extracted core. These were
diagnostic runs to find the causes, not checks of the project.

| Stimulus and design | Length | Stopped |
|---|---|---|
| before (design of commit 01cde26) | 1.4 us | 2 of 96 (one at the rise of en, one operating point) |
| time points through each clk edge and en, bias pins | 10.3 us | 0 of 96 |
| the same with the power gate, en points to 100 ns | 1.4 us | 3 of 96 (reset release) |
| the same, en points to 160 ns | 1.4 us | 0 of 96 |
| low-leakage clock generator and power gate, rshunt 1 TOhm | 10.3 us | 1 of 96 (operating point) |
| the same, rshunt 100 GOhm | 10.3 us | 0 of 96 |
| the same with the 2 ns points through the phase edges, ss only | 10.3 us | 0 of 32 |

### Run of commit 3f11e1a

`.ci/run` at commit 3f11e1a on a clean clone, with a copy of the shared folder beside it and nothing else
running, exited 0 after 26 min 32 s of wall time. `signoff/core.toml` ended with SIGNOFF PASS and
`signoff/scgain.toml` with SIGNOFF OPEN: 25 of its 27 rows met, and the two that were not are the ones on the
pending list, powerdown_current (508.6 nA) and gain_error (the check of tt sample 2 at 1.08 V and 0 C stopped
again, the other 11 samples within -0.0617 to +0.0590 %). 188 pytest tests passed. Every figure of the run of
commit 7cf7838 below came out the same, and the clock generator deck, now at 0.2 ns, met its rows at all three
corners: gap 7.39 ns (ff_hot), lead 3.32 to 4.26 ns, rdy 7.27 us, in 236 to 239 s a run. The model bench took
93 to 108 s a corner and the planted faults 189 s. The three planted faults of the stage and the layout fault
of the core were caught.

### Run of commit 7cf7838

`.ci/run` at commit 7cf7838 on a clean clone, with a copy of the shared folder beside it, exited 2.
`signoff/core.toml` ended with SIGNOFF PASS. `signoff/scgain.toml` ended with SIGNOFF FAIL, because the clock
generator deck stopped at ff_hot at a clk edge (doc/failures.md), so its three rows had no value there. The deck
now holds its step to 0.2 ns and met all three rows at ff_hot in `signoff sim` (gap 7.39 ns, lead 3.32 ns, rdy
7.27 us). The other failed items were the two rows on the pending list. Every row below is judged on the
extracted core where the stage is simulated, and the figures of the rows that earlier runs recorded moved by
less than their last digit.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_error | +-0.15 % | -0.0617 % (range -0.0617 to +0.0590) in 11 of 12 samples | tt sample 4 | not judged: tt sample 2 stopped |
| model_agreement | +-0.03 pp | +0.0066 pp (tt +0.0004, ff_hot +0.0040) | ss_cold | met |
| sfdr (stretch) | at least 66 dB | 91.9 dB, model | tt | met |
| logic_bench, logic_unknown | 0 | 0 and 0 | | met |
| logic_setup_slack, logic_hold_slack | at least 0 | 4.4324 ns, 0.1248 ns | | met |
| logic_route_violations | 0 | 0 | | met |
| ota_gain (project row) | at least 56 dB | 57.42 dB | ff_hot | met |
| ota_gain_swing (project row) | at least 52 dB | 56.98 dB | ff_hot | met |
| ota_phase1_margin (project row) | at least 70 deg | 83.89 deg | ss_cold | met |
| ota_phase2_margin (project row) | at least 70 deg | 77.37 deg | ss_cold | met |
| ota_slew_current (project row) | at least 24 uA | 24.76 uA | tt | met |
| clock_nonoverlap (project row) | at least 5 ns | 8.25 ns at tt, 10.85 ns at ss_cold | ff_hot stopped | see above |
| clock_early_lead (project row) | 3 to 5 ns | 3.34 ns at tt, 4.26 ns at ss_cold | ff_hot stopped | see above |
| ready_time (project row) | at most 9 us | 7.27 us | ff_hot stopped | see above |
| powerdown_current | 200 nA | 508.6 nA | ff_hot | missed, pending |
| input_offset, settling, wakeup, active_power, input_noise, amplify, loop, startup rows | | 0.054 mV, 0.0019 %, 0.0023 %, 166 uW, 88 uVrms, 3.99595 and 3.9943, 92.0 and 90.2 deg, 0.87 us | | met |

The three planted faults of the stage were caught: `startup_sense_net` fails bias_startup, `trim_bus_reversed`
fails model_agreement and `seq_output_sync_reset` fails logic_bench. The core's `core_xn_track` fails its LVS.

### Earlier runs

All figures are from the `signoff run` of `.ci/run` at commit ad1d53f on a clean clone with a copy of the
shared folder beside it. The core is the extracted one in every whole-stage row, and the bias block, clock
generator and sequencer are schematic. Each row was judged at tt, ss_cold and ff_hot, at 0 and 85 C where the
row asks for it, and over the mismatch samples it names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_error | +-0.15 % | -0.062 % (range -0.062 to +0.059) in 11 of 12 samples | tt sample 4 | not judged: one run stopped |
| input_offset | +-1 mV | 0.054 mV, mean plus 3 sigma of 16 samples | tt | met |
| settling | 0.05 % | 0.0019 % | ss_cold, 85 C | met |
| wakeup | 0.1 % | 0.0023 % | ss_cold | met |
| powerdown_current | 200 nA | 509 nA | ff_hot | missed, pending |
| active_power | 270 uW | 166 uW | tt | met |
| input_noise | 120 uVrms | 88 uVrms, estimate | tt | met |
| virtual_ground_ratio (stretch) | at least 20 | 105 | tt | met |
| amplify_typical | 3.97 to 4.03 | 3.9960 | tt | met |
| amplify_corners | 3.97 to 4.03 | 3.9943 (range 3.9943 to 3.9987) | tt sample 1 | met |
| ota_stability | 60 deg | 92.0 deg | ff_hot, 85 C | met |
| cmfb_stability | 45 deg | 90.2 deg | ff_hot, 85 C | met |
| bias_startup | 3 us | 0.87 us | ss_cold, 85 C | met |
| powerdown_input_current (project row) | 10 nA | 0.21 nA | ff_hot | met |
| ota_stability of the core alone (`signoff/core.toml`) | 60 deg | 92.4 deg | | met |
| model_agreement, sfdr, logic rows | | not built | | pending |

`signoff/core.toml` ended with SIGNOFF PASS: the kit's DRC with no error, LVS matched, the extraction, the loop
row and the planted layout fault. `signoff/scgain.toml` ended with SIGNOFF FAIL, because the trim check of tt
sample 2 at 1.08 V and 0 C stopped at its first time point, where its operating point with en low fails
(doc/failures.md), so the gain_error row was not judged. The same check stopped in the mismatch run too. Every
other failed item is on the pending list. After the run the gain_error row was listed in `signoff/pending`
with its figure and the stopped sample, since it cannot be judged until that stop is removed.

The planted faults of both configurations were caught: `startup_sense_net` fails bias_startup, and
`core_xn_track` fails LVS of the core.

A second `.ci/run` on a clean clone at commit ff432c5, after the mismatch statistics moved to the run folders,
took 19 min 36 s of wall time (146 min of CPU) and ended the same way: core SIGNOFF PASS, and the stage's
SIGNOFF FAIL on the stopped trim check of tt sample 2.

### CI runs of the attempts against the stops

Three more `.ci/run` runs on clean clones tried the changes against the stops (doc/failures.md). At commit
1da1e48 (trtol 0.5, bias stack nodes pinned) CI took 39 minutes of wall time with two other simulations
beside it, the core signed off, and the stage ended with SIGNOFF FAIL because the trim check of ss_cold sample 2
at 1.08 V and 0 C stopped at 2.2995 us; every other row was met or pending, with the same figures as above
within their last digit (gain error -0.061 % over the 11 other samples, offset 0.079 mV, power-down 514 nA).
At commit c7ec224 (trtol 2, pins kept) the stage stopped two offset samples and a trim check, and the run was
ended before the stage finished. The stage then went back to the design of commit 32ae420. `.ci/run` at commit
328f65e on a clean clone, with a copy of the shared folder beside it, took 25 min 44 s of wall time while two
other simulations shared the cores, and exited 0: the core SIGNOFF PASS, and the stage SIGNOFF OPEN, the
one failed item being gain_error, whose trim check of tt sample 2 at 1.08 V and 0 C stopped at its operating
point as before and which is on the pending list.

## Outside CI

The runs of this section were made on earlier designs, each named below, and were not repeated after the
sequencer's power gate, the low-leakage clock generator and the time points of the clock and enable went in
(commits 3d649ff to 5595f3c). Their figures are those designs' figures.

### Crossings

`make crossings` ran on the design of commit bfea0ad, on the extracted core, with the options above but rshunt 1 TOhm, which
the options had then. startup, loop and settle run at 0 and 85 C at each crossing, since their rows ask for
both, amplify at the crossing's own temperature, and powerdown at the hot crossings. Every run finished at its
first try.

| Crossing | Gain | Settling (%) | OTA PM (deg) | CMFB PM (deg) | Start-up (us) | Power-down (nA) | Input current (nA) |
|---|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | 3.9962 | 0.0006 | 94.2 | 90.4 | 0.80 |  |  |
| ss, 1.08 V, 85 C | 3.9958 | 0.0019 | 94.2 | 90.8 | 0.87 | 23 | 0.40 |
| ff, 1.08 V, 85 C | 3.9953 | 0.0016 | 91.6 | 90.3 | 0.64 | 391 | 0.03 |
| ff, 1.32 V, 0 C | 3.9962 | 0.0013 | 92.0 | 90.2 | 0.60 |  |  |
| sf, 1.08 V, 85 C | 3.9957 | 0.0017 | 92.8 | 90.5 | 0.75 | 136 | 0.20 |
| sf, 1.32 V, 0 C | 3.9961 | 0.0008 | 93.1 | 90.3 | 0.71 |  |  |
| fs, 1.08 V, 85 C | 3.9956 | 0.0012 | 92.8 | 90.4 | 0.76 | 75 | 0.39 |
| fs, 1.32 V, 0 C | 3.9965 | 0.0006 | 93.1 | 90.3 | 0.71 |  |  |
| ss, fast passives, 1.08 V, 0 C | 3.9954 | 0.0011 | 92.0 | 90.9 | 0.74 |  |  |
| ff, slow passives, 1.32 V, 85 C | 3.9963 | 0.0020 | 94.1 | 90.2 | 0.75 | 509 | 0.21 |

The input common mode at vcm + 0.1 V and vcm - 0.1 V at ss_cold (findings 4 and 12 of the design review):

| Bench | vcm + 0.1 V | vcm - 0.1 V | Limit |
|---|---|---|---|
| amplify gain | 3.9965 | 3.9957 | 3.97 to 4.03 |
| settle, 0 C | 0.00008 % | 0.00010 % | 0.05 % |
| settle, 85 C | 0.0019 % | 0.0020 % | 0.05 % |

Every crossing meets its row except the power-down current, which misses at the fast hot crossings (391 nA at
ff, 1.08 V, 85 C and 509 nA with slow passives) as it does at ff_hot; that row stands in `signoff/pending`.

### Mismatch

`make mismatch` ran the trim bench over 8 fixed-seed samples at each corner, and the offset bench over 48
samples at tt (`signoff sim signoff/scgain.toml offset --corner tt --samples 48`), on the extracted core at
commit ad1d53f. The trim bench trims each sample at 1.2 V and 27 C and prints the worst gain error over 1.08 and
1.32 V, 0 and 85 C. Twenty samples trimmed to code 7 and four to code 8.

| Corner | Samples | Mean (%) | Sigma (%) | Worst (%) | abs(mean) + 3 sigma (%) |
|---|---|---|---|---|---|
| ff_hot | 8 | -0.0158 | 0.0502 | -0.0709 (sample 7) | 0.1663 |
| ss_cold | 8 | -0.0076 | 0.0433 | +0.0589 (sample 4) | 0.1374 |
| tt | 6 | -0.0339 | 0.0357 | -0.0617 (sample 4) | 0.1410 |

Each sample:

- ff_hot: 1: -0.0453, 2: -0.0495, 3: -0.0546, 4: +0.0590, 5: -0.0346, 6: +0.0334, 7: -0.0709, 8: +0.0363
- ss_cold: 1: -0.0385, 2: -0.0342, 3: -0.0406, 4: +0.0589, 5: -0.0229, 6: +0.0336, 7: -0.0533, 8: +0.0360
- tt: 1: -0.0426, 3: -0.0462, 4: -0.0617, 5: -0.0275, 6: +0.0343, 7: -0.0599
- tt: no value from sample 2, 8 (run stopped)

Every sample that gave a figure meets the gain_error row (+-0.15 %), the worst being -0.071 % (ff_hot sample 7).
Two tt samples gave none: the 0 C check of sample 2 at 1.08 V stopped at its first time point, and that of
sample 8 at 1.32 V at the rise of en (doc/failures.md). They are misses of the run, not of the row, and they
stay listed.

| Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 48 | +0.0028 | 0.0167 | +0.0378 (sample 43) | 0.0529 |

The input offset, |mean| plus 3 sigma over 48 samples, is 0.053 mV against 1 mV, and no offset run stopped.

### Third harmonic

`make hd3` at commit 19f5ba4 ran one 10 kHz period at 0.8 Vpp differential output through the whole stage at tt,
extracted core (`benches/sine.sp`, 100 end-of-phase-2 samples, 15.7 min of one core beside a CI run), and the
model's SFDR bench at tt. The stage read a third harmonic of -89.8 dBc (SFDR 89.8 dB) and the model -91.9 dBc
(SFDR 91.9 dB), so the model is 2.1 dB below the transistors against the 6 dB that the check allows, and the
check passes. Before the model took the charge that x keeps at the p1e opening from `benches/opening_step.sp`,
it read -122.7 dBc for a held sine and -111.5 dBc for a moving one, and the check missed by 33 and 21.7 dB;
doc/model.md records the diagnostic runs that found the source.

### Trim codes

`make codes` ran before the core was drawn, on the schematic with the estimated 1.5 fF at t and at trtol 7. The
code step was 0.095 % and the range -0.71 % to +0.73 %. The extracted wiring at t gives a step of 0.102 % in the
trim's model.

| Code | 0 | 7 | 8 | 15 |
|---|---|---|---|---|
| Gain | 4.0292 | 4.0021 | 3.9983 | 3.9715 |
| Error | +0.73 % | +0.05 % | -0.04 % | -0.71 % |

![Gain against trim code](trim_codes.png)
