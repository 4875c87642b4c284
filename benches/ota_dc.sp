* scgain OTA DC bench

.include spice/ota.spice
.include spice/bias.spice

* OTA supply, and the bias block on its own, so that isupply is the OTA's alone
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vfix fix 0 {vdd}
Ven en 0 {vdd}
XBIAS fix vss en enb nbias pbias ncas pcas vcm cmi bias

* differential input about the vcmi tap
Vdp xp cmi 0
Exn xn cmi xp cmi -1
XOTA vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota

* Bench fixture: behavioural common-mode loop on cmfb, closed at DC only. Its pole is far below
* any analysis frequency, so it holds the output common mode without loading the differential path.
Bcm cmerr 0 v=(v(outp)+v(outn))/2-{vdd/2}
Rcm cmerr cmlp 1g
Ccm cmlp 0 1
Bcmfb cmfb 0 v=v(nbias)+10*v(cmlp)

* slew current: outputs held at VDD/2, 0.3 V of differential input, cmfb at nbias
Vslew vslew 0 {vdd}
Vsdp sxp cmi 0.3
Esxn sxn cmi sxp cmi -1
Vsop soutp 0 {vdd/2}
Vson soutn 0 {vdd/2}
Vscm scmfb nbias 0
XSLEW vslew vss sxp sxn soutp soutn scmfb pbias pcas ncas nbias ota

.control
* operating point at zero input
op
let isupply_ua = -i(vsup)*1e6
let isink = -i(vsop)
let isource = i(vson)
let slew_current_ua = isink*1e6
if isource < isink
  let slew_current_ua = isource*1e6
end
let cmfb_offset_mv = (v(cmfb)-v(nbias))*1e3
let fold_v = v(xota.foldp)
let pair_margin_mv = (@n.xota.xm1.nsg13_lv_pmos[vds]-@n.xota.xm1.nsg13_lv_pmos[vdss])*1e3
let pair_gm_us = @n.xota.xm1.nsg13_lv_pmos[gm]*1e6
print isupply_ua slew_current_ua cmfb_offset_mv fold_v pair_margin_mv pair_gm_us

* incremental gain against the differential output, from a DC sweep of the input
dc vdp -4m 4m 5u
let vod = v(outp)-v(outn)
let gain = abs(deriv(vod))/2
let gain_db = db(gain)
wrdata ota_transfer.txt vod
meas dc a0_db find gain_db when vod=0
meas dc a0_low_db find gain_db when vod=-0.4
meas dc a0_high_db find gain_db when vod=0.4
meas dc vdp_low find v-sweep when vod=-0.4
meas dc vdp_high find v-sweep when vod=0.4
let a0_swing_db = a0_low_db
if a0_high_db < a0_low_db
  let a0_swing_db = a0_high_db
end
print a0_swing_db

* outp range where the gain stays above 56 dB and 52 dB
meas dc outp_56_first find v(outp) when gain_db=56 cross=1
meas dc outp_56_last find v(outp) when gain_db=56 cross=last
meas dc outp_52_first find v(outp) when gain_db=52 cross=1
meas dc outp_52_last find v(outp) when gain_db=52 cross=last

* keep the swing-end inputs as strings, since each op below starts a new plot
set low = "$&vdp_low"
set high = "$&vdp_high"
setplot const
let ends = vector(2)
let step = 0

* saturation margins at each swing end; XMBNT, XMBNU and XMBPT are triode by design
foreach end $low $high
  alter vdp dc = $end
  op
  let worst = @n.xota.xmt.nsg13_lv_pmos[vds]-@n.xota.xmt.nsg13_lv_pmos[vdss]
  let candidate = @n.xota.xm1.nsg13_lv_pmos[vds]-@n.xota.xm1.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xm2.nsg13_lv_pmos[vds]-@n.xota.xm2.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmp1.nsg13_lv_pmos[vds]-@n.xota.xmp1.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmp2.nsg13_lv_pmos[vds]-@n.xota.xmp2.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmpc1.nsg13_lv_pmos[vds]-@n.xota.xmpc1.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmpc2.nsg13_lv_pmos[vds]-@n.xota.xmpc2.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmbn.nsg13_lv_pmos[vds]-@n.xota.xmbn.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmbpc.nsg13_lv_pmos[vds]-@n.xota.xmbpc.nsg13_lv_pmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmnc1.nsg13_lv_nmos[vds]-@n.xota.xmnc1.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmnc2.nsg13_lv_nmos[vds]-@n.xota.xmnc2.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmn1.nsg13_lv_nmos[vds]-@n.xota.xmn1.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmn2.nsg13_lv_nmos[vds]-@n.xota.xmn2.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmf1.nsg13_lv_nmos[vds]-@n.xota.xmf1.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmf2.nsg13_lv_nmos[vds]-@n.xota.xmf2.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmbnc.nsg13_lv_nmos[vds]-@n.xota.xmbnc.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let candidate = @n.xota.xmbp.nsg13_lv_nmos[vds]-@n.xota.xmbp.nsg13_lv_nmos[vdss]
  if candidate < worst
    let worst = candidate
  end
  let const.ends[const.step] = worst
  let const.step = const.step+1
end
setplot const
let saturation_margin_mv = vecmin(ends)*1e3
print saturation_margin_mv
.endc
.end
