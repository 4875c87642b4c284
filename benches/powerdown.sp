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

.tran 10n {tedge(6)}
.save v(clk) i(vsup) i(vinp) i(vinn)

* over whole clock cycles, after the start
.meas tran isup avg i(vsup) from={tedge(2)} to={tedge(6)}
.meas tran iinp avg i(vinp) from={tedge(2)} to={tedge(6)}
.meas tran idd_pd_na param='-isup*1e9'
.meas tran iin_pd_na param='abs(iinp)*1e9'
.end
