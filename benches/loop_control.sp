* scgain loop analysis, Middlebrook double injection

.control
* Middlebrook double injection: voltage then current, for each loop and phase
let pm = vector(4)
let index = 0
foreach phase 1 0
  foreach mode -1 1
    alterparam ph1=$phase
    alterparam side=$mode
    alterparam vinj=1
    alterparam iinj=0
    reset
    ac dec 20 1k 3g
    let vratio = (v(otap)+$mode*v(otan))/(v(outp)+$mode*v(outn))
    set vplot = $curplot
    alterparam vinj=0
    alterparam iinj=1
    reset
    ac dec 20 1k 3g
    let ia = -(i(vip)+$mode*i(vin))
    let ib = (1+$mode*$mode) - (i(vip)+$mode*i(vin))
    let tv = -{$vplot}.vratio
    let ti = -ia/ib
    let tloop = (tv*ti-1)/(tv+ti+2)
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac phase_at_unity find tph when tdb=0 fall=1
    meas ac phase_low find tph at=2k

    * phase lag from 2 kHz to the crossover, folded into one turn
    let lag = phase_at_unity-phase_low
    if lag > 0
      let lag = lag-360
    end
    if lag < -360
      let lag = lag+360
    end
    let margin = 180+lag

    * a loop whose low-frequency phase is near 180 deg feeds back positively
    if abs(phase_low) > 90
      let margin = 0
    end
    let const.pm[const.index] = margin
    let const.index = const.index+1
  end
end
setplot const
let ota_pm_deg = min(pm[0], pm[2])
let cmfb_pm_deg = min(pm[1], pm[3])
print ota_pm_deg
print cmfb_pm_deg
.endc
