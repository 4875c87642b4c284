* scgain clock generator and sequencer bench

.include spice/clkgen.spice
.include build/seq/seq.spice

.param enon=1

* separate supplies, ramped, so each block's current reads apart
Vcg vddcg 0 PWL(0 0 20n {vdd})
Vsq vddsq 0 PWL(0 0 20n {vdd})

* clk at 1 MHz through the hub line, en low again at 7.5 us for rdy's fall; the restart after a short
* low pulse is left to the logic bench, since each microsecond here costs half a minute
Vclk clkr 0 PULSE(0 {vdd} 370n 1n 1n 499n 1u)
Rclk clkr clk 100
Cclk clk 0 300f
Ven enr 0 PWL(0 0 100n 0 101n {enon*vdd} 7.5u {enon*vdd} 7.501u 0)
Ren enr en 100

XCG vddcg 0 clk en run clkg p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb clkgen
XSQ vddsq 0 clkg en en run rdy seq

* switch gate loads of the core
Cp1 p1 0 300f
Cp1b p1b 0 300f
Cp2 p2 0 300f
Cp2b p2b 0 300f
Cp1i p1i 0 300f
Cp1ib p1ib 0 300f
Cp2t p2t 0 300f
Cp2tb p2tb 0 300f
Cp1e p1e 0 60f
Cp1eb p1eb 0 60f
Cpk park 0 60f
Cpkb parkb 0 60f

.control
echo "clkgen: transient from en rising to en falling"
* start from zero with the supplies ramping, since the phase loops have no unique operating point
* The step is held to 0.2 ns: a longer first step into a clk ramp diverges in the kit's flip-flops,
* and ngspice does not recover from that point (doc/failures.md).
tran 20n 8u 0 0.2n uic

* keep the waveforms for the datasheet's timing figure
set wr_singlescale
set wr_vecnames
wrdata clkgen_wave.txt v(clk) v(en) v(p1) v(p1e) v(p2) v(run) v(rdy)

let vh = vecmax(v(vddcg))/2
let vl = vecmax(v(vddcg))/10

* phase edges of one steady cycle after 5 us
meas tran t_clk when v(clk)=$&vh rise=1 td=5u
meas tran t_p2f when v(p2)=$&vh fall=1 td=5u
meas tran t_p1r when v(p1)=$&vh rise=1 td=5u
meas tran t_p1ef when v(p1e)=$&vh fall=1 td=5u
meas tran t_p1f when v(p1)=$&vh fall=1 td=5u
meas tran t_p2r when v(p2)=$&vh rise=1 td=5u
meas tran t_p2tf when v(p2t)=$&vh fall=1 td=5u
meas tran t_p1ir when v(p1i)=$&vh rise=1 td=5u
meas tran t_p1if when v(p1i)=$&vh fall=1 td=5u
meas tran t_p2tr when v(p2t)=$&vh rise=1 td=5u

* gaps at 10 % of the supply, where the switches turn off
meas tran t_p2l when v(p2)=$&vl fall=1 td=5u
meas tran t_p1l when v(p1)=$&vl rise=1 td=5u
meas tran t_p1l2 when v(p1)=$&vl fall=1 td=5u
meas tran t_p2l2 when v(p2)=$&vl rise=1 td=5u

let gap = vector(6)
let gap[0] = t_p1r - t_p2f
let gap[1] = t_p2r - t_p1f
let gap[2] = t_p1l - t_p2l
let gap[3] = t_p2l2 - t_p1l2
let gap[4] = t_p1ir - t_p2tf
let gap[5] = t_p2tr - t_p1if
let gap_ns = 1e9*vecmin(gap)
let lead_ns = 1e9*(t_p1f - t_p1ef)
let clk_to_p2_ns = 1e9*(t_p2f - t_clk)
print gap_ns lead_ns clk_to_p2_ns

* complement skew at both edges
meas tran s1a when v(p1b)=$&vh fall=1 td=5u
meas tran s1b when v(p1b)=$&vh rise=1 td=5u
meas tran s2a when v(p2b)=$&vh rise=1 td=5u
meas tran s2b when v(p2b)=$&vh fall=1 td=5u
meas tran s4a when v(p1ib)=$&vh rise=1 td=5u
meas tran s4b when v(p1ib)=$&vh fall=1 td=5u
meas tran s5a when v(p2tb)=$&vh fall=1 td=5u
meas tran s5b when v(p2tb)=$&vh rise=1 td=5u
let skew = vector(8)
let skew[0] = abs(s1a - t_p1r)
let skew[1] = abs(s1b - t_p1f)
let skew[2] = abs(s2a - t_p2f)
let skew[3] = abs(s2b - t_p2r)
let skew[4] = abs(s4a - t_p1if)
let skew[5] = abs(s4b - t_p1ir)
let skew[6] = abs(s5a - t_p2tr)
let skew[7] = abs(s5b - t_p2tf)
let skew_ns = 1e9*vecmax(skew)
print skew_ns

* 10 to 90 % edges on the 300 fF lines
let vt = vecmax(v(vddcg))*0.9
let edge = vector(16)
let k = 0
foreach line p1 p1b p2 p2b p1i p1ib p2t p2tb
  meas tran er trig v($line) val=$&vl rise=1 td=5u targ v($line) val=$&vt rise=1 td=5u
  meas tran ef trig v($line) val=$&vt fall=1 td=5u targ v($line) val=$&vl fall=1 td=5u
  let edge[k] = er
  let edge[k+1] = ef
  let k = k + 2
end
let edge_ns = 1e9*vecmax(edge)
print edge_ns

* run and rdy against en
meas tran t_run when v(run)=$&vh rise=1 td=100n
meas tran t_rdy when v(rdy)=$&vh rise=1 td=100n
meas tran t_rdy_fall when v(rdy)=$&vh fall=1 td=7.4u
let run_time_us = 1e6*(t_run - 100.5n)
let rdy_time_us = 1e6*(t_rdy - 100.5n)
let rdy_fall_ns = 1e9*(t_rdy_fall - 7.5005u)
print run_time_us rdy_time_us rdy_fall_ns

* first p1 pulse after run
meas tran t_p1first when v(p1)=$&vh rise=1 td=100n
meas tran t_p1firstf when v(p1)=$&vh fall=1 td=100n
let p1_first_ns = 1e9*(t_p1firstf - t_p1first)
print p1_first_ns

* current while running
meas tran icg avg i(vcg) from=5u to=7u
meas tran isq avg i(vsq) from=5u to=7u
let clkgen_run_ua = -1e6*icg
let seq_run_ua = -1e6*isq
print clkgen_run_ua seq_run_ua

echo "clkgen: transient with en low"
alterparam enon=0
reset
tran 20n 2.2u 0 0.2n uic
meas tran icg0 avg i(vcg) from=1.2u to=2.2u
meas tran isq0 avg i(vsq) from=1.2u to=2.2u
let clkgen_off_na = -1e9*icg0
let seq_off_na = -1e9*isq0
print clkgen_off_na seq_off_na
.endc
.end
