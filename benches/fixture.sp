* scgain stage fixture

.param rsrc=1k cload=1p cpin=200f

* input common mode, vicmoff moves it for the crossing runs
.param vicmoff=0 vicm={vdd/2+vicmoff}

* supply pin on the hub's regulator; the macro's own decoupling carries its switching current
Vsup vdd 0 {vdd}
Vgnd vss 0 0

* hub driver: a two-stage buffer of the kit's buf_2 sizes, with the wiring capacitance of a drawn cell
.subckt hubdrv y a vdd vss
XN0 mid a vss vss sg13_lv_nmos w=0.64u l=0.13u
XP0 mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 y mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
XP1 y mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
Cmid mid vss 2f
Cy y vss 2f
.ends hubdrv

* hub clock and enable drivers on the hub's own supply, with their lines
Vhub vhub 0 {vdd}
XCLKDRV clk clksrc vhub vss hubdrv
Cclk clk 0 300f
XENDRV en ensrc vhub vss hubdrv
Cen en 0 300f

* static trim pins
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}

* sensor source impedance and the input pins
* Each pin carries its pad, bond and line capacitance. Without it the pin sat behind 1 kOhm
* with only switch junctions on it, and ngspice stopped on it at clock edges.
Rinp inpsrc inp {rsrc}
Rinn innsrc inn {rsrc}
Cinp inp 0 {cpin}
Cinn inn 0 {cpin}

* hub ADC input, a side
Clp outp 0 {cload}
Cln outn 0 {cload}
Crdy rdy 0 20f

XDUT vdd vss inp inn outp outn clk en trim3 trim2 trim1 trim0 rdy scgain
