* scgain active power bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* full-scale input, the sign changing every cycle
.param ten=100n
.include benches/enable.sp
Vinp inpsrc 0 PULSE({vicm-0.05} {vicm+0.05} {tfirst+5n} 2n 2n {tclk-2n} {2*tclk})
Vinn innsrc 0 PULSE({vicm+0.05} {vicm-0.05} {tfirst+5n} 2n 2n {tclk-2n} {2*tclk})

.tran 10n {tedge(11)}
.save v(clk) i(vsup)

* two whole cycles after rdy
.meas tran isup avg i(vsup) from={tedge(9)} to={tedge(11)}
.meas tran power_uw param='-isup*vdd*1e6'
.end
