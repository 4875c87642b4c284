* scgain settling bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.param code=8

* 1 MHz up to edge 7, then two cycles of length tlong; tlong=4u gives the reference
.param tfirst=300n tclk=1u tlong=1u
.func tedge(n) {tfirst+(n-1)*tclk}
.param t7={tedge(7)} t8={t7+tlong} t9={t8+tlong}
.csparam vhalf={vdd/2}
.csparam tend={t9+20n}
* The clock is the sum of its edges, one source each. Each edge and the 2 ns after it carry a time point
* every 0.25 to 0.5 ns and the 20 ns after that one every 2 ns, as in benches/clock.sp, so that no long step
* crosses the switching of the flip-flops and the phase drivers.
.subckt clkedge p n t0=0 dv=1
V p n PWL(0 0 {t0} 0 {t0+0.25n} {0.25*dv*vdd} {t0+0.5n} {0.5*dv*vdd} {t0+0.75n} {0.75*dv*vdd} {t0+1n} {dv*vdd}
+ {t0+1.3n} {dv*vdd} {t0+1.6n} {dv*vdd} {t0+2n} {dv*vdd} {t0+2.5n} {dv*vdd} {t0+3n} {dv*vdd}
+ {t0+5n} {dv*vdd} {t0+7n} {dv*vdd} {t0+9n} {dv*vdd} {t0+11n} {dv*vdd} {t0+13n} {dv*vdd} {t0+15n} {dv*vdd}
+ {t0+17n} {dv*vdd} {t0+19n} {dv*vdd} {t0+21n} {dv*vdd} {t0+23n} {dv*vdd})
.ends clkedge
XR1 clksrc c1 clkedge t0={tedge(1)-0.5n} dv=1
XF1 c1 c2 clkedge t0={tedge(1)+tclk/2-0.5n} dv=-1
XR2 c2 c3 clkedge t0={tedge(2)-0.5n} dv=1
XF2 c3 c4 clkedge t0={tedge(2)+tclk/2-0.5n} dv=-1
XR3 c4 c5 clkedge t0={tedge(3)-0.5n} dv=1
XF3 c5 c6 clkedge t0={tedge(3)+tclk/2-0.5n} dv=-1
XR4 c6 c7 clkedge t0={tedge(4)-0.5n} dv=1
XF4 c7 c8 clkedge t0={tedge(4)+tclk/2-0.5n} dv=-1
XR5 c8 c9 clkedge t0={tedge(5)-0.5n} dv=1
XF5 c9 c10 clkedge t0={tedge(5)+tclk/2-0.5n} dv=-1
XR6 c10 c11 clkedge t0={tedge(6)-0.5n} dv=1
XF6 c11 c12 clkedge t0={tedge(6)+tclk/2-0.5n} dv=-1
XR7 c12 c13 clkedge t0={t7-0.5n} dv=1
XF7 c13 c14 clkedge t0={t7+tlong/2-0.5n} dv=-1
XR8 c14 c15 clkedge t0={t8-0.5n} dv=1
XF8 c15 c16 clkedge t0={t8+tlong/2-0.5n} dv=-1
XR9 c16 0 clkedge t0={t9-0.5n} dv=1

* full-scale step at the start of phase 1 after sample 8
.param vida=-0.1 vidb=0.1 tstep={t8+5n}
.param ten=100n
.include benches/enable.sp
Vinp inpsrc 0 PWL(0 {vicm+vida/2} {tstep} {vicm+vida/2} {tstep+2n} {vicm+vidb/2})
Vinn innsrc 0 PWL(0 {vicm-vida/2} {tstep} {vicm-vida/2} {tstep+2n} {vicm-vidb/2})

.save v(outp) v(outn) v(clk)

.control
* run at 1 MHz, then with the last two cycles four times longer
tran 10n $&tend
let vd = v(outp)-v(outn)
meas tran steady find vd when v(clk)=$&vhalf rise=8
meas tran step find vd when v(clk)=$&vhalf rise=9

* keep the waveform for the datasheet's settling curve
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt vd v(clk)
alterparam tlong=4u
reset
tran 10n $&tend
let vd = v(outp)-v(outn)
meas tran steady find vd when v(clk)=$&vhalf rise=8
meas tran step find vd when v(clk)=$&vhalf rise=9

* error against the slow run, on the 0.8 V full scale
let steady_error_pct = 100*(tran1.steady-tran2.steady)/0.8
let step_error_pct = 100*(tran1.step-tran2.step)/0.8
let settling_error_pct = abs(step_error_pct)
if abs(steady_error_pct) > settling_error_pct
  let settling_error_pct = abs(steady_error_pct)
end
print steady_error_pct step_error_pct
print settling_error_pct
.endc
.end
