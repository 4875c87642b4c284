* scgain top level

.subckt scgain vdd vss inp inn outp outn clk en trim3 trim2 trim1 trim0 rdy

XBIAS vdd vss en enb nbias pbias ncas pcas vcm vcmi bias
XCLK vdd vss clk en run clkg p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb clkgen
* the sequencer on its own gated rail
* Only gates cross between vddq and the always-on supply: clkg, en and rstn into the
* sequencer, runq and rdyq into the gate's AND stages that hold run and rdy low.
XSEQ vddq vss clkg en rstn runq rdyq seq
XPG vdd vss en runq rdyq vddq rstn run rdy pgate
XCORE vdd vss inp inn outp outn outp outn xp xn cmfb vcm vcmi nbias pbias ncas pcas
+ p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0 core

* bias line decoupling beside the core, 0.94 pF each
* A cascode leaving saturation kicks its gate line, and the bias block drives these lines
* from 5 uA branches, so the charge is held locally.
XDNB nbias vss cap_cmim w=25u l=25u
XDNC ncas vss cap_cmim w=25u l=25u
XDPB vdd pbias cap_cmim w=25u l=25u
XDPC vdd pcas cap_cmim w=25u l=25u

* supply decoupling, 7.5 pF of MIM
XDEC1 vdd vss cap_cmim w=25u l=25u
XDEC2 vdd vss cap_cmim w=25u l=25u
XDEC3 vdd vss cap_cmim w=25u l=25u
XDEC4 vdd vss cap_cmim w=25u l=25u
XDEC5 vdd vss cap_cmim w=25u l=25u
XDEC6 vdd vss cap_cmim w=25u l=25u
XDEC7 vdd vss cap_cmim w=25u l=25u
XDEC8 vdd vss cap_cmim w=25u l=25u
.ends scgain
