# OTA

The OTA is a fully differential folded cascode with a PMOS input pair, built from sg13_lv devices for 1.08 to 1.32 V and 0 to 85 C. A 50 uA PMOS tail feeds the pair, and each output branch carries 30 uA from a cascoded PMOS source into a cascoded NMOS sink of 55 uA. There is no compensation capacitor, because the load capacitance sets the dominant pole. The netlist is `spice/ota.spice`.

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
| pcas | input | gate of the PMOS cascodes |
| ncas | input | gate of the NMOS cascodes |
| nbias | input | gate of the NMOS unit NU |

## Bias interface

Every bias input is a gate voltage defined at 5 uA per unit device. Currents are scaled by repeating the unit at the same L.

| pin | definition |
|---|---|
| nbias | NU = `sg13_lv_nmos w=2u l=2u`, source at vss, 5 uA |
| pbias | PU = `sg13_lv_pmos w=8u l=2u`, source at vdd, 5 uA |
| ncas | gate of a `sg13_lv_nmos w=20u l=4u` cascode carrying 5 uA that holds an NU drain 0.2 V above vss |
| pcas | gate of a `sg13_lv_pmos w=16u l=1u` cascode carrying 5 uA that holds a PU drain 0.2 V below vdd |
| cmfb | equal to nbias for nominal currents, raising it lowers the output common mode |

The bias block must build its ncas and pcas references with exactly these cascode units, because the OTA cascodes are sized against them. The NMOS cascodes run at half the reference current density, which lifts the fold node to about 0.23 V. The PMOS cascodes run at two thirds of it, which puts the PU drains about 0.22 V below vdd. Note that an NU or PU held at only 0.2 V is at the edge of saturation at ff_hot (VDSAT 0.20 to 0.22 V), which is why the OTA does not use the reference density.

## Devices

| device | size | current | role |
|---|---|---|---|
| XMT | w=80u l=2u ng=10 | 50 uA | tail, 10 PU units |
| XM1, XM2 | w=128u l=0.3u ng=16 | 25 uA | input pair, weak inversion |
| XMP1, XMP2 | w=48u l=2u ng=6 | 30 uA | PMOS sources, 6 PU units |
| XMPC1, XMPC2 | w=144u l=1u ng=12 | 30 uA | PMOS cascodes on pcas |
| XMNC1, XMNC2 | w=240u l=4u ng=12 | 30 uA | NMOS cascodes on ncas |
| XMN1, XMN2 | w=14u l=2u ng=7 | 35 uA | sinks on nbias, 7 NU units |
| XMF1, XMF2 | w=8u l=2u ng=4 | 20 uA | sinks on cmfb, 4 NU units |

The NMOS intrinsic gain of the kit is low (gm/gds of 25 to 40 even at L 2u to 4u near VDS 0.3 V), so the NMOS side of the output resistance sets A0. The pair is therefore run deep in weak inversion for the largest gm, and the NMOS cascodes use L 4u. The price is an input capacitance of about 0.65 pF per side, which lowers the feedback factors below their nominal values (see the results).

## Sizing tables

You can regenerate the device tables with `make tables`, which runs `tools/sizing.py`.

The script sweeps sg13_lv_nmos and sg13_lv_pmos at L of 0.13, 0.5, 1 and 2 um against VGS at |VDS| = 0.3 V (tt, 27 C) and writes gm/ID, ID/W, gm/gds and gm/(2 pi Cgg) to `doc/sizing/<type>_L<length>u.csv`. It also writes the on-resistance of 1 um wide NMOS, PMOS and transmission-gate switches (L 0.13 um) against the signal voltage at ss_cold and tt to `doc/sizing/switch_ron_<corner>.csv`, scaled as ohm times um. The plots are `gm_id.png`, `gain.png` and `switch_ron.png`. A run takes a few seconds.

Note that a transmission gate at ss_cold is weakest near mid-rail, at about 77 kohm um around 0.55 V, so a 2 kohm output switch needs roughly 40 um per device there.

## Testbench

The corner testbench writes ngspice decks to `build/ota_bench/`, runs at most two at a time and prints one summary line per corner:

```
python3 benches/blocks/ota_bench.py            # all corners, writes build/ota_bench/results.md
python3 benches/blocks/ota_bench.py ss_cold    # one corner, summary only
```

| corner | models | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 27 C |
| ss_cold | mos_ss | 1.08 V | 0 C |
| ff_hot | mos_ff | 1.32 V | 85 C |

The bias inputs come from diode-connected units fed by ideal 5 uA sources, with the cascode references sitting on ideal 0.2 V sources so that nbias and pbias are defined with their unit drains at 0.2 V from the rail. A behavioural source closes the common-mode loop on cmfb (gain 10, pole far below 1 Hz), so it acts at DC only. Both are bench fixtures and are not part of the OTA.

The testbench contains these checks:

- Operating point with every device's ID and VDS - VDSAT, the pair headroom with its gates at vcmi, and the supply current.
- Open-loop AC with 1.2 pF per output (1 pF load, 0.15 pF CMFB, 0.05 pF wiring) for A0 and GBW.
- A DC sweep of the differential input, giving the incremental gain against outp. The range where A0 is at least 56 dB and the saturation margins at VDD/2 +- 0.2 V are reported.
- Loop gain in both phase networks. The loop is opened at the OTA gates, and a second OTA instance loads each feedback node exactly as the opened input would. The switch resistances (2 kohm at the output, 1 kohm at x) are included. A 100 Mohm resistor returns x to vcmi at DC, because gate leakage through a larger value lifts the replica inputs.
- The common-mode loop gain with a unity-gain cmfb, as the switched-capacitor CMFB drives it, in the phase 2 network.
- The slew current with the outputs held at VDD/2 and 0.3 V of differential input.

## Results

These values come from the schematic, in a run of `benches/blocks/ota_bench.py` on all three corners.

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| A0 at the output CM (dB) | 59.0 | 59.1 | 57.3 |
| A0 at CM -0.2 V / +0.2 V (dB) | 58.5 / 58.5 | 57.0 / 57.0 | 56.8 / 56.8 |
| outp range with A0 >= 56 dB (V) | 0.352 to 0.848 | 0.335 to 0.745 | 0.409 to 0.911 |
| worst VDS - VDSAT at CM +-0.2 V (mV) | 36 (xmp2) | 6 (xmnc1) | 17 (xmf1) |
| pair gm (uS) | 658 | 713 | 569 |
| open-loop GBW, 1.2 pF per side (MHz) | 55.5 | 59.8 | 47.8 |
| phase 1 beta | 0.089 | 0.089 | 0.090 |
| phase 1 PM (deg) | 81.6 | 81.3 | 82.0 |
| phase 1 tau (ns) | 34.8 | 32.2 | 40.4 |
| phase 2 beta | 0.161 | 0.160 | 0.164 |
| phase 2 PM (deg) | 73.1 | 72.7 | 73.7 |
| phase 2 tau (ns) | 18.1 | 16.7 | 21.0 |
| CM loop crossover, unity cmfb (MHz) | 13.7 | 14.7 | 11.1 |
| CM loop PM (deg) | 65.7 | 66.4 | 62.8 |
| slew current per side (uA) | 25.0 | 25.0 | 25.1 |
| supply current (uA) | 112.4 | 111.8 | 113.2 |
| pair VDS - VDSAT, gates at vcmi (mV) | 337 | 372 | 265 |
| fold node (V) | 0.233 | 0.228 | 0.242 |
| cmfb - nbias (mV) | 1.2 | 0.5 | 0.1 |

The per-device operating points are in `build/ota_bench/results.md` after a full run.

## Limitations

- The input capacitance of about 0.65 pF per side lowers the feedback factor to 0.16 in phase 2 and 0.089 in phase 1, against 0.19 and 0.098 for the nominal networks. The settling time constants still meet their targets, because the pair gm is well above 360 uS.
- At ss_cold the NMOS cascodes keep only 6 mV over VDSAT with outp at 0.34 V, so the low end of the swing has no room for extra IR drop on vss.
- The PU sources (XMP1, XMP2) keep 19 mV and the NU sinks 22 mV over VDSAT at ff_hot. Both depend on the cascode reference units listed in the bias interface.
- The tail carries about 52 uA instead of 50 uA, because it sees a larger VSD than the pbias reference.
