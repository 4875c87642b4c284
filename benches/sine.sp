* scgain sine record

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* 10 kHz at 0.2 Vpp differential, 0.8 Vpp at the output, starting once the stage runs
* The sine starts at edge 11 and the record is one period, the samples of edges 12 to 111, so every
* harmonic falls in its own bin.
.param vamp=0.05 fsine=10k tstart={tedge(11)}
.param ten=100n
.include benches/enable.sp
Vinp inpsrc 0 SIN({vicm} {vamp} {fsine} {tstart})
Vinn innsrc 0 SIN({vicm} {-vamp} {fsine} {tstart})

.tran 10n {tedge(111)+20n}
.save v(outp) v(outn) v(clk)

.control
run
wrdata sine.txt v(outp)-v(outn) v(clk)
.endc
.end
