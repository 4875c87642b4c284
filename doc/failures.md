# Design failures

Each entry is a failure met while the stage was built, with its cause and the fix.

## Park state dragged vcm to the rails

While run was low, the C2 output switches stayed on with the C2 outer plates on vcm, and the CMFB held cmfb
at nbias. During the bias start-up the OTA's common-mode output current then flowed into vcm through the park
switch, and vcm swung from 0.88 V to 0.04 V within 400 ns (scratch run with ideal phases, tt). The C2 output
switch now takes p2t, so it is open while parked, and the CMFB clamps cmfb to nbias and the outputs to vss only
while en is low. The sense capacitors wake up empty and the loop starts with the outputs near nbias.

## Gate leakage at x moved the loop bench's operating point

The loop bench holds x at its DC level through a bench-only servo resistor. With 1 GOhm the leakage into the
x node lifted x by 80 mV and the output common mode by 40 mV, and the phase-1 loop gain read 12 dB at 10 kHz.
The servo resistors are now 2 MOhm, which puts their corner below 150 kHz, well under the loop crossovers of 4 to
9 MHz.

## First clock generator was too slow to simulate

The first clock generator used stacked minimum-width NMOS devices, 14 um long delay devices and cross-coupled
drivers to save leakage. Its operating point did not converge, and a 15 us transient of the clock generator and
sequencer took 188 to 225 s. It was redrawn with single devices at L = 0.13 um and delay cells of 3 to 3.6 um,
whose operating point converges. The price is a power-down current of 244 nA at ff_hot instead of 50 nA.

## Transients stopped with timestep too small at clock edges

With the clk pin loaded only by gate capacitance behind the 100 Ohm driver, ngspice stopped at clock edges
with "timestep too small" at reltol 1e-3. The fixture now gives the clk line 300 fF, and the sign-off options
are gear integration at reltol 5e-4 with abstol 1e-11, vntol 1e-5, chgtol 1e-15 and rshunt 1e10. rshunt puts
10 GOhm from every node to ground, 24 pA at x, below the junction leakage there at 85 C. At reltol 1e-4 every
run finished, but a whole-stage transient took 112 s instead of 68 s.

## Power-down current over its limit

The powerdown bench reads 529 nA at ff_hot against 200 nA. The sequencer's kit cells leak about 200 nA and the
clock generator 244 nA with en low. The fix is the power-gating header of the plan for the digital part, with
always-on gates holding enb, the phases and rdy; it is not built yet.
