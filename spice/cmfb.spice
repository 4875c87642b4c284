* scgain switched-capacitor CMFB

* 25 fF unit, a fifth of the output budget
.subckt cmfbunit plus minus
XC plus minus cap_cmim w=4u l=4u
.ends cmfbunit

* switch at mid-rail or at nbias, 38 kOhm into 25 fF
.subckt cmfbtg a b on off vdd vss
XN a on b vss sg13_lv_nmos w=2u l=0.13u
XP a off b vdd sg13_lv_pmos w=2u l=0.13u
.ends cmfbtg

* refresh cell: charged to vcm - nbias in one phase, across out and cmfb in the other
.subckt cmfbcell out cmfb vcm nbias share shareb fill fillb vdd vss
XCS top bottom cmfbunit
XSOT top out share shareb vdd vss cmfbtg
XSOB bottom cmfb share shareb vdd vss cmfbtg
XSRT top vcm fill fillb vdd vss cmfbtg
XSRB bottom nbias fill fillb vdd vss cmfbtg
.ends cmfbcell

.subckt cmfb vdd vss outp outn vcm nbias cmfb p1 p1b p2 p2b enb

* sense caps, 100 fF a side
XCCP1 outp cmfb cmfbunit
XCCP2 outp cmfb cmfbunit
XCCP3 outp cmfb cmfbunit
XCCP4 outp cmfb cmfbunit
XCCN1 outn cmfb cmfbunit
XCCN2 outn cmfb cmfbunit
XCCN3 outn cmfb cmfbunit
XCCN4 outn cmfb cmfbunit

* refresh in both phases: one cell a side shares while its twin fills
XAP outp cmfb vcm nbias p2 p2b p1 p1b vdd vss cmfbcell
XAN outn cmfb vcm nbias p2 p2b p1 p1b vdd vss cmfbcell
XBP outp cmfb vcm nbias p1 p1b p2 p2b vdd vss cmfbcell
XBN outn cmfb vcm nbias p1 p1b p2 p2b vdd vss cmfbcell

* power-down: outputs and cmfb at 0 V, so the sense caps wake up empty
* and the loop starts with the outputs near nbias
XSPK cmfb enb nbias vss sg13_lv_nmos w=0.5u l=0.13u
XSOP outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XSON outn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends cmfb
