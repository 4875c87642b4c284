* ideal capacitor network of the stage, for the model tests (written by hand)
.subckt core vdd vss inp inn outp outn otap otan xp xn cmfb vcm vcmi nbias pbias ncas pcas
+ p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0
* side p
C1p xp c1p 2.5p
XS1Ip c1p p2 inn vss sg13_lv_nmos w=1u l=0.13u
C2p xp c2p 0.625p
XS2Op c2p p2t outp vss sg13_lv_nmos w=1u l=0.13u
XS2Vp c2p p1 vcm vss sg13_lv_nmos w=1u l=0.13u
C3p c3xp c3p 2.5p
XS3Ip c3p p1i inn vss sg13_lv_nmos w=1u l=0.13u
XS3Xp c3xp p1e xp vss sg13_lv_nmos w=1u l=0.13u
XS3Vp c3xp p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
C4p c4xp c4p 0.625p
XS4Op c4p p1b outp vdd sg13_lv_pmos w=1u l=0.13u
XS4Vp c4p p2 vcm vss sg13_lv_nmos w=1u l=0.13u
XS4Xp c4xp p1e xp vss sg13_lv_nmos w=1u l=0.13u
XS4Wp c4xp p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
Cxp xp vss 0.12p
* side n
C1n xn c1n 2.5p
XS1In c1n p2 inp vss sg13_lv_nmos w=1u l=0.13u
C2n xn c2n 0.625p
XS2On c2n p2t outn vss sg13_lv_nmos w=1u l=0.13u
XS2Vn c2n p1 vcm vss sg13_lv_nmos w=1u l=0.13u
C3n c3xn c3n 2.5p
XS3In c3n p1i inp vss sg13_lv_nmos w=1u l=0.13u
XS3Xn c3xn p1e xn vss sg13_lv_nmos w=1u l=0.13u
XS3Vn c3xn p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
C4n c4xn c4n 0.625p
XS4On c4n p1b outn vdd sg13_lv_pmos w=1u l=0.13u
XS4Vn c4n p2 vcm vss sg13_lv_nmos w=1u l=0.13u
XS4Xn c4xn p1e xn vss sg13_lv_nmos w=1u l=0.13u
XS4Wn c4xn p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
Cxn xn vss 0.12p
* input ties across the sides
XS1T c1p p1 c1n vss sg13_lv_nmos w=1u l=0.13u
XS3T c3p p2t c3n vss sg13_lv_nmos w=1u l=0.13u
* OTA output device, so that its drain counts as driven
XMO outp nbias vss vss sg13_lv_nmos w=1u l=1u
.ends core
