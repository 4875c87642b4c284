clkgen and seq testbench

.include sg13g2_stdcell.spice
.include ../../spice/clkgen.spice
.include ../../build/seq/seq.spice

.param enon=1
.param tclk=370n

* supplies, clkgen and seq measured apart
* ramp the supplies, a step from all nodes at zero stalls at ff_hot
vcg vddcg 0 pwl(0 0 20n {vdd})
vsq vddsq 0 pwl(0 0 20n {vdd})

* clock and enable, en drops for 300 ns at 7.5 us to restart the sequence
vclk clkr 0 pulse(0 {vdd} {tclk} 1n 1n 499n 1u)
rclk clkr clk 100
cclk clk 0 300f
ven enr 0 pwl(0 0 100n 0 101n {enon*vdd} 7.5u {enon*vdd} 7.501u 0 7.8u 0 7.801u {enon*vdd})
ren enr en 100

xcg vddcg 0 clk en run clkg p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb clkgen
xsq vddsq 0 clkg en en run rdy seq

* loads
cp1 p1 0 300f
cp1b p1b 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp1i p1i 0 300f
cp1ib p1ib 0 300f
cp2t p2t 0 300f
cp2tb p2tb 0 300f
cp1e p1e 0 60f
cp1eb p1eb 0 60f
cpk park 0 60f
cpkb parkb 0 60f

* use gear and tight tolerances, looser settings stall on some clock edges
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15

.control
set num_threads=1
echo "clkgen_seq: transient with the en restart"
* start from all nodes at zero, the operating point search fails on the phase loops
tran 20n 15.6u uic

* thresholds from the supply
let vsup = vecmax(v(vddcg))
let vh = vsup * 0.5
let vl10 = vsup * 0.1
let vl90 = vsup * 0.9

* measure one steady cycle after 5 us
meas tran t_clk when v(clk)=$&vh rise=1 td=5u
meas tran t_p2f when v(p2)=$&vh fall=1 td=5u
meas tran t_p1r when v(p1)=$&vh rise=1 td=5u
meas tran t_p1ef when v(p1e)=$&vh fall=1 td=5u
meas tran t_p1er when v(p1e)=$&vh rise=1 td=5u
meas tran t_p1f when v(p1)=$&vh fall=1 td=5u
meas tran t_p2r when v(p2)=$&vh rise=1 td=5u
meas tran t_p2tf when v(p2t)=$&vh fall=1 td=5u
meas tran t_p1ir when v(p1i)=$&vh rise=1 td=5u
meas tran t_p1if when v(p1i)=$&vh fall=1 td=5u
meas tran t_p2tr when v(p2t)=$&vh rise=1 td=5u
meas tran t_p1l when v(p1)=$&vl10 fall=1 td=5u
meas tran t_p2l when v(p2)=$&vl10 rise=1 td=5u
meas tran t_p2l2 when v(p2)=$&vl10 fall=1 td=5u
meas tran t_p1l2 when v(p1)=$&vl10 rise=1 td=5u
let nov_p2f_p1r = t_p1r - t_p2f
let nov_p1f_p2r = t_p2r - t_p1f
let nov10_p2f_p1r = t_p1l2 - t_p2l2
let nov10_p1f_p2r = t_p2l - t_p1l
let nov_p2tf_p1ir = t_p1ir - t_p2tf
let nov_p1if_p2tr = t_p2tr - t_p1if
let lead_p1e = t_p1f - t_p1ef
let p1e_rise_after_p1 = t_p1er - t_p1r
let p2_fall_after_clk = t_p2f - t_clk
print nov_p2f_p1r nov_p1f_p2r nov10_p2f_p1r nov10_p1f_p2r nov_p2tf_p1ir nov_p1if_p2tr
print lead_p1e p1e_rise_after_p1 p2_fall_after_clk

* check complements at both edges
meas tran s1a when v(p1b)=$&vh fall=1 td=5u
meas tran s1b when v(p1b)=$&vh rise=1 td=5u
meas tran s2a when v(p2b)=$&vh rise=1 td=5u
meas tran s2b when v(p2b)=$&vh fall=1 td=5u
meas tran s3a when v(p1eb)=$&vh fall=1 td=5u
meas tran s3b when v(p1eb)=$&vh rise=1 td=5u
meas tran s4a when v(p1ib)=$&vh rise=1 td=5u
meas tran s4b when v(p1ib)=$&vh fall=1 td=5u
meas tran s5a when v(p2tb)=$&vh fall=1 td=5u
meas tran s5b when v(p2tb)=$&vh rise=1 td=5u
let skew = vector(10)
let skew[0] = abs(s1a - t_p1r)
let skew[1] = abs(s1b - t_p1f)
let skew[2] = abs(s2a - t_p2f)
let skew[3] = abs(s2b - t_p2r)
let skew[4] = abs(s3a - t_p1er)
let skew[5] = abs(s3b - t_p1ef)
let skew[6] = abs(s4a - t_p1if)
let skew[7] = abs(s4b - t_p1ir)
let skew[8] = abs(s5a - t_p2tr)
let skew[9] = abs(s5b - t_p2tf)
let skew_max = vecmax(skew)
print skew_max

* check 10 to 90 % edges on the 300 fF lines
let edge = vector(16)
let k = 0
foreach line p1 p1b p2 p2b p1i p1ib p2t p2tb
  meas tran er trig v($line) val=$&vl10 rise=1 td=5u targ v($line) val=$&vl90 rise=1 td=5u
  meas tran ef trig v($line) val=$&vl90 fall=1 td=5u targ v($line) val=$&vl10 fall=1 td=5u
  let edge[k] = er
  let edge[k+1] = ef
  let k = k + 2
end
let edge_max = vecmax(edge)
print edge_max
print edge

* time run and rdy against en
meas tran t_run when v(run)=$&vh rise=1 td=100n
meas tran t_rdy when v(rdy)=$&vh rise=1 td=100n
let run_after_en = t_run - 100.5n
let rdy_after_en = t_rdy - 100.5n
print run_after_en rdy_after_en

* first p1 pulse after run and the parked lines across the run edge
meas tran t_p1first when v(p1)=$&vh rise=1 td=100n
meas tran t_p1firstf when v(p1)=$&vh fall=1 td=100n
let p1_first_width = t_p1firstf - t_p1first
let from_t = t_run - 20n
let to_t = t_run + 100n
meas tran p1i_min min v(p1i) from=$&from_t to=$&to_t
meas tran p2t_max max v(p2t) from=$&from_t to=$&to_t
meas tran park_fall when v(park)=$&vh fall=1 td=100n
let park_after_run = park_fall - t_run
print p1_first_width p1i_min p2t_max park_after_run

* check the restart by the short en pulse
meas tran t_rdy_fall when v(rdy)=$&vh fall=1 td=7.4u
meas tran t_rdy_again when v(rdy)=$&vh rise=1 td=7.8u
meas tran t_run_fall when v(run)=$&vh fall=1 td=7.4u
let rdy_fall_after_en_fall = t_rdy_fall - 7.5005u
let rdy_again_after_en = t_rdy_again - 7.8005u
let run_fall_after_en_fall = t_run_fall - 7.5005u
print rdy_fall_after_en_fall run_fall_after_en_fall rdy_again_after_en

* current while running
meas tran icg avg i(vcg) from=5u to=7u
meas tran isq avg i(vsq) from=5u to=7u
let i_active_clkgen = -icg
let i_active_seq = -isq
print i_active_clkgen i_active_seq

* repeat with en held low and clk running
echo "clkgen_seq: transient with en low"
alterparam enon=0
reset
tran 20n 2.2u uic
meas tran icg0 avg i(vcg) from=1.2u to=2.2u
meas tran isq0 avg i(vsq) from=1.2u to=2.2u
let i_off_clkgen = -icg0
let i_off_seq = -isq0
print i_off_clkgen i_off_seq
.endc

.end
