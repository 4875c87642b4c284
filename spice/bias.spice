* Constant-gm bias and common-mode references

.subckt bias vdd vss en enb nbias pbias ncas pcas vcm vcmi

* Invert the enable
XINP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; min L, drives only a few gates
XINN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; min L, drives only a few gates

* Mirror the reference current into the core diode
XP1 pd1 pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1  ; half PU, 2.5 uA at the PU current density
XP1C ncore pcas pd1 vdd sg13_lv_pmos w=4u l=2u ng=1  ; half PU cascode, keeps XP1 at the PU drain level
XN1C ncore ncas nd1 vss sg13_lv_nmos w=4u l=2u ng=1  ; 4x wide cascode puts nd1 near 0.3 V, clear of the 0.1 V on n2
XN1 nd1 ncore n2 vss sg13_lv_nmos w=1u l=2u ng=1  ; half NU core diode, L 2u for matching
XR2 n2 vss vss rhigh w=1u l=17.3u b=0  ; R2 about 25k, rhigh TC and spread offset those of R1

* Develop the gm-setting voltage across R1 - R2
XP2 pd2 pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1  ; half PU diode, pbias equals the PU gate at 5 uA
XP2C pbias pcas pd2 vdd sg13_lv_pmos w=4u l=2u ng=1  ; half PU cascode, wide-swing diode feed
XN2S pbias en nsw vss sg13_lv_nmos w=4u l=0.13u ng=1  ; enable switch above the cascode, cuts the stack leakage in power-down
XN2C nsw ncas nx2 vss sg13_lv_nmos w=8u l=2u ng=1  ; 8x wide cascode keeps the K devices saturated at ss, 0 C
XN2A nx2 ncore nr vss sg13_lv_nmos w=1u l=2u ng=1  ; K=4 half NU, sets the Vgs difference
XN2B nx2 ncore nr vss sg13_lv_nmos w=1u l=2u ng=1  ; K=4 half NU
XN2D nx2 ncore nr vss sg13_lv_nmos w=1u l=2u ng=1  ; K=4 half NU
XN2E nx2 ncore nr vss sg13_lv_nmos w=1u l=2u ng=1  ; K=4 half NU
XR1A nr nr1 vss rsil w=0.5u l=81u b=9  ; R1 rsil part about 11k, its TC flattens the current over temperature
XR1B nr1 vss vss rppd w=0.5u l=100.5u b=0  ; R1 rppd part about 52k, R1 - R2 about 38k sets gm of the unit

* Generate nbias with one OTA unit
XP5 pd5 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1  ; PU, 5 uA
XP5C nbias pcas pd5 vdd sg13_lv_pmos w=8u l=2u ng=1  ; PU cascode, holds XP5 drain 0.2 V below vdd
XN5C nbias ncas nd5 vss sg13_lv_nmos w=2u l=2u ng=1  ; NU cascode, wide-swing diode feed
XN5 nd5 nbias vss vss sg13_lv_nmos w=2u l=2u ng=1  ; NU diode, nbias at 5 uA with the drain at 0.2 V as in the OTA

* Generate ncas from a replica at one third of the unit current
XP3A pc1 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1  ; 3 PU in series carry 5 uA / 3
XP3B pc2 pbias pc1 vdd sg13_lv_pmos w=8u l=2u ng=1  ; 3 PU in series
XP3C ncas pbias pc2 vdd sg13_lv_pmos w=8u l=2u ng=1  ; 3 PU in series
XN3A ncas ncas nc1 vss sg13_lv_nmos w=2u l=2u ng=1  ; 3 NU in series, same Vgs as one NU at 5 uA
XN3B nc1 ncas nc2 vss sg13_lv_nmos w=2u l=2u ng=1  ; 3 NU in series
XN3C nc2 ncas ncx vss sg13_lv_nmos w=2u l=2u ng=1  ; 3 NU in series
XN3D ncx ncas vss vss sg13_lv_nmos w=0.5u l=6u ng=1  ; triode, W/L sized for 0.2 V on ncx

* Generate pcas from a replica at one third of the unit current
XN4A pc3 nbias vss vss sg13_lv_nmos w=2u l=2u ng=1  ; 3 NU in series carry 5 uA / 3
XN4B pc4 nbias pc3 vss sg13_lv_nmos w=2u l=2u ng=1  ; 3 NU in series
XN4C pcas nbias pc4 vss sg13_lv_nmos w=2u l=2u ng=1  ; 3 NU in series
XP4A pcas pcas pp1 vdd sg13_lv_pmos w=8u l=2u ng=1  ; 3 PU in series, same Vsg as one PU at 5 uA
XP4B pp1 pcas pp2 vdd sg13_lv_pmos w=8u l=2u ng=1  ; 3 PU in series
XP4C pp2 pcas pcx vdd sg13_lv_pmos w=8u l=2u ng=1  ; 3 PU in series
XP4D pcx pcas vdd vdd sg13_lv_pmos w=1u l=3.2u ng=1  ; triode, W/L sized for 0.2 V below vdd on pcx

* Kick the loop out of the zero-current state
* The kick is released by ncas, the last node to come up, so pbias and pcas stay pulled until every cascode conducts.
XS1 sx ncas vss vss sg13_lv_nmos w=1u l=1u ng=1  ; sense, sinks far more than the pull-up once ncas is up
XS2A sp1 enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1  ; pull-up, off in power-down
XS2B sx ncas sp1 vdd sg13_lv_pmos w=0.15u l=20u ng=1  ; pull-up, nearly off once running, long L keeps it near 20 nA at tt
XS3 pbias sx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; kick pbias low, min L leaks least in this kit
XS5 pcas sx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; kick pcas low, the nbias branch and pcas replica need each other
XS4 sx enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; holds the kick off in power-down

* Clamp the outputs in power-down
XC1 nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; min size, discharges only gate load
XC5 ncore enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; min size
XC2 ncas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; min size
XC3 pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; min size
XC4 pcas en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; min size

* Pin the stack nodes in power-down
* With en low every device of the stacks above is off, and at 0 C their middle nodes were held by nothing
* but leakage: the operating point of one mismatch sample failed there (doc/failures.md). Each clamp pins
* a node to the rail its stack already sits at, so no off device gains a larger drain voltage; the nodes
* between an enable switch or a stacked pair and the opposite rail (nsw, pd5, pc2, pc4, vds1) stay stacked.
XQPD1 pd1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, ties pd1 to vdd, XP1 sees 0 V
XQPD2 pd2 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, pd2 between vdd and pbias at vdd
XQPC1 pc1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, XP3B and XP3C stay stacked below it
XQPP1 pp1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, the XP4 stack runs from pcas at vdd to vdd
XQPP2 pp2 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, as XQPP1
XQPCX pcx en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, as XQPP1
XQND1 nd1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, nd1 between ncore at 0 V and R2
XQNX2 nx2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, XN2S and XN2C stay stacked above it
XQND5 nd5 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, nd5 between nbias at 0 V and vss
XQNC1 nc1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, the XN3 stack runs from ncas at 0 V to vss
XQNC2 nc2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, as XQNC1
XQNCX ncx enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, as XQNC1
XQPC3 pc3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, XN4B and XN4C stay stacked above it

* Divide vdd into vcm and vcmi with ten equal segments
XDSA vds1 enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1  ; stacked pair cuts the off-state leakage, Ron 0.6k in total
XDSB vtop enb vds1 vdd sg13_lv_pmos w=10u l=0.13u ng=1  ; second device of the stack
XR01 vtop vd1 vss rppd w=0.5u l=46u b=0  ; 24k segment, 240k in total, equal units hold the ratio
XR02 vd1 vd2 vss rppd w=0.5u l=46u b=0  ; 24k segment
XR03 vd2 vd3 vss rppd w=0.5u l=46u b=0  ; 24k segment
XR04 vd3 vd4 vss rppd w=0.5u l=46u b=0  ; 24k segment
XR05 vd4 vcm vss rppd w=0.5u l=46u b=0  ; 24k segment
XR06 vcm vd6 vss rppd w=0.5u l=46u b=0  ; 24k segment
XR07 vd6 vd7 vss rppd w=0.5u l=46u b=0  ; 24k segment
XR08 vd7 vcmi vss rppd w=0.5u l=46u b=0  ; 24k segment
XR09 vcmi vd9 vss rppd w=0.5u l=46u b=0  ; 24k segment
XR10 vd9 vss vss rppd w=0.5u l=46u b=0  ; 24k segment
XDC1 vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; pulls vcm to 0 V in power-down
XDC2 vcmi enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; pulls vcmi to 0 V in power-down

* Decouple vcm and vcmi
XKM1 vcm vss cap_cmim w=20u l=20u  ; 0.6 pF unit, 6 units settle to 1 mV in 2 us
XKM2 vcm vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKM3 vcm vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKM4 vcm vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKM5 vcm vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKM6 vcm vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKI1 vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF unit, 6 units settle to 1 mV in 2 us
XKI2 vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKI3 vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKI4 vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKI5 vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF unit
XKI6 vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF unit

.ends bias
