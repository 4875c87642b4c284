* scgain OTA transient bench

.include spice/ota.spice
.include spice/bias.spice

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* wake-up: its own bias block, en rising at 100 ns
Venw enw 0 PWL(0 0 100n 0 101n {vdd})
XBIASW vdd vss enw enbw nbiasw pbiasw ncasw pcasw vcmw cmiw bias
XWAKE vdd vss cmiw cmiw woutp woutn wcmfb pbiasw pcasw ncasw nbiasw ota
Cwp woutp 0 1.2p
Cwn woutn 0 1.2p
* bench fixture: unity-gain cmfb as the switched-capacitor CMFB acts
Bwfb wcmfb 0 v=v(nbiasw)+(v(woutp)+v(woutn))/2-{vdd/2}

* full-scale step in the phase-2 network, outp to VDD/2 - 0.2 V at a closed-loop gain of 2.62/0.625
Ven en 0 {vdd}
XBIAS vdd vss en enb nbias pbias ncas pcas vcm cmi bias
.param tstep=200n delta={0.2*0.625/2.62}
Vinp inp 0 PWL(0 0 {tstep} 0 {tstep+2n} {delta})
Vinn inn 0 PWL(0 0 {tstep} 0 {tstep+2n} {-delta})
XOTA vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
Rsop outp aop 2k
Cfp aop bop 0.625p
Rsxp bop xp 1k
Cgp xp inp 2.62p
Rdcp xp cmi 100meg
Clp outp 0 1.2p
Rson outn aon 2k
Cfn aon bon 0.625p
Rsxn bon xn 1k
Cgn xn inn 2.62p
Rdcn xn cmi 100meg
Cln outn 0 1.2p

* Bench fixture: unity-gain cmfb with a DC-only integrator for the offset. The integrator's 1 s
* pole keeps it still within the run, so it acts at the operating point only.
Bcerr cerr 0 v=(v(outp)+v(outn))/2-{vdd/2}
Rclp cerr clp 1g
Cclp clp 0 1
Bcfb cmfb 0 v=v(nbias)+10*v(clp)+v(cerr)

.control
tran 2n 8u 0 5n

* wake-up: time after en until ncasx, pcasx, the fold node, ncas and vcm stay within 5 mV
meas tran ncasx_end avg v(xwake.ncasx) from=7.5u to=8u
meas tran pcasx_end avg v(xwake.pcasx) from=7.5u to=8u
meas tran fold_end avg v(xwake.foldp) from=7.5u to=8u
meas tran ncas_end avg v(ncasw) from=7.5u to=8u
meas tran vcm_end avg v(vcmw) from=7.5u to=8u
let ncasx_us = 1e6*(vecmax(time*(abs(v(xwake.ncasx)-ncasx_end) gt 5m))-100n)
let pcasx_us = 1e6*(vecmax(time*(abs(v(xwake.pcasx)-pcasx_end) gt 5m))-100n)
let fold_us = 1e6*(vecmax(time*(abs(v(xwake.foldp)-fold_end) gt 5m))-100n)
let ncas_us = 1e6*(vecmax(time*(abs(v(ncasw)-ncas_end) gt 5m))-100n)
let vcm_us = 1e6*(vecmax(time*(abs(v(vcmw)-vcm_end) gt 5m))-100n)
print ncasx_us pcasx_us fold_us ncas_us vcm_us

* step: output level, differential drift 1 to 3 us after it, and the largest excursion of ncas
let outd = v(outp)-v(outn)
meas tran out_0 find outd at=1.2u
meas tran out_1 find outd at=3.2u
meas tran out_2 find outd at=4.2u
meas tran outp_step find v(outp) at=3.2u
meas tran ncas_before find v(ncas) at=150n
meas tran ncas_min min v(ncas) from=200n to=8u
meas tran ncas_max max v(ncas) from=200n to=8u
let drift_mv_per_us = 1e3*(out_1-out_0)/2
let late_mv = 1e3*(out_2-out_1)
let ncas_kick_mv = 1e3*(ncas_max-ncas_before)
if ncas_before-ncas_min > ncas_max-ncas_before
  let ncas_kick_mv = 1e3*(ncas_before-ncas_min)
end
print drift_mv_per_us late_mv ncas_kick_mv
.endc
.end
