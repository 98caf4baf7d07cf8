# Core layout

The core (subcircuit `core`: the ring, its park devices, the VR decoupling capacitor and the eight buffers) is drawn by one gdstk script, `layout/core.py`, which writes `build/gds/core.gds`. The kit's PCells draw the transistors, the MIM capacitors and the rhigh resistors, one at a time in KLayout, and the script places them and draws every wire by hand. Device sizes are read from the SPICE files by instance name, so a size change needs no edit of the script. The topology is written out in the script.

![Core layout](core_layout.png)

## Floorplan

The core is 75 um by 91 um. From bottom to top:

- The VR decoupling capacitor (25 um by 25 um MIM). Its bottom plate joins the VSS rail of the ring row, and its top plate reaches the VR strap past the left end of the row on TopMetal1.
- The ring row: a dummy delay cell, stages 0 to 3 and a second dummy, each 12 um wide. A cell carries its delay-cell transistors and the two park devices of its own outputs. VSS, VRN and VR run as Metal1 rails along the row. VRN is strapped on Metal2 and Metal4, and VR on Metal5. The park gates are tied by a via stack to one of four Metal4 lines along the row (park, vss, vdd, parkb).
- The bus: one Metal4 track a ring node, 48 um long, with a VSS shield between every two tracks.
- The buffer row: a dummy, buffers 0 to 7 at a 6 um pitch, and a second dummy. PH0 to PH7 leave at the top edge on Metal3.

## Matching

- Every stage is the same cell. Its left half carries the P output and its right half the N output, drawn as mirror images, and the two cross-coupling wires cross the centre line on Metal2 with equal lengths.
- The dummy cells at both row ends hold the same transistors with every terminal tied to its source rail, so each stage has identical neighbours.
- Every node has one bus track over the full bus length, and every column that taps the bus (the stage output, the next stage's input, the skew input two stages on, and two buffer inputs) crosses all the tracks. The wrap-around and the crossed skew pairs are therefore as long as the straight wires, and each node has the same number of columns of each kind.
- The eight buffers are one cell. Each buffer has its P side in the lower half and its N side in the upper half, mirrored about its centre line. The inn lane is longer than the inp lane, and every node drives one inp and one inn, so the input wiring of all nodes is equal.
- The PH outputs leave every buffer on the same lane with the same length.

The dummy buffers hold only the transistors, tied to the rails, without the capacitors and resistors.

## Running

`make layout` writes the ring without its estimated wire capacitors to `build/lvs/ring.spice` and runs the script. `python3 layout/core.py --png doc/core_layout.png` also renders the picture. The script needs the `klayout` module (on this machine it comes with `$PYTHON_EXE`) and gdstk.

`signoff run -j 2 signoff/core.toml` runs DRC, LVS, extraction and the core_alone bench. `signoff extract signoff/core.toml core` matches the layout alone and writes `build/extracted/core.spice` in seconds.

## Results

From `signoff run -j 2 signoff/core.toml` on the extracted layout:

| Check | Result |
|---|---|
| drc (kit KLayout deck) | PASS, no violation |
| lvs (Magic and Netgen) | PASS, devices and ports match |
| pex | PASS, core.wiring_fF = 645.8 |
| core.area_um2 | 6813.9 |
| core_function | no value, the measurement finds two rising edges per mux window where five are expected |

Extracted wiring capacitance of each ring node, in phase order, from the same extraction (fF):

| Node | Total | To VSS | To other ring nodes |
|---|---|---|---|
| P0 | 42.9 | 15.8 | 15.3 |
| N1 | 41.9 | 14.5 | 15.4 |
| P2 | 44.5 | 14.6 | 18.2 |
| N3 | 42.9 | 15.4 | 14.9 |
| N0 | 44.5 | 14.8 | 17.7 |
| P1 | 44.5 | 14.6 | 18.2 |
| N2 | 44.6 | 14.6 | 17.9 |
| P3 | 44.4 | 14.7 | 17.8 |

This is about eight times the 5 fF a node that the schematic estimated. In the core_alone bench of the same run, with 2.5 mA into VR, the extracted core oscillates at 2.77 GHz at typical (VR 1.008 V), 2.52 GHz at slow_hot and 3.01 GHz at fast_cold, so core_function fails. Most of the load is the 48 um bus with its shields and the columns that cross it, and the ring needs either a shorter bus (a folded or two-row ring) or more current. The nodes differ by up to 2.7 fF, with P0, N1 and N3 the lighter ones.
