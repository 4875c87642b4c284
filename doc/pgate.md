# Sequencer power gate

The sequencer's kit cells leak about 174 nA at ff_hot with en low, so they run from a gated rail, vddq, that the power gate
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
| stage current with en low | powerdown bench, ff_hot | 173.5 nA |
| gate and gated sequencer current with en low | powerdown bench, ff_hot | 10.3 nA |
| vddq with en low | powerdown bench, ff_hot | 3.4 uV |
| current into inp, 0.2 V above inn | powerdown bench, ff_hot | 0.24 nA |
| pg after en, worse of the two clk phases | powerup bench, ss_cold | 96 ns |
| run after en | powerup bench, ss_cold | 3.70 us |
| rdy after en | powerup bench, ss_cold | 7.70 us |
| highest rdy in six cycles after en, rdy flip-flop preset high | powerup bench, ss_cold | 62 uV |

These runs used `signoff sim` on the stage (extracted core, schematic of the other blocks) before the CI
run; doc/verification.md gives the figures of the CI run at every corner.

## Simulation

The rail ramp, the rise of pg and the release of rstn each switch many of the kit's flip-flop and gate nodes
at once, at a time that depends on the corner. A step of ngspice that fails to converge there is not
recovered, so the enable of every whole-stage bench carries time points up to 160 ns after its rise
(doc/failures.md). A bench that raises en in another way must do the same.
