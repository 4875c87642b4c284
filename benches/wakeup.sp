* scgain wake-up bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* en rises either in phase 2 (ten) or in phase 1 of the hub clock
.param ten=100n c3high=1
.csparam vhalf={vdd/2}
.include benches/enable.sp
Vinp inpsrc 0 {vicm+0.045}
Vinn innsrc 0 {vicm-0.045}

* C3 outer plates start at opposite rails
* the extraction names the network's C3 outer-plate nets xnet_c3p and xnet_c3n
.ic v(xdut.xcore.xnet_c3p)={vdd*c3high} v(xdut.xcore.xnet_c3n)={vdd*(1-c3high)}

.save v(outp) v(outn) v(clk) v(rdy)

.control
* en 200 ns before a rising edge: the last sample by en + 10 us is edge 10
tran 10n 13.32u
let vd = v(outp)-v(outn)
meas tran early find vd when v(clk)=$&vhalf rise=10
meas tran early_rdy find v(rdy) when v(clk)=$&vhalf rise=10
meas tran settled find vd when v(clk)=$&vhalf rise=13

* en 300 ns after a rising edge, plates swapped: the sample is edge 11
alterparam ten=600n
alterparam c3high=0
reset
tran 10n 14.32u
let vd = v(outp)-v(outn)
meas tran late find vd when v(clk)=$&vhalf rise=11
meas tran late_rdy find v(rdy) when v(clk)=$&vhalf rise=11
meas tran settled find vd when v(clk)=$&vhalf rise=14

* worst of both, forced to 100 % where rdy is still low
let early_error_pct = 100*abs(tran1.early/tran1.settled-1)
let late_error_pct = 100*abs(tran2.late/tran2.settled-1)
if tran1.early_rdy < $&vhalf
  let early_error_pct = 100
end
if tran2.late_rdy < $&vhalf
  let late_error_pct = 100
end
print early_error_pct late_error_pct
let wake_error_pct = early_error_pct
if late_error_pct > wake_error_pct
  let wake_error_pct = late_error_pct
end
print wake_error_pct
.endc
.end
