* scgain bias block and its line decoupling, as in the stage

XBIAS vdd vss en enb nbias pbias ncas pcas vcm vcmi bias
XDNB nbias vss cap_cmim w=25u l=25u
XDNC ncas vss cap_cmim w=25u l=25u
XDPB vdd pbias cap_cmim w=25u l=25u
XDPC vdd pcas cap_cmim w=25u l=25u
