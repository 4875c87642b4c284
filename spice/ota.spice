* ota folded cascode, pmos input

.subckt ota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias

* tail
* 10 PU units for 50 uA, VSD 0.37 V at ss_cold against VDSAT 0.17 V, no cascode to keep pair headroom
XMT tail pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=10

* input pair
* ID/W 0.2 uA/um, weak inversion, gm/ID 28 at ss_cold and 22 at ff_hot, gm 570 uS or more at 25 uA
* L 0.3u between the 0.13u and 0.5u tables, gm/gds near 100 with a 38 um2 gate (0.26 pF differential input)
XM1 foldp xp tail vdd sg13_lv_pmos w=128u l=0.3u ng=16
XM2 foldn xn tail vdd sg13_lv_pmos w=128u l=0.3u ng=16

* pmos sources
* 6 PU units for 30 uA, gm/ID 10 at L 2u as set by the bias unit
XMP1 srcp pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6
XMP2 srcn pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6

* pmos cascodes
* ID/W 0.11 uA/um, weak inversion (gm/ID 25, L 0.5u to 1u tables), VDSAT at its 0.12 to 0.13 V floor at 85 C
* L 0.75u keeps gm/gds near 200 with a 200 um2 gate
XMPC1 outp pcasx srcp vdd sg13_lv_pmos w=270u l=0.75u ng=18
XMPC2 outn pcasx srcn vdd sg13_lv_pmos w=270u l=0.75u ng=18

* nmos cascodes
* W/L 144, ID/W 0.07 uA/um, weak inversion (gm/ID 25 at L 2u), VDSAT at its 0.13 to 0.14 V floor at 85 C
* L 3u for gm/gds above 30 (L 2u table), since the NMOS side sets A0
XMNC1 outp ncasx foldp vss sg13_lv_nmos w=432u l=3u ng=24
XMNC2 outn ncasx foldn vss sg13_lv_nmos w=432u l=3u ng=24

* nmos sinks, fixed share
* 7 NU units, 35 of the 55 uA sink
XMN1 foldp nbias vss vss sg13_lv_nmos w=14u l=2u ng=7
XMN2 foldn nbias vss vss sg13_lv_nmos w=14u l=2u ng=7

* nmos sinks, cmfb share
* 4 NU units, 20 uA steered by cmfb
XMF1 foldp cmfb vss vss sg13_lv_nmos w=8u l=2u ng=4
XMF2 foldn cmfb vss vss sg13_lv_nmos w=8u l=2u ng=4

* nmos cascode bias
* The shared ncas suits unit-density cascodes only, so the wide cascodes get their own gate level here.
* The line also stays local, and a cascode leaving saturation no longer kicks the shared ncas.
* half PU, 2.5 uA
XMBN ncasx pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* a quarter of the cascode W/L per uA, so its VGS sits 40 to 55 mV above the cascode VGS
* This keeps the diode 20 mV over its VDSAT at ff_hot, and nz is set lower by the same amount.
XMBNC ncasx ncasx nz vss sg13_lv_nmos w=9u l=3u ng=1
* triode pair, fold node 0.20 V at 0 C to 0.25 V at 85 C, tracking the NU VDSAT
* The ncas-gated part alone rises 10 mV too much over temperature, and the part on ncasx has less overdrive and a flatter drop.
XMBNT nz ncas nt vss sg13_lv_nmos w=0.75u l=3.97u ng=1
XMBNU nt ncasx vss vss sg13_lv_nmos w=4u l=1u ng=1

* pmos cascode bias
* half NU, 2.5 uA
XMBP pcasx nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
* 1/12 of a cascode at 1/12 of its current, same VSG, so the PU drains follow pz
XMBPC pcasx pcasx pz vdd sg13_lv_pmos w=22.5u l=0.75u ng=1
* triode on pcas like XP4D in the bias block, pz 0.23 to 0.25 V below vdd, 20 mV or more over the PU VDSAT
XMBPT pz pcas vdd vdd sg13_lv_pmos w=1.65u l=3.2u ng=1

.ends ota
