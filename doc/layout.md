# Core layout

The core (subcircuit `core`: the ring, its park devices, the VR decoupling capacitor and the eight buffers) is drawn by one gdstk script, `layout/core.py`, which writes `build/gds/core.gds`. The kit's PCells draw the transistors, the MIM capacitors and the rhigh resistors, one at a time in KLayout, and the script places them and draws every wire by hand. Device sizes are read from the SPICE files by instance name, so a size change needs no edit of the script. The topology is written out in the script.

![Core layout](core_layout.png)

## Floorplan

The core is 91.5 um by 82.5 um. The four stages form a 2 x 2 block in the middle, with stages 0 and 1 in the upper row and stages 3 and 2 below them. Stage k drives the NMOS inputs of stage k + 1 and the skewed PMOS of stage k + 2, so in this block every stage sits next to the two stages it drives. The side connections run across or along the channel between the rows and the skew connections run across the diagonal.

- Stage rows. Each row holds two stages with a dummy delay cell at either end. Stage 1 is the mirror image of stage 0 about the vertical centre line, and stages 3 and 2 are the mirror images of stages 0 and 1 about the horizontal one, so every gate keeps the same orientation. A cell carries its delay-cell transistors and the park devices of its own two nodes. Its VSS and VRN rails face outward, and every input and output column leaves at the edge that faces the channel. The upper row is shifted 0.8 um to the right, so no column of one row lines up with a column of the other.
- Halves. The delay cell is symmetric, so either half can carry either node. Stages 0 and 2 carry P on the cell's left half and stages 1 and 3 carry N there. With this choice every buffer meets the same neighbours (see Matching).
- Channel. The channel is 9.6 um high and holds one Metal4 track for each ring node at a 1.2 um pitch, with no shields. Metal3 stubs continue the columns to the tracks. The tracks are in phase order, P0, N1, P2, N3, N0, P1, N2 and P3 from the lower row up, so neighbouring tracks are 45 degrees apart and no node runs next to its complement.
- Buffers. Each buffer row holds, from one edge to the other, the far buffer of one stage, a dummy half buffer and that stage's near buffer, then the near buffer, a dummy half and the far buffer of the other stage. Buffer k + 4 is the near buffer of stage k and buffer k the far one. A buffer is 12 um wide, with its P side on the left and its N side mirrored on the right, and its two input capacitors at the edge that faces the ring. PH0 to PH7 leave on Metal3 at the outer edges.
- Input strip. A 3.7 um strip separates each stage row from its buffers. The output columns run down across the rails and land on the input capacitors of the near buffer, and two Metal4 tracks in the strip, 2 um apart, carry the nodes on to the far buffer.
- Supplies. VR runs on Metal1 with a Metal5 strap along each stage row, and both straps reach the top plate of the decoupling capacitor (25 um by 25 um MIM, right of the block) on TopMetal1. The capacitor's bottom plate joins the VSS strap on Metal5. VRN runs on Metal1, Metal2 and Metal4 along each row, and a Metal2 strap left of the block joins the two rows. Its Metal2 and Metal4 stop 0.85 um short of each output column, where the column crosses the rails on Metal3. VSS has a Metal3 strap on the right, VDD a Metal3 strap on the left, and enb a Metal4 strap further left.
- Park gates. Four Metal4 lines (a to d) run along each stage row. Every stage ties its park gates alike (left half NMOS to a, left half PMOS to c, right half NMOS to b, right half PMOS to d). Under stage 0, lines a and d carry park and parkb. Elsewhere they are VSS and VDD.

Outside the cells, ring node wires run on Metal3 and Metal4 without shields, at least 0.5 um from each other, and on TopMetal1 only at the landings.

## Matching

- Every stage is the same cell, and its two halves are mirror images. The two cross-coupling wires cross the centre line on Metal2, each 4.9 um long.
- The dummy delay cells at the row ends hold the same transistors with every terminal tied to its source rail, so every stage has a delay cell on either side.
- Each ring node has exactly three columns in the channel (its own output, the input of the next stage and the skew input two stages on) and one track. The tracks of shorter nodes continue past their last column, so every node carries 35.8 um of channel wire on the same layers with three vias.
- Every node drives one near buffer and one far buffer. The near input runs straight out on Metal3 (3.1 um). The far input turns onto a strip track, and the left column takes the outer track, so both far routes are 18.7 um long.
- The buffers are one cell. Every near buffer turns its P side (inp) toward the centre of its row and every far buffer toward the outer edge, so every inn half faces a dummy half. The inp gates of the two near buffers face each other 45 degrees apart. The dummy halves hold only transistors and the bias resistor, tied to the rails.
- Inside a buffer, bp and bn cross the centre line on Metal2 with equal lengths, and PH leaves every buffer on the same lane with the same length.

The input capacitors use the kit's 4.4 um cap_cmim with the top plate facing the ring, so the bottom plate's parasitic is on the buffer gate (gp, gn). Each landing of a ring node on TopMetal1 stays 0.82 um inside the top plate, because a TopMetal1 tab beyond the plate edge breaks the 1.64 um minimum width.

## Buffer devices

The buffer is drawn from `circuit/buffer.spice`. Every MOS is 0.13 um long.

| Group | Devices |
|---|---|
| Input coupling | xccp, xccn (cap_cmim, 4.4 um by 4.4 um) |
| Self-biased inverters | xm1np (PMOS 3 u), xm1nn (NMOS 1.5 u), xm1pp (PMOS 0.75 u), xm1pn (NMOS 0.375 u), xrbp, xrbn (rhigh, 0.5 um by 3.5 um) |
| Latch | xmlpp, xmlnp (PMOS 0.3 u), xmlpn, xmlnn (NMOS 0.15 u) |
| Enable | xmhead (PMOS 8 u, ng=2, half of it drawn in each side), xmparkp, xmparkn (NMOS 0.3 u) |
| Predrivers | xm2np (PMOS 2 u), xm2nn (NMOS 1.5 u), xm2pp (PMOS 1 u), xm2pn (NMOS 0.75 u) |
| Driver | xm3p (PMOS 4 u, ng=2), xm3n (NMOS 3 u, ng=2) |
| Dummy driver | xm3dp (PMOS 1 u), xm3dn (NMOS 0.75 u), xcdum (cap_cmim, 1.3 um by 1.3 um) |

## Running

`make layout` runs the script. `python3 layout/core.py --png doc/core_layout.png` also renders the picture. The script needs the `klayout` and `gdstk` modules.

`signoff run -j 2 signoff/core.toml` runs DRC, LVS, extraction and the core_alone bench. `signoff extract signoff/core.toml core` matches the layout alone and writes `build/extracted/core.spice` in seconds.

## Results

From `signoff run signoff/core.toml` on the layout described above, in a scratch copy of the tree with the buffer of attempt 47 (`doc/buffer.md`).

| Check | Result |
|---|---|
| drc (kit KLayout deck) | PASS, no violation |
| lvs (Magic and Netgen) | PASS, 241 devices and 15 ports match |
| pex | PASS, core.wiring_fF = 518.0 |
| core.area_um2 | 7548.8 |

Extracted wiring capacitance of each ring node, in phase order, from the same extraction (fF). The totals are those of the extraction before the buffer's inp side was cut to a quarter, to 0.1 fF:

| Node | Total | To VSS | To other ring nodes | To VR | To VRN |
|---|---|---|---|---|---|
| P0 | 20.1 | 4.2 | 6.9 | 5.3 | 1.5 |
| N1 | 20.1 | 4.8 | 6.8 | 5.3 | 1.4 |
| P2 | 20.8 | 4.4 | 8.0 | 5.1 | 1.4 |
| N3 | 21.4 | 4.4 | 8.4 | 5.2 | 1.5 |
| N0 | 20.8 | 4.1 | 7.6 | 5.3 | 1.8 |
| P1 | 21.2 | 4.2 | 8.1 | 5.3 | 1.8 |
| N2 | 20.9 | 4.3 | 7.8 | 5.3 | 1.8 |
| P3 | 20.2 | 4.1 | 6.9 | 5.5 | 1.8 |

The rest of each total is about 1.1 fF to the gates of the two buffers it drives, which lies in parallel with the input capacitors, and 0.6 to 1 fF to VDD and the park lines. The totals are about 0.9 fF above those of the previous arrangement (19.4 to 20.0 fF), because the far routes and the channel tracks are longer. The effective load is lower, because no track runs next to its complement and no buffer gate faces a gate in antiphase.

Core_alone at typical on the extracted layout:

| Deck | Layout | Frequency (GHz) | VR (V) | Worst duty (%) | Phase error (deg) |
|---|---|---|---|---|---|
| 2.5 mA ideal source with 5 kohm | previous | 3.47 | 1.006 | 49.1 | 4.0 |
| 2.5 mA ideal source with 5 kohm | this one | 3.57 | 1.006 | 49.5 | 0.84 |
| PMOS mirror, 320 uA reference | previous | 3.33 | 0.988 | 48.8 | 4.5 |
| PMOS mirror, 320 uA reference | this one | 3.42 | 0.988 | 49.2 | 0.96 |
| PMOS mirror, 320 uA reference | this one, inp side of the buffer at a quarter | 3.45 | 0.987 | 48.6 | 1.07 |

The first two rows come from the core_alone deck as it stood with an ideal 2.5 mA source (1.6 ns select windows), run with ngspice on copies of `build/signoff/core.sim.core_alone` that take each extracted netlist. The last row is `signoff sim signoff/core.toml core_alone --corner typical` with the committed deck (PMOS mirror, 2 ns windows), and the row above it is the same run folder with the previous extracted netlist. The same command at fast_cold gives 4.18 GHz, VR 0.968 V, 47.8 % worst duty and 0.93 degrees. At slow_hot the outputs still do not swing full, and at slow_cold the operating point failed and the transient start had not finished after 12 minutes, so neither gives a phase error.

The last row is from the `signoff run signoff/core.toml` above, with the buffer of attempt 47 and the ring held by `.ic` while the operating point is found (`doc/failures.md`). The same run gives 4.20 GHz, 47.3 % and 1.16 degrees at fast_cold and 4.27 GHz, 47.1 % and 1.31 degrees at fast_hot. At the slow corners the operating point is now found, but the selected outputs do not swing full. At slow_hot (2.51 GHz) their low level stays at 0.04 to 0.16 V with 61 to 63 % duty, and at slow_cold (2.47 GHz) at 0.16 to 0.44 V with 76 to 83 % duty.

## Phase skew

With the previous arrangement, every output whose buffer takes a P node on inp lagged the outputs that take an N node, by about 2.3 degrees. We simulated edited copies of that extracted netlist with the ideal-source deck:

| Netlist | Frequency (GHz) | Phase error (deg) |
|---|---|---|
| extracted | 3.47 | 4.0 |
| every parasitic on buffer-internal nets removed | 3.84 | 2.1 |
| parasitics of the buffer gates (gp, gn) removed | 3.92 | 2.3 |
| parasitics of bp, bn, cp, cn, vddi and dum removed | 3.53 | 3.4 |
| couplings between nets of different buffers removed | 3.55 | 2.6 |

Only the buffer gates mattered, through the six 1.1 fF couplings between the input capacitors' bottom plates of abutted buffers, 0.4 um apart on Metal5. At the row centres the two near buffers faced each other with the gates of two N nodes 135 degrees apart, while the gates of the P nodes faced the dummy halves. Every N node therefore carried about 1.5 fF more effective load, and the outputs that follow an N node (those whose buffer takes a P node on inp) lagged. The near and far buffers of one stage also faced each other with gates in antiphase, on their N sides (which drive out) in stages 0 and 2 and on their P sides in stages 1 and 3, which added an error from stage to stage.

The fixes, each simulated with the same deck:

| Layout | Frequency (GHz) | Phase error (deg) |
|---|---|---|
| stages 1 and 2 with N on the left half | 3.50 | 3.4 |
| the same with a dummy half between the near and far buffers | 3.52 | 1.5 |
| the same with the channel tracks in phase order | 3.54 | 1.3 |
| stages 1 and 3 with N on the left half, VRN and strip changes as drawn | 3.57 | 0.84 |

With stages 1 and 3 carrying N on the left half, every buffer meets its neighbours with the same halves. Its inn half faces a dummy half, and its inp half faces either the other near buffer's inp (45 degrees away) or the row edge. With stages 1 and 2 instead, the near buffers of the lower row met at their inn halves, and PH6 to PH7 was the worst spacing at 1.6 degrees.

## Wiring load

A delay cell extracted alone with its park devices (`signoff extract` on a one-cell layout) puts 11.0 fF on each of its nodes. The output carries 7.4 fF of it, 3.5 fF to VR, and 2.2 fF of that comes from the pull-up's Metal1 drain strips beside its source strips. Because every drain strip of the PCell faces source strips along the whole finger, this part scales with W and not with ng (10 fingers give 3.46 fF to VR, 4 fingers 3.38 fF in a trial extraction). Four fingers would take 0.9 fF off the skewed PMOS gate but need a 3 um taller cell. The input NMOS gate carries 1.4 fF and the skewed PMOS gate 2.2 fF.

Outside the cells the buffer gates matter as much as the ring wiring, because the 30 fF input capacitor passes almost all of a gate's load on to the ring node (removing the gates' parasitics took the frequency from 3.47 to 3.92 GHz in the table above). Each gate carries about 5 fF, of which 0.7 fF couples to the other gate of its own buffer (in antiphase), 0.6 fF to cp or cn and 0.5 fF to bp or bn.
