# Capacitor network layout

The capacitor network (`spice/capnet.spice`) is drawn by `layout/capnet.py` as one top cell, `capnet`, of
193.0 x 232.2 um. The script places the kit's PCells from `layout/pcells.py` and draws all wiring itself.
You build the GDS with `make layout`, which writes `build/layout/capnet.gds`. For the core, you call
`capnet_cell()` from the script, which returns the gdstk cell. Its device cells are named `capnet_*`.

## Floorplan

The 100 units of 125 fF sit in a 10 x 10 array inside a ring of 44 dummy units whose plates are both tied to
vss. Columns are 5 um apart and rows 2 um apart, so every unit sees the same neighbours. Each half-row of five
units shares one top plate, joined by a TopMetal1 strip:

- An X half-row holds four C1 units and one C2 unit in the middle. Its strip drops into the channel between
  the two halves, where xp and xn run down on Metal4 to their pins.
- A C3 or C4 half-row drops into the outer channel of its half, where c3x and c4x run down on Metal4.
- Every bottom plate goes down to a Metal3 track under its row and out to a Metal2 spine in the outer channel.
  C1 and C3 spines go up to the input-side row, and C2 and C4 spines go down to the output-side row.

The input-side row above the array holds the 40 um input switches and the two 20 um ties. The output-side row
below it holds, from the outside in, the output and vcm switches, the trim selects and the x and t switches
of each side, with the four trim bit buffers at the right end. The two trim arrays lie along the bottom edge,
with Cser next to the x channel, so that t runs straight from its switch down to its pin. Each row has its
ptap along the bottom and its ntap along the top. Control lines run in Metal2 channels above and below the
rows, and each cell reaches them through Metal3 stubs. The n side of both rows is the mirror image of the p
side, so xp and xn see the same wiring.

## Unit assignment

The right half is the left half turned about the array centre with the sides exchanged. An X half-row is C1,
C1, C2, C1, C1 from left to right.

| Row (bottom up) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Left half | C3p | C3p | Xp | Xp | C4p | Xn | Xn | C3p | C3p | Xp |
| Right half | Xn | C3n | C3n | Xp | Xp | C4n | Xn | Xn | C3n | C3n |

C1 and C2 of a side have one centroid, and so have C3 and C4, so a linear gradient leaves both ratios of a
side unchanged. A group of 5 units cannot be centred on an even grid, so the centroids lie off the array
centre by the amounts below, with the n side turned about the centre.

| Groups | Centroid of the p side from the array centre |
|---|---|
| C1p, C2p | (-7.65, -3.69) um |
| C3p, C4p | (-38.25, -6.15) um |

The C3 and C4 offset is larger because both groups of a side must share one half. They only set the phase-1
prediction, whose error is corrected in phase 2. X half-rows are stacked in pairs where the centroids allow,
because the neighbouring c3x, c4x and dummy plates load x in phase 2.

## Pins

Every pin is a 0.6 um Metal3 square on the block edge with its label on 30/25. Metal4 and above stay 2 um
inside the edge.

| Edge | Pins, centre in um |
|---|---|
| Bottom (y = 0.3) | outp 62.2, vcm 63.4, tp 93.1, xp 96.3, xn 101.1, tn 104.3, outn 134.0, vss 189.5, vdd 190.5 |
| Left (x = 0.3) | p1e 17.88, park 18.78, parkb 19.68, enb 20.58, trim0 21.48, trim1 22.38, trim2 23.28, trim3 24.18, p1eb 36.28, p1i 224.98, p1ib 225.88, inn 230.38 |
| Top (y = 231.88) | p1 2.0, p1b 2.9, p2 3.8, p2b 4.7, p2t 5.6, p2tb 6.5 |
| Right (x = 192.7) | vcmi 46.48, inp 231.28 |

p1eb has no load in the network. Its pin is kept so that the ports match the subcircuit.

## Checks

You run the kit's DRC, LVS and extraction on the block alone with an analog configuration that lists only
`capnet` as its cell, and the project's latch-up and wide-metal check with `build/venv/bin/python -m scgain.rules
build/layout/capnet.gds`. `build/venv/bin/python layout/capnet.py` itself reports Metal3 stubs of different
nets that touch, metal near the edge and missing pins, and exits non-zero if it finds any.

## Parasitics

The table gives the wiring capacitance that Magic extracts (`signoff extract`, `build/extracted/capnet.spice`)
at the nodes that set the gain and the trim, for the network alone before the core was assembled (extracted).

| Node | Total | Main parts |
|---|---|---|
| xp, xn | 84.9, 85.1 fF | 30.1 fF to vss, 19.9 fF to its own C1 bottom plates, 5.4 and 5.6 fF to its own C2 plates, 17 fF to c3x and c4x, 5.6 fF between xp and xn |
| tp, tn | 13.9, 13.9 fF | 0.7 fF to x, 3.9 fF to the group plates, 9.3 fF to ground |
| outp, outn | 23.2, 24.9 fF | mostly the C2 and C4 switches |

About 1 fF of each top plate is fringe to its own bottom plate, which scales C1 and C2 alike. The C2 units see
0.09 fF more each than the C1 units, mostly where their Metal3 track crosses the gaps between units, which
lowers the gain by about 0.07 % before trim. The bottom plate tracks run along the plate edges, as far from
the TopMetal1 strips as they can, to keep this small. The t to x capacitance
adds to Cser, and 0.26 fF of t to the plates adds to each trim unit, so the extracted trim step is 0.32 fF a
unit, or 0.103 % of C2 a code, against 0.098 % with the 1.5 fF at t that the schematic assumes.
