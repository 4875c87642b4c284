* core and bias cells for the noise bench's device groups
.subckt bias vdd vss en enb nbias
XP1 nbias nbias vdd vdd sg13_lv_pmos w=4u l=2u
.ends bias
.subckt half a b vdd vss
XN a xp b vss sg13_lv_nmos w=1u l=1u
.ends half
.subckt core vdd vss xp otap p1 trim3
XOTA otap xp vdd vdd sg13_lv_pmos w=10u l=1u
XH otap vdd vss half
XS1 otap p1 xp vss sg13_lv_nmos w=1u l=0.13u
XINV trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XT plate trim3b otap vss sg13_lv_nmos w=1u l=0.13u
C1 xp vss 1f
.ends core
