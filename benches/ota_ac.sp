* scgain OTA AC bench

.include spice/ota.spice
.include spice/bias.spice

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Ven en 0 {vdd}
XBIAS vdd vss en enb nbias pbias ncas pcas vcm cmi bias

* Bench fixture: behavioural common-mode loop on cmfb, closed at DC only. Its pole is far below
* 10 Hz, so every AC figure below sees the OTA's differential path alone.
.subckt cmhold outp outn cmfb nbias
Berr err 0 v=(v(outp)+v(outn))/2-{vdd/2}
Rlp err lp 1g
Clp lp 0 1
Bfb cmfb 0 v=v(nbias)+10*v(lp)
.ends cmhold

* phase networks of the stage, a side: feedback and ground capacitors, switch resistance, 1.2 pF load
* The 100 MOhm return sets the DC level of the feedback node; gate leakage through a larger one
* would lift the replica's inputs.
.subckt phasenet out fb ref cfb=0.625p cgnd=2.62p
Rso out ao 2k
Cf ao bo {cfb}
Rsx bo fb 1k
Cg fb 0 {cgnd}
Rdc fb ref 100meg
Cl out 0 1.2p
.ends phasenet

* open loop, 1.2 pF a side
Vop oxp cmi dc 0 ac 0.5
Von oxn cmi dc 0 ac 0.5 180
XOPEN vdd vss oxp oxn ooutp ooutn ocmfb pbias pcas ncas nbias ota
XOHOLD ooutp ooutn ocmfb nbias cmhold
Colp ooutp 0 1.2p
Coln ooutn 0 1.2p

* phase-1 loop, opened at the gates; a replica OTA loads the feedback nodes as the opened input did
Vap agp cmi dc 0 ac 0.5
Van agn cmi dc 0 ac 0.5 180
XA vdd vss agp agn aoutp aoutn acmfb pbias pcas ncas nbias ota
XAHOLD aoutp aoutn acmfb nbias cmhold
XANETP aoutp afbp cmi phasenet cfb=0.625p cgnd=5.75p
XANETN aoutn afbn cmi phasenet cfb=0.625p cgnd=5.75p
XAREP vdd vss afbp afbn aroutp aroutn arcmfb pbias pcas ncas nbias ota
XARHOLD aroutp aroutn arcmfb nbias cmhold
Carp aroutp 0 1.2p
Carn aroutn 0 1.2p

* phase-2 loop, as phase 1
Vbp bgp cmi dc 0 ac 0.5
Vbn bgn cmi dc 0 ac 0.5 180
XB vdd vss bgp bgn boutp boutn bcmfb pbias pcas ncas nbias ota
XBHOLD boutp boutn bcmfb nbias cmhold
XBNETP boutp bfbp cmi phasenet cfb=0.625p cgnd=2.62p
XBNETN boutn bfbn cmi phasenet cfb=0.625p cgnd=2.62p
XBREP vdd vss bfbp bfbn broutp broutn brcmfb pbias pcas ncas nbias ota
XBRHOLD broutp broutn brcmfb nbias cmhold
Cbrp broutp 0 1.2p
Cbrn broutn 0 1.2p

* common-mode loop in the phase-2 network, with a unity-gain cmfb as the switched-capacitor CMFB gives
* and a DC-only integrator for the offset, opened for AC at cmfb
Bcerr cerr 0 v=(v(coutp)+v(coutn))/2-{vdd/2}
Rclp cerr clp 1g
Cclp clp 0 1
Bcfb cfbi 0 v=v(nbias)+v(clp)
Vcac ccmfb cfbi dc 0 ac 1
XC vdd vss cmi cmi coutp coutn ccmfb pbias pcas ncas nbias ota
XCNETP coutp cfbp cmi phasenet cfb=0.625p cgnd=2.62p
XCNETN coutn cfbn cmi phasenet cfb=0.625p cgnd=2.62p

.control
ac dec 40 10 10g

* open loop: A0, unity-gain frequency and input capacitance a side under differential drive
let open = -(v(ooutp)-v(ooutn))
let open_db = db(open)
let cin = abs(imag(i(vop)))/(2*pi*frequency*0.5)
meas ac a0_ac_db find open_db at=100
meas ac ugf when open_db=0
meas ac cin_1meg find cin at=1meg
meas ac open_10meg find open_db at=10meg
let gbw_mhz = ugf/1e6
let cin_ff = cin_1meg*1e15
print gbw_mhz cin_ff

* phase-1 loop gain
let loop1 = -(v(afbp)-v(afbn))/(v(agp)-v(agn))
let loop1_db = db(loop1)
let loop1_ph = 180/pi*cph(loop1)
let beta1 = mag((v(afbp)-v(afbn))/(v(aoutp)-v(aoutn)))
meas ac p1_t0_db find loop1_db at=100k
meas ac p1_fc when loop1_db=0
meas ac p1_phase find loop1_ph at=p1_fc
meas ac p1_beta find beta1 at=100k
let p1_pm_deg = 180+p1_phase
let p1_fc_mhz = p1_fc/1e6
print p1_pm_deg p1_fc_mhz

* phase-2 loop gain
let loop2 = -(v(bfbp)-v(bfbn))/(v(bgp)-v(bgn))
let loop2_db = db(loop2)
let loop2_ph = 180/pi*cph(loop2)
let beta2 = mag((v(bfbp)-v(bfbn))/(v(boutp)-v(boutn)))
meas ac p2_t0_db find loop2_db at=100k
meas ac p2_fc when loop2_db=0
meas ac p2_phase find loop2_ph at=p2_fc
meas ac p2_beta find beta2 at=100k
let p2_pm_deg = 180+p2_phase
let p2_fc_mhz = p2_fc/1e6
print p2_pm_deg p2_fc_mhz

* common-mode loop gain
let cmloop = -((v(coutp)+v(coutn))/2)/(v(ccmfb)-v(cfbi))
let cmloop_db = db(cmloop)
let cmloop_ph = 180/pi*cph(cmloop)
meas ac cm_t0_db find cmloop_db at=1k
meas ac cm_fc when cmloop_db=0
meas ac cm_phase find cmloop_ph at=cm_fc
let cm_pm_deg = 180+cm_phase
let cm_fc_mhz = cm_fc/1e6
print cm_pm_deg cm_fc_mhz

* input-referred noise density in the white region, from the output noise over the open-loop gain
set open_10meg = "$&open_10meg"
noise v(ooutp,ooutn) vop dec 10 1meg 100meg
setplot noise1
* point 10 of the sweep is 10 MHz; meas does not work on a noise plot
let noise_mhz = frequency[10]/1e6
let ota_noise_nv = 1e9*onoise_spectrum[10]/10^($open_10meg/20)
print noise_mhz ota_noise_nv
.endc
.end
