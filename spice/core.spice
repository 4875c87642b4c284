* scgain core

.include ota.spice
.include cmfb.spice
.include capnet.spice

* The OTA outputs (otap, otan) are pins of their own, joined to the network's outputs one level up,
* so that the loop bench can break the loop there. x and cmfb are pins for the loop bench's servos.
.subckt core vdd vss inp inn outp outn otap otan xp xn cmfb vcm vcmi nbias pbias ncas pcas
+ p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0

XOTA vdd vss xp xn otap otan cmfb pbias pcas ncas nbias ota
XCMFB vdd vss outp outn vcm nbias cmfb p1 p1b p2 p2b enb cmfb
XNET vdd vss inp inn xp xn outp outn vcm vcmi p1 p1b p1e p1eb p2 p2b
+ p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0 tp tn capnet
.ends core
