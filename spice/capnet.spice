* scgain capacitor network

* 125 fF matching unit
.subckt capunit plus minus
XC plus minus cap_cmim w=9.1u l=9.1u
.ends capunit

* five units in parallel, the gain-select step
.subckt capgroup plus minus
XU1 plus minus capunit
XU2 plus minus capunit
XU3 plus minus capunit
XU4 plus minus capunit
XU5 plus minus capunit
.ends capgroup

* 5 fF trim unit
.subckt trimunit plus minus
XC plus minus cap_cmim w=1.78u l=1.78u
.ends trimunit

* transmission gate
.subckt captg a b on off vdd vss w=1u
XN a on b vss sg13_lv_nmos w={w} l=0.13u ng={max(1,floor(w/5u))}
XP a off b vdd sg13_lv_pmos w={w} l=0.13u ng={max(1,floor(w/5u))}
.ends captg

* trim groups: units from t to the own or the opposite C2 outer plate
.subckt trimsel plate own opposite bit bitb vdd vss
* static selects, sized for the 40 fF of the largest group
XSO plate own bit bitb vdd vss captg w=1u
XSX plate opposite bitb bit vdd vss captg w=1u
.ends trimsel

.subckt trim1 t own opposite bit bitb vdd vss
XU1 t plate trimunit
XS plate own opposite bit bitb vdd vss trimsel
.ends trim1

.subckt trim2 t own opposite bit bitb vdd vss
XU1 t plate trimunit
XU2 t plate trimunit
XS plate own opposite bit bitb vdd vss trimsel
.ends trim2

.subckt trim4 t own opposite bit bitb vdd vss
XU1 t plate trimunit
XU2 t plate trimunit
XU3 t plate trimunit
XU4 t plate trimunit
XS plate own opposite bit bitb vdd vss trimsel
.ends trim4

.subckt trim8 t own opposite bit bitb vdd vss
XU1 t plate trimunit
XU2 t plate trimunit
XU3 t plate trimunit
XU4 t plate trimunit
XU5 t plate trimunit
XU6 t plate trimunit
XU7 t plate trimunit
XU8 t plate trimunit
XS plate own opposite bit bitb vdd vss trimsel
.ends trim8

* one side of the network
.subckt capside in x out c1 c2 c2other c3 t vcm vcmi
+ p1 p1b p1e p2 p2b p1i p1ib p2t p2tb park parkb enb bit3 bit3b bit2 bit2b bit1 bit1b bit0 bit0b vdd vss

* C1 input, 2.5 pF
XC1A x c1 capgroup
XC1B x c1 capgroup
XC1C x c1 capgroup
XC1D x c1 capgroup
* 2 kOhm at mid-rail, ss, 1.08 V (77 kOhm um each device)
XS1I in c1 p2 p2b vdd vss captg w=40u

* C2 feedback, 0.625 pF
XC2 x c2 capgroup
* 3.9 kOhm, RC 2.4 ns against 30 ns in phase 2
* Open while parked, so the OTA never drives vcm through the park switch.
XS2O c2 out p2t p2tb vdd vss captg w=20u
* phase-1 reset of C2 at vcm, 3.9 kOhm as XS2O since it sets the charge C2 carries
XS2V c2 vcm p1 p1b vdd vss captg w=20u
* park hold, static, so 2 um is enough
XS2P c2 vcm park parkb vdd vss captg w=2u

* C3 auxiliary input, 2.5 pF
XC3A c3x c3 capgroup
XC3B c3x c3 capgroup
XC3C c3x c3 capgroup
XC3D c3x c3 capgroup
* on the input in phase 1 and throughout park, 2 kOhm as XS1I
XS3I in c3 p1i p1ib vdd vss captg w=40u
* x side at vcmi: NMOS, 450 Ohm at ss, charge under 3 fF
XS3X c3x p1e x vss sg13_lv_nmos w=4u l=0.13u
* resets C3 to vcmi in phase 2, as XS3X
XS3V c3x p2 vcmi vss sg13_lv_nmos w=4u l=0.13u

* C4 auxiliary feedback, 0.625 pF
XC4 c4x c4 capgroup
* in the phase-1 loop, as XS2O
XS4O c4 out p1 p1b vdd vss captg w=20u
* phase-2 reset, 7.7 kOhm into 0.625 pF is 4.8 ns of a 490 ns phase
XS4V c4 vcm p2 p2b vdd vss captg w=10u
* a quarter of the C3 charge, half the width of XS3X
XS4X c4x p1e x vss sg13_lv_nmos w=2u l=0.13u
* resets C4 to vcmi in phase 2, as XS4X
XS4W c4x p2 vcmi vss sg13_lv_nmos w=2u l=0.13u

* x park at vcmi, only a DC hold
XSXP x park vcmi vss sg13_lv_nmos w=0.5u l=0.13u

* trim branch through Cser, one 5 fF unit so a code steps C2 by 0.1 %
XCS x t trimunit
* minimum width, long channel: DC path for t in power-down only
XSTP t enb vcmi vss sg13_lv_nmos w=0.3u l=2u
XT0 t c2 c2other bit0 bit0b vdd vss trim1
XT1 t c2 c2other bit1 bit1b vdd vss trim2
XT2 t c2 c2other bit2 bit2b vdd vss trim4
XT3 t c2 c2other bit3 bit3b vdd vss trim8
.ends capside

* trim bit buffer
.subckt trimbuf bit bitb vdd vss
* minimum inverter, static
XN bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u
XP bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends trimbuf

.subckt capnet vdd vss inp inn xp xn outp outn vcm vcmi p1 p1b p1e p1eb p2 p2b
+ p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0 tp tn

* inn feeds the xp side so that the stage does not invert
XSP inn xp outp c1p c2p c2n c3p tp vcm vcmi p1 p1b p1e p2 p2b p1i p1ib p2t p2tb park parkb enb
+ trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b vdd vss capside
XSN inp xn outn c1n c2n c2p c3n tn vcm vcmi p1 p1b p1e p2 p2b p1i p1ib p2t p2tb park parkb enb
+ trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b vdd vss capside

* input ties across the sides
* 3.9 kOhm into two C1 in series, 4.8 ns
XS1T c1p c1n p1 p1b vdd vss captg w=20u
XS3T c3p c3n p2t p2tb vdd vss captg w=20u

XB3 trim3 trim3b vdd vss trimbuf
XB2 trim2 trim2b vdd vss trimbuf
XB1 trim1 trim1b vdd vss trimbuf
XB0 trim0 trim0b vdd vss trimbuf
.ends capnet
