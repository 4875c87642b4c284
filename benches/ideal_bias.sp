* ideal bias references for the core alone

* unit currents into one NU and one PU diode, as the bias block sets them
Inb vdd nbias 5u
XNB nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1
Ipb pbias vss 5u
XPB pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* The cascode lines only bias the triode devices of the OTA's own cascode replicas;
* the bias block puts them about 0.2 V beyond the unit gate levels.
Encas ncas 0 vol='v(nbias)+0.2'
Epcas pcas 0 vol='v(pbias)-0.2'

* divider taps, VDD/2 and VDD/5
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 {vdd/5}
Venb enb 0 0
