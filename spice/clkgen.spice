* scgain clock generator

* inverter, logic
.subckt cg_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ 2x NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic load, fanout under 4
.ends

* inverter, fanout 4 into a driver stage
.subckt cg_inv4 a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 from cg_inv
XMN y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 from cg_inv
.ends

* inverter with a late rising edge
.subckt cg_inv_late a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ L 0.5u puts the p1e rise just after p1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast fall
.ends

.subckt cg_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
.ends

.subckt cg_nor2 a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 2x for the series pair
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u $ 2x for the series pair
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv
.ends

* lead delay: output rises about 4 ns after the input rises, falls at once
* A long NMOS discharges a MOS cap, so the delay tracks the NMOS over the corners.
.subckt cg_dly_lead an yn vdd vss
XMN n an vss vss sg13_lv_nmos w=0.3u l=3.6u $ L 3.6u into 40 fF sets the 3 to 5 ns lead
XMP n an vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fast reset
XMC vss n vss vss sg13_lv_nmos w=4u l=1u $ about 40 fF of gate as the delay cap
XMP2 yn n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv
XMN2 yn n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv
.ends

* non-overlap delay: output falls late after the input falls, rises at once
.subckt cg_dly_gap a y vdd vss
XMP n a vdd vdd sg13_lv_pmos w=0.3u l=3u $ L 3u into 30 fF gives the 5 ns gap at ff_hot
XMN n a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fast reset
XMC vdd n vdd vdd sg13_lv_pmos w=3u l=1u $ about 30 fF of gate as the delay cap
XMP2 y n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv
XMN2 y n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv
.ends

* complementary driver, 300 fF per output
.subckt cg_drv300 a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv, makes the complement
XSN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv
XMTP mt a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into the final stage
XMTN mt a vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into the final stage
XMCP mc ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fanout 4 into the final stage
XMCN mc ab vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout 4 into the final stage
XFTP y mt vdd vdd sg13_lv_pmos w=4u l=0.13u $ 300 fF in about 1.3 ns at ss_cold from the delay table
XFTN y mt vss vss sg13_lv_nmos w=2u l=0.13u $ 300 fF in about 1.3 ns at ss_cold from the delay table
XFCP yb mc vdd vdd sg13_lv_pmos w=4u l=0.13u $ as XFTP
XFCN yb mc vss vss sg13_lv_nmos w=2u l=0.13u $ as XFTN
.ends

* complementary driver, 60 fF per output
.subckt cg_drv60 a y yb vdd vss
XSP ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as cg_inv, makes the complement
XSN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u $ as cg_inv
XMTP mt a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fanout 2 into the final stage
XMTN mt a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fanout 2 into the final stage
XMCP mc ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fanout 2 into the final stage
XMCN mc ab vss vss sg13_lv_nmos w=0.3u l=0.13u $ fanout 2 into the final stage
XFTP y mt vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 60 fF in about 1 ns at ss_cold
XFTN y mt vss vss sg13_lv_nmos w=0.6u l=0.13u $ 60 fF in about 1 ns at ss_cold
XFCP yb mc vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as XFTP
XFCN yb mc vss vss sg13_lv_nmos w=0.6u l=0.13u $ as XFTN
.ends

* non-overlap generator
* p1 rises after the delayed p2 has fallen and falls one lead delay after the
* early line pe; p2 rises after the delayed p1 has fallen. Both feedbacks are
* taken from the loaded outputs.
.subckt cg_phase req reqn p1 p1b pe peb p2 p2b vdd vss
Xs2 req f1 s2 vdd vss cg_nor2
Xs1 reqn f2 s1 vdd vss cg_nor2
Xs1n s1 s1n vdd vss cg_inv
Xlead s1n t1n vdd vss cg_dly_lead
Xor1 s1n t1n o1 vdd vss cg_nand2
Xor2 o1 o1n vdd vss cg_inv
Xor3 o1n o1d vdd vss cg_inv4
Xpe1 s1 e1a vdd vss cg_inv
Xpe2 e1a e1b vdd vss cg_inv_late
Xpe3 e1b e1n vdd vss cg_inv
Xpe4 e1n e1 vdd vss cg_inv4
Xp2c s2 s2a vdd vss cg_inv
Xp2d s2a s2b vdd vss cg_inv
Xp2b s2b s2n vdd vss cg_inv
Xp2a s2n s2d vdd vss cg_inv4
Xdrv1 o1d p1 p1b vdd vss cg_drv300
Xdrv2 s2d p2 p2b vdd vss cg_drv300
Xdrve e1 pe peb vdd vss cg_drv60
Xgap1 p1 f1 vdd vss cg_dly_gap
Xgap2 p2 f2 vdd vss cg_dly_gap
.ends

* non-overlap generator without the early line
.subckt cg_phase_noe req reqn p1 p1b p2 p2b vdd vss
Xs2 req f1 s2 vdd vss cg_nor2
Xs1 reqn f2 s1 vdd vss cg_nor2
Xs1n s1 s1n vdd vss cg_inv
Xlead s1n t1n vdd vss cg_dly_lead
Xor1 s1n t1n o1 vdd vss cg_nand2
Xor2 o1 o1n vdd vss cg_inv
Xor3 o1n o1d vdd vss cg_inv4
Xp2c s2 s2a vdd vss cg_inv
Xp2d s2a s2b vdd vss cg_inv
Xp2b s2b s2n vdd vss cg_inv
Xp2a s2n s2d vdd vss cg_inv4
Xdrv1 o1d p1 p1b vdd vss cg_drv300
Xdrv2 s2d p2 p2b vdd vss cg_drv300
Xgap1 p1 f1 vdd vss cg_dly_gap
Xgap2 p2 f2 vdd vss cg_dly_gap
.ends

.subckt clkgen vdd vss clk en run clkg p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb

* gate the clock at the first stage
Xgate en clk ckn vdd vss cg_nand2
XckP clkg ckn vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ sharp edges into seven flip-flop clock pins
XckN clkg ckn vss vss sg13_lv_nmos w=0.9u l=0.13u $ sharp edges into seven flip-flop clock pins

* form the phase requests
Xrunb run runb vdd vss cg_inv
Xa1n clkg run a1n vdd vss cg_nand2
Xa1 a1n a1 vdd vss cg_inv
Xb1n clkg runb b1n vdd vss cg_nor2
Xb1 b1n b1 vdd vss cg_inv

* generate the main and the parked phase pairs
* The parked pair is requested high (p1i) whenever run is low, so p1i stays high
* and p2t stays low across the run edge instead of p1 OR park glitching there.
Xmain a1 a1n p1 p1b p1e p1eb p2 p2b vdd vss cg_phase
Xpark b1 b1n p1i p1ib p2t p2tb vdd vss cg_phase_noe

* drive park
Xpk1 run pkd vdd vss cg_inv4
Xdrvpk pkd park parkb vdd vss cg_drv60
.ends
