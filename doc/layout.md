# Core layout

The core (subcircuit `core`: the ring, its park devices, the VR decoupling capacitor and the eight buffers) is drawn by one gdstk script, `layout/core.py`, which writes `build/gds/core.gds`. The kit's PCells draw the transistors, the MIM capacitors and the rhigh resistors, one at a time in KLayout, and the script places them and draws every wire by hand. Device sizes are read from the SPICE files by instance name, so a size change needs no edit of the script. The topology is written out in the script.

![Core layout](core_layout.png)

## Floorplan

The core is 91.5 um by 82.5 um. The four stages form a 2 x 2 block in the middle, with stages 0 and 1 in the upper row and stages 3 and 2 below them. Stage k drives the NMOS inputs of stage k + 1 and the skewed PMOS of stage k + 2, so in this block every stage sits next to the two stages it drives. The side connections run across or along the channel between the rows and the skew connections run across the diagonal.

- Stage rows. Each row holds two stages with a dummy delay cell at either end. Stage 1 is the mirror image of stage 0 about the vertical centre line, and stages 3 and 2 are the mirror images of stages 0 and 1 about the horizontal one, so every gate keeps the same orientation. A cell carries its delay-cell transistors and the park devices of its own two nodes. Its VSS and VRN rails face outward, and every input and output column leaves at the edge that faces the channel. The upper row is shifted 0.8 um to the right, so no column of one row lines up with a column of the other.
- Channel. The channel is 9.6 um high and holds one Metal4 track for each ring node at a 1.2 um pitch, with no shields. Metal3 stubs continue the columns to the tracks. From the lower row up the tracks carry P2, N2, P1, N1, N0, N3, P3 and P0.
- Buffers. Buffer k + 4 sits directly outside stage k and buffer k next to it, outside the dummy delay cell, with a dummy half buffer at each end of both buffer rows. A buffer is 12 um wide, with its P side on the left and its N side mirrored on the right, and its two input capacitors at the edge that faces the ring. PH0 to PH7 leave on Metal3 at the outer edges.
- Input strip. A 3.7 um strip separates each stage row from its buffers. The output columns run down across the rails and land on the input capacitors of the near buffer, and two Metal4 tracks in the strip carry P and N on to the far buffer.
- Supplies. VR runs on Metal1 with a Metal5 strap along each stage row, and both straps reach the top plate of the decoupling capacitor (25 um by 25 um MIM, right of the block) on TopMetal1. The capacitor's bottom plate joins the VSS strap on Metal5. VRN runs on Metal1, Metal2 and Metal4 along each row, and a Metal2 strap left of the block joins the two rows. VSS has a Metal3 strap on the right, VDD a Metal3 strap on the left, and enb a Metal4 strap further left.
- Park gates. Four Metal4 lines (a to d) run along each stage row. Every stage ties its park gates alike (P side NMOS to a, P side PMOS to c, N side NMOS to b, N side PMOS to d). Under stage 0, lines a and d carry park and parkb. Elsewhere they are VSS and VDD.

Outside the cells, ring node wires run on Metal3 and Metal4 without shields, at least 0.5 um from each other, and on TopMetal1 only at the landings.

## Matching

- Every stage is the same cell. Its left half carries the P output and its right half the N output, drawn as mirror images. The two cross-coupling wires cross the centre line on Metal2, each 4.9 um long.
- The dummy delay cells at the row ends hold the same transistors with every terminal tied to its source rail, so every stage has a delay cell on either side.
- Each ring node has exactly three columns in the channel (its own output, the input of the next stage and the skew input two stages on) and one track. The tracks of shorter nodes continue past their last column, so every node carries 29.6 um of channel wire on the same layers with three vias. The wrap-around from stage 3 and the crossed skew pairs are therefore as long as the straight wires.
- Every node drives one near buffer and one far buffer. The near input runs straight out on Metal3 (3.1 um). The far input turns onto a strip track, and P takes the outer track, so the far routes of P and N are both 13.3 um long.
- The buffers are one cell, placed in four orientations so that each node meets the half of its own input. Every buffer has a buffer or a dummy half on either side. The dummy halves hold only transistors and the bias resistor, tied to the rails.
- Inside a buffer, bp and bn cross the centre line on Metal2 with equal lengths, and PH leaves every buffer on the same lane with the same length.

The input capacitors use the kit's 4.4 um cap_cmim with the top plate facing the ring. Each landing of a ring node on TopMetal1 stays 0.82 um inside the top plate, because a TopMetal1 tab beyond the plate edge breaks the 1.64 um minimum width.

## Buffer devices

The buffer is drawn from `circuit/buffer.spice`. Every MOS is 0.13 um long.

| Group | Devices |
|---|---|
| Input coupling | xccp, xccn (cap_cmim, 4.4 um by 4.4 um) |
| Self-biased inverters | xm1pp, xm1np (PMOS 3 u), xm1pn, xm1nn (NMOS 1.5 u), xrbp, xrbn (rhigh, 0.5 um by 3.5 um) |
| Latch | xmlpp, xmlnp (PMOS 0.3 u), xmlpn, xmlnn (NMOS 0.15 u) |
| Enable | xmhead (PMOS 8 u, ng=2, half of it drawn in each side), xmparkp, xmparkn (NMOS 0.3 u) |
| Predrivers | xm2pp, xm2np (PMOS 2 u), xm2pn, xm2nn (NMOS 1.5 u) |
| Driver | xm3p (PMOS 4 u, ng=2), xm3n (NMOS 3 u, ng=2) |
| Dummy driver | xm3dp (PMOS 1 u), xm3dn (NMOS 0.75 u), xcdum (cap_cmim, 1.3 um by 1.3 um) |

## Running

`make layout` writes the ring without its estimated wire capacitors to `build/lvs/ring.spice` and runs the script. `python3 layout/core.py --png doc/core_layout.png` also renders the picture. The script needs the `klayout` module (on this machine it comes with `$PYTHON_EXE`) and gdstk.

`signoff run -j 2 signoff/core.toml` runs DRC, LVS, extraction and the core_alone bench. `signoff extract signoff/core.toml core` matches the layout alone and writes `build/extracted/core.spice` in seconds.

## Results

From `signoff run -j 2 signoff/core.toml` on the extracted layout. The checks come from a rerun with `--only drc,lvs,pex`, because the full run was stopped at the fast_hot bench.

| Check | Result |
|---|---|
| drc (kit KLayout deck) | PASS, no violation |
| lvs (Magic and Netgen) | PASS, 241 devices and 15 ports match |
| pex | PASS, core.wiring_fF = 521.9 |
| core.area_um2 | 7548.8 |
| core_function | FAIL, the phases are in order at typical and fast_cold only, and fast_hot gave no result |

Extracted wiring capacitance of each ring node, in phase order, from the same extraction (fF):

| Node | Total | To VSS | To other ring nodes | To VR |
|---|---|---|---|---|
| P0 | 19.8 | 3.7 | 6.9 | 5.4 |
| N1 | 19.8 | 3.5 | 7.5 | 5.1 |
| P2 | 19.4 | 3.9 | 6.5 | 5.4 |
| N3 | 19.8 | 3.7 | 7.1 | 5.3 |
| N0 | 20.0 | 3.3 | 7.7 | 5.1 |
| P1 | 19.7 | 4.1 | 6.9 | 5.2 |
| N2 | 20.0 | 3.5 | 7.6 | 5.2 |
| P3 | 20.0 | 3.8 | 7.7 | 5.1 |

The previous floorplan, a single ring row with a 48 um shielded bus, carried 42 to 45 fF a node. The rest of each total is about 1.7 fF to VRN, 1.0 fF to the gate nodes of the two buffers it drives, and 1 fF to VDD, the park lines and other buffer nodes.

About 11.1 fF of each node lies inside the delay cells. We measured this by extracting one delay cell with its park devices alone (`signoff extract` on a one-cell layout, same Magic setup). The output carries 7.5 fF there, 3.5 fF of it to VR, mostly the drain strips of the ten-finger pull-up beside its source strips. The NMOS input gate carries 1.4 fF and the skewed PMOS gate 2.2 fF. A node therefore cannot come down to the 5 fF of the schematic estimate with this delay cell, whatever the floorplan. Of the 8.7 fF outside the cells, the channel takes about 3.3 fF, the buffer capacitors' own plate parasitics about 2 fF, the far-buffer route 1 fF and the near route 0.6 fF, with the rest to VSS through the substrate.

In the core_alone bench of the full run, with 2.5 mA into VR:

| Corner | Frequency (GHz) | VR (V) | Worst duty (%) | Phase error (deg) | Phases in order |
|---|---|---|---|---|---|
| typical | 3.47 | 1.006 | 49.1 | 3.8 | yes |
| fast_cold | 3.83 | 0.942 | 47.7 | 4.3 | yes |
| fast_hot | | | | | no result, the operating point failed and the transient start had not finished after 30 minutes |
| slow_cold | | 1.076 | | | no, no output rises twice in its window |
| slow_hot | | 1.073 | | | no, the outputs do not swing full |

The extracted core runs 25 % faster than with the previous floorplan (2.77 GHz at typical) but is still short of 4 GHz. At the slow corners VR reaches its 1.07 V ceiling, and the ring swing no longer drives the buffers to full swing.

The phase error does not come from the schematic. The same bench on the schematic, with its 5 fF estimates, gives 4.05 GHz and 0.14 degrees at typical. In the extracted core, every output whose buffer takes a P node on inp lags the outputs that take an N node on inp, by about 2.3 degrees on average, in all four stages. Two edited copies of the extracted netlist, each simulated at typical with `signoff sim` and the copy given as `extracted`, narrow this down:

| Netlist | Frequency (GHz) | Phase error (deg) |
|---|---|---|
| extracted | 3.47 | 3.8 |
| couplings between ring nodes moved to VSS | 3.59 | 3.7 |
| couplings from ring nodes into the buffers removed | 3.49 | 3.4 |

Neither kind of coupling explains the error. The wiring totals of P and N nodes agree within 0.6 fF and the extracted junction areas and gate widths of each pair are equal, so the remaining suspects are the capacitance to VSS of the P and N routes outside the cells and the buffers themselves. A channel with the tracks in phase order (N1, P2, N3, N0, P1, N2, P3, P0 from the lower row up) made it worse, at 5.2 degrees.
