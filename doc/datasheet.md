# scgain datasheet

scgain amplifies a differential sensor signal by 4 for the hub's ADC. In phase 1 (clk high) the auxiliary
capacitors C3 and C4 drive the output to nearly its final value while the OTA's error is stored on the input
and feedback capacitors C1 and C2. In phase 2 (clk low) C1 takes the input and C2 the output, and the stored
error cancels the OTA's offset and most of its finite-gain error. The result is sampled by the ADC on the
rising edge of clk.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Clock | 1 MHz, 50 % duty cycle; high is phase 1 |
| Input common mode | VDD/2; the crossing runs cover VDD/2 +- 0.1 V at ss_cold |
| Input range | 0.2 Vpp differential |
| Output range | 0.8 Vpp differential around VDD/2, 1 pF load a side |
| Input window | the input may change only in the first 30 ns of phase 1 |
| Trim | 4 static bits, about 0.1 % a step from -0.75 % to +0.75 % of C2, code 8 in the middle |

## Capacitors

| Group | Value a side | Units | Phase 1 | Phase 2 |
|---|---|---|---|---|
| C1, input | 2.5 pF | 20 of 125 fF | outer plates of both sides tied | outer plate on the input |
| C2, feedback | 0.625 pF and trim | 5 | outer plate to vcm | outer plate on the output |
| C3, auxiliary input | 2.5 pF | 20 | outer plate on the input, inner plate on x | outer plates tied, inner plate to vcmi |
| C4, auxiliary feedback | 0.625 pF | 5 | between the output and x | outer plate to vcm, inner plate to vcmi |
| Trim | 15 units of 5 fF through a 5 fF series capacitor | 16 | | each group to its own or the opposite C2 outer plate |

## Start-up and power-down

When en rises, the bias starts at once, and the clock generator holds phase 2 for four clock cycles while the
sequencer synchronises en. During that time x is held at vcmi, the C2 outer plates at vcm and the C3 outer
plates on the inputs, so the first phase 1 starts from a known charge whatever the power-down lasted. rdy rises
six cycles after synchronisation, 7.3 us after en in the benches. With en low the clock stops at the first gate,
the bias and the divider draw no current, and x, t, cmfb and the outputs are held at 0 V.

## Characteristics

Figures from the CI run at commit ad1d53f recorded in doc/verification.md, on the extracted core with the bias
block, clock generator and sequencer from their schematics, worst case over the corners, temperatures and
mismatch samples of each row.

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| Gain at code 8 | tt | 3.9960 | 3.97 to 4.03 |
| Gain at code 8 | every corner, 3 samples | 3.9943 to 3.9987 | 3.97 to 4.03 |
| Gain error after trim | trimmed at 1.2 V and 27 C, held over 1.08 to 1.32 V and 0 to 85 C, 11 of 12 samples | -0.062 to +0.059 % | +-0.15 % |
| Trim step | from the extracted wiring at t | 0.102 % | |
| Input offset | mean plus 3 sigma, 16 samples | 0.054 mV | 1 mV |
| Settling error of a 0.8 Vpp step | end of phase 2, 1 pF a side | 0.0019 % | 0.05 % |
| Output error 10 us after en | | 0.0023 % | 0.1 % |
| Input noise, differential | tt, estimate from .noise and kT/C | 88 uVrms | 120 uVrms |
| Active power | tt, 1 MHz | 166 uW | 270 uW |
| Power-down current | ff_hot, clk running | 509 nA | 200 nA, not met |
| Input current in power-down | 0.2 V across the inputs | 0.21 nA | 10 nA |
| OTA phase margin | both phase networks | at least 92.0 deg | 60 deg |
| CMFB phase margin | | at least 90.2 deg | 45 deg |
| Bias start-up | from en to 5 % | at most 0.87 us | 3 us |
| rdy after en | clkgen bench, schematic | 7.27 us | 9 us |

![Gain against trim code, tt, schematic before the core was drawn](trim_codes.png)

The power-down current misses its limit because the sequencer's kit cells and the clock generator leak about
440 nA at ff_hot with en low. A power gate for the sequencer alone (doc/pgate.md) brought the stage to 350 nA,
and a clock generator redrawn for leakage to 170 nA, but ngspice does not yet simulate either through every
bench (doc/failures.md), so neither is in the stage.

## Layout

The core is 206.8 x 351.3 um: the capacitor array of both sides with its ring of dummy units on top, the OTA
under it and the CMFB beside the OTA (doc/core_layout.md). The stage's wiring joins the OTA outputs (otap,
otan) to outp and outn, and the supply, nbias and CMFB phase pieces that the core labels on each block.

![Core layout](core_layout.png)

## Port changes against the plan

The blocks carry a few ports more than the plan lists. capnet and core take the park pair and the phases p1i
(p1 or park) and p2t (p2 and not park) from the clock generator, which makes them; capnet also takes vdd and
vss for its switch wells and trim buffers and brings out the trim nodes tp and tn as probe nodes. cmfb
takes nbias, the reference of its switched capacitors, and vdd and vss. The C2 output switches follow p2t, so
they are open while the stage is parked.

The core brings out the OTA's outputs as otap and otan, apart from the network's outp and outn, and the stage
joins them, so that the loop bench can break the loop at drawn pins. It also brings out x (xp, xn) and cmfb for
the loop and noise benches. The sequencer has a reset port of its own (rst_n), which the stage ties to en.
