* 1 MHz hub clock

* rising edge n at tedge(n), phase 1 while high, 1 ns edges
* Each edge and the 2 ns after it carry a time point every 0.25 to 0.5 ns, and the 20 ns after that one every
* 2 ns, through the phase edges that follow. ngspice lets its step grow through an edge, and a step that fails
* to converge where the flip-flops and the phase drivers switch is not recovered: the compiled device models
* restart from the diverged iterate (doc/failures.md).
* One period, from tq before its rising edge, repeats from time 0.
.param tfirst=300n tclk=1u tq=100n
.func tedge(n) {tfirst+(n-1)*tclk}
Vclk clksrc 0 PWL(0 0
+ {tq} 0 {tq+0.25n} {0.25*vdd} {tq+0.5n} {0.5*vdd} {tq+0.75n} {0.75*vdd} {tq+1n} {vdd}
+ {tq+1.3n} {vdd} {tq+1.6n} {vdd} {tq+2n} {vdd} {tq+2.5n} {vdd} {tq+3n} {vdd}
+ {tq+5n} {vdd} {tq+7n} {vdd} {tq+9n} {vdd} {tq+11n} {vdd} {tq+13n} {vdd} {tq+15n} {vdd} {tq+17n} {vdd}
+ {tq+19n} {vdd} {tq+21n} {vdd} {tq+23n} {vdd}
+ {tq+tclk/2} {vdd} {tq+tclk/2+0.25n} {0.75*vdd} {tq+tclk/2+0.5n} {0.5*vdd} {tq+tclk/2+0.75n} {0.25*vdd}
+ {tq+tclk/2+1n} 0 {tq+tclk/2+1.3n} 0 {tq+tclk/2+1.6n} 0 {tq+tclk/2+2n} 0 {tq+tclk/2+2.5n} 0 {tq+tclk/2+3n} 0
+ {tq+tclk/2+5n} 0 {tq+tclk/2+7n} 0 {tq+tclk/2+9n} 0 {tq+tclk/2+11n} 0 {tq+tclk/2+13n} 0 {tq+tclk/2+15n} 0
+ {tq+tclk/2+17n} 0 {tq+tclk/2+19n} 0 {tq+tclk/2+21n} 0 {tq+tclk/2+23n} 0
+ {tclk} 0) r=0 td={tfirst-0.5n-tq}
