* scgain bias start-up bench
.include spice/bias.spice

.param tedge=1n
.param ton=100n

* Drive the supplies and the enable
vdd vdd 0 {vdd}
vprb vprb 0 {vdd}
ven en 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})

xbias vdd 0 en enb nbias pbias ncas pcas vcm vcmi bias

* Load the outputs like the OTA and CMFB gates
xlnb nbias 0 cap_cmim w=23u l=23u
xlpb pbias vdd cap_cmim w=20u l=20u
xlnc ncas 0 cap_cmim w=14u l=14u
xlpc pcas vdd cap_cmim w=14u l=14u

* Probe the unit currents through cascoded units
xnu nd nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1
xnc nout ncas nd 0 sg13_lv_nmos w=2u l=2u ng=1
vmn vprb nout 0
xpu pd pbias vprb vprb sg13_lv_pmos w=8u l=2u ng=1
xpc pout pcas pd vprb sg13_lv_pmos w=8u l=2u ng=1
vmp pout 0 0

.control
set num_threads=1

* Run with en rising after 100 ns
echo "running start-up transient"
tran 2n 12u 0 5n

* Take the settled values at the end of the run
meas tran inu_fin avg i(vmn) from=11u to=12u
meas tran ipu_fin avg i(vmp) from=11u to=12u
meas tran vcm_fin avg v(vcm) from=11.5u to=12u
meas tran vcmi_fin avg v(vcmi) from=11.5u to=12u
meas tran en_max max v(en)
let en_half = en_max / 2
meas tran ten when v(en)=$&en_half rise=1

* Find the last sample outside the 5 percent band
let devn = abs(i(vmn)/inu_fin - 1)
let badn = time * (devn gt 0.05)
let devp = abs(i(vmp)/ipu_fin - 1)
let badp = time * (devp gt 0.05)
let tlast = vecmax(badn)
if vecmax(badp) > tlast
  let tlast = vecmax(badp)
end
let start_us = (tlast - ten) * 1e6
echo "start_time_us = $&start_us"

* Find the common-mode settling to 1 mV
let badcm = time * (abs(v(vcm) - vcm_fin) gt 1m)
let badcmi = time * (abs(v(vcmi) - vcmi_fin) gt 1m)
let cm_us = (vecmax(badcm) - ten) * 1e6
let cmi_us = (vecmax(badcmi) - ten) * 1e6
echo "vcm_settle_us = $&cm_us"
echo "vcmi_settle_us = $&cmi_us"
let inu_ua = inu_fin * 1e6
let ipu_ua = ipu_fin * 1e6
echo "unit_nmos_ua = $&inu_ua"
echo "unit_pmos_ua = $&ipu_ua"
.endc
.end
