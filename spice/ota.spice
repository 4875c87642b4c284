* ota folded cascode, pmos input

.subckt ota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias

* tail
* 10 PU units for 50 uA, VSD 0.37 V at ss_cold against VDSAT 0.17 V, no cascode to keep pair headroom
XMT tail pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=10

* input pair
* ID/W 0.2 uA/um, weak inversion, gm/ID 28 at ss_cold and 22 at ff_hot, gm 570 uS or more at 25 uA
* L 0.3u between the 0.13u and 0.5u tables, gm/gds near 100 with a 38 um2 gate (about 0.65 pF input)
XM1 foldp xp tail vdd sg13_lv_pmos w=128u l=0.3u ng=16
XM2 foldn xn tail vdd sg13_lv_pmos w=128u l=0.3u ng=16

* pmos sources
* 6 PU units for 30 uA, gm/ID 10 at L 2u as set by the bias unit
XMP1 srcp pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6
XMP2 srcn pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6

* pmos cascodes
* 1.5 times the pcas reference width per uA, so the PU drain sits 0.22 V below vdd and keeps 20 mV over VDSAT at ff_hot
* L 1u for gm/gds above 120, VDSAT 0.12 V leaves room for the 0.74 V swing top
XMPC1 outp pcas srcp vdd sg13_lv_pmos w=144u l=1u ng=12
XMPC2 outn pcas srcn vdd sg13_lv_pmos w=144u l=1u ng=12

* nmos cascodes
* twice the ncas reference width per uA lifts the fold node to 0.23 V, so the NU sinks sit 20 to 50 mV above VDSAT
* L 4u for gm/gds 40, the NMOS limit that sets A0, VDSAT 0.11 V for the 0.34 V swing floor
XMNC1 outp ncas foldp vss sg13_lv_nmos w=240u l=4u ng=12
XMNC2 outn ncas foldn vss sg13_lv_nmos w=240u l=4u ng=12

* nmos sinks, fixed share
* 7 NU units, 35 of the 55 uA sink
XMN1 foldp nbias vss vss sg13_lv_nmos w=14u l=2u ng=7
XMN2 foldn nbias vss vss sg13_lv_nmos w=14u l=2u ng=7

* nmos sinks, cmfb share
* 4 NU units, 20 uA steered by cmfb
XMF1 foldp cmfb vss vss sg13_lv_nmos w=8u l=2u ng=4
XMF2 foldn cmfb vss vss sg13_lv_nmos w=8u l=2u ng=4

.ends ota
