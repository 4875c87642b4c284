# scgain

scgain is a hard macro for the sensor hub of a wearable monitor. It is a fully differential switched-capacitor
amplifier with a gain of 4 ahead of the hub's ADC, built from IHP SG13G2 sg13_lv devices and cap_cmim
capacitors. It runs from 1.08 to 1.32 V and 0 to 85 C on a 1 MHz clock, and is power-gated between bursts.
The OTA's offset and finite gain are compensated as described by Haug, Maloberti and Temes ("Switched-capacitor
circuits with low op-amp gain sensitivity", section "Low gain-sensitivity amplifiers and data converters"): in
the clock-high phase an auxiliary capacitor pair predicts the output, so the OTA error stored on the main
capacitors is almost the one it needs in the clock-low phase. A 4-bit static trim adjusts the feedback
capacitor in steps of about 0.1%.

```
                 +-------------------------------- scgain ---------------------------------+
  en ----------->| bias: beta multiplier, start-up, vcm/vcmi divider --> nbias pbias ncas   |
                 |                                                        pcas vcm vcmi    |
  clk ---------->| clkgen: clk AND en, non-overlapping p1 p1e p2 p1i p2t park  <-- run     |
                 |   clkg --> seq (rtl/seq.sv, kit cells): run, rdy -------------------------> rdy
                 |                                                                         |
  inp, inn ----->| core:  capnet (C1..C4, trim) -- x -- ota (folded cascode) -- cmfb ---------> outp, outn
  trim3..0 ----->|                                                                         |
                 +-------------------------------------------------------------------------+
```

## Pins and timing

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode VDD/2, 0.2 Vpp differential full scale |
| outp, outn | output | outp - outn = 4 (inp - inn) at the end of phase 2, 1 pF load a side |
| clk | input | 1 MHz; high is phase 1 (predict), low is phase 2 (amplify) |
| en | input | high powers the stage; low stops the clock at the first gate and resets the sequencer |
| trim3..trim0 | input | static gain trim, code 8 is the middle code, a higher code lowers the gain |
| rdy | output | high once the stage has run six cycles after en was synchronised |

The ADC samples the output on the rising edge of clk, which ends phase 2; p2 falls after that edge. The input
may change only in the first 30 ns of phase 1. After en rises, the stage holds phase 2 for four clock cycles
while the bias and references settle, then runs, and rdy rises within 9 us.

## Results

The table follows the characteristics of [doc/datasheet.md](doc/datasheet.md). Figures are from the `signoff
run` of `.ci/run` at commit 5595f3c on a clean clone, recorded in [doc/verification.md](doc/verification.md),
worst case over tt, ss_cold and ff_hot, 0 and 85 C where the row asks, and the mismatch samples it names.
"Extracted" is the whole stage with the drawn core's extraction and the bias block, clock generator, power
gate and sequencer from their schematics.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Gain at the middle code, tt | 3.97 to 4.03 | 3.9957 | extracted | met |
| Gain at the middle code, every corner, 3 samples | 3.97 to 4.03 | 3.9944 | extracted | met |
| Gain error after trim, 4 samples a corner | +-0.15 % | -0.068 % | extracted | met |
| Input offset, mean plus 3 sigma, 16 samples | +-1 mV | 0.054 mV | extracted | met |
| Settling of a 0.8 Vpp step, 1 pF a side: first sample after the step against the same sample with the step's cycles four times longer (time settling; the memory of the previous sample carried on x is not included) | 0.05 % | 0.0018 % | extracted | met |
| Output error 10 us after en | 0.1 % | 0.0019 % | extracted | met |
| Power-down current, ff_hot | 200 nA | 173 nA | extracted core, schematic clock generator, power gate and sequencer | met |
| Input current in power-down, into inp, 0.2 V above inn, ff_hot (project row) | 10 nA | 0.24 nA | extracted | met |
| Active power, tt | 270 uW | 166 uW | extracted | met |
| Input noise, tt, estimate from .noise and kT/C | 120 uVrms | 88 uVrms | extracted | met |
| Virtual-ground ratio, tt (stretch) | at least 20 | 112 | extracted | met |
| OTA phase margin | 60 deg | 92.0 deg | extracted | met |
| CMFB phase margin | 45 deg | 90.2 deg | extracted | met |
| Bias start-up, the bias block alone, with gate loads and without the core | 3 us | 0.87 us | schematic | met |
| Model against transistors, gain error at code 8 | +-0.03 pp | +0.011 pp | model and extracted | met |
| SFDR at 10 kHz, 0.8 Vpp, tt (stretch) | at least 66 dB | 92.0 dB | model | met |
| Sequencer bench and reset test | 0 | 0 failures, 0 unknown outputs | Icarus, RTL and gate netlist | met |
| Sequencer setup and hold slack, slow and fast, 5 % derate | at least 0 | 4.43 ns, 0.125 ns | OpenROAD flow | met |
| Sequencer routing violations | 0 | 0 | OpenROAD flow | met |

That `.ci/run` exited 0 in 30 min 47 s. A second one at commit 4082a71, after the clock generator deck's
supply was merged into one ramp, exited 0 in 29 min 42 s with both configurations at SIGNOFF PASS. A third,
at commit 7f5eb88 on another machine that took about 40 % more CPU time for the same simulations, exited 0 in
42 min 15 s with the same figures, over the plan's 30 minutes (listed in `signoff/pending`).
The core alone (`signoff/core.toml`) and the whole stage (`signoff/scgain.toml`) both end with SIGNOFF PASS:
the core with the kit's DRC with no error, LVS matched and the OTA phase margin on its extraction, the stage
with every row met and its three planted faults caught. The sequencer runs from a rail of its own behind a
power gate, and the clock generator parks on low-leakage devices, which brought the power-down current from
509 nA to 173 nA. The block rows of the project's own configuration (OTA gain, phase margin and slew current,
clock non-overlap, p1e lead, rdy time and the power-up rows) are in the datasheet.

![Core layout](doc/core_layout.png)

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Yosys with
read_slang, KLayout (for the kit's PCells), Magic, Icarus Verilog 13 (`iverilog`, `vvp`), OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (/opt/orfs/flow), the IHP SG13G2 kit under `PDK_ROOT`, make and Python 3 (numpy,
scipy, pytest, matplotlib, gdstk and klayout from `requirements.txt`). `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, draws and extracts the core, and runs the stage at typical (the amplify bench), printing its figures |
| `make check` | what `.ci/run` calls: the sequencer netlist, the core layout and its extraction, the pytest tests, the project's own layout rule check, `signoff run` on each configuration in `signoff/` side by side, and the pending list |
| `make layout`, `make extraction` | the core GDS in `build/layout/` from `layout/core.py`, and its extraction in `build/extracted/` |
| `make rules` | the project's own LU.b and wide-line spacing check on the drawn core |
| `make tables` | the gm/ID, switch-resistance and inverter delay tables under `doc/sizing/`, outside CI |
| `make crossings` | startup, loop, amplify and settle at ten crossing corners, powerdown at the hot ones, and amplify and settle at ss_cold with the input common mode at vcm + 0.1 V and vcm - 0.1 V, outside CI |
| `make mismatch` | the trim bench over 8 samples at each corner and the offset bench over 48 samples at tt, with their statistics, outside CI |
| `make codes` | the gain at the trim codes 0, 7, 8 and 15 at tt, outside CI |
| `make flow` | the sequencer through the stock OpenROAD flow, with its slack at the slow and fast corners (the flow bench of CI) |
| `make hd3` | a 10 kHz sine through the whole stage at tt, its third harmonic against the model's, outside CI |

You can run one bench at one corner while you work, for example
`signoff sim signoff/scgain.toml settle --corner ss_cold`.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: ota, cmfb, capnet, core, bias, clkgen and the top level scgain |
| layout/ | the core layout script (core.py with amp.py, capnet.py and drawing.py), the PCell export and the layout picture |
| rtl/seq.sv | wake-up sequencer, synthesised to kit cells into build/seq/seq.spice |
| benches/ | ngspice decks of the sign-off, the stage fixture, the block benches and the sequencer's Icarus testbench |
| flow/seq/ | the sequencer's OpenROAD flow: config.mk, SDC and the script that runs it |
| scgain/ | trim procedure, model, command benches, extraction merge, own layout rules, mismatch statistics |
| tests/ | pytest tests, their cases and the planted faults |
| tools/ | sizing sweeps, synthesis and netlist scripts |
| doc/ | datasheet, block and layout guides, design review, verification record and design failures |
