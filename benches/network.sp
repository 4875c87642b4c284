* scgain core held in one phase

* phase levels: ph1=1 holds phase 1, ph1=0 phase 2
.param ph1=1
Vp1 p1 0 {vdd*ph1}
Vp1b p1b 0 {vdd*(1-ph1)}
Vp1e p1e 0 {vdd*ph1}
Vp1eb p1eb 0 {vdd*(1-ph1)}
Vp2 p2 0 {vdd*(1-ph1)}
Vp2b p2b 0 {vdd*ph1}
Vp1i p1i 0 {vdd*ph1}
Vp1ib p1ib 0 {vdd*(1-ph1)}
Vp2t p2t 0 {vdd*(1-ph1)}
Vp2tb p2tb 0 {vdd*ph1}
Vpark park 0 0
Vparkb parkb 0 {vdd}
Ven en 0 {vdd}

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* inputs at vcm through the source impedance
Vinp inpsrc 0 {vdd/2}
Vinn innsrc 0 {vdd/2}
Rinp inpsrc inp 1k
Rinn innsrc inn 1k

* middle trim code
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

XCORE vdd vss inp inn outp outn otap otan xp xn cmfb vcm vcmi nbias pbias ncas pcas
+ p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0 core
Clp outp 0 1p
Cln outn 0 1p

* loop break at the OTA outputs, both at 0 V for DC
.param vinj=0 iinj=0 side=-1
Vip outp otap dc 0 ac {vinj}
Vin outn otan dc 0 ac {vinj*side}
Iip 0 outp dc 0 ac {iinj}
Iin 0 outn dc 0 ac {iinj*side}

* Bench-only DC servos, noiseless and open above 150 kHz: they set the x charge
* and the CMFB charge that the clocked circuit would hold, so the operating point exists.
Eshp shp 0 vol='v(outp)-v(vcm)+v(vcmi)'
Eshn shn 0 vol='v(outn)-v(vcm)+v(vcmi)'
Rsp shp xp 2meg noisy=0
Rsn shn xn 2meg noisy=0
Ecm cmset 0 vol='v(nbias)+(v(outp)+v(outn))/2-v(vcm)'
Rcm cmset cmfb 2meg noisy=0
