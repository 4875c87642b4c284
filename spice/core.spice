* scgain core

* estimated wiring before the core is drawn; remove the XW line once it is extracted
.subckt corewires xp xn tp tn outp outn vss
* x: wiring to the pair gates, six switch drains and the C1/C2 top plates
CXP xp vss 20f
CXN xn vss 20f
* t: Cser and the trim units beside it
CTP tp vss 1.5f
CTN tn vss 1.5f
* outputs: run to the pins, CMFB and the C2/C4 switches
COP outp vss 50f
CON outn vss 50f
.ends corewires

* The OTA outputs (otap, otan) are pins of their own, joined to the network's outputs one level up,
* so that the loop bench can break the loop there. x and cmfb are pins for the loop bench's servos.
.subckt core vdd vss inp inn outp outn otap otan xp xn cmfb vcm vcmi nbias pbias ncas pcas
+ p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0

XOTA vdd vss xp xn otap otan cmfb pbias pcas ncas nbias ota
XCMFB vdd vss outp outn vcm nbias cmfb p1 p1b p2 p2b enb cmfb
XNET vdd vss inp inn xp xn outp outn vcm vcmi p1 p1b p1e p1eb p2 p2b
+ p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0 tp tn capnet
XW xp xn tp tn outp outn vss corewires
.ends core
