* scgain offset bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* both inputs at vcm
.param ten=100n
.include benches/enable.sp
Vinp inpsrc 0 {vicm}
Vinn innsrc 0 {vicm}

.tran 10n {tedge(8)+20n}
.save v(outp) v(outn) v(clk)

* input-referred at the nominal gain
.meas tran vo find par('v(outp)-v(outn)') when v(clk)={vdd/2} rise=8
.meas tran offset_mv param='vo/4*1000'
.end
