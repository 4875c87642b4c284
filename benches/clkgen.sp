* scgain clock generator and sequencer bench

.include spice/clkgen.spice
.include build/seq/seq.spice

.param enon=1

* one ramped supply, through a meter for each block so that their currents read apart
* The ramp and the 40 ns after it carry a time point every 0.25 to 0.5 ns, since every flip-flop and gate
* resolves its state there, and a step of ngspice that fails to converge is not recovered (doc/failures.md).
Vramp vramp 0 PWL(
+ 0 0 0.25n {0.0125*vdd} 0.5n {0.0250*vdd} 0.75n {0.0375*vdd} 1n {0.0500*vdd} 1.25n {0.0625*vdd} 1.5n {0.0750*vdd} 1.75n {0.0875*vdd}
+ 2n {0.1000*vdd} 2.25n {0.1125*vdd} 2.5n {0.1250*vdd} 2.75n {0.1375*vdd} 3n {0.1500*vdd} 3.25n {0.1625*vdd} 3.5n {0.1750*vdd} 3.75n {0.1875*vdd}
+ 4n {0.2000*vdd} 4.25n {0.2125*vdd} 4.5n {0.2250*vdd} 4.75n {0.2375*vdd} 5n {0.2500*vdd} 5.25n {0.2625*vdd} 5.5n {0.2750*vdd} 5.75n {0.2875*vdd}
+ 6n {0.3000*vdd} 6.25n {0.3125*vdd} 6.5n {0.3250*vdd} 6.75n {0.3375*vdd} 7n {0.3500*vdd} 7.25n {0.3625*vdd} 7.5n {0.3750*vdd} 7.75n {0.3875*vdd}
+ 8n {0.4000*vdd} 8.25n {0.4125*vdd} 8.5n {0.4250*vdd} 8.75n {0.4375*vdd} 9n {0.4500*vdd} 9.25n {0.4625*vdd} 9.5n {0.4750*vdd} 9.75n {0.4875*vdd}
+ 10n {0.5000*vdd} 10.25n {0.5125*vdd} 10.5n {0.5250*vdd} 10.75n {0.5375*vdd} 11n {0.5500*vdd} 11.25n {0.5625*vdd} 11.5n {0.5750*vdd} 11.75n {0.5875*vdd}
+ 12n {0.6000*vdd} 12.25n {0.6125*vdd} 12.5n {0.6250*vdd} 12.75n {0.6375*vdd} 13n {0.6500*vdd} 13.25n {0.6625*vdd} 13.5n {0.6750*vdd} 13.75n {0.6875*vdd}
+ 14n {0.7000*vdd} 14.25n {0.7125*vdd} 14.5n {0.7250*vdd} 14.75n {0.7375*vdd} 15n {0.7500*vdd} 15.25n {0.7625*vdd} 15.5n {0.7750*vdd} 15.75n {0.7875*vdd}
+ 16n {0.8000*vdd} 16.25n {0.8125*vdd} 16.5n {0.8250*vdd} 16.75n {0.8375*vdd} 17n {0.8500*vdd} 17.25n {0.8625*vdd} 17.5n {0.8750*vdd} 17.75n {0.8875*vdd}
+ 18n {0.9000*vdd} 18.25n {0.9125*vdd} 18.5n {0.9250*vdd} 18.75n {0.9375*vdd} 19n {0.9500*vdd} 19.25n {0.9625*vdd} 19.5n {0.9750*vdd} 19.75n {0.9875*vdd}
+ 20n {1.0000*vdd} 20.5n {vdd} 21n {vdd} 21.5n {vdd} 22n {vdd} 22.5n {vdd} 23n {vdd} 23.5n {vdd}
+ 24n {vdd} 24.5n {vdd} 25n {vdd} 25.5n {vdd} 26n {vdd} 26.5n {vdd} 27n {vdd} 27.5n {vdd}
+ 28n {vdd} 28.5n {vdd} 29n {vdd} 29.5n {vdd} 30n {vdd} 30.5n {vdd} 31n {vdd} 31.5n {vdd}
+ 32n {vdd} 32.5n {vdd} 33n {vdd} 33.5n {vdd} 34n {vdd} 34.5n {vdd} 35n {vdd} 35.5n {vdd}
+ 36n {vdd} 36.5n {vdd} 37n {vdd} 37.5n {vdd} 38n {vdd} 38.5n {vdd} 39n {vdd} 39.5n {vdd}
+ 40n {vdd} 40.5n {vdd} 41n {vdd} 41.5n {vdd} 42n {vdd} 42.5n {vdd} 43n {vdd} 43.5n {vdd}
+ 44n {vdd} 44.5n {vdd} 45n {vdd} 45.5n {vdd} 46n {vdd} 46.5n {vdd} 47n {vdd} 47.5n {vdd}
+ 48n {vdd} 48.5n {vdd} 49n {vdd} 49.5n {vdd} 50n {vdd} 50.5n {vdd} 51n {vdd} 51.5n {vdd}
+ 52n {vdd} 52.5n {vdd} 53n {vdd} 53.5n {vdd} 54n {vdd} 54.5n {vdd} 55n {vdd} 55.5n {vdd}
+ 56n {vdd} 56.5n {vdd} 57n {vdd} 57.5n {vdd} 58n {vdd} 58.5n {vdd} 59n {vdd} 59.5n {vdd}
+ 60n {vdd})
Vcg vddcg vramp 0
Vsq vddsq vramp 0

* clk at 1 MHz through the hub line, en low again at 7.5 us for rdy's fall; the restart after a short
* low pulse is left to the logic bench, since each microsecond here costs half a minute
* clk edges carry time points as in benches/clock.sp
.param tq=100n
Vclk clkr 0 PWL(0 0
+ {tq} 0 {tq+0.25n} {0.25*vdd} {tq+0.5n} {0.5*vdd} {tq+0.75n} {0.75*vdd} {tq+1n} {vdd}
+ {tq+1.3n} {vdd} {tq+1.6n} {vdd} {tq+2n} {vdd} {tq+2.5n} {vdd} {tq+3n} {vdd}
+ {tq+5n} {vdd} {tq+7n} {vdd} {tq+9n} {vdd} {tq+11n} {vdd} {tq+13n} {vdd} {tq+15n} {vdd} {tq+17n} {vdd}
+ {tq+19n} {vdd} {tq+21n} {vdd} {tq+23n} {vdd}
+ {tq+500n} {vdd} {tq+500.25n} {0.75*vdd} {tq+500.5n} {0.5*vdd} {tq+500.75n} {0.25*vdd}
+ {tq+501n} 0 {tq+501.3n} 0 {tq+501.6n} 0 {tq+502n} 0 {tq+502.5n} 0 {tq+503n} 0
+ {tq+505n} 0 {tq+507n} 0 {tq+509n} 0 {tq+511n} 0 {tq+513n} 0 {tq+515n} 0
+ {tq+517n} 0 {tq+519n} 0 {tq+521n} 0 {tq+523n} 0
+ 1u 0) r=0 td={370n-tq}
Rclk clkr clk 100
Cclk clk 0 300f
* en edges carry time points through the flip-flops' reset and release
Ven enr 0 PWL(
+ 0 0 100n 0 100.25n {0.25*enon*vdd} 100.5n {0.50*enon*vdd} 100.75n {0.75*enon*vdd} 101n {1.00*enon*vdd} 101.5n {enon*vdd} 102n {enon*vdd}
+ 102.5n {enon*vdd} 103n {enon*vdd} 103.5n {enon*vdd} 104n {enon*vdd} 104.5n {enon*vdd} 105n {enon*vdd} 105.5n {enon*vdd} 106n {enon*vdd}
+ 106.5n {enon*vdd} 107n {enon*vdd} 107.5n {enon*vdd} 108n {enon*vdd} 108.5n {enon*vdd} 109n {enon*vdd} 109.5n {enon*vdd} 110n {enon*vdd}
+ 110.5n {enon*vdd} 111n {enon*vdd} 111.5n {enon*vdd} 112n {enon*vdd} 112.5n {enon*vdd} 113n {enon*vdd} 113.5n {enon*vdd} 114n {enon*vdd}
+ 114.5n {enon*vdd} 115n {enon*vdd} 115.5n {enon*vdd} 116n {enon*vdd} 116.5n {enon*vdd} 117n {enon*vdd} 117.5n {enon*vdd} 118n {enon*vdd}
+ 118.5n {enon*vdd} 119n {enon*vdd} 119.5n {enon*vdd} 120n {enon*vdd} 120.5n {enon*vdd} 121n {enon*vdd} 121.5n {enon*vdd} 122n {enon*vdd}
+ 122.5n {enon*vdd} 123n {enon*vdd} 123.5n {enon*vdd} 124n {enon*vdd} 124.5n {enon*vdd} 125n {enon*vdd} 125.5n {enon*vdd} 126n {enon*vdd}
+ 126.5n {enon*vdd} 127n {enon*vdd} 127.5n {enon*vdd} 128n {enon*vdd} 128.5n {enon*vdd} 129n {enon*vdd} 129.5n {enon*vdd} 130n {enon*vdd}
+ 130.5n {enon*vdd} 131n {enon*vdd} 131.5n {enon*vdd} 132n {enon*vdd} 132.5n {enon*vdd} 133n {enon*vdd} 133.5n {enon*vdd} 134n {enon*vdd}
+ 134.5n {enon*vdd} 135n {enon*vdd} 135.5n {enon*vdd} 136n {enon*vdd} 136.5n {enon*vdd} 137n {enon*vdd} 137.5n {enon*vdd} 138n {enon*vdd}
+ 138.5n {enon*vdd} 139n {enon*vdd} 139.5n {enon*vdd} 140n {enon*vdd} 7.5u {enon*vdd} 7500.25n {0.75*enon*vdd} 7500.5n {0.50*enon*vdd} 7500.75n {0.25*enon*vdd}
+ 7501n {0.00*enon*vdd} 7501.5n 0 7502n 0 7502.5n 0 7503n 0 7503.5n 0 7504n 0 7504.5n 0
+ 7505n 0 7505.5n 0 7506n 0 7506.5n 0 7507n 0 7507.5n 0 7508n 0 7508.5n 0
+ 7509n 0 7509.5n 0 7510n 0 7510.5n 0 7511n 0 7511.5n 0 7512n 0 7512.5n 0
+ 7513n 0 7513.5n 0 7514n 0 7514.5n 0 7515n 0 7515.5n 0 7516n 0 7516.5n 0
+ 7517n 0 7517.5n 0 7518n 0 7518.5n 0 7519n 0 7519.5n 0 7520n 0)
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
tran 20n 8u 0 10n uic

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
tran 20n 2.2u 0 10n uic
meas tran icg0 avg i(vcg) from=1.2u to=2.2u
meas tran isq0 avg i(vsq) from=1.2u to=2.2u
let clkgen_off_na = -1e9*icg0
let seq_off_na = -1e9*isq0
print clkgen_off_na seq_off_na
.endc
.end
