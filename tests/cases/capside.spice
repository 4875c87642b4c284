* capacitor groups for the noise bench tests
.subckt capunit plus minus
XC plus minus cap_cmim w=10u l=10u
.ends capunit
.subckt capgroup plus minus
XU1 plus minus capunit
XU2 plus minus capunit
.ends capgroup
.subckt capside in x out c1 c2 c2other c3 t vcm vcmi
+ p1 p2
XC1A x c1 capgroup
XC1B x c1 capgroup
XC2 x c2 capunit
XC3A c3x c3 capgroup
XC3B c3x c3 capgroup
XC4 c4x c4 capunit
XS1 in c1 p2 vss captg w=40u
.ends capside
