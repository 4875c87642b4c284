* scgain amplify bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* two differential levels, the step at the start of phase 1 after sample 8
.param vida=-0.09 vidb=0.09 tstep={tedge(8)+5n}
.param ten=100n
.include benches/enable.sp
Vinp inpsrc 0 PWL(0 {vicm+vida/2} {tstep} {vicm+vida/2} {tstep+2n} {vicm+vidb/2})
Vinn innsrc 0 PWL(0 {vicm-vida/2} {tstep} {vicm-vida/2} {tstep+2n} {vicm-vidb/2})

.tran 10n {tedge(9)+20n}
.save v(outp) v(outn) v(inp) v(inn) v(clk)

* samples on the rising clk edge, as the ADC takes them
* The second level is read on the first edge after the step, which the settle row holds within 0.05 %.
.meas tran voa find par('v(outp)-v(outn)') when v(clk)={vdd/2} rise=8
.meas tran via find par('v(inp)-v(inn)') when v(clk)={vdd/2} rise=8
.meas tran vob find par('v(outp)-v(outn)') when v(clk)={vdd/2} rise=9
.meas tran vib find par('v(inp)-v(inn)') when v(clk)={vdd/2} rise=9
.meas tran gain param='(vob-voa)/(vib-via)'
.end
