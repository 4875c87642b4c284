# OTA

The OTA is a fully differential folded cascode with a PMOS input pair, built from sg13_lv devices for 1.08 to 1.32 V and 0 to 85 C. A 50 uA PMOS tail feeds the pair, and each output branch carries 30 uA from a cascoded PMOS source into a cascoded NMOS sink of 55 uA. The load capacitance sets the dominant pole, so there is no compensation capacitor. The netlist is `spice/ota.spice`.

```
.subckt ota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias
```

Raising xp above xn lowers outp and raises outn.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| xp, xn | input | gates of the input pair, common mode VDD/5 |
| outp, outn | output | common mode VDD/2, 0.2 V swing per side |
| cmfb | input | gate of 4 of the 11 NU units in each sink, high impedance |
| pbias | input | gate of the PMOS unit PU |
| pcas | input | gate of the PMOS triode device in the local pcas replica |
| ncas | input | gate of the NMOS triode device in the local ncas replica |
| nbias | input | gate of the NMOS unit NU |

## Cascode bias

The bias block (`spice/bias.spice`, unchanged) builds ncas and pcas with stacks of three unit devices over a triode device. Its ncas therefore holds the source of a cascode at the NU current density about 0.2 to 0.25 V above vss, and pcas does the same for a cascode at the PU density below vdd. A cascode at the unit density has a VDSAT of 0.2 V or more, which leaves no room for the 0.34 V swing floor. The wide cascodes in the OTA have a much smaller VGS, so on the shared ncas they put the fold node at 0.34 to 0.45 V and drop out of saturation over most of the swing.

The OTA therefore generates its own cascode gate levels, ncasx and pcasx, with the same replica principle as the bias block. A half PU (2.5 uA) feeds a diode-connected copy of the NMOS cascode (XMBNC) that sits on two triode devices in series, XMBNT gated by ncas and XMBNU gated by ncasx. The fold node follows the source of the replica, 0.20 V at 0 C and 0.25 V at 85 C, which keeps the NU sinks 27 to 31 mV above their VDSAT as it rises with temperature. The drop across XMBNT alone rises about 10 mV more than the NU VDSAT from 0 to 85 C, and XMBNU, with its lower overdrive, has a flatter drop that brings the sum into line. The PMOS side is the mirror image, with a half NU, XMBPC and XMBPT on pcas. The replica diode XMBNC runs at four times the cascode current density so that it stays 20 mV over its own VDSAT at ff_hot, and XMBNT is sized to absorb the resulting 40 to 55 mV of extra VGS.

Because ncasx and pcasx are local, a cascode that leaves saturation disturbs only its own OTA. The shared ncas and pcas lines drive only the gates of XMBNT and XMBPT (3.0 um2 and 5.3 um2). The local nodes are not clamped in power-down. After en rises they settle to 5 mV within 2.3 us, about 0.3 us after ncas itself.

## Devices

| device | size | current | role |
|---|---|---|---|
| XMT | w=80u l=2u ng=10 | 50 uA | tail, 10 PU units |
| XM1, XM2 | w=128u l=0.3u ng=16 | 25 uA | input pair, weak inversion |
| XMP1, XMP2 | w=48u l=2u ng=6 | 30 uA | PMOS sources, 6 PU units |
| XMPC1, XMPC2 | w=270u l=0.75u ng=18 | 30 uA | PMOS cascodes on pcasx |
| XMNC1, XMNC2 | w=432u l=3u ng=24 | 30 uA | NMOS cascodes on ncasx |
| XMN1, XMN2 | w=14u l=2u ng=7 | 35 uA | sinks on nbias, 7 NU units |
| XMF1, XMF2 | w=8u l=2u ng=4 | 20 uA | sinks on cmfb, 4 NU units |
| XMBN | w=4u l=2u | 2.5 uA | ncasx feed, half PU |
| XMBNC | w=9u l=3u | 2.5 uA | ncasx diode, cascode replica |
| XMBNT | w=0.75u l=3.97u | 2.5 uA | triode on ncas, sets the fold node |
| XMBNU | w=4u l=1u | 2.5 uA | triode on ncasx, flattens the fold node over temperature |
| XMBP | w=1u l=2u | 2.5 uA | pcasx feed, half NU |
| XMBPC | w=22.5u l=0.75u | 2.5 uA | pcasx diode, cascode replica |
| XMBPT | w=1.65u l=3.2u | 2.5 uA | triode on pcas, sets the PU drains |

The NMOS side sets the output resistance, because the NMOS gm/gds of the kit is only about 30 in weak inversion at L 2u. The NMOS cascodes use L 3u for that reason, at a W/L that keeps VDSAT near its weak-inversion floor of 0.13 to 0.14 V at 85 C. Their gate area (1300 um2 each) is larger than before, but it hangs on the local ncasx. The PMOS cascodes can be short (L 0.75u) because their gm/gds is near 200.

You can regenerate the device tables with `make tables` (`tools/sizing.py`), which writes them to `doc/sizing/`.

## Testbench

The OTA is checked by three plain ngspice decks, which signoff runs at every corner of `signoff/scgain.toml` with the schematic OTA on the bias block:

```
signoff sim signoff/scgain.toml ota_dc --corner tt --samples 0 --out build/sim/ota_dc
signoff sim signoff/scgain.toml ota_ac --corner ss_cold,ff_hot --samples 0 -j 2 --out build/sim/ota_ac
```

The OTA is biased by the bias block with en high, and the input common mode is the block's vcmi tap. In `ota_dc.sp` the bias block has a supply of its own, so that the supply current is the OTA's alone. A behavioural source closes the common-mode loop on cmfb at DC only, and in the transient a unity-gain behavioural cmfb acts as the switched-capacitor CMFB does. These sources are bench fixtures and are not part of the OTA. The phase networks load each output with 1.2 pF and the feedback network of the phase through 2 kOhm and 1 kOhm of switch resistance.

| Phase network | Feedback capacitor | Capacitor at the feedback node |
|---|---|---|
| phase 1 | 0.625 pF | 5.75 pF |
| phase 2 | 0.625 pF | 2.62 pF |

| Deck | Figures |
|---|---|
| `benches/ota_dc.sp` | supply current, slew current per side (outputs held at VDD/2, 0.3 V of differential input), cmfb - nbias, fold node, pair headroom and gm at zero input; incremental gain at the output common mode (`a0_db`) and at 0.2 V a side (`a0_low_db`, `a0_high_db`, `a0_swing_db`); the outp ranges with at least 56 dB and 52 dB; the smallest VDS - VDSAT at either swing end (`saturation_margin_mv`) |
| `benches/ota_ac.sp` | open-loop A0, unity-gain frequency (`gbw_mhz`) and input capacitance per side under differential drive at 1 MHz (`cin_ff`), with 1.2 pF a side; loop gain, feedback factor, crossover and phase margin in both phase networks (`p1_*`, `p2_*`), opened at the OTA gates with a replica OTA loading each feedback node; common-mode loop gain with a unity-gain cmfb; input-referred noise density at 10 MHz (`ota_noise_nv`) |
| `benches/ota_tran.sp` | wake-up, the time after en rises until ncasx, pcasx, the fold node, ncas and vcm stay within 5 mV (`*_us`); a full-scale step in the phase 2 network (outp to VDD/2 - 0.2 V) with the differential drift from 1 to 3 us after it and the largest excursion of ncas |

XMBNT, XMBNU and XMBPT work in triode by design and are left out of the saturation check. `ota_dc.sp` also writes its DC sweep to `ota_transfer.txt` in the run folder, which the model reads as the OTA's transfer.

The rows of the project on these decks are given below. They hold at tt, ss_cold and ff_hot.

| Row | Figure | Limit |
|---|---|---|
| ota_gain | ota_dc.a0_db | at least 56 dB |
| ota_gain_swing | ota_dc.a0_swing_db | at least 52 dB |
| ota_phase1_margin, ota_phase2_margin | ota_ac.p1_pm_deg, ota_ac.p2_pm_deg | at least 70 deg |
| ota_slew_current | ota_dc.slew_current_ua | at least 24 uA |

The corners tt_hot, ss_hot and ff_cold of the results below are not in the sign-off configuration. The decks have not been run at the crossings of `signoff/crossings/crossings.toml`, which includes `signoff/scgain.toml` and so lists them too.

## Results

These values come from the schematic testbench that the decks replace, biased by the bias block, in one run of all six corners. The decks' own figures at tt, ss_cold and ff_hot, from the CI run of commit 3f11e1a on the schematic OTA, are in doc/verification.md. The decks reproduce these figures at tt, ss_cold and ff_hot to the digits shown, except the unity-gain frequency (52.8 MHz at tt), the input capacitance (0.256 pF at tt) and the common-mode loop (78.7 deg and 14.1 MHz at tt), whose circuits now share one bias block.

| quantity | tt | ss_cold | ff_hot | tt_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| A0 at the output CM (dB) | 58.2 | 58.1 | 57.4 | 56.4 | 55.4 | 60.2 |
| A0 at CM -0.2 V / +0.2 V (dB) | 57.8 / 57.8 | 57.5 / 57.5 | 57.0 / 57.0 | 55.4 / 55.4 | 48.4 / 48.5 | 59.7 / 59.7 |
| outp range with A0 >= 56 dB (V) | 0.334 to 0.867 | 0.308 to 0.773 | 0.401 to 0.919 | 0.431 to 0.770 | nan to nan | 0.303 to 1.017 |
| outp range with A0 >= 52 dB (V) | 0.307 to 0.893 | 0.287 to 0.793 | 0.364 to 0.956 | 0.364 to 0.836 | 0.365 to 0.716 | 0.283 to 1.038 |
| worst VDS - VDSAT at CM +-0.2 V (mV) | 22 (xmf1) | 21 (xmp2) | 25 (xmn2) | 21 (xmnc1) | -35 (xmnc1) | 22 (xmf1) |
| pair gm (uS) | 654 | 734 | 586 | 570 | 554 | 687 |
| input capacitance per side, differential drive (pF) | 0.263 | 0.265 | 0.262 | 0.257 | 0.251 | 0.270 |
| open-loop GBW, 1.2 pF per side (MHz) | 53.0 | 58.7 | 47.3 | 45.7 | 44.1 | 56.5 |
| phase 1 beta | 0.090 | 0.089 | 0.090 | 0.090 | 0.090 | 0.090 |
| phase 1 PM (deg) | 84.3 | 83.9 | 84.5 | 84.7 | 84.9 | 84.2 |
| phase 1 tau (ns) | 37.6 | 33.7 | 42.0 | 43.4 | 44.9 | 35.5 |
| phase 2 beta | 0.163 | 0.161 | 0.164 | 0.163 | 0.163 | 0.165 |
| phase 2 PM (deg) | 78.2 | 77.4 | 78.3 | 78.6 | 78.8 | 78.2 |
| phase 2 tau (ns) | 19.5 | 17.5 | 21.7 | 22.5 | 23.2 | 18.4 |
| CM loop crossover, unity cmfb (MHz) | 13.5 | 14.6 | 11.8 | 11.4 | 10.8 | 14.8 |
| CM loop PM (deg) | 79.2 | 79.4 | 78.9 | 79.2 | 79.7 | 79.0 |
| outp after the step, 3 us (V) | 0.4019 | 0.3419 | 0.4619 | 0.4023 | 0.3429 | 0.4616 |
| differential drift 1 to 3 us after the step (mV/us) | 0.009 | 0.008 | 0.015 | 0.010 | 0.011 | 0.009 |
| ncas disturbance in the step (mV) | 0.04 | 0.05 | 0.04 | 0.04 | 0.09 | 0.05 |
| ncasx / pcasx / fold node within 5 mV after en rises (us) | 2.08 / 1.77 / 1.95 | 2.03 / 1.81 / 1.89 | 2.04 / 1.42 / 1.96 | 1.98 / 1.66 / 1.82 | 2.28 / 1.90 / 2.13 | 1.89 / 1.62 / 1.78 |
| ncas / vcm within 5 mV after en rises (us) | 1.87 / 1.28 | 1.93 / 1.50 | 1.55 / 1.05 | 1.75 / 1.28 | 2.01 / 1.51 | 1.69 / 1.06 |
| slew current per side (uA) | 24.8 | 25.6 | 26.1 | 25.3 | 24.2 | 24.1 |
| supply current (uA) | 116.8 | 120.4 | 123.8 | 119.3 | 114.6 | 113.5 |
| pair VDS - VDSAT, gates at vcmi (mV) | 354 | 397 | 254 | 263 | 271 | 387 |
| fold node (V) | 0.216 | 0.204 | 0.253 | 0.251 | 0.249 | 0.198 |
| ncas / pcas from the bias block (V) | 0.610 / 0.461 | 0.655 / 0.295 | 0.600 / 0.617 | 0.642 / 0.455 | 0.685 / 0.296 | 0.543 / 0.640 |
| cmfb - nbias (mV) | 1.6 | 1.3 | -0.7 | 1.3 | 1.9 | 1.4 |

With the bias block in place of the ideal references, the previous netlist (`spice/ota.spice`) reads 32.7 to 40.0 dB at the swing ends at every corner except ff_cold, with its NMOS cascodes 88 to 189 mV out of saturation. Its fold node sits at 0.34 to 0.45 V, and in the step test ncas moves by 23 to 66 mV (380 mV at ss_hot) and the output drifts by 1.06 mV/us at tt_hot.

## Limitations

- At ss_hot the ends of the swing cannot be reached with every device 20 mV above VDSAT. With the output at 0.34 V the NMOS stack needs the NU VDSAT (0.22 V) plus the cascode VDSAT (0.13 to 0.16 V) plus both margins, about 0.40 V. With the output at 0.74 V the PMOS stack needs 0.21 V plus 0.13 V plus both margins, 0.38 V of the 0.34 V left. The NMOS cascodes are 35 mV below VDSAT at the low end there, and the PMOS cascodes about 16 mV at the high end, so A0 falls to 48.4 dB at the swing ends.
- A0 is below 56 dB at the swing ends at tt_hot (55.4 dB, 56.4 dB at the output CM) and at ss_hot (55.4 dB at the output CM). The limit is the NMOS output resistance, which a plain folded cascode in this kit cannot raise further without more headroom. Gain boosting of the NMOS cascodes would add about 4 uA and a second settling loop, and the supply has no room for it at ff_hot.
- The slew current is 24.1 to 24.8 uA at tt, ss_hot and ff_cold, against 25 uA. It is set by half the tail current, which the bias block makes 50.0 to 54.4 uA over the corners.
- The supply current is 113.5 to 123.8 uA, of which 5 uA goes to the two local cascode replicas.
- The saturation margins rest on the NU and PU VDSAT tracking the triode replicas over temperature. Outside ss_hot their lowest value is 21 mV (XMP2 at ss_cold at the high swing end, XMNC1 at tt_hot at the low swing end).
