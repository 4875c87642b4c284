Design review
=============

The plan was reviewed before design work and again after its first revision. The table keeps the fatal and
serious findings with the fix that the design carries and the test or run that covers each. The cases of the
second review of the plan follow it, numbered R1 to R4, the findings of the reviews of the landings,
numbered L1 to L8, and those found while drawing and building, numbered D1 onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Switch noise frozen on an isolated x island reached the input at 1.43 mV/fC, 136 to 143 uV at tt.
     - fatal
     - C1 and C2 stay on x in both phases, C3 and C4 drive the output in phase 1, so charge on x is weighted by
       1/C1.
     - noise bench (x-island term, .noise with the switches in place), input_noise row
   * - 2
     - A clock left running in power-down cost 20 to 30 nA a flip-flop at ff_hot.
     - fatal
     - clk is gated with en at the first gate of clkgen and en resets every flip-flop.
     - powerdown bench with clk at 1 MHz, powerdown_current row at ff_hot
   * - 3
     - The settling budget left out switch RC, branch-limited slewing and the two-pole penalty.
     - serious
     - Switches sized to a tenth of the loop time constant from the switch-resistance table, 30 uA branches.
     - settle row at every corner and at 0 and 85 C, loop rows, sizing tables
   * - 4
     - x followed the input common mode and left the pair 20 mV of headroom at ss_cold.
     - serious
     - Input-side outer plates tied between the sides, x restored to vcmi through C3 and C4 each phase 1.
     - crossing runs at vcm + 0.1 V and vcm - 0.1 V, ss_cold (make crossings)
   * - 5
     - Offset sensitivity of 0.4 to 1.43 mV/fC gave 1 to 7 mV at 3 sigma.
     - serious
     - Small NMOS switches at x, the C4 switch half the width of the C3 one.
     - input_offset row, 16 samples
   * - 6
     - The wake-up row did not say when it reads the output, and rdy rose only at 10 us.
     - serious
     - The last end-of-phase-2 sample completed by en + 10 us is read, for two timings of en, and rdy must be
       high then.
     - wakeup row
   * - 7
     - An input step late in phase 1 corrupted that sample.
     - serious
     - The input may change only in the first 30 ns of phase 1, and the settle bench steps 5 ns into phase 1
       through the source impedance.
     - settle row
   * - 8
     - About 130 transients of 60 s each did not fit 30 minutes on 8 cores.
     - serious
     - Each check applies both input levels in one transient; bench CPU times are recorded.
     - doc/verification.md
   * - 11
     - With every outer plate tied between the sides, x had no common-mode reference after wake-up.
     - fatal
     - C2 and C4 outer plates go to vcm, and x, t and the C2 outer plates are parked while run is low.
     - wakeup row at every corner, operating point with en low (powerdown bench)
   * - 12
     - With floating ties x followed the input common mode at 0.78 V/V.
     - serious
     - The fix of 11.
     - crossing runs at vcm + 0.1 V and vcm - 0.1 V
   * - R1
     - After a long power-down the floating C3 outer plates could leave x far from vcmi at the first phase 1.
     - serious
     - While run is low, x is held at vcmi, the C2 outer plates at vcm and the C3 outer plates on the inputs.
     - wakeup bench with the C3 outer plates preset to opposite rails
   * - R2
     - A settle bench that takes its reference from later cycles subtracts errors that recur every cycle.
     - serious
     - The reference is the same circuit and input with the last two cycles four times longer, compared with the
       first sample after the step and with a steady full-scale sample.
     - settle row
   * - R3
     - A power-gated fallback with the phase lines decaying to 0 V would short the inputs through the PMOS
       switches.
     - serious
     - Only the sequencer is power-gated (see L1). The clock generator stays powered and holds phase 2 with
       both tie switches open in power-down.
     - powerdown bench: input current with 0.2 V across the inputs, row powerdown_input_current (at most 10 nA)
   * - R4
     - No clk edge was assigned to the phases, so the ADC might sample the prediction.
     - serious
     - clk high is phase 1, the ADC samples on the rising clk edge, and p2 falls after that edge.
     - every bench samples on the rising edge of the clk pin and steps its input from it
   * - L1
     - Holders keeping the phase lines high while the clock generator's supply is gated would feed the gated rail
       back through each driver's PMOS and well, so the power-down current would stay near 536 nA.
     - fatal
     - No line is held by a holder. The sequencer runs behind its own gate (spice/pgate.spice): only gates cross
       the boundary, and always-on AND stages with a long pull-up force run and rdy low. The clock generator
       stays on the always-on supply and parks on low-leakage devices (65 nA at ff_hot against 244 nA). The
       gated rail's ramp, which had stopped ngspice, simulates since the enable carries time points through it
       (doc/failures.md).
     - powerdown row at ff_hot; the bench prints the stage current, the gate's own current, the gated rail and
       the input current at 0.2 V (row powerdown_input_current)
   * - L2
     - The gated sequencer would power up unreset, and the state rdy = 1, run = 0, count = 3 never left.
     - fatal
     - rtl/seq.sv converges from every state: the count saturates and rdy follows run. The power gate's
       always-on power-good (rail detector and two delays) holds the reset and the outputs until the rail is up.
     - logic bench (logic_bench, logic_unknown): all 128 flip-flop states loaded with en high on the RTL and on
       the synthesised gate netlist, and every flip-flop at x at start-up; the earlier RTL with the stuck state
       failed it in 414 checks. benches/powerup.sp (rail from 0 V, rdy flip-flop preset high, en 200 ns before
       and 300 ns after a clk edge) with the rows powerup_rdy_low, powerup_run_time and powerup_ready_time
   * - L3
     - A runner of the project's own repeated runs that ngspice stopped on with other integration settings.
     - serious
     - Plain decks run by signoff with one set of options. Pins got their capacitance, and the stops at ss_cold
       clock edges were traced to the truncation tolerance, which also left the gain 0.13 % unconverged; the
       options set trtol 2. The remaining stops were traced to Newton failing on a long step through the kit's
       flip-flops at a clock edge, from which the compiled PSP models do not recover. The benches' clock and
       enable now carry time points through every edge, the phase edges after it and the 160 ns after en, so
       no step across a switching event is longer than about 0.8 ns (doc/failures.md). The operating point
       that failed at 0 C is finding D5.
     - every row in CI and every crossing run at its first try; a stopped run fails its row
   * - L4
     - The trim returned an end code for a part it could not trim, and assumed 1.5 fF of wiring at t.
     - serious
     - A part whose best code leaves more than half a step is refused; the step model takes Ct from the
       extraction.
     - tests/test_trim.py, just inside and outside each end of the range and with a C2 unit missing
   * - L5
     - The loop bench broke the loop with sources inside the core and the noise bench read instance names,
       which a flat extraction does not keep.
     - serious
     - The OTA outputs are core pins of their own (otap, otan), joined to the network's outputs one level up;
       x and cmfb are labelled core pins; the noise bench groups devices by their gate nets.
     - ota_stability in signoff/core.toml on the extracted core; cmfb_stability and input_noise on the extraction
   * - L6
     - Extraction and the one-thread layout checks could push CI past 30 minutes.
     - serious
     - The configurations run side by side, and each bench's time is recorded. The clock generator's deck runs
       on time points instead of a 0.2 ns step ceiling, and the amplify deck reads the first edge after its
       step. The CI times are in doc/verification.md; the CI time stands in signoff/pending.
     - CI wall time in doc/verification.md
   * - L7
     - Three runners of the project's own kept corner tables beside the configuration.
     - minor
     - Every runner of the project's own is gone, and the corners live in the configuration alone. The OTA
       checks are plain decks (benches/ota_dc.sp, ota_ac.sp, ota_tran.sp) and so is the clock generator and
       sequencer check (benches/clkgen.sp); the sizing sweeps outside CI keep their own model lines.
     - the OTA rows and the clock rows (clock_nonoverlap, clock_early_lead, ready_time) of signoff/scgain.toml
       at every corner in CI
   * - L8
     - The datasheet gave the gain as inverting, and the settling, bias start-up and power-down input current
       for wider conditions than their benches had.
     - serious
     - Sign corrected; each row names its bench's condition.
     - datasheet and README rows
   * - D1
     - Found while drawing: the drawn x node carries about 85 fF of wiring a side against the 20 fF estimate,
       and each C2 unit about 0.09 fF more than a C1 unit, so the extracted gain at tt sits 0.05 % below the
       schematic's.
     - minor
     - None needed: the offset is static and inside the trim range, and the trim's step model takes Ct from the
       extraction.
     - amplify and trim rows on the extracted core; comparison in doc/verification.md
   * - D2
     - Found while drawing: C3 and C4 of a side cannot share the array centre, since a five-unit group has no
       centroid on a 10 x 10 grid; their common centroid sits 38 um from it.
     - minor
     - C3 and C4 of each side share one centroid, so a linear gradient still cancels in their ratio, and the two
       sides are point-symmetric. The ratio only sets the phase-1 prediction, which phase 2 corrects.
     - gain_error over mismatch (make mismatch)
   * - D3
     - Found while drawing: the CMFB's load on each output is 149 fF drawn at typical capacitance, and above
       150 fF at the slow capacitor corner even on the schematic.
     - minor
     - None: 150 fF is a budget of the plan, not a row; the settling and stability rows carry the real load.
     - settle and loop rows on the extracted core at every corner
   * - D4
     - Found while drawing: Magic extracts each finger as a device, which made a whole-stage transient 1.6 times
       slower than the schematic's.
     - serious
     - The stage simulates Magic's extraction with the parallel fingers of each device merged (scgain.extraction),
       which signoff checks against the schematic.
     - CI wall time in doc/verification.md; tests/test_extraction.py
   * - D5
     - Found while tracing the stops: with en low eighteen stack nodes of the bias sat between two off devices,
       held by leakage and rshunt alone, and at 0 C the operating point of one mismatch sample failed there on NaN
       from the kit's resistor model.
     - serious
     - Thirteen of them are pinned to the rail their stack sits at. One operating point of 96 still failed with
       the power gate in the stage, and rshunt at 100 GOhm let every one of them converge.
     - every whole-stage run of CI finds its operating point; a failed one fails its row
   * - D6
     - Found while building: the kit's PCell library writes and deletes a fixed file name in TMPDIR while it
       loads, so two KLayout processes that load it at once broke the layout script.
     - minor
     - The Makefile gives the layout script a TMPDIR of its own.
     - not covered by a test; a layout build that fails stops CI
   * - D7
     - Found while building the logic bench: Icarus 13 does not compile the kit's cell models (an ifnone path
       beside an edge-sensitive one), so the gate netlist could not be simulated as shipped.
     - minor
     - The logic bench writes a copy of the models without their timing blocks and runs the gate netlist at
       zero delay; timing is judged by the flow's slack rows on the routed sequencer.
     - logic_bench on the gate netlist; logic_setup_slack and logic_hold_slack
   * - D8
     - Found while building the flow: en and rst_n reach the sequencer asynchronously, and clkg is clk AND en,
       so the reset can be released on a clock edge.
     - minor
     - None needed: at the first clkg edge after release every flip-flop except the first synchroniser stage
       loads its reset value again, so a missed edge delays rdy by one cycle (at most 8.0 us against 9 us). The
       flow bounds en and rst_n by a 5 ns maximum delay and takes them out of hold analysis.
     - logic bench (en rising on each clock edge and phase, rdy within 9 us); ready_time row
   * - D9
     - Found while building the model: the plan's residual (1/(b2 A))(1/(b1 A) + e) took b1 as C4 over every
       capacitor at x (0.098). With a steady input the charge on C1 and C2 does not move in phase 1, so the
       prediction sees C4/(C3 + C4), about 0.2, and e enters with the opposite sign. The plan's 0.017 % at
       56 dB is about twice the real residual (0.0045 % at tt).
     - minor
     - None needed in the circuit: the budget was pessimistic. The model uses the corrected form, and its
       phase-1 settling keeps the loop factor over every capacitor at x (0.094 at tt).
     - model_agreement at every corner; tests/test_model.py on ideal networks
   * - D10
     - Found while checking the model's spectrum: the stage's third harmonic at 10 kHz and 0.8 Vpp is -89.8 dBc
       on the extracted core at tt, static and real (it falls with the amplitude and does not move with
       tolerances ten times tighter), against -122.7 dBc in a model of the OTA's curvature alone. It comes from
       the charge that x keeps when p1e opens the two NMOS x-side switches, which depends on the phase-1 output.
     - minor
     - None needed in the circuit: the SFDR is about 90 dB against the 66 dB of the stretch row. The model takes
       the step of x at the opening from a block run of the core at the corner (benches/opening_step.sp).
     - model_sfdr and model_agreement in CI; make hd3 outside CI (doc/verification.md)
