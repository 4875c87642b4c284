# Sequencer place and route

The wake-up sequencer (`rtl/seq.sv`) is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow of
the ihp-sg13g2 platform. This is the physical check of the RTL: it shows that the sequencer routes without a
violation and meets setup and hold at the kit's slow and fast corners with a 5 % derate. The stage's decks
do not use the routed layout. They keep simulating the sequencer at transistor level from the netlist that
`make seq` synthesises (`tools/synth_seq.sh`).

ORFS runs its own Yosys synthesis of the same RTL through `read_slang`. Both netlists have 19 cells with the
same seven `sg13g2_dfrbpq_1` flip-flops. The logic differs in a few gates, because the ORFS synthesis script
maps with its own abc settings.

## Running the flow

You need `FLOW_HOME` set to the ORFS flow folder, and `openroad` and `yosys` on the PATH. Then run:

```
make flow
```

This empties `build/flow/seq`, runs the flow there and prints the figures. Sign-off runs the same steps as the
command bench `flow` of `signoff/scgain.toml`, in its own run folder:

```
signoff sim signoff/scgain.toml flow --out build/sim/flow
```

| File | Contents |
|---|---|
| `flow/seq/config.mk` | ORFS design configuration |
| `flow/seq/constraint.sdc` | clock, port and derate constraints, read by the flow and by the timing report |
| `flow/seq/make_tracks.tcl` | routing tracks on the cells' grid |
| `flow/seq/fastroute.tcl` | global routing layers and their adjustment |
| `flow/seq/post_cts.tcl` | timing repair after the clock tree |
| `flow/seq/run.sh` | runs the flow, times each corner and collects the router's results |
| `flow/seq/report.tcl` | timing of the routed design at one corner |
| `scgain/flowbench.py` | runs `run.sh`, reads its reports and prints the figures |

`run.sh WORK` leaves these in `WORK`, beside the ORFS folders `logs`, `objects`, `reports` and `results`:

| File | Contents |
|---|---|
| `flow.log` | output of the ORFS make run |
| `timing_slow.rpt`, `timing_fast.rpt` | units, `check_setup`, worst slacks, electrical violators and the worst paths at one corner |
| `route.log`, `route_drc.rpt` | the detailed router's log and violation report |

## Settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `CORNERS` | slow fast | the flow repairs both corners, not only the typical one |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `sg13g2_stdcell_slow_1p08V_125C`, `sg13g2_stdcell_fast_1p32V_m40C` | the kit's corners, which cover the stage's 1.08 to 1.32 V and 0 to 85 C |
| `DIE_AREA`, `CORE_AREA` | 140 x 140 um, core 20 um inside | the platform's power ring reaches 16.5 um beyond the core |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | margin for the difference between the flow's timing and the final report |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | the SDC is read again once the tree is built, so that the output budgets count from the mean clock arrival, and the repair runs after that |
| `CTS_CLUSTER_SIZE` | 8 | the Liberty fanout limit of 8 also binds the clock buffers |
| `CTS_BUF_DISTANCE` | 100 um | the root needs a buffer distance on this platform |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 on Metal2 to Metal5 | with the tracks above, routing on this platform takes about a third of the time |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | fill is placed after detailed routing, and the decap cells carry Metal1 that the router has not seen |
| `NUM_CORES` | 2 | CI runs the flow beside the simulations |

## Constraints

The clock `clkg` has a period of 1000 ns, an uncertainty of 0.2 ns for setup and 0.05 ns for hold, and is
propagated once the tree is built. Every cell and net is derated by 0.95 early and 1.05 late. Inputs are
driven by `sg13g2_buf_2` and the fanout limit is 8.

| Port | Constraint | Reason |
|---|---|---|
| `run` | output delay 950 ns max and 0 min, 15 fF | the clock generator combines `run` with `clkg` while `clkg` is high, so `run` must settle within 50 ns of the rising edge |
| `rdy` | output delay 500 ns max and 0 min, 50 fF | a level that the hub reads over the wire from the stage's pin |
| `en` | max delay 5 ns, no hold check | asynchronous, synchronised by `sync[0]` and `sync[1]` |
| `rst_n` | max delay 5 ns to every reset pin, no removal check | asynchronous reset, tied to `en` in the stage |

The release of `rst_n` needs no recovery or removal window against `clkg`. At the first clock edge after the
release, every flip-flop except `sync[0]` loads its reset value again, and `sync[0]` is the first stage of the
synchroniser. Note that `clkg` is `clk AND en`, so the release can coincide with a clock edge. The 5 ns bound
keeps the reset wiring short.

The output delays are given with the `-reference_pin` that `at_mean_arrival` of `/opt/signoff/sdc.tcl`
picks once the tree is built.

## Timing report

`report.tcl` runs once for each corner, in its own OpenROAD session with only that corner's Liberty. It
reads `6_final.odb` and the flow's `6_final.spef`, sources the SDC with `::clock_tree_built` set, and reads
the SPEF again so that the port loads are timed. Both corners use the same parasitics, because the platform
has a single OpenRCX rule set.

The bench fails when the flow or a report fails, when `check_setup` finds an unconstrained endpoint or a
port without a delay, when the time unit is not 1 ns, and when a slack line is missing, repeated or not a
number. The violation count is the last `DRT-0199` count of the router log, which must agree with the number
of violations in the router's report.

## Results

Routed design, 6_final.odb with its OpenRCX parasitics, from `make flow` and `signoff sim` at commit cd4497d.
Both gave the same figures, and so did the CI run of commit 3f11e1a.

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | 4.4324 ns | 0.3627 ns |
| fast (1.32 V, -40 C) | 4.7670 ns | 0.1248 ns |

| Figure | Value | Limit |
|---|---|---|
| `flow.setup_slack_ns` | 4.4324 ns | at least 0 |
| `flow.hold_slack_ns` | 0.1248 ns | at least 0 |
| `flow.route_violations` | 0 | at most 0 |

The worst setup path is the 5 ns bound from `rst_n` to the reset pins. The worst clocked setup path is the
`run` output, with 49.3 ns of slack at slow. The worst hold path runs from the `run` flip-flop to the `rdy`
flip-flop.

The routed design holds 28 cells in 537 um2: the 19 synthesised cells, three clock buffers, one inverter that
the tree builder adds as a balancing load on a leaf (`clkload0`), four port buffers and one hold delay cell
(`sg13g2_dlygate4sd3_1`). The flow placed the delay cell between `sync[0]` and `sync[1]`, where the hold
slack at fast was 0.074 ns before repair, below the margin of 0.1 ns. It takes a small part of the
synchroniser's resolution time of almost a full period.

A run takes 40 to 50 s of wall time with two threads. The step summary at the end of `flow.log` counts about
10 s of it, and the timing report at both corners takes under a second.
