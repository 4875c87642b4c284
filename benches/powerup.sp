* scgain power-up bench

.include spice/scgain.spice
.include spice/core.spice
.include benches/fixture.sp
.include benches/clock.sp
.param code=8

* en rises 200 ns before the first rising clk edge at 300 ns (ten), or 300 ns after it
.param ten=0.1u
.csparam vhalf={vdd/2}
.include benches/enable.sp
Vinp inpsrc 0 {vicm}
Vinn innsrc 0 {vicm}

* start the gated rail at 0 V with the rdy flip-flop holding a 1
* net5 is the slave storage node of sg13g2_dfrbpq_1, which drives Q, and net2 its complement.
.ic v(xdut.vddq)=0 v(xdut.xseq.xff_rdy.net5)={vdd} v(xdut.xseq.xff_rdy.net2)=0

.save v(clk) v(en) v(rdy) v(xdut.run) v(xdut.vddq) v(xdut.xpg.pg)

.control
echo "powerup: en 200 ns before a clk edge"
tran 10n 7.6u
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_pg when v(xdut.xpg.pg)=$&vhalf rise=1
meas tran t_run when v(xdut.run)=$&vhalf rise=1
meas tran t_rdy when v(rdy)=$&vhalf rise=1
let t_six = t_en + 6u
meas tran rdy_max max v(rdy) from=$&t_en to=$&t_six

echo "powerup: en 300 ns after a clk edge"
alterparam ten=0.6u
reset
tran 10n 8.6u
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_pg when v(xdut.xpg.pg)=$&vhalf rise=1
meas tran t_run when v(xdut.run)=$&vhalf rise=1
meas tran t_rdy when v(rdy)=$&vhalf rise=1
let t_six = t_en + 6u
meas tran rdy_max max v(rdy) from=$&t_en to=$&t_six

* worse of the two runs
let rdy_early_max_v = tran1.rdy_max
let pg_rise_ns = (tran1.t_pg - tran1.t_en) * 1e9
let run_rise_us = (tran1.t_run - tran1.t_en) * 1e6
let rdy_rise_us = (tran1.t_rdy - tran1.t_en) * 1e6
if tran2.rdy_max > rdy_early_max_v
  let rdy_early_max_v = tran2.rdy_max
end
if (tran2.t_pg - tran2.t_en) * 1e9 > pg_rise_ns
  let pg_rise_ns = (tran2.t_pg - tran2.t_en) * 1e9
end
if (tran2.t_run - tran2.t_en) * 1e6 > run_rise_us
  let run_rise_us = (tran2.t_run - tran2.t_en) * 1e6
end
if (tran2.t_rdy - tran2.t_en) * 1e6 > rdy_rise_us
  let rdy_rise_us = (tran2.t_rdy - tran2.t_en) * 1e6
end
print rdy_early_max_v pg_rise_ns run_rise_us rdy_rise_us
.endc
.end
