* scgain power-down bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* en held low, clk running, 0.2 V across the inputs
Ven ensrc 0 0
Vinp inpsrc 0 {vicm+0.1}
Vinn innsrc 0 {vicm-0.1}

* the power gate and the sequencer again, on a supply of their own
* Its current is that of the always-on gates and the power-good, and through the header
* the leakage of the gated sequencer.
Vgate vgate 0 {vdd}
XSQG vddqg vss clkgg en rstng runqg rdyqg seq
XPGG vgate vss en runqg rdyqg vddqg rstng rung rdyg pgate
Vclkg clkgg 0 0
Crung rung vss 10f
Crdyg rdyg vss 20f

.tran 10n {tedge(6)}
.save v(clk) i(vsup) i(vinp) i(vinn) i(vgate) v(xdut.vddq) v(rdy) v(xdut.run)

* over whole clock cycles, after the start
.meas tran isup avg i(vsup) from={tedge(2)} to={tedge(6)}
.meas tran iinp avg i(vinp) from={tedge(2)} to={tedge(6)}
.meas tran igate avg i(vgate) from={tedge(2)} to={tedge(6)}
.meas tran vrail avg v(xdut.vddq) from={tedge(2)} to={tedge(6)}
.meas tran vrdy max v(rdy) from={tedge(2)} to={tedge(6)}
.meas tran vrun max v(xdut.run) from={tedge(2)} to={tedge(6)}
.meas tran idd_pd_na param='-isup*1e9'
.meas tran iin_pd_na param='abs(iinp)*1e9'
.meas tran gate_pd_na param='-igate*1e9'
.meas tran vddq_pd_mv param='vrail*1e3'
.meas tran rdy_pd_mv param='vrdy*1e3'
.meas tran run_pd_mv param='vrun*1e3'
.end
