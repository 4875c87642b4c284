# Wake-up sequencer

The sequencer (`rtl/seq.sv`) holds the stage in phase 2 after `en` rises and tells the hub when the output is
valid. It has seven flip-flops: two synchronise `en` to `clkg`, three hold a count of cycles after
synchronisation that saturates at 7, and two drive `run` and `rdy`. Every flip-flop is reset asynchronously by
`rst_n`. In the stage `rst_n` is tied to `en` and `clkg` is `clk` AND `en` from the clock generator, so the
sequencer gets no clock edge while `en` is low, and any low pulse on `en` clears it and restarts the sequence.
`make seq` synthesises it to kit cells (doc/clkgen.md).

| Port | Direction | Function |
|---|---|---|
| clkg | in | gated clock, rising edge |
| en | in | enable, synchronised before use |
| rst_n | in | asynchronous reset, active low, tied to en in the stage |
| run | out | high releases the clock generator's phases |
| rdy | out | high when the output is valid, never high while run is low |

## Timing

Counted in rising `clkg` edges after `en` rises:

| Edge | Event |
|---|---|
| 1 | first synchroniser stage high |
| 2 | en synchronised |
| 4 | run rises |
| 8 | rdy rises |
| 9 | count saturates at 7 |

At 1 MHz `rdy` rises 7.0 to 7.5 us after `en`. When `en` rises while `clk` is high, `clkg` rises with it and
that edge comes together with the reset release. Zero-delay simulation takes it as edge 1. A real flip-flop can
miss it (a recovery violation, which the synchroniser absorbs), and then `rdy` rises up to 8.0 us after `en`.
The limit is 9 us.

A flip-flop state that the logic cannot reach from reset (for example after a supply that comes up with `en`
already high) is left within one sequence: a state with `rdy` high and `run` low clears on the next edge, and
from any state both outputs are high by edge 9 and stay high.

## Testbench

`benches/logic/seq_tb.sv` drives `clk` at 1 MHz and `en` from its own stimulus, and builds `clkg` as `clk` AND
`en`, as the stage does. A reference model counts the `clkg` edges since `en` rose and gives the expected
`run` (4 edges or more) and `rdy` (8 edges or more), both low while `en` is low. For an `en` rise that comes
with a `clkg` edge, the model keeps both counts (edge taken and edge missed) until the outputs tell them apart,
and the outputs must then follow that count to the end of the sequence. The outputs are compared with the
model 0.25 ns after every `clk` edge and after every change of `en`. Every comparison that finds `run` or
`rdy` at x or z counts as an unknown output and as a failure.

| Section | Stimulus |
|---|---|
| power-up, en low | every flip-flop at x and `en` at x until 100 ns, then `en` low for 2 us and one whole wake-up |
| en rising | `en` rises in each `clk` phase, on each `clk` edge and 1 ns either side of them, and stays high for 12 us |
| en falling | `en` falls after 0 to 9 edges, in each `clk` phase and on each `clk` edge, stays low for 1 ns, 300 ns or 2 us, then restarts a whole sequence |
| random pulses | 2000 high and low pulses from 1 ns to 12 us, from a fixed seed |
| power-up states | all 128 states of the seven flip-flops loaded with `en` high, then 12 edges |
| unknown flip-flops | every flip-flop loaded with x while `en` is high, then `en` falls and a whole wake-up follows |

The power-up state section does not use the model. From each loaded state it checks that the load took, that
no edge leaves `rdy` high with `run` low, and that both are high from edge 9 on. At the end the testbench
fails if `en` never fell in one of the states 0 to 9 or never rose together with a `clkg` edge, so a change
of the stimulus cannot quietly drop a case. It prints its counts (`checks`, `failures`, `unknown_outputs`,
`worst_rdy_delay_ns`) and the line `seq_tb done`.

## Running the bench

The `logic` bench in `signoff/scgain.toml` runs `python3 -m scgain.logicbench`. It compiles the testbench
with the RTL in Icarus (`iverilog -g2012`), then synthesises the RTL to kit cells with `tools/synth_seq.sh`
in its own work folder and runs the same testbench on that gate netlist. It prints the sum of both runs as
`failures` and `unknown_outputs`, which the rows `logic_bench` and `logic_unknown` hold at 0. It exits
non-zero, and the rows fail, when iverilog, vvp or yosys is missing, a compile or synthesis fails, a run does
not print `seq_tb done`, or a count is missing, repeated or not a whole number.

```
signoff sim signoff/scgain.toml logic --corner tt --out build/sim/logic
```

No corner bears on it, so it runs once. Run by hand, `python3 -m scgain.logicbench` works in `build/logic`.

The kit's Verilog cell models stop Icarus 13 ("ifnone with an edge-sensitive path is not supported"), so the
bench writes a copy without the specify blocks and drives each cell's `delayed_*` nets straight from its
pins. The gate run is therefore zero-delay with no timing checks. It checks the mapping and the
level-sensitive reset of `sg13g2_dfrbpq_1`, not setup, hold or recovery. The testbench loads a gate-level
state by forcing the `delayed_D` net inside each flip-flop and pulsing a clock input of its own that is low
at every other time. Forcing the D pin itself would force the whole net, and the first synchroniser's D net is
`en`.

## Results

`signoff sim` of the `logic` bench at commit 9b8f0fc. The CI run of commit 3f11e1a read the same 0 failures and 0 unknown outputs.

| Run | Checks | Failures | Unknown outputs | Latest rdy after en |
|---|---|---|---|---|
| RTL | 30294 | 0 | 0 | 7500 ns |
| Gate netlist | 30294 | 0 | 0 | 7500 ns |

The planted fault `seq_output_sync_reset` (tests/faults/seq_output_sync_reset.patch) takes the asynchronous
reset off the `run` and `rdy` flip-flops. Since `clkg` stops while `en` is low, they keep their value through
a power-down. With the patch applied to a copy of the project, the bench read 10751 failures and 24 unknown
outputs (RTL 5344 and 12, gate netlist 5407 and 12).

## Simulation notes

- The RTL's reset acts on the falling edge of `rst_n`, so an RTL simulation that starts with `en` already
  low keeps x in every flip-flop. The testbench starts `en` at x and drives it low at 100 ns. The kit's cell
  models reset on the level.
- Icarus 13 returns 1 for `$isunknown` of a concatenation whatever its bits, so the testbench tests x and z
  with a reduction XOR.
- A flip-flop that powers up with x and `en` high stays x in simulation until `en` falls, although silicon
  holds a 0 or a 1. That case is covered by the 128 known power-up states instead.
