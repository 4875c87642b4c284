# Sequencer power gate

The power gate is not in the stage yet. Its power-up bench runs at ss_cold and ff_hot, but a wakeup run at
ss_cold stopped ngspice 40 ns after en, at the rail ramp (doc/failures.md), and every whole-stage bench raises
en. The stage runs the sequencer from vdd with en as its reset until the ramp simulates. The power-up bench presets
the rdy flip-flop through the instance name Xff_rdy, which tools/seq_spice.py wrote at commit 9c77861 and no
longer writes, so that naming must come back with the gate.

The sequencer's kit cells leak about 174 nA at ff_hot, so they run from a gated rail, vddq, that the power gate
(spice/pgate.spice) switches from vdd. The clock generator, the bias and the core stay on the always-on supply.
Only gates cross between the two supplies: clkg, en and rstn drive inputs of the sequencer, and the
sequencer's outputs runq and rdyq drive inputs of always-on AND stages. While vddq is off every crossing input
sits at 0 V, so no junction feeds the dead rail.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | always-on supply |
| en | in | enable, from the pin |
| runq, rdyq | in | the sequencer's outputs on vddq |
| vddq | out | gated rail of the sequencer |
| rstn | out | sequencer reset, en AND pg |
| run | out | to the clock generator, runq AND pg |
| rdy | out | to the pin, rdyq AND pg |

## Operation

When en rises, the header gate falls through a 4 um long NMOS into 160 fF, so vddq ramps over about 40 ns
into 1.9 pF of MIM without a current step on vdd. A detector with a four-device NMOS stack reports the rail at
about 85 % of vdd, and two delay stages of about 10 ns each turn that into the power-good pg. Until pg rises,
rstn holds every flip-flop in reset and run and rdy stay low, whatever state the flip-flops come up in. The
sequencer then synchronises en on the next clkg edges as before, and leaves every state it can start in
(rtl/seq.sv).

When en falls, rstn falls with it, so the sequencer resets at once and run and rdy follow. pg falls after the
slow rise of its first delay node, and the header turns off once both en and pg are low.

## Results

| Figure | Run | Value |
|---|---|---|
| pg after en | powerup bench, tt | 61 ns |
| run after en, worse of the two clk phases | powerup bench, tt | 3.70 us |
| rdy after en, worse of the two clk phases | powerup bench, tt | 7.20 us |
| highest rdy in six cycles after en, rdy flip-flop preset high | powerup bench, tt | 23 uV |
| gate and gated sequencer current with en low | powerdown bench, ff_hot | 10.5 nA |
| vddq with en low | powerdown bench, ff_hot | 3.1 mV |

These runs used `signoff sim` on the stage with the gate in place (commit 9c77861, before the slow pg and the
rail discharge), the extracted core and the schematic of the other blocks. With the slow pg and the rail
discharge the power-up bench met its three rows at ss_cold (run 3.70 us, rdy 7.70 us) and ff_hot.
