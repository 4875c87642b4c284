# Clock generator and wake-up sequencer

The clock generator (`spice/clkgen.spice`) turns the 1 MHz input clock into the
non-overlapping phases of the scgain switched-capacitor stage. The wake-up
sequencer (`rtl/seq.sv`) holds the stage parked for a few cycles after `en`
rises and then reports it ready. Both run from the core supply of 1.08 V to
1.32 V over 0 C to 85 C on IHP SG13G2 `sg13_lv` devices.

## Clock generator

The input clock is gated with `en` in the first NAND gate, with `en` on the
transistor next to the output, so nothing downstream toggles while `en` is low.
The gated clock leaves the block as `clkg` and clocks the sequencer.

Phase 1 is the clock-high half and phase 2 the clock-low half. Two identical
non-overlap generators are used. The main one drives `p1`, `p1e` and `p2`. The
parked one drives `p1i` and `p2t`. Each generator is a pair of NOR gates whose
feedback is taken from the loaded outputs through a delay cell, so a phase can
only rise once the other phase has actually fallen at its load.

On a rising clock edge `p2` falls a few gate delays after `clk`, which keeps the
ADC sample edge (the rising edge of `clk`) inside phase 2. `p1` and `p1e` rise
once the delayed `p2` has fallen. On a falling clock edge `p1e` falls first,
`p1` follows one lead delay later, and `p2` rises once the delayed `p1` has
fallen.

While `run` is low, the main generator requests phase 2 and the parked
generator requests `p1i`, so `p2` = 1, `p1` = `p1e` = 0, `p1i` = 1, `p2t` = 0
and `park` = 1. In steady operation `p1i` equals `p1 OR park` and `p2t` equals
`p2 AND NOT park`. Because the parked pair has its own request (`clkg OR NOT
run`), `p1i` stays high and `p2t` stays low across the rising edge of `run`
instead of glitching for one non-overlap time.

### Delay cells

The non-overlap delay is an inverter whose 0.3/3 um PMOS pull-up charges a 36 fF MIM capacitor, so only the
falling edge of the sensed phase is delayed. A gate capacitor would sit in inversion in one of the two cells of
each generator while parked and tunnel about 1.35 nA at ff_hot. Note that the MIM capacitor follows the cap
corners (0.9 times at cap_bcs), which shortens the gap at ff_hot further.

The lead delay that sets p1e ahead of p1 is driven from the phase-1 request s1. A 0.6/2 um PMOS charges a PMOS
gate capacitor of about 20 fF after s1 falls, and two inverters follow. The first of them has a 3/0.3 um PMOS
against a minimum NMOS, so it switches near vdd - |Vtp|. That threshold is lower at ss_cold, where the charging
current is also lower, and it keeps the lead inside 3 to 5 ns. Both generators use the same lead cell, so p1 and
p1i fall together.

### Drivers

Every output pair comes from a complementary driver: the true output through two inverters and the
complement through three, the first of them minimum size, so the skew is one small gate delay. The final
stages were first sized from the delay table in `doc/sizing/delay_table.csv` (plotted in
`doc/sizing/delay_table.png`), which `make tables` regenerates.

### Power-down leakage

With `en` low the generator is parked: `p1`, `p1e`, `p2b`, `p1ib`, `p2t` and `parkb` are low, the other lines
high. Every gate and driver exists in two forms, named by the level its output holds while parked (`_high` or
`_low`), and only the device that is off while parked is made for low leakage:

- An off PMOS is drawn at L = 0.3 um or longer. At L = 0.3 um it leaks about 0.6 nA/um at ff_hot against
  4.3 nA/um at L = 0.13 um, and has about half the drive of the same width.
- An off NMOS is a single device at L = 0.13 um, as narrow as its edge allows (0.2 um in logic, 1.2 um in the
  300 fF drivers). A longer NMOS leaks more in this PDK, so none is used.
- Outside the delay cells, the device that is on while parked stays at L = 0.13 um, so the edges back into
  the parked state, which set the lead and the fall of p1, keep their speed.

Series stacks are used only in the NAND and NOR gates, as before. A stack's middle node sits between two off
devices in power-down, held only by leakage, and many such nodes broke the stage's operating point in an
earlier cut (doc/failures.md). Keep every PMOS finger at 5 um or less, because the PDK's model reads up to 35
times too little off current for wider single fingers. The 6 um final PMOS devices therefore have two
fingers. Gate tunnelling is part of the budget as well: an inverted NMOS gate draws about 4.5 nA/um2 at ff_hot,
so no NMOS gate capacitor or long NMOS is used.

The block draws 65.0 nA at ff_hot with `en` low, against 244 nA before. The off devices of the four 300 fF
drivers take about 26 nA of it, and gate tunnelling about 13 nA in all. Leaving the parked state is now slower, so `p2` falls
later after `clk` and the 300 fF edges leaving the parked state take up to 1.19 ns at ss_cold.

### Ports

| Port | Direction | Load in the testbench | Function |
|------|-----------|-----------------------|----------|
| vdd, vss | supply | | core supply |
| clk | in | | 1 MHz clock, high is phase 1 |
| en | in | | enable, low stops the clock at the first gate |
| run | in | | from seq, low holds phase 2 |
| clkg | out | seq clock pins | clk AND en |
| p1, p1b | out | 300 fF each | phase 1 and complement |
| p1e, p1eb | out | 60 fF each | early phase 1 and complement |
| p2, p2b | out | 300 fF each | phase 2 and complement |
| p1i, p1ib | out | 300 fF each | p1 OR park and complement |
| p2t, p2tb | out | 300 fF each | p2 AND NOT park and complement |
| park, parkb | out | 60 fF each | NOT run and complement |

Port order: `clkgen vdd vss clk en run clkg p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb`.

## Sequencer

All flip-flops are reset asynchronously while `rst_n` is low. In the stage the sequencer runs from the power
gate's rail, and `rst_n` is `en` AND power-good (doc/pgate.md), so a short low pulse on `en` restarts the
sequence and `rdy` falls with `en`. The first two
flip-flops synchronise `en` to `clkg`. `run` rises two `clkg` cycles after
synchronisation and `rdy` six cycles after it. Both come straight from
flip-flops.

| Port | Direction | Function |
|------|-----------|----------|
| clkg | in | gated clock, rising edge |
| en | in | enable, active-low asynchronous reset |
| run | out | releases the phases |
| rdy | out | stage ready |

Port order of the generated netlist: `seq vdd vss clkg en rst_n run rdy`.

### Building the netlist

The netlist is generated in the build and is not kept in the repository. `make seq` runs
`tools/synth_seq.sh`, which reads the RTL with `read_slang`, maps flip-flops and logic to the
`sg13g2_stdcell_typ_1p20V_25C` Liberty and writes `build/seq/seq.json`, and then `tools/seq_spice.py`, which
takes the pin order of every cell from the `.subckt` lines of the kit's cell SPICE and connects `VDD` and
`VSS` to `vdd` and `vss`. The design maps to seven `sg13g2_dfrbpq_1` and twelve logic cells with no tie cells.

## Testbench

`benches/clkgen.sp` is a plain deck that `signoff` runs at any corner of the configuration. It connects the
clock generator to the generated sequencer, each through its own meter on one ramped supply so that their
currents read apart, drives
`clk` at 1 MHz with 1 ns edges through 100 Ohm and 300 fF, raises `en` at 100 ns and drops it at 7.5 us. A
second transient repeats the run with `en` held low to measure the power-down current. The supply ramp, the
edges of `en` and every clk edge with the phase edges after it carry time points 0.25 to 2 ns apart, because
a long step into those events stops ngspice in the kit's flip-flops (doc/failures.md); a run takes about a
minute. The restart after a short low pulse on `en` is checked by
the logic bench (doc/seq.md).
Run it at one corner with

```
signoff sim signoff/scgain.toml clkgen --corner ss_cold --samples 0 --out build/sim/clkgen
```

Three rows of the project's own configuration hold its figures at every corner: the non-overlap gap
(`clock_nonoverlap`, at least 5 ns), the lead of p1e (`clock_early_lead`, 3 to 5 ns) and the time from `en`
to `rdy` (`ready_time`, at most 9 us).

## Results

`benches/clkgen.sp` on the schematic, one `signoff sim` run at each corner with the low-leakage netlist, while
the deck still held its step to 0.2 ns. The CI run of commit 5595f3c, with the deck on time points, read the
same gap, lead and rdy time within 0.01 ns and 0.001 us, and a `signoff sim` run of that deck read 66.5 nA with
en low at ff_hot:

| Figure | tt | ss_cold | ff_hot | Target |
|--------|----|---------|--------|--------|
| gap_ns, shortest non-overlap | 8.22 | 12.65 | 6.22 | >= 5 |
| lead_ns, p1e fall before p1 fall | 3.67 | 4.59 | 3.39 | 3 to 5 |
| clk_to_p2_ns | 1.54 | 2.27 | 1.19 | > 0 |
| skew_ns, complement skew | 0.10 | 0.14 | 0.09 | < 0.3 |
| edge_ns, 10-90 % on 300 fF | 0.84 | 1.19 | 0.73 | about 1.3 at ss_cold |
| p1_first_ns | 493.3 | 488.8 | 495.4 | >= 20 |
| rdy_time_us | 7.27 | 7.27 | 7.27 | <= 9 |
| clkgen_run_ua | 4.06 | 3.58 | 4.84 | |
| clkgen_off_na, `en` low | 2.76 | 0.48 | 65.0 | <= 70 at ff_hot |

With this netlist, the powerdown bench at ff_hot read 328.65 nA for the whole stage, with the core from
its extraction and the sequencer still on the supply (174 nA of it), and 173.5 nA with the sequencer behind
its power gate. The settle bench at ss_cold reads a
settling error of 0.0002 % at 0 C and 0.00215 % at 85 C. The operating point with `en` low was also checked over
mismatch seeds 1 to 8 at ss (1.08 V, 0 C), tt (1.08 V, 0 C) and ff (1.32 V, 85 C), each a copy of the
powerdown deck run for 20 ns. All 24 converged, 21 of them by source stepping and 3 by gmin stepping. Every
run came up parked, with a supply current that held steady from 0.5 ns to 20 ns.

The figures below are from the previous clock generator, with single devices at L = 0.13 um.


Results from the schematic testbench of the earlier block runner, one run at each corner, 50 % crossings. The
plain deck, in the CI run of commit 3f11e1a on the schematic, read a gap of 8.25, 10.88 and 7.39 ns, a lead of
3.33, 4.26 and 3.32 ns and rdy at 7.27 us at tt, ss_cold and ff_hot.

| Result | tt | ss_cold | ff_hot | Target |
|--------|----|---------|--------|--------|
| p2 fall to p1 rise (ns) | 8.89 | 11.84 | 7.91 | >= 5 at ff_hot, < 15 |
| p1 fall to p2 rise (ns) | 8.73 | 11.59 | 7.78 | >= 5 at ff_hot, < 15 |
| p2t fall to p1i rise (ns) | 8.85 | 11.78 | 7.88 | >= 5 |
| p1i fall to p2t rise (ns) | 8.73 | 11.59 | 7.78 | >= 5 |
| p1e lead before p1 (ns) | 3.35 | 4.28 | 3.33 | 3 to 5 |
| p1e rise after p1 rise (ns) | -0.13 | -0.21 | -0.08 | about 0 |
| p2 fall after clk rise (ns) | 0.89 | 1.41 | 0.63 | > 0 |
| complement skew, worst (ns) | 0.05 | 0.09 | 0.04 | < 0.3 |
| first p1 pulse after run rises (ns) | 494 | 491 | 495 | >= 20 |
| run after en (us) | 3.27 | 3.27 | 3.27 | |
| rdy after en (us) | 7.27 | 7.27 | 7.27 | <= 9 |
| rdy after the 300 ns restart pulse (us) | 7.57 | 7.57 | 7.57 | |
| clkgen current, running (uA) | 3.97 | 3.45 | 4.99 | 15 shared |
| seq current, running (uA) | 0.21 | 0.18 | 0.51 | 15 shared |
| clkgen current, en low (nA) | 6.9 | 0.6 | 244 | <= 40 at ff_hot |
| seq current, en low (nA) | 4.0 | 0.4 | 200 | |

The lead row comes from a second run with the 3.6 um pull-down of the netlist; the first, with 3 um, read
2.78 to 3.67 ns and was short of 3 ns at tt and ff_hot. The other rows are from the first run, and the second
run repeated the non-overlap and power-down rows within 0.1 ns and 1 nA.

## Known limitations

The falling edge of `en` is asynchronous to the clock. If it falls during phase 1, the phases end early, and
`p1i` can dip for the few hundred picoseconds between `clkg` falling and `run` falling. This case is not
checked.
