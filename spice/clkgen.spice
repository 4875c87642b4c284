* scgain clock generator

* Every cell name ends in the level its output holds while parked (_high or _low).
* A device that is off while parked is either a PMOS at L = 0.3 um or a single
* narrow NMOS at L = 0.13 um, since a longer NMOS leaks more in this PDK. Series
* stacks are found only in the NAND and NOR gates.
* Keep every PMOS finger at 5 um or less: wider single fingers read up to 35 times
* too little off current in the PDK's model.

* inverters
.subckt cg_inv_high a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on while parked
XMN y a vss vss sg13_lv_nmos w=0.2u l=0.13u $ off while parked, 0.2u leaks less than 0.15u or 0.3u
.ends

.subckt cg_inv_low a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ off while parked, long, drives one or two gates
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ on while parked
.ends

.subckt cg_inv4_high a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into a driver stage
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ off while parked, leaving park only
.ends

.subckt cg_inv4_low a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.3u $ off while parked, long, fanout 4 into a driver stage
XMN y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into a driver stage
.ends

* inverter with a late rising edge, output low while parked
.subckt cg_inv_late a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ L 0.5u puts the p1e rise just after p1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall
.ends

* NAND and NOR gates
* The _high NAND and the _low NOR park with both inputs on their stacked side.
.subckt cg_nand2_high a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
.ends

.subckt cg_nand2_low a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ as cg_inv_low
XMPB y b vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ as cg_inv_low
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
.ends

.subckt cg_nor2_high a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 2x for the series pair
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u $ 2x for the series pair
XMNA y a vss vss sg13_lv_nmos w=0.2u l=0.13u $ as cg_inv_high
XMNB y b vss vss sg13_lv_nmos w=0.2u l=0.13u $ as cg_inv_high
.ends

.subckt cg_nor2_low a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.3u $ long, b1n parks with one input low
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.3u $ long, b1n parks with one input low
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
.ends

* lead delay: output rises about 4 ns after the input falls, falls at once
* A long PMOS charges a PMOS gate capacitor, which tunnels only while the slow node
* is low (in the parked generator). The first inverter switches high, near
* vdd - |Vtp|, which keeps the lead from spreading over the corners as far as the
* long PMOS current does. Both generators use this cell, so p1 and p1i fall together.
.subckt cg_dly_lead a y vdd vss
XMP n a vdd vdd sg13_lv_pmos w=0.6u l=2u $ 0.6/2 um into 20 fF sets the lead, 3.4 to 4.6 ns
XMN n a vss vss sg13_lv_nmos w=0.2u l=0.13u $ reset, needed only by the next cycle
XMC vdd n vdd vdd sg13_lv_pmos w=2u l=1u $ about 20 fF of gate
XRP m n vdd vdd sg13_lv_pmos w=3u l=0.3u $ strong against XRN, puts the threshold high
XRN m n vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum width, weak
XYP y m vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ long, off in the parked generator
XYN y m vss vss sg13_lv_nmos w=0.2u l=0.13u $ off in the main generator, resets only
.ends

* non-overlap delay: output falls late after the input falls, rises at once
* The delay capacitor is a MIM capacitor. A gate capacitor would be inverted in one
* of the two cells of each generator while parked and tunnel 1.35 nA at ff_hot.
.subckt cg_dly_gap a y vdd vss
XMP n a vdd vdd sg13_lv_pmos w=0.3u l=3u $ L 3u into 36 fF gives a 6.2 ns gap at ff_hot
XMN n a vss vss sg13_lv_nmos w=0.2u l=0.13u $ reset
XMC n vss cap_cmim w=4.9u l=4.9u $ 36 fF, 0.9x at cap_bcs
XMP2 y n vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ off while the input is low, long
XMN2 y n vss vss sg13_lv_nmos w=0.2u l=0.13u $ sets the late fall
.ends

* complementary drivers, 300 fF per output
* The true output comes through two inverters and the complement through three.
.subckt cg_drv300_low a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XSN ab a vss vss sg13_lv_nmos w=0.2u l=0.13u $ off while parked
XMTP mt a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into the final stage
XMTN mt a vss vss sg13_lv_nmos w=0.4u l=0.13u $ off while parked, drives the long XFTP
XMCP mc ab vdd vdd sg13_lv_pmos w=1u l=0.3u $ off while parked, long, drives XFCN
XMCN mc ab vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into the final stage
XFTP y mt vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 $ off while parked, long, 300 fF in 1.08 ns at ss_cold
XFTN y mt vss vss sg13_lv_nmos w=2u l=0.13u $ 300 fF in about 0.7 ns at ss_cold
XFCP yb mc vdd vdd sg13_lv_pmos w=4u l=0.13u $ 300 fF in about 0.8 ns at ss_cold
XFCN yb mc vss vss sg13_lv_nmos w=1.2u l=0.13u $ off while parked, 300 fF in 1.19 ns at ss_cold
.ends

.subckt cg_drv300_high a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ off while parked, long
XSN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
XMTP mt a vdd vdd sg13_lv_pmos w=1u l=0.3u $ off while parked, long, drives XFTN
XMTN mt a vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into the final stage
XMCP mc ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into the final stage
XMCN mc ab vss vss sg13_lv_nmos w=0.4u l=0.13u $ off while parked, drives the long XFCP
XFTP y mt vdd vdd sg13_lv_pmos w=4u l=0.13u $ as XFCP of cg_drv300_low
XFTN y mt vss vss sg13_lv_nmos w=1.2u l=0.13u $ as XFCN of cg_drv300_low
XFCP yb mc vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 $ as XFTP of cg_drv300_low
XFCN yb mc vss vss sg13_lv_nmos w=2u l=0.13u $ as XFTN of cg_drv300_low
.ends

* complementary drivers, 60 fF per output
.subckt cg_drv60_low a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XSN ab a vss vss sg13_lv_nmos w=0.2u l=0.13u $ off while parked
XMTP mt a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fanout 2 into the final stage
XMTN mt a vss vss sg13_lv_nmos w=0.2u l=0.13u $ off while parked
XMCP mc ab vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ off while parked, long
XMCN mc ab vss vss sg13_lv_nmos w=0.3u l=0.13u $ fanout 2 into the final stage
XFTP y mt vdd vdd sg13_lv_pmos w=1.5u l=0.3u $ off while parked, long, 60 fF in 0.81 ns at ss_cold
XFTN y mt vss vss sg13_lv_nmos w=0.6u l=0.13u $ 60 fF in about 1 ns at ss_cold
XFCP yb mc vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 60 fF in about 1 ns at ss_cold
XFCN yb mc vss vss sg13_lv_nmos w=0.3u l=0.13u $ off while parked, 60 fF in 1.06 ns at ss_cold
.ends

.subckt cg_drv60_high a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ off while parked, long
XSN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
XMTP mt a vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ off while parked, long
XMTN mt a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fanout 2 into the final stage
XMCP mc ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fanout 2 into the final stage
XMCN mc ab vss vss sg13_lv_nmos w=0.2u l=0.13u $ off while parked
XFTP y mt vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as XFCP of cg_drv60_low
XFTN y mt vss vss sg13_lv_nmos w=0.3u l=0.13u $ off while parked
XFCP yb mc vdd vdd sg13_lv_pmos w=1.5u l=0.3u $ as XFTP of cg_drv60_low
XFCN yb mc vss vss sg13_lv_nmos w=0.6u l=0.13u $ as XFTN of cg_drv60_low
.ends

* main non-overlap generator, parked in phase 2
* p1 rises after the delayed p2 has fallen and falls one lead delay after the
* early line pe; p2 rises after the delayed p1 has fallen. Both feedbacks are
* taken from the loaded outputs.
.subckt cg_phase req reqn p1 p1b pe peb p2 p2b vdd vss
Xs2 req f1 s2 vdd vss cg_nor2_high
Xs1 reqn f2 s1 vdd vss cg_nor2_low
Xs1n s1 s1n vdd vss cg_inv_high
Xlead s1 t1n vdd vss cg_dly_lead
Xor1 s1n t1n o1 vdd vss cg_nand2_low
Xor2 o1 o1n vdd vss cg_inv_high
Xor3 o1n o1d vdd vss cg_inv4_low
Xpe1 s1 e1a vdd vss cg_inv_high
Xpe2 e1a e1b vdd vss cg_inv_late
Xpe3 e1b e1n vdd vss cg_inv_high
Xpe4 e1n e1 vdd vss cg_inv4_low
Xp2c s2 s2a vdd vss cg_inv_low
Xp2d s2a s2b vdd vss cg_inv_high
Xp2b s2b s2n vdd vss cg_inv_low
Xp2a s2n s2d vdd vss cg_inv4_high
Xdrv1 o1d p1 p1b vdd vss cg_drv300_low
Xdrv2 s2d p2 p2b vdd vss cg_drv300_high
Xdrve e1 pe peb vdd vss cg_drv60_low
Xgap1 p1 f1 vdd vss cg_dly_gap
Xgap2 p2 f2 vdd vss cg_dly_gap
.ends

* parked non-overlap generator, parked in phase 1, without the early line
.subckt cg_phase_noe req reqn p1 p1b p2 p2b vdd vss
Xs2 req f1 s2 vdd vss cg_nor2_low
Xs1 reqn f2 s1 vdd vss cg_nor2_high
Xs1n s1 s1n vdd vss cg_inv_low
Xlead s1 t1n vdd vss cg_dly_lead
Xor1 s1n t1n o1 vdd vss cg_nand2_high
Xor2 o1 o1n vdd vss cg_inv_low
Xor3 o1n o1d vdd vss cg_inv4_high
Xp2c s2 s2a vdd vss cg_inv_high
Xp2d s2a s2b vdd vss cg_inv_low
Xp2b s2b s2n vdd vss cg_inv_high
Xp2a s2n s2d vdd vss cg_inv4_low
Xdrv1 o1d p1 p1b vdd vss cg_drv300_high
Xdrv2 s2d p2 p2b vdd vss cg_drv300_low
Xgap1 p1 f1 vdd vss cg_dly_gap
Xgap2 p2 f2 vdd vss cg_dly_gap
.ends

.subckt clkgen vdd vss clk en run clkg p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb

* gate the clock at the first stage
Xgate en clk ckn vdd vss cg_nand2_high
XckP clkg ckn vdd vdd sg13_lv_pmos w=2.4u l=0.3u $ off while parked, long, edges into seven flip-flop clock pins
XckN clkg ckn vss vss sg13_lv_nmos w=0.9u l=0.13u $ sharp edges into seven flip-flop clock pins

* form the phase requests
Xrunb run runb vdd vss cg_inv_high
Xa1n clkg run a1n vdd vss cg_nand2_high
Xa1 a1n a1 vdd vss cg_inv_low
Xb1n clkg runb b1n vdd vss cg_nor2_low
Xb1 b1n b1 vdd vss cg_inv_high

* generate the main and the parked phase pairs
* The parked pair is requested high (p1i) whenever run is low, so p1i stays high
* and p2t stays low across the run edge instead of p1 OR park glitching there.
Xmain a1 a1n p1 p1b p1e p1eb p2 p2b vdd vss cg_phase
Xpark b1 b1n p1i p1ib p2t p2tb vdd vss cg_phase_noe

* drive park
Xpk1 run pkd vdd vss cg_inv4_high
Xdrvpk pkd park parkb vdd vss cg_drv60_high
.ends
