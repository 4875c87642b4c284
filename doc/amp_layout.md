# OTA and CMFB layout

The OTA and the CMFB are drawn by `layout/amp.py`, each as one top cell named exactly as its subcircuit (`ota`, `cmfb`). The devices are the kit's PCells, drawn by `layout/pcells.py` and placed as references. `layout/drawing.py` holds the helpers that contact the fingers, draw the M2 tracks of a device row, the M3 lanes and the MIM plate connections. Every device keeps the w, l and ng of its schematic, so a finger is w/ng wide.

Run `make layout` (or `build/venv/bin/python layout/amp.py`) to write `build/layout/ota.gds` and `build/layout/cmfb.gds`. To place the blocks in a larger layout, import `amp`, pass one shared `drawing.Kit` to `amp.ota(kit)` and `amp.cmfb(kit)`, and call `kit.build()` once everything is drawn, so that every device cell exists only once.

## Wiring scheme

Each device row has its gate contacts below the active and its diffusion contacts above it. Every finger runs on Metal1 to a Metal2 track of its net, the gates on tracks below the row and the diffusions on tracks above. Nets cross between rows on vertical Metal3 lanes with a via onto each track they join, and the pins are the ends of these lanes on the block edge. Metal4 and above are used only inside the CMFB, 2 um or more from its edge.

Dummy fingers share the diffusion of the devices beside them and have their gate and both diffusions on one net (the supply, or the tail node in the input pair). LVS drops them as shorted devices, so they are not in the schematic. They stay in the extracted netlist, where they are off.

## OTA

The OTA is mirrored about x = 44.5 um. From the bottom up it holds a substrate tie, the NMOS sinks, two rows of NMOS cascodes between substrate ties, and one NWell with the PMOS cascodes, the tail and PMOS sources, the input pair and three well ties. The cascode bias devices stand in a column on the right, the NMOS ones beside the NMOS cascodes and the PMOS ones beside the PMOS cascodes, with their own well tie.

| Row | Devices | Arrangement |
|---|---|---|
| input pair | XM1 (A), XM2 (B), 16 fingers each | one active, finger pairs A B B A four times, one dummy at each end tied to tail |
| sources | XMT (T), XMP1 (A), XMP2 (B) | one active, finger pairs T A B T B T A T A B T, common centroid, one dummy at each end tied to vdd |
| PMOS cascodes | XMPC1 (A), XMPC2 (B) | A (9 fingers), B (18 fingers), A (9 fingers), common centroid |
| NMOS cascodes | XMNC1 (A), XMNC2 (B) | two rows, B A B over A B A (6, 12 and 6 fingers), common centroid |
| sinks | XMN1, XMF1 (p), XMN2, XMF2 (n) | two mirrored actives, each with one dummy tied to vss, five finger pairs and one single finger |

A side of the sinks has 11 fingers, which rules out an exact common centroid in finger pairs. The nbias units of a side sit 0.9 um off the axis and the cmfb units on it. The lanes of xp and xn, foldp and foldn, outp and outn, srcp and srcn are mirror images, as are the track orders, so the two sides see the same wiring.

| Pin | Edge | Centre (um) |
|---|---|---|
| cmfb | top | (13.50, 108.85) |
| outp | top | (30.50, 108.85) |
| xp | top | (43.00, 108.85) |
| xn | top | (46.00, 108.85) |
| outn | top | (58.50, 108.85) |
| vdd | top | (64.50, 108.85) |
| vss | bottom | (20.50, 0.25) |
| pbias | bottom | (92.40, 0.25) |
| nbias | bottom | (93.60, 0.25) |
| ncas | bottom | (94.80, 0.25) |
| pcas | bottom | (96.00, 0.25) |

The outline (prBoundary) runs from (0, 0) to (100.8, 109.1) um. Every pin is a 0.5 um square of Metal3 with its label on 30/25.

## CMFB

The CMFB is mirrored about x = 32 um, outp on the left and outn on the right. The eight sense caps form two 2 x 2 groups on one Metal5 plate, which is the cmfb node, and each group's top plates are joined on TopMetal1. The four refresh caps stand outside the groups. Below the caps, a Metal4 channel takes the refresh plates to their switch lanes. The transmission gates sit in an NMOS band and a PMOS band with the same placement: a chain on each side (vcm, tA, out, tB, vcm) and one shared chain for all bottom plates (cmfb, bA, nbias, bB, cmfb and the mirror image). The three power-down switches and the substrate tie sit below the bands.

Each output runs on one straight Metal3 lane from its sense caps down to its pin, with the nearest other lane 1.6 um away. This keeps the load on the output within 0.15 pF.

| Pin | Edge | Centre (um) |
|---|---|---|
| p1 | bottom | (1.00, 0.25) |
| p2 | bottom | (1.90, 0.25) |
| p1b | bottom | (2.80, 0.25) |
| p2b | bottom | (3.70, 0.25) |
| enb | bottom | (4.60, 0.25) |
| outp | bottom | (21.50, 0.25) |
| vcm | bottom | (23.50, 0.25) |
| nbias | bottom | (30.98, 0.25) |
| cmfb | bottom | (32.00, 0.25) |
| outn | bottom | (42.50, 0.25) |
| vdd | bottom | (62.10, 0.25) |
| vss | bottom | (63.00, 0.25) |

The outline runs from (0, 0) to (64.0, 41.85) um.

## Checks

Both cells pass DRC in the kit deck, LVS and the project's rule script (`build/venv/bin/python -m scgain.rules build/layout/ota.gds build/layout/cmfb.gds`). `tests/test_amp_layout.py` draws both blocks and checks the cell names, the pins against the subcircuit ports, the 2 um band free of Metal4 and above, and the rule script. Run DRC, LVS and extraction through an analog configuration that lists both cells, as `signoff/scratch.toml` does:

```
signoff run signoff/scratch.toml --only drc,lvs,pex
```

The figures below come from that run on the blocks alone (Magic, capacitance only, extracted), made before the core was assembled with a scratch configuration that the project does not keep. Each net's total includes coupling.

| Net | OTA (fF) | CMFB (fF) |
|---|---|---|
| xp | 17.7 | |
| xn | 18.0 | |
| outp | 122.8 | 9.2 |
| outn | 121.1 | 9.2 |
| cmfb | 36.7 | 23.2 |
| foldp | 108.7 | |
| foldn | 111.4 | |

The load of the CMFB on an output was measured in ngspice with an AC source on outp at 0.6 V, with outn, vcm, cmfb and nbias held at 0.6, 0.6, 0.35 and 0.35 V and enb low, at tt with cap_typ. It is 149.3 fF with the XA cells sharing and 147.8 fF with the XB cells sharing, against 139.2 fF for the schematic. At cap_wcs the schematic alone reads 151.2 fF.

The loop bench (`benches/loop.sp`) was run on the extracted OTA and CMFB, with the estimated wiring of `corewires` still in the core and the other blocks from their schematics, through a copy of `signoff/scgain.toml` that gives `ota` and `cmfb` their layout, with the options of that time (trtol 7). The figures of the drawn core in doc/verification.md supersede these.

| Corner | OTA phase margin, extracted (deg) | OTA, schematic (deg) | CM loop, extracted (deg) | CM loop, schematic (deg) |
|---|---|---|---|---|
| tt, 0 / 85 C | 94.3 / 92.6 | 94.5 / 92.8 | 92.2 / 92.1 | 89.8 / 89.8 |
| ss_cold, 0 / 85 C | 97.6 / 94.0 | 98.0 / 94.2 | 92.8 / 92.5 | 90.7 / 90.3 |
| ff_hot, 0 / 85 C | 93.3 / 91.7 | 93.5 / 91.8 | 92.4 / 92.0 | 89.9 / 89.6 |

With the same configuration, the settle bench at ss_cold reads a settling error of 0.0025 % at 85 C and 0.0002 % at 0 C on the extraction, against 0.0019 % and 0.0003 % on the schematic (at most 0.05 %).
