# scgain datasheet

scgain is a fully differential switched-capacitor amplifier with a gain of 4, placed ahead of the sensor hub's
ADC. It is built from IHP SG13G2 sg13_lv devices and cap_cmim capacitors, and runs from 1.08 to 1.32 V and 0 to
85 C on a 1 MHz clock. The OTA's offset and finite gain are compensated as Haug, Maloberti and Temes describe
("Switched-capacitor circuits with low op-amp gain sensitivity"). In phase 1 (clk high) the auxiliary
capacitors C3 and C4 drive the output to nearly its final value while the OTA's error is stored on the input and
feedback capacitors C1 and C2. In phase 2 (clk low) C1 takes the input and C2 the output, and the stored error
cancels the offset and most of the finite-gain error. The ADC samples the output on the rising edge of clk.
A 4-bit static trim sets the feedback capacitor in steps of about 0.1 %, so that each part can be trimmed to a
gain of 4 at test.

The macro is power-gated by the hub between bursts. With en low it draws no bias current and its clock stops at
the first gate, and after en rises it signals a valid output on rdy.

## Capacitor network

| Group | Value a side | Units | Phase 1 | Phase 2 |
|---|---|---|---|---|
| C1, input | 2.5 pF | 20 of 125 fF | outer plates of both sides tied | outer plate on the input |
| C2, feedback | 0.625 pF and trim | 5 | outer plate to vcm | outer plate on the output |
| C3, auxiliary input | 2.5 pF | 20 | outer plate on the input, inner plate on x | outer plates tied, inner plate to vcmi |
| C4, auxiliary feedback | 0.625 pF | 5 | between the output and x | outer plate to vcm, inner plate to vcmi |
| Trim | 15 units of 5 fF through a 5 fF series capacitor | 16 codes | | each group to its own or the opposite C2 outer plate |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode VDD/2, 0.2 Vpp differential full scale |
| outp, outn | output | outp - outn = 4 (inp - inn) is held at the end of phase 2, common mode VDD/2, 1 pF load a side |
| clk | input | 1 MHz, 50 % duty cycle, high is phase 1 (predict) and low is phase 2 (amplify) |
| en | input | high powers the stage; low stops the clock at the first gate and resets the sequencer |
| trim3..trim0 | input | static gain trim, code 8 in the middle, a higher code lowers the gain |
| rdy | output | high once the stage has run six cycles after en was synchronised |

The stage does not invert.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Clock | 1 MHz, 50 % duty cycle, edges of 1 ns or slower into the pin |
| Input common mode | VDD/2 (the crossing runs cover VDD/2 +- 0.1 V at ss_cold) |
| Source impedance | up to 1 kOhm a side with the pin's 200 fF |
| Input window | the input may change only in the first 30 ns of phase 1 |
| Output load | 1 pF a side |

## Timing

![Timing of clk, en, the phases, run and rdy at tt, schematic](timing.png)

The figure comes from the clock generator and sequencer bench (`benches/clkgen.sp`) at tt on the schematic.
While run is low the clock generator holds phase 2. When run rises, each rising clk edge ends phase 2 (p2
falls) and starts phase 1 (p1 rises after the non-overlap gap), and each falling edge ends phase 1: p1e falls
first, so that the switches on the OTA input side of C3 and C4 open before the rest, then p1 falls and p2 rises.
The ADC must sample on the rising clk edge, which is the end of phase 2.

| Parameter | Value | Source |
|---|---|---|
| Non-overlap gap between p1 and p2, shortest | 6.2 ns at ff_hot (8.2 ns at tt, 12.6 ns at ss_cold), limit 5 ns | clkgen bench, schematic, CI run of 5595f3c |
| p1e falls before p1 | 3.4 to 4.6 ns, limit 3 to 5 ns | clkgen bench, schematic, CI run of 5595f3c |
| p2 falls after the rising clk edge | 1.19 to 2.27 ns | clkgen bench, schematic, CI run of 5595f3c |
| run after en | 3.27 us (edge 4 of clkg), 3.70 us from a gated rail at 0 V | clkgen and powerup benches, schematic, CI run of 5595f3c |
| rdy after en | 7.27 us, 7.70 us from a gated rail at 0 V, up to 8.0 us when en rises on a clk edge, limit 9 us | clkgen, powerup and logic benches, CI run of 5595f3c |

## Characteristics

Unless a row says otherwise, every figure is the worst over tt, ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff,
1.32 V, 85 C), at 0 and 85 C where the row asks for it, and over the mismatch samples it names. "Extracted"
means the whole stage with the drawn core's extraction (OTA, CMFB and capacitor network) and the bias block,
clock generator, power gate and sequencer from their schematics, the sequencer as kit cells at transistor level. The run
is the `signoff run` of `.ci/run` named under each table, recorded in doc/verification.md.

| Row | Condition | Figure | Limit | Source |
|---|---|---|---|---|
| Gain at code 8 | tt | 3.9957 | 3.97 to 4.03 | extracted |
| Gain at code 8 | every corner, 3 samples | 3.9944 to 3.9985 | 3.97 to 4.03 | extracted |
| Gain error after trim | trimmed at 1.2 V and 27 C, held over 1.08 to 1.32 V and 0 to 85 C, 4 samples a corner | -0.068 % (range -0.068 to +0.042 %) | +-0.15 % | extracted |
| Input offset | mean plus 3 sigma, 16 samples, tt | 0.054 mV | 1 mV | extracted |
| Settling error of a 0.8 Vpp step | first sample after the step against the same sample with the step's cycles four times longer (time settling; the memory of the previous sample carried on x is not included), 1 pF a side, 0 and 85 C | 0.0018 % | 0.05 % | extracted |
| Output error 10 us after en | against the settled output | 0.0019 % | 0.1 % | extracted |
| Power-down current | ff_hot, clk running, en low | 173 nA, 10.3 nA of it in the power gate and the gated sequencer | 200 nA | extracted core, schematic bias, clock generator, power gate and sequencer |
| Input current in power-down | into inp, 0.2 V above inn, ff_hot | 0.24 nA | 10 nA (project row) | extracted |
| Active power | tt, 1 MHz | 166 uW | 270 uW | extracted |
| Input noise, differential | tt, estimate from .noise and kT/C | 88 uVrms | 120 uVrms | extracted |
| Virtual-ground ratio | tt, uncompensated over compensated | 112 | at least 20 (stretch) | extracted |
| OTA phase margin | both phase networks | 92.0 deg | at least 60 deg | extracted |
| CMFB phase margin | | 90.2 deg | at least 45 deg | extracted |
| Bias start-up | en to the unit currents within 5 %, the bias block alone, with gate loads and without the core | 0.87 us | 3 us | schematic |
| Model against transistors, gain error at code 8 | tt, ss_cold, ff_hot | +0.011 pp (ss_cold) | +-0.03 pp | model and extracted |
| SFDR, 10 kHz, 0.8 Vpp differential output | tt | 92.0 dB | at least 66 dB (stretch) | model |
| Third harmonic, 10 kHz, 0.8 Vpp differential output | tt, one period, `make hd3` at commit 19f5ba4 | -89.8 dBc | | extracted |
| Sequencer bench and reset test | RTL and gate netlist | 0 failures, 0 unknown outputs | 0 | Icarus |
| Sequencer routed, worst setup and hold slack | slow and fast Liberty, 5 % derate | 4.43 ns, 0.125 ns | at least 0 | OpenROAD flow |
| Sequencer routing violations | | 0 | 0 | OpenROAD flow |

Figures from the CI run at commit 5595f3c on a clean clone (doc/verification.md), except the third harmonic, which
`make hd3` gave outside CI on the design of commit 19f5ba4, before the power gate and the low-leakage clock
generator.

The blocks have rows of their own, held at tt, ss_cold and ff_hot in the same run:

| Block row | Figure, worst corner | Limit | Source |
|---|---|---|---|
| OTA open-loop gain at the output common mode | 57.4 dB (ff_hot) | at least 56 dB | schematic |
| OTA open-loop gain at 0.2 V a side | 57.0 dB (ff_hot) | at least 52 dB | schematic |
| OTA phase margin alone, phase-1 network | 83.9 deg (ss_cold) | at least 70 deg | schematic |
| OTA phase margin alone, phase-2 network | 77.4 deg (ss_cold) | at least 70 deg | schematic |
| OTA slew current a side | 24.8 uA (tt) | at least 24 uA | schematic |
| Clock non-overlap gap | 6.22 ns (ff_hot) | at least 5 ns | schematic |
| p1e lead before p1 | 3.40 to 4.61 ns | 3 to 5 ns | schematic |
| rdy after en | 7.27 us | at most 9 us | schematic |

| rdy low in six cycles after a power-up, rdy flip-flop preset high | 80 uV (ss_cold) | at most 0.1 V | schematic |
| run after a power-up from a gated rail at 0 V | 3.70 us (ss_cold) | at most 5 us | schematic |
| rdy after a power-up from a gated rail at 0 V | 7.70 us (ss_cold) | at most 9 us | schematic |

![Gain error after trim against temperature at 1.08 and 1.32 V, extracted core](gain_error.png)

![Settling of a 0.8 Vpp step at ss_cold, extracted core](settling.png)

![Spectrum of the model's output, 10 kHz at 0.8 Vpp differential, tt](spectrum.png)

`tools/plot_datasheet.py` draws these curves and the timing figure from the run folders of the CI run at
commit 5595f3c: the trim bench's logs, the waveforms that the settle and clkgen decks write, and the record of
the model's SFDR bench.

## Trim procedure

The trim is applied at test, at 1.2 V and 27 C, with the part running at 1 MHz:

1. Set the trim pins to code 8 (trim3 high, the rest low) and raise en. Wait for rdy.
2. Apply a differential input of -0.09 V, and read the differential output on a rising clk edge at least one
   cycle later. Apply +0.09 V and read again.
3. Pass both (input, output) readings to `scgain.trim.trim_code`. It computes the gain and predicts the gain
   at every code from the trim's step model, whose wiring at the trim node t comes from the extraction of the
   drawn core (0.102 % a step). It returns the code whose predicted gain is nearest 4.
4. Program that code on the static trim pins.

A part whose best code still leaves more than half a step (0.051 %) is refused with an error, because the trim
cannot bring it into its bin. A gain outside 2 to 6, or two input levels less than 1 mV apart, is refused as
a reading that cannot be trimmed from. The code range covers -0.75 % to +0.75 % of C2 around code 8.

## Power-down and wake-up

The figures of this section come from the CI run of commit 5595f3c, extracted core.

With en low the bias and the vcm divider draw no current, the clock generator holds phase 2 with the clock
stopped at its first gate, and x, t, cmfb and the outputs are held at 0 V. The sequencer's rail is switched off
by its power gate, which holds run and rdy low with always-on gates (doc/pgate.md).
With 0.2 V across the inputs, inp draws 0.24 nA.

When en rises, the bias starts at once, and the sequencer's rail ramps up and its reset is
released by the gate's power-good within about 100 ns. The sequencer synchronises en on two clk edges and
releases the clock generator on edge 4. Until then the stage holds x at vcmi, the C2 outer plates at vcm and the
C3 outer plates on the inputs, so the first phase 1 starts from a known charge however long the power-down
lasted. rdy rises on edge 8, 7.3 us after en. The output read at the last sample before en + 10 us is within
0.0019 % of its settled value. A low pulse on en of any length restarts the sequence.

## Layout

The core is 206.8 x 351.3 um: the capacitor array of both sides in common-centroid placement with its ring of
dummy units on top, the OTA under it and the CMFB beside the OTA (doc/core_layout.md). It passes the kit's DRC
and LVS in the CI run of commit 5595f3c. The bias block, clock generator, power gate and sequencer are not drawn yet.

![Core layout](core_layout.png)

## Known limitations

- ngspice does not recover a step that fails to converge with the kit's compiled device models, so every bench
  of the stage gives its clock and enable time points through each edge (`benches/clock.sp`,
  `benches/enable.sp`, doc/failures.md). A testbench of your own that drives the macro must do the same, or
  it can stop with "timestep too small".
- Input noise is an estimate: ngspice has no periodic noise analysis, so the clocked noise is built from .noise
  of the core held in each phase and kT/C of the capacitor values.
- The SFDR figure comes from the model, with the OTA's measured DC transfer and the charge that x keeps when p1e
  opens its switches. One period of a 10 kHz sine through the stage at tt read -89.8 dBc of third harmonic,
  2.1 dB above the model, but the stage was not simulated over a long record or at the other corners.
- The bias block, the clock generator, the sequencer and its power gate are simulated from their schematics
  and are not drawn.
- The programmable gain setting (gains of 1 and 2) is not built. The 20-unit capacitor groups are split in
  groups of 5 so that it can be added by switching C1 and C3 units.
