* scgain clock generator

* Every cell name ends in the level its output holds while parked (_high or _low).
* Only the device that is off in the parked state takes a low-leakage form, a PMOS at
* L = 0.3 um or a series pair of NMOS; the device that is on stays at L = 0.13 um.

* inverters
.subckt cg_inv_high a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on while parked
XMN1 y a n1 vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XMN2 n1 a vss vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
.ends

.subckt cg_inv_low a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ long, off while parked
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ on while parked
.ends

.subckt cg_inv4_high a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into a driver stage
XMN1 y a n1 vss sg13_lv_nmos w=1u l=0.13u $ series pair, off while parked
XMN2 n1 a vss vss sg13_lv_nmos w=1u l=0.13u $ series pair, off while parked
.ends

.subckt cg_inv4_low a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.6u l=0.3u $ long, off while parked
XMN y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into a driver stage
.ends

* inverter with a late rising edge, output low while parked
.subckt cg_inv_late a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.8u $ L 0.8u puts the p1e rise with p1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall
.ends

* NAND and NOR gates
.subckt cg_nand2_high a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, off while parked
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, off while parked
.ends

.subckt cg_nand2_low a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ as cg_inv_low
XMPB y b vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ as cg_inv_low
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
.ends

.subckt cg_nor2_high a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 2x for the series pair
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u $ 2x for the series pair
XMNA1 y a na vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XMNA2 na a vss vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XMNB1 y b nb vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XMNB2 nb b vss vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
.ends

.subckt cg_nor2_low a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.6u l=0.3u $ long, off while parked
XMPB y b n1 vdd sg13_lv_pmos w=1.6u l=0.3u $ long, off while parked
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
.ends

* lead delay: output rises about 4 ns after the input falls, falls at once
* The slow node is charged by a long PMOS into a PMOS gate capacitor, which is inverted
* only while that node is low. The main and the parked generator use the same cell, so
* p1 and p1i fall together; each device that is off in either parked state is low-leakage.
.subckt cg_dly_lead a y vdd vss
XMP n a vdd vdd sg13_lv_pmos w=0.6u l=2u $ 0.6/2 um into 20 fF sets the 3 to 5 ns lead, large for matching
XMN1 n a m1 vss sg13_lv_nmos w=0.5u l=0.13u $ reset, series pair
XMN2 m1 a vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset, series pair
XMC vdd n vdd vdd sg13_lv_pmos w=2u l=1u $ about 20 fF of gate
XRP m n vdd vdd sg13_lv_pmos w=2u l=0.3u $ strong long PMOS puts the threshold high, less spread over the corners
XRN1 m n r1 vss sg13_lv_nmos w=0.3u l=0.13u $ weak series pair
XRN2 r1 n vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak series pair
XYP y m vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ as cg_inv_low
XYN1 y m y1 vss sg13_lv_nmos w=0.5u l=0.13u $ as cg_inv_high
XYN2 y1 m vss vss sg13_lv_nmos w=0.5u l=0.13u $ as cg_inv_high
.ends

* non-overlap delay: output falls late after the input falls, rises at once
* Built like cg_dly_lead and shared by both generators for the same reasons.
.subckt cg_dly_gap a y vdd vss
XMP n a vdd vdd sg13_lv_pmos w=0.15u l=2.2u $ L 2.2u into 15 fF keeps the gap near 7 ns at ff_hot
XMN1 n a m1 vss sg13_lv_nmos w=0.5u l=0.13u $ reset, series pair
XMN2 m1 a vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset, series pair
XMC vdd n vdd vdd sg13_lv_pmos w=1.5u l=1u $ about 15 fF of gate
XYP y n vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ as cg_inv_low
XYN1 y n y1 vss sg13_lv_nmos w=0.5u l=0.13u $ as cg_inv_high
XYN2 y1 n vss vss sg13_lv_nmos w=0.5u l=0.13u $ as cg_inv_high
.ends

* complementary drivers, 300 fF per output
* The true output comes through two inverters and the complement through three.
.subckt cg_drv300_low a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XSN1 ab a sn vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XSN2 sn a vss vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XMTP mt a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into the final stage
XMTN1 mt a mtn vss sg13_lv_nmos w=1.6u l=0.13u $ series pair, off while parked
XMTN2 mtn a vss vss sg13_lv_nmos w=1.6u l=0.13u $ series pair, off while parked
XMCP mc ab vdd vdd sg13_lv_pmos w=2.4u l=0.3u $ long, off while parked
XMCN mc ab vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into the final stage
XFTP y mt vdd vdd sg13_lv_pmos w=5u l=0.3u $ long, off while parked, 300 fF in 1.26 ns at ss_cold
XFTN y mt vss vss sg13_lv_nmos w=2u l=0.13u $ 300 fF in 0.68 ns at ss_cold
XFCP yb mc vdd vdd sg13_lv_pmos w=4u l=0.13u $ 300 fF in 0.78 ns at ss_cold
XFCN1 yb mc fcn vss sg13_lv_nmos w=2.5u l=0.13u $ series pair, off while parked, 300 fF in 0.94 ns at ss_cold
XFCN2 fcn mc vss vss sg13_lv_nmos w=2.5u l=0.13u $ series pair, off while parked
.ends

.subckt cg_drv300_high a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=1.6u l=0.3u $ long, off while parked
XSN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
XMTP mt a vdd vdd sg13_lv_pmos w=2.4u l=0.3u $ long, off while parked
XMTN mt a vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into the final stage
XMCP mc ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into the final stage
XMCN1 mc ab mcn vss sg13_lv_nmos w=2u l=0.13u $ series pair, off while parked
XMCN2 mcn ab vss vss sg13_lv_nmos w=2u l=0.13u $ series pair, off while parked
XFTP y mt vdd vdd sg13_lv_pmos w=4u l=0.13u $ as XFCP of cg_drv300_low
XFTN1 y mt ftn vss sg13_lv_nmos w=2.5u l=0.13u $ series pair, off while parked
XFTN2 ftn mt vss vss sg13_lv_nmos w=2.5u l=0.13u $ series pair, off while parked
XFCP yb mc vdd vdd sg13_lv_pmos w=5u l=0.3u $ as XFTP of cg_drv300_low
XFCN yb mc vss vss sg13_lv_nmos w=2u l=0.13u $ as XFTN of cg_drv300_low
.ends

* complementary drivers, 60 fF per output
.subckt cg_drv60_low a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv_high
XSN1 ab a sn vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XSN2 sn a vss vss sg13_lv_nmos w=0.5u l=0.13u $ series pair, off while parked
XMTP mt a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fanout 2 into the final stage
XMTN1 mt a mtn vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, off while parked
XMTN2 mtn a vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, off while parked
XMCP mc ab vdd vdd sg13_lv_pmos w=1u l=0.3u $ long, off while parked
XMCN mc ab vss vss sg13_lv_nmos w=0.3u l=0.13u $ fanout 2 into the final stage
XFTP y mt vdd vdd sg13_lv_pmos w=2u l=0.3u $ long, off while parked, 60 fF in about 1 ns at ss_cold
XFTN y mt vss vss sg13_lv_nmos w=0.6u l=0.13u $ 60 fF in about 1 ns at ss_cold
XFCP yb mc vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 60 fF in about 1 ns at ss_cold
XFCN1 yb mc fcn vss sg13_lv_nmos w=1u l=0.13u $ series pair, off while parked
XFCN2 fcn mc vss vss sg13_lv_nmos w=1u l=0.13u $ series pair, off while parked
.ends

.subckt cg_drv60_high a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.8u l=0.3u $ long, off while parked
XSN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv_low
XMTP mt a vdd vdd sg13_lv_pmos w=1u l=0.3u $ long, off while parked
XMTN mt a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fanout 2 into the final stage
XMCP mc ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fanout 2 into the final stage
XMCN1 mc ab mcn vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, off while parked
XMCN2 mcn ab vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, off while parked
XFTP y mt vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as XFCP of cg_drv60_low
XFTN1 y mt ftn vss sg13_lv_nmos w=1u l=0.13u $ series pair, off while parked
XFTN2 ftn mt vss vss sg13_lv_nmos w=1u l=0.13u $ series pair, off while parked
XFCP yb mc vdd vdd sg13_lv_pmos w=2u l=0.3u $ as XFTP of cg_drv60_low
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
XckP clkg ckn vdd vdd sg13_lv_pmos w=3u l=0.3u $ long, off while parked, sharp edges into seven flip-flop clock pins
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
