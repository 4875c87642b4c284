# Core layout

The core (`spice/core.spice`) is the block that is drawn: the capacitor network with its trim array, the OTA
and the CMFB. `layout/core.py` places the three block cells and wires the channel between them. You build it
with `make layout`, which writes `build/layout/core.gds` (206.8 x 351.3 um), and `make extraction`, which
runs Magic's extraction through `signoff extract` and merges each device's parallel fingers into one device
for simulation.

![Core layout](core_layout.png)

## Floorplan

The capacitor network (`layout/capnet.py`, see [capnet_layout.md](capnet_layout.md)) sits on top. The OTA
(`layout/amp.py`, see [amp_layout.md](amp_layout.md)) sits under it, placed so that its xp and xn pins lie
symmetrically under the network's x pins. The CMFB sits left of the OTA, flipped about its top edge so that its
pins face the network. A 10 um channel separates the rows.

| Channel net | From | To | Track |
|---|---|---|---|
| cmfb | CMFB | OTA | Metal3 at 2 um |
| outn | CMFB | network | Metal3 at 3 um |
| outp | CMFB | network | Metal3 at 4 um |
| vcm | CMFB | network | Metal3 at 5 um |
| xp, xn | OTA | network | one Metal3 track at 7 um, mirror-image jogs |

Each channel net leaves its pins on Metal4 risers and runs on its own Metal3 track, so risers of one net
cross tracks of another on different layers only.

## Ports

Every core port is a label on a block pin in the top cell. The blocks' own labels are removed when they are
placed, so only the core's names reach the extraction. The OTA's outputs are the core ports otap and otan,
apart from the network's outp and outn, and the stage joins them. This is where the loop bench breaks the
loop. x and cmfb are ports too, for the loop and noise benches.

vdd, vss, nbias and the CMFB's phase lines p1, p1b, p2, p2b and enb are labelled on each block that uses them
and are not wired inside the core. The configurations list them as `joined`, so LVS takes the pieces as one
net, and the stage's wiring joins them.

## Checks

The kit's KLayout DRC, LVS and the extraction run in `signoff run signoff/core.toml`, which also runs the loop
bench on the extracted core fed from ideal bias references (`benches/core_loop.sp`). `make rules` runs the
project's own LU.b and wide-line spacing check (`scgain.rules`) on the drawn core. The planted layout fault
`core_xn_track` draws xn on the outn track, and LVS reports the short.
## Port changes against the plan

The blocks carry a few ports more than the plan lists. capnet and core take the park pair and the phases p1i
(p1 or park) and p2t (p2 and not park) from the clock generator, which makes them; capnet also takes vdd and
vss for its switch wells and trim buffers and brings out the trim nodes tp and tn as probe nodes. cmfb
takes nbias, the reference of its switched capacitors, and vdd and vss. The C2 output switches follow p2t, so
they are open while the stage is parked.

The core brings out the OTA's outputs as otap and otan, apart from the network's outp and outn, and the stage
joins them, so that the loop bench can break the loop at drawn pins. It also brings out x (xp, xn) and cmfb for
the loop and noise benches. The sequencer has a reset port of its own (rst_n), which the stage ties to en.
