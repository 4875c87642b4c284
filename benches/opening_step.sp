* scgain x step at the p1e opening, core alone

.include spice/core.spice
.include benches/ideal_bias.sp

.param tclk=1u tfirst=1u
.func tcycle(n) {tfirst+n*tclk}

* Nine input levels give phase-1 outputs across the 0.8 Vpp swing and a little beyond, one cycle each
* after the warm-up at the first. The CM of x still creeps by about 0.2 mV a cycle after the warm-up and
* moves the step by about 0.5 uV per mV, so the levels alternate in sign to keep that drift out of the
* odd terms of the fit.
.param warm=20 vmax=0.11 vicm={vdd/2}
.param level0=0 level1={-vmax/4} level2={vmax/4} level3={vmax/2} level4={-vmax/2}
.param level5={-3*vmax/4} level6={3*vmax/4} level7={vmax} level8={-vmax}

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* Phase lines as linear ramps placed at the clkgen figures at tt, from the clk rise: p2 falls at 1.0 ns,
* p1 rises at 9.8 ns, p1e falls at 500.9 ns (3.3 ns ahead of p1) and p2 rises at 512.9 ns. The 300 fF
* lines take 0.65 ns (0.52 ns from 10 to 90 %), p1e 0.25 ns. Driving the core from the clock generator
* gave the same odd part of the step at tt but took 51 s against 9 s.
.param edge=0.65n eedge=0.25n
.param tp2f=1.0n tp1r=9.8n tp1er=10.5n tp1ef=500.9n tp1f=504.2n tp2r=512.9n

* Parked until the first cycle. A bench-only servo holds the CMFB charge at the value that the clocked
* CMFB settles to, and opens when the clock starts, since the CMFB alone takes tens of cycles to reach it.
Ecm cmset 0 vol='v(nbias)+(v(outp)+v(outn))/2-v(vcm)'
Scm cmset cmfb hold 0 servo
Vhold hold 0 PWL(0 {vdd} {tfirst-6n} {vdd} {tfirst-5n} 0)
.model servo sw vt={vdd/2} vh=0.1 ron=2meg roff=1e15
Vpark park 0 PWL(0 {vdd} {tfirst-6n} {vdd} {tfirst-5n} 0)
Vparkb parkb 0 PWL(0 0 {tfirst-6n} 0 {tfirst-5n} {vdd})

* phase 1 and phase 2
Vp2 p2 0 PULSE({vdd} 0 {tfirst+tp2f-edge/2} {edge} {edge} {tp2r-tp2f-edge} {tclk})
Vp2b p2b 0 PULSE(0 {vdd} {tfirst+tp2f-edge/2} {edge} {edge} {tp2r-tp2f-edge} {tclk})
Vp2t p2t 0 PULSE(0 {vdd} {tfirst+tp2r-edge/2} {edge} {edge} {tclk-tp2r+tp2f-edge} {tclk})
Vp2tb p2tb 0 PULSE({vdd} 0 {tfirst+tp2r-edge/2} {edge} {edge} {tclk-tp2r+tp2f-edge} {tclk})
Vp1 p1 0 PULSE(0 {vdd} {tfirst+tp1r-edge/2} {edge} {edge} {tp1f-tp1r-edge} {tclk})
Vp1b p1b 0 PULSE({vdd} 0 {tfirst+tp1r-edge/2} {edge} {edge} {tp1f-tp1r-edge} {tclk})
Vp1i p1i 0 PULSE({vdd} 0 {tfirst+tp1f-edge/2} {edge} {edge} {tclk-tp1f+tp1r-edge} {tclk})
Vp1ib p1ib 0 PULSE(0 {vdd} {tfirst+tp1f-edge/2} {edge} {edge} {tclk-tp1f+tp1r-edge} {tclk})
Vp1e p1e 0 PULSE(0 {vdd} {tfirst+tp1er-eedge/2} {eedge} {eedge} {tp1ef-tp1er-eedge} {tclk})
Vp1eb p1eb 0 PULSE({vdd} 0 {tfirst+tp1er-eedge/2} {eedge} {eedge} {tp1ef-tp1er-eedge} {tclk})

* middle trim code
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* inputs through the sensor impedance and pin capacitance, each level set in the non-overlap gap
Rinp inpsrc inp 1k
Rinn innsrc inn 1k
Cinp inp 0 200f
Cinn inn 0 200f
Vinp inpsrc 0 PWL(0 {vicm+level0/2}
+ {tcycle(warm+1)+4n} {vicm+level0/2} {tcycle(warm+1)+6n} {vicm+level1/2}
+ {tcycle(warm+2)+4n} {vicm+level1/2} {tcycle(warm+2)+6n} {vicm+level2/2}
+ {tcycle(warm+3)+4n} {vicm+level2/2} {tcycle(warm+3)+6n} {vicm+level3/2}
+ {tcycle(warm+4)+4n} {vicm+level3/2} {tcycle(warm+4)+6n} {vicm+level4/2}
+ {tcycle(warm+5)+4n} {vicm+level4/2} {tcycle(warm+5)+6n} {vicm+level5/2}
+ {tcycle(warm+6)+4n} {vicm+level5/2} {tcycle(warm+6)+6n} {vicm+level6/2}
+ {tcycle(warm+7)+4n} {vicm+level6/2} {tcycle(warm+7)+6n} {vicm+level7/2}
+ {tcycle(warm+8)+4n} {vicm+level7/2} {tcycle(warm+8)+6n} {vicm+level8/2})
Vinn innsrc 0 PWL(0 {vicm-level0/2}
+ {tcycle(warm+1)+4n} {vicm-level0/2} {tcycle(warm+1)+6n} {vicm-level1/2}
+ {tcycle(warm+2)+4n} {vicm-level1/2} {tcycle(warm+2)+6n} {vicm-level2/2}
+ {tcycle(warm+3)+4n} {vicm-level2/2} {tcycle(warm+3)+6n} {vicm-level3/2}
+ {tcycle(warm+4)+4n} {vicm-level3/2} {tcycle(warm+4)+6n} {vicm-level4/2}
+ {tcycle(warm+5)+4n} {vicm-level4/2} {tcycle(warm+5)+6n} {vicm-level5/2}
+ {tcycle(warm+6)+4n} {vicm-level5/2} {tcycle(warm+6)+6n} {vicm-level6/2}
+ {tcycle(warm+7)+4n} {vicm-level6/2} {tcycle(warm+7)+6n} {vicm-level7/2}
+ {tcycle(warm+8)+4n} {vicm-level7/2} {tcycle(warm+8)+6n} {vicm-level8/2})

* bias line decoupling as beside the core in the stage
XDNB nbias vss cap_cmim w=25u l=25u
XDNC ncas vss cap_cmim w=25u l=25u
XDPB vdd pbias cap_cmim w=25u l=25u
XDPC vdd pcas cap_cmim w=25u l=25u

* OTA outputs joined to the network, the ADC load on them
XCORE vdd vss inp inn outp outn outp outn xp xn cmfb vcm vcmi nbias pbias ncas pcas
+ p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0 core
Clp outp 0 1p
Cln outn 0 1p

.save v(p1e) v(p1) v(xp) v(xn) v(outp) v(outn)
.csparam tstop={tfirst+(warm+9)*tclk}

.control
tran 10n $&tstop

* p1e lead over p1 in the first steady cycle, to confirm the line timing
let half = vecmax(v(p1))/2
meas tran t_p1ef when v(p1e)=$&half fall=2
meas tran t_p1f when v(p1)=$&half fall=2
let lead_ns = 1e9*(t_p1f - t_p1ef)
print lead_ns

set wr_singlescale
set wr_vecnames
wrdata opening_step.txt v(p1e) v(xp)-v(xn) v(outp)-v(outn) v(xp)+v(xn) v(outp)+v(outn)
.endc
.end
