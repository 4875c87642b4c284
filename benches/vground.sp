* scgain virtual-ground bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* two levels, the step at the start of phase 1 after sample 8
.param vida=-0.09 vidb=0.09 tstep={tedge(8)+5n}
.param ten=100n
.include benches/enable.sp
Vinp inpsrc 0 PWL(0 {vicm+vida/2} {tstep} {vicm+vida/2} {tstep+2n} {vicm+vidb/2})
Vinn innsrc 0 PWL(0 {vicm-vida/2} {tstep} {vicm-vida/2} {tstep+2n} {vicm-vidb/2})

.tran 10n {tedge(10)+20n}
.save v(clk) v(xdut.xp) v(xdut.xn)

* x at the end of each phase, cycle 7 then cycle 9
.meas tran xa1 find par('v(xdut.xp)-v(xdut.xn)') when v(clk)={vdd/2} fall=7
.meas tran xa2 find par('v(xdut.xp)-v(xdut.xn)') when v(clk)={vdd/2} rise=8
.meas tran xb1 find par('v(xdut.xp)-v(xdut.xn)') when v(clk)={vdd/2} fall=9
.meas tran xb2 find par('v(xdut.xp)-v(xdut.xn)') when v(clk)={vdd/2} rise=10

* uncompensated error is x itself; compensated, its change between the phases
.meas tran vg_ratio param='abs((xb2-xa2)/((xb2-xb1)-(xa2-xa1)))'
.end
