* 1 MHz hub clock

* rising edge n at tedge(n), phase 1 while high, 1 ns edges
.param tfirst=300n tclk=1u
.func tedge(n) {tfirst+(n-1)*tclk}
Vclk clksrc 0 PULSE(0 {vdd} {tfirst-0.5n} 1n 1n {tclk/2-1n} {tclk})
