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

Whole-stage transients stopped with "timestep too small" at clock edges, naming the node vdd or clk, in about
one run of ten. Three causes were found and removed. The supply pin sat behind 0.5 Ohm with only device
capacitance on it, so the fixture now drives the pin directly and the macro carries 7.5 pF of its own
decoupling. The clk pin was driven from an ideal source through 100 Ohm, a stiff node on which runs still stopped
at clock edges in about one of ten mismatch samples with any tolerance set, so the fixture now drives the pin
from a kit buffer (sg13g2_buf_2) on the supply, with 300 fF of line; sixteen offset samples that lost two runs
before all finished. A charge tolerance of 1e-15, taken over from the first clock generator's bench, failed two of sixteen
offset samples at the third clock edge; the kit's default of 1e-14 passed the same samples and ran faster.

Even so, about one whole-stage run in ten still stopped, at the rise of en or at a flip-flop transition of the
sequencer, and a runner of the project's own repeated each stopped run with other integration settings. A plain
40 us wake-up deck at tt then stopped at a clk edge with "trouble with node inp": the input pin sat behind the
1 kOhm source with nothing on it but switch junctions, a stiff node like the clk pin before it. A retried CI run
named the clock driver's inner node at the rise of en, which the fixture drove from an ideal source. The
input pin had no capacitance, which every real pin has, so the fixture now puts 200 fF of pad, bond and line on
each input pin and drives en from a buffer and 300 fF line as it drives clk. The runner is gone: signoff runs
every whole-stage bench as a plain deck with one set of options, a run that stops is a failed check, and the
powerdown and startup decks no longer set options of their own. The stops that remained are traced in the
next two sections.

## OTA cascodes out of saturation on the real bias

The first OTA was sized against ideal cascode references, and its NMOS cascodes ran at half the reference
current density. The bias block's ncas suits a cascode at the unit density, so in the stage the fold nodes sat
at 0.34 to 0.45 V and the cascodes were 88 to 189 mV out of saturation at the swing ends. In the stage this
showed as an OTA gain near 51 dB, a virtual-ground ratio of 15, a trimmed gain error of -0.53 % at 1.08 V and
85 C, and a settling error of 0.19 to 0.28 % at 85 C, where the output drifted 1.7 mV/us through the phase
(amplify, trim, vground and settle benches at tt and ss_cold). The OTA now makes its own cascode gate levels
from 2.5 uA replicas on ncas and pcas, so the shared lines only drive two small triode gates, and the bench of
the OTA takes its bias from the real bias block. The same benches then read a ratio of 130, a worst trimmed
error of -0.056 % and a settling error of 0.0004 %.

## Power-down current over its limit

The powerdown bench reads 529 nA at ff_hot against 200 nA. The sequencer's kit cells leak about 200 nA and the
clock generator 244 nA with en low. The fix is the power-gating header of the plan for the digital part, with
always-on gates holding the phases and rdy. Its first build is described below.

## Noise bench read nonsense device totals

The first noise bench took the per-device integrated noise that ngspice prints after .noise. With the kit's
OSDI devices these totals read up to 8e5 V, although the total output noise read 122 uV (tt, phase-1
network). The device spectra themselves add up to the total spectrum at every frequency, so the bench now
writes the spectra and integrates them itself, and fails when they do not add up to the total within 2 %.

## Transients stopped at clock edges at ss_cold

Whole-stage transients stopped with "timestep too small" within about a nanosecond of a clock edge. The node
that ngspice names is the first non-converged node in netlist order, so it is always a bench node (the clock
driver's inner node, clk, inp, outp or rdy) and says little about where the iteration fails. Two of thirty
crossing transients stopped with the kit's sg13g2_buf_2 as the clock driver, and a buffer with 2 fF on its
inner node moved the stop without removing it. The amplify bench was then run over sixteen mismatch samples at
ss_cold (1.08 V, 0 C) for each change below (seventeen runs with the nominal one), on the extracted core unless stated.

| Change | Runs stopped of 17 |
|---|---|
| sign-off options (gear, reltol 5e-4, abstol 1e-11, vntol 1e-5, rshunt 1e12) | 3 |
| the same on the schematic core | 3 |
| reltol 1e-4 | 4 of 13 finished |
| KLU solver | 3 |
| abstol 1e-9 | 3 |
| the kit's default abstol and vntol | 4 |
| maximum time step 1 ns | 4 of 13 finished |
| clk and en driven by ideal sources | 2 of 12 finished |
| clk and en from one inverter | 4 |
| clk and en from the kit's sg13g2_buf_2 | 3 |

The stops depend on the sample more than on any setting: sample 5 stopped in six of the eight variants, each
time at a different clock edge. No ff_hot sample of the same sets stopped.

The cause is the time-step control. With ngspice's default truncation tolerance (trtol 7) the step grows
across the clock edges until the charge on the capacitor network is integrated coarsely: the same sixteen
samples read gains up to 0.13 % apart from the converged value (sample 4: 3.99256 against 3.99791), which
trtol 1, 2 and 3 agree on within 0.0002 %. The stops come at the same edges. The table continues with the
truncation tolerance alone changed.

| trtol | Runs stopped | Gain of samples 1 and 4 | Mean analysis time |
|---|---|---|---|
| 7 (default) | 3 of 17 | 3.99748, 3.99256 | 62 s |
| 3 | 1 of 17 | 3.99437, 3.99791 | 76 s |
| 2 | 0 of 17 | 3.99438, 3.99791 | 97 s |
| 1 | 0 of 21 | 3.99439, 3.99792 | 107 s |

The sign-off options now set trtol 2. The gain and settling figures of earlier records were made at trtol 7
and carry errors of that size.

Two runs at tt and 0 C still stopped with trtol 2, both trim checks of mismatch samples: one at the first time
point, one 0.6 ns into the rise of en. With rshunt at 100 GOhm both ran through, but a CI run with 100 GOhm then
stopped five runs at tt and ff_hot at the start of the third clock ramp, so the options kept 1 TOhm. About one
whole-stage transient in forty still stopped. The two causes found next are below.

## Newton failed in the kit's flip-flops at clock edges

A reduced deck holds four of the kit's sg13g2_dfrbpq_1 in a toggling chain with the fixture's buffered clock,
20 us long. Over 36 runs (twelve clock delays at tt, at ss with 1.08 V and 0 C, at ff with 1.32 V and 85 C, the
flip-flops on the ideal supply), 5 stopped with "timestep too small" at trtol 2, 5 at trtol 1 and none at
trtol 0.5. Twelve runs with the flip-flops replaced by inverters did not stop. Each stop came a fraction of a
nanosecond into a clock ramp, after the step had grown to its longest in the quiet half period: the saved
points end on a step of 1 ns, the attempt after it fails, and every retry at an eighth of the step fails down
to 1e-21 s. The node ngspice names is the last one that failed a convergence test, the clock driver's inner
node in every run, and not the cause. On the same chain behind a gated rail (11 of 12 stopped at trtol 2, see
the power gating below), abstol 1e-12 or 1e-10, vntol 1e-6, KLU, trap integration or rshunt left out stopped
9 to 12 of 12, and a maximum step of 0.2 ns none; on the gated clock generator deck an iteration limit of 100
stopped at the same time point as the default of 10.

Read from the public ngspice source of the OSDI load routine (not rebuilt here to confirm it for the
installed ngspice 45): the compiled models, the kit's PSP among them, are evaluated at the last Newton
iterate, which after a failed attempt is the point the iteration diverged to, while the built-in models start
each time point from a prediction. One failed attempt on a long step through the flip-flop's feedback then
leaves every shorter retry starting from the same diverged point. Keeping the first attempt short removes
the stops: the sign-off options were set to trtol 0.5, and the amplify bench at tt took 81 to 88 s with four
runs side by side, against 76 to 97 s at trtol 2 in the earlier records.

trtol 0.5 did not remove every stop, and with eight runs side by side it made every whole-stage transient
about 1.6 times longer (amplify at tt 126 s against 76 s), so CI took 39 minutes against the 30 of the plan.
The options are back at trtol 2, and the stops are listed open. In the CI run of commit 1da1e48 the trim check of ss_cold sample 2 at
1.08 V and 0 C stopped at 2.2995 us, the start of the third clock ramp, where the count flip-flops toggle for
the first time after reset and where runs had stopped with rshunt at 100 GOhm before. The last accepted point
is the ramp's breakpoint itself, so even the shortest first step after it fails. The CI run of commit c7ec224
at trtol 2 stopped the trim check of tt sample 2 at 1.32 V and 0 C at the same 2.2995 us. Both runs had
found their operating point only by source stepping, after gmin stepping failed, so the state that source
stepping leaves in the sequencer's floating flip-flop nodes is the next suspect; it is not traced yet.

## Operating point failed at 0 C in power-down

The trim check of tt sample 2 at 1.08 V and 0 C failed its operating point: gmin stepping, source stepping and
the transient operating point all ended on NaN in every node. The kit's OSDI resistor model (r3_cmc) of the
bias resistors warned that the voltage to its body passed vmax just before, and with ideal resistors in their
place (a diagnostic copy) source stepping found the point. With en low, eighteen stack nodes of the bias
sat between two devices that are both off, held by nothing but leakage and rshunt, and the iteration moved
them far enough for the resistor model to fail. Pinning thirteen of them to the rail their stack already
sits at with minimum devices, so that no off device takes a larger voltage, was tried; the five
left (nsw, pd5, pc2, pc4, vds1) lie inside stacked pairs that keep the leakage down. With the pins the same deck found its
operating point by source stepping and ran: gain 4.00024 at trtol 2 and 4.00023 at trtol 0.5. The power-down
current at ff_hot moved from 509 to 514 nA. The CI run with the pins at trtol 2 (commit c7ec224) then stopped
three runs (two offset samples and a trim check, two of them at 2.2995 us), against one in the run without
them, so the bias is back at its previous netlist and the stage at the design of commit 32ae420. Every device added to the netlist shifts the seeded mismatch draws
of the devices after it, so a sample number names a different set of mismatch values before and after.

## Power gating stopped every transient at the rail ramp

A header for the clock generator and the sequencer was built and simulated: two stacked PMOS devices on a
gated rail with 1.9 pF of MIM, an always-on NAND or NOR as the last stage of every phase line and of rdy,
forcing the parked state with its off side stacked, a rail detector with two delay stages as power-good, and
the sequencer reset from en AND power-good. The power-down bench read 136 nA at ff_hot (against 536 nA), the
input current 0.45 nA with 0.2 V across the inputs and the held phase complements within 1.5 uV of the rail.
Every transient that raised en, however, stopped with "timestep too small" 20 to 35 ns after en, as the gated
rail passed 0.35 to 0.55 V and most gated gates sat at their switching threshold together. Rail ramp rate,
rail capacitor, header strength and the power-good circuit moved the stop without removing it at all three
corners, and trtol 2 did not remove it either. The header is therefore not in the stage, and the power-down
row stays open. The sequencer's RTL change that makes every state converge went in on its own.

Third attempt, on reduced decks: the four-flip-flop chain above behind a gated rail (30 Ohm to 10 kOhm from
vdd, 1.9 pF) stopped in 11 of 12 runs at trtol 2, with an NMOS-side footer instead in 12 of 12, with the rail
joined to vdd by a 0 V source in 6 of 12, and on a supply source of its own in none of 12; at trtol 0.5 the
gated chain ran in 12 of 12. The gated clock generator and sequencer of the first attempt, run at trtol 0.5,
still stopped in 5 of 6 runs, 31 to 42 ns after en, during the rail ramp. A gated rail under the kit's
flip-flops can therefore not be verified with this simulator at present, and the power-down row stays open at
514 nA after three attempts.

## Sequencer gated alone, clock generator leakage cut broke the operating point

Since kit flip-flops behind a gated rail ran at trtol 0.5 in the reduced decks, the sequencer alone was moved
onto a gated rail (spice/pgate.spice), with the clock generator on the always-on supply. The power-up bench
ran at tt and ss_cold, and the power-down current fell from 514 to 350 nA at ff_hot (10.5 nA of it in the
power gate and the gated sequencer).

The clock generator was then redrawn with a long PMOS or a series pair of NMOS wherever a device is off while
parked, and leaked about 60 nA instead of 244 nA: the stage read 170 nA at ff_hot. With it, the operating point
with en low failed at ss_cold and 0 C (settle and power-up benches), with the same NaN from the bias resistor
model as before, because the middle node of every series pair sits between two off devices. rshunt at
100 GOhm let the operating point converge, but then the amplify run of the previous clock generator stopped
at the start of the third clock ramp (2.2995 us), the same point as in the earlier CI run with 100 GOhm, and a
power-up run stopped 40 ns after en at the rail ramp. A version without the series pairs converged but leaked
222 nA in all, and run never rose in its power-up run at ss_cold. The stage keeps the previous clock generator and
rshunt at 1 TOhm.

Two changes of the power gate came out of these runs. pg rose sharply in a quiet stretch between clock edges,
where ngspice takes its longest steps, and one settle run at ss_cold and 0 C stopped exactly there; pg now
ramps over about 20 ns through a 2 um long pull-up into 100 fF. The gated rail was held in power-down only by
leakage, so a small NMOS on the header gate now discharges it while the header is off. With both, and the
previous clock generator, the power-up bench ran at ss_cold and ff_hot and the settle bench at ss_cold, but
the wakeup run at ss_cold stopped 40 ns after en, at the rail ramp, where the flip-flops on the rising rail
resolve together. Every whole-stage bench raises en, so the power gate is not in the stage until the ramp
simulates; spice/pgate.spice and benches/powerup.sp are kept for it, and the power-down row stays open at
514 nA.

## Clock generator cut for leakage, later version

A later version of the cut clock generator traced the failed operating point with a supply sweep: near 0.15 V of supply
during source stepping the weak charging PMOS of a delay cell loses against rshunt and the phase loops snap
over. A small hold pair in each delay cell and one forcing device per generator, active only while run is low
and acting on the line that turns off first, removed it: no failure in 314 operating points over corners,
mismatch and 0 to 85 C, against 11 of 128 before. In 5 of them the accepted point carried up to 1.3 uA of
supply current error, which the first transient step corrects. Its block leaks 61.6 nA at ff_hot with en low
(from 244 nA), meets every timing target of the block bench at tt, ss_cold and ff_hot with the worst 300 fF
edge at 1.26 ns (ss_cold), and reads settling 0.0020 % at ss_cold on the extracted core. It has 235 devices
against 172, so its transients take about 1.75 times as long. Two more findings of that work: `set rndseed`
in .spiceinit does not make the kit's mismatch draws repeatable, `.option seed` does; and a single-finger PMOS
wider than about 15 um reads up to 35 times less off current in the kit's model, so every device stays at
5 um or less. The block bench benches/blocks/clkgen_seq.sp had not followed the sequencer's rst_n port and
stopped on "Too few parameters"; it now ties rst_n to en.
That netlist was never committed. It lived in a working folder outside the repository that was later removed,
so it is lost, and the power-down row waits for the cut to be redrawn from this record together with the
power gate.

## Layout script failed while another KLayout loaded the kit

`make extraction` stopped in layout/core.py with FileNotFoundError on /tmp/via_stack_code_pre.py while a
second checkout built its layout at the same time. The kit's PCell library writes a preprocessed copy of each
PCell module under a fixed name in TMPDIR, loads it and deletes it, so two processes that load the library at
once delete each other's file. The Makefile now gives the layout script a TMPDIR of its own under build/.

## Extracted core simulated 1.6 times slower than the schematic

Magic extracts every finger of a device as a device of its own, 400 for the 142 of the schematic, and an
amplify run on the extraction took 89 s of CPU against 55 s on the schematic (tt). The stage now simulates the
extraction with each set of parallel fingers merged into one device (`scgain.extraction`), junction areas
summed on the net of each diffusion; the gain is unchanged to 0.00001 and the run takes 66 s.

## Trim and noise benches read the wrong core

Once the core was listed with its layout, the trim bench still included `spice/core.spice` after signoff's
netlist, so ngspice saw two cores and kept the first with a warning, and the noise bench could not find the
core's devices in the netlist when the core was not listed. The trim bench now leaves out the include of every
block that signoff supplies, and the noise bench reads the schematic core when the netlist has none.

## Clock generator bench stopped at ff_hot

The first CI run of the plain clock generator and sequencer deck (`benches/clkgen.sp`) stopped at ff_hot with
"timestep too small" 0.3 ns into the falling clk ramp at 6.87 us, naming the clk node. It is the stop of the
kit's flip-flops at a clock edge described above: the deck ran at the default step ceiling of 20 ns, so the
first step into a ramp followed a long quiet stretch. The deck now holds its own maximum step to 0.2 ns, which
removed the stops of the reduced flip-flop decks, and ran at ff_hot in 7.5 min of one core against 55 s
before. The transient now ends at 8 us, after rdy falls with en, and leaves the restart after a short low
pulse to the logic bench, so a run takes 4 min (ss_cold).


## Model missed the stage's third harmonic

The first model read a third harmonic of -122.7 dBc at 10 kHz and 0.8 Vpp, tt, against -89.8 dBc from one
period of the whole stage on the extracted core, a miss of 33 dB against the 6 dB of the check. It took the
OTA's curvature as the only nonlinearity. Records at half amplitude, with each level held through its cycle
and with tolerances ten times tighter showed that the stage's harmonic is static and real, and splitting the
output's cubic term by where it enters traced it to the charge that x keeps when p1e opens the two NMOS
x-side switches, which depends on the phase-1 output. The model now adds that step of x, fitted from a short
block run of the core at the corner (`benches/opening_step.sp`), and reads -91.9 dBc (doc/model.md).

## Stops traced to the first step across a switching event

A trim check that stopped in the mismatch run was reproduced on its own (tt, seed 8, 1.32 V, 0 C, code 7).
Through the 2 ns ramp of en the step grew from 0.2 to 0.4 to 0.8 ns, Newton failed on the 0.8 ns step in
which the enable buffer switched the bias, the clock generator and the sequencer together, and every retry at
an eighth of the step failed down to 1e-20 s with NaN in every node. Iteration limits of 40 and 100 stopped at
the same point, a maximum step of 0.2 ns or time points every 0.1 ns through the ramp let it run.

The public source of ngspice's OSDI interface evaluates the compiled models, the kit's PSP among them, at the
solution of the last Newton iteration, and ngspice does not restore that solution after a failed step. The
built-in models restart a retried step from a prediction of the accepted points, the compiled ones from the
diverged point, so a step that fails once is not recovered (read from the source, not rebuilt here). Each
stop of this design was such a first failure: at the rise of en, at a clock edge where the flip-flops
switch, and at the gated sequencer's reset release. The truncation tolerance and the maximum step only made
those first failures rarer, at a large cost in time.

The benches' clock and enable therefore carry time points through every edge: each clk edge and the 2 ns
after it a point every 0.25 to 0.5 ns, and the 20 ns after that, through the phase edges, one every 2 ns
(`benches/clock.sp`), and en the same through its ramp and then every 0.5 ns up to 100 ns and every 1 ns up
to 160 ns after it (`benches/enable.sp`), the time in which the bias starts, the gated rail ramps up and the
sequencer's reset is released. ngspice lands on each point and restarts from it with a tenth of the gap, so
no step across these events is longer than about 0.2 ns after en, 0.4 ns near the clock edges and 0.8 ns
through the phase edges. The settling bench builds its irregular clock from one source an edge with the same
points. With a point only every 1 ns from 6 ns after en on, the CI run of commit e66c5c0 stopped the settle
run at ff_hot and 0 C 55 ns after en, where the rail ramps fastest; it runs with the 0.5 ns points.

The stage's amplify deck was run over 96 cases (tt, ss and ff, seeds 1 to 8, 1.08 and 1.32 V, 0 and 85 C,
code 7), 1.4 us and 10.3 us long. With the previous stimulus 2 of 96 short runs stopped, one at the rise of en
and one in its operating point (below). With the time points and the bias pins, none of 96 full runs stopped.
With the power gate in the stage and points up to 100 ns after en, 3 of 96 short runs stopped 100 to 115 ns
after en at ss and at 85 C, as rstn rose sharply where the slowly rising pg crossed the AND stage's threshold,
after a step of 0.64 ns. With points up to 160 ns none of 96 stopped. The points cost about 10 % of a
whole-stage run, and the window after en about 10 s more.

The first CI run with these points (commit 3d649ff) still stopped two runs at ss_cold, the amplify run of
sample 2 and the model bench's amplify run, both at 6.3123 us, 12.8 ns after the seventh rising clk edge.
With the low-leakage clock generator p1 rises about 17.5 ns after the clk edge at ss_cold, and at that edge
the step had grown to 3.1 ns after the 3 ns of points, so the next step crossed the switching of the gap cell,
the phase-1 drivers and the network's switches together. At the edges before it the step had been cut to
0.04 ns before p1 moved. The clock now carries a point every 2 ns for 20 ns after the first 3 ns of each edge,
and the stopped run of sample 2 runs through, reading a gain of 3.99468.

The operating points that failed are a second cause. The bias pins its stack nodes in power-down again
(`spice/bias.spice`), which let the check of tt sample 2 at 1.08 V and 0 C run. With the low-leakage clock
generator and the power gate, one of 96 operating points with en low still failed at ss, seed 5, 1.08 V and
0 C, on NaN from the kit's resistor model after source stepping, and rshunt at 100 GOhm let it and every
other of the 96 converge. The earlier CI run at 100 GOhm had stopped runs at the third clock ramp, which the
time points now cover, so the options set rshunt to 100 GOhm.

With the time points in place, the sequencer's power gate (`spice/pgate.spice`) is in the stage, and the clock
generator parks on low-leakage devices (doc/clkgen.md), each off PMOS long and each off NMOS single and narrow,
with no series pair added. The powerdown bench reads 173.5 nA at ff_hot against 509 nA before.

The clock generator's own deck now carries time points through its supply ramp, the edges of en and every clk
edge with the phase edges after it, in place of the 0.2 ns step ceiling, and runs in about a minute a corner
against four; its figures agree with the earlier runs within 0.01 ns and 0.001 us.

## CI over 30 minutes on a slower machine

`.ci/run` at commit 7f5eb88, which changed documents only, took 42 min 15 s (282 min of CPU) on a clean clone
of another eight-core machine, against 29 min 42 s (201 min of CPU) for the same runs at commit 4082a71, with
the same figures. Cause: a whole-stage transient takes 80 to 110 s on the extracted core against the plan's
30 s, so CI had less than a minute of margin, and that machine took about 40 % more CPU time for the same
simulations (the longest trim sample 782 s against 569 s). Fix: not made yet; the CI time is listed in
`signoff/pending`.
