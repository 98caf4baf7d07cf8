# BUTRO

BUTRO is an eight-phase, current-trimmed 4.00 GHz ring oscillator hard macro on IHP SG13G2. It gives the carrier and its eight 45-degree phases to the 8PSK impulse-radio UWB transmitter of an implanted neural recorder. A four-stage differential ring of negative-skewed delay cells runs from a supply node VR that a PMOS current bank feeds. The bank is trimmed once at wafer test, and an enable parks the ring between bursts. Every block is hand-written SPICE on sg13_lv MOS.

```
 IREF ──> bias ──VBP──> bank (base + PVT[4:0] + ACQ[5:0]) ──VR──> ring (4 delay cells) ──8 nodes──> 8 buffers ──PH0..PH7──> mux inputs + wires
 EN ────> enable ──> ring footer, park and release, buffer gating
```

## Results

The macro rows come from one `signoff run signoff/butro.toml` of the committed tree in a fresh clone (the run inside `.ci/run`), with the core (ring and buffers) simulated from its extracted layout and the bias, bank and enable from their schematics. The core's own row comes from one `signoff run signoff/core.toml` of the same layout. Model figures come from the model bench and the trim bench of the same run. Schematic figures are named as such and come from the runs recorded in `doc/failures.md`. Every row that is not met is listed in `signoff/pending` with its reason. The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gives every row with its worst corner and the main curves, made by `make datasheet` from that run.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| Frequency at the committed code, typical (function_typical) | 3.98 to 4.02 GHz | 3.994 GHz | typical | extracted | met |
| Eight full-swing outputs in phase order (function_corners) | 1 | 1 at every corner | | extracted | met |
| Frequency error after the trim search on transistors | at most 0.5 % | 0.035 % (tt), 0.016 % (ss), 0.007 % (ff) | tt at 1.2 V, 27 C | extracted | met |
| Frequency error at the committed code | at most 0.5 % | 0.007 to 0.035 % | tt at 1.2 V, 27 C | extracted | met |
| Lowest code | at most 3.6 GHz | 2.72 to 3.31 GHz | slow_cold | extracted | met |
| Highest code | at least 4.4 GHz | 3.52 GHz at slow_hot, 3.62 GHz at slow_cold, 4.93 GHz at typical, 5.72 to 5.79 GHz at the fast corners | slow_hot | extracted | missed |
| Supply pushing at the trimmed code, largest departure from the 1.2 V frequency | at most 4 % | 2.98 %, VR 0.992 V at 1.08 V and 1.000 V at 1.2 V | typical | extracted | met |
| Model against transistors over the codes that the trim search visits | at most 2 % | 0.25 % (tt), 0.13 % (ss), 0.19 % (ff) | tt at 1.2 V, 27 C | model against extracted | met |
| Worst adjacent-phase error | at most 3 deg | 1.11 to 1.52 deg | slow_cold | extracted | met |
| Phase error under mismatch, mean rms of 30 samples | at most 2 deg | 2.99 deg (3.82 deg on the schematic) | typical | extracted | missed |
| Worst duty cycle | 48.5 to 51.5 % | 48.48 to 57.1 %, met at typical (49.2 %) and fast_hot | slow_cold | extracted | missed |
| Enable to full swing | at most 5 ns | 0.41 to 2.93 ns | slow_cold | extracted | met |
| Power at the trimmed code | at most 8 mW | 7.76 mW | typical | extracted | met |
| Idle current with EN low (project row) | at most 950 uA | 675 to 717 uA | fast_hot | extracted | met |
| Period error from 10 ns after EN (project row) | at most 0.5 % | 0.02 to 0.12 % | slow_hot | extracted | met |
| Output swing of an enabled buffer on a stopped ring | at most 0.12 V | 4.0 mV | slow_cold | schematic buffer | met |
| ACQ span in PVT steps (project row) | at least 1.5 | 2.78 to 2.83 | ff at 1.2 V, 27 C | model | met |
| Largest ACQ step (project row) | at most 0.3 % | 0.043 to 0.105 % | ff at 1.2 V, 27 C | model | met |
| Core alone, eight outputs in order (core_function) | 1 | 1 at every corner | | extracted | met |
| Phase noise at 10 MHz, estimated from delay-cell .noise (stretch) | at most -95 dBc/Hz | -111.5 dBc/Hz | typical | extracted core, schematic delay cell | met |
| Drift from 0 to 85 C at a fixed code (stretch) | at most 3 % | 0.91 % | typical | extracted | met |

The buffer still switches where one AC-coupled ring node crosses its own mean, so the duty follows the node's shape and the corner, and the buffers carry most of the phase spread under mismatch. A buffer bench on ring-shaped nodes (`make buffer`) drives the eight buffers from a schematic ring at each corner's trimmed carrier and reports the selected and unselected outputs. It reproduces the macro's trend (high at slow_cold, low at ff). Seven candidates whose first stage responds to inp minus inn were weighed on it, a PMOS differential pair and six forms of latched inverter pair, and the best of them, with the first-stage nets of the two buffers of a stage joined, was drawn. On the schematic that candidate brought the macro to 48.5 to 52.2 % duty, but drawn it lost full swing at both slow corners and slowed the ring, and its reviewer found more faults, so it is not in the product (`doc/buffer.md`, Buffers that respond to inp minus inn, and `doc/design_review.rst`, 51 to 59). duty_cycle and phase_sigma stay in `signoff/pending` with their records. The power table by block (`make power`, macro at typical on the extracted core) gives 0.84 mW for the bias, 3.88 mW for the bank, which feeds the ring through VR, under 0.01 mW for the enable and 2.99 mW for the core's own supply, the eight buffers and the park devices, 7.70 mW for the four blocks. The bench's supply reads 7.76 mW, because the mux sink inverter of the bench hangs on it too.

Drawing the core cost more than its schematic had estimated. Each ring node carries about 22 fF of extracted wiring and 12 fF through its two buffer capacitors, against 5 fF of wiring estimated (the node-load table in `doc/layout.md`), so the drawn ring ran about 15 % slower than its schematic and the slow process no longer trimmed to 4.00 GHz. The delay cell's input pair went from 5 to 7.5 um, which gives the ring 10 % more speed at a given VR, so it reaches 4.00 GHz at typical with VR at 1.000 V instead of 1.041 V and supply pushing falls to 2.98 %. The PVT units went from three to five slices and the ACQ units from 0.15 to 0.225 slice, so that ss reaches 4.00 GHz at 1.2 V with the bank in triode and ACQ still covers a PVT step (`doc/failures.md`, trimmed_frequency). The wiring itself is not cut: the delay cell's own transistor drawing and the buffer input area are not drawn again. The buffers lost full swing at the slow corners once drawn, because of their own wiring. They were drawn again with the inverter and predriver of each side around one short b lane, and resized with a stronger predriver and driver, a 20 kohm bias resistor and no latch between the two first stages, and the macro swings full at every corner (`doc/buffer.md`, attempts 53 to 60). The faster ss code now runs at 3.56 GHz at slow_cold, where the buffer gives 57.1 % duty. The layout and its phase-skew fix are described in `doc/layout.md`, the buffer attempts in `doc/buffer.md`, and the runs at the corner crossings in `doc/crossings.md`.

The model (`doc/model.md`) predicts the carrier, the adjacent-phase error and the jitter at any code from three block benches at the same corner: the bias and bank alone with VR forced, the extracted core and its enable at a few bench currents, and the delay cell's `.noise`. At each code it finds the ring current that the bank delivers at the ring's own VR. Over every code that the trim search visits, its frequency lies within 0.25 % of the transistor runs (model_agreement, tt, ss and ff at 1.2 V and 27 C). The search on the model alone chose PVT 13, ACQ 40 at tt, PVT 18, ACQ 45 at ss and PVT 9, ACQ 52 at ff, which give 0.20 %, 0.09 % and 0.10 % on transistors, against PVT 13, ACQ 37, PVT 18, ACQ 43 and PVT 9, ACQ 51 from the transistor search. `make records` runs it over all 2048 codes at every corner and over 30 mismatch samples of the bank (`doc/records.md`).

The phase noise is an estimate. ngspice has no periodic noise analysis, so the noise bench takes the device noise current and node capacitance of one delay cell from `.noise` and `.ac`, turns them into a white period jitter over one node transition and gives the 1/f^2 skirt at 10 MHz. Flicker noise is not in it.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`), with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/butro.toml` judges every row of the specification at five corners and with 30 fixed-seed mismatch samples at typical. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its figure and reason.

Three planted faults, each a `[[fault]]` entry with a patch under `tests/faults/` whose first lines say that it is a deliberate test bug, show that the sign-off catches a plausible slip. signoff applies each to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `acq_unit_width` | one unit of ACQ bit 5 given the size of a PVT unit, a line pasted from the PVT group | the model's largest ACQ step, row acq_lsb |
| `buffer_bias_from_output` | the N side's bias resistor returned from the driver output | row buffer_stability |
| `far_strip_via` | the via stack at the far end of each ring-node strip left out of the core's layout | LVS of the core |

BUTRO has no synthesised logic, because the trim bits are pins and the trim search runs on the tester. So there is no logic fault and no OpenROAD flow.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 100 uA drawn out of the pin, which sits near VDD - 0.45 V. Every figure here is taken with IREF drawn as 100 uA in parallel with 200 kohm, about 104 uA at 1.2 V. The committed trim codes give 4.00 GHz at that current only, and fail at exactly 100 uA, so each chip is trimmed at its own IREF. |
| EN | input | high runs the oscillator, low parks the ring. VDD and IREF stay on between bursts. After power-up, EN may rise only once the bias has settled. A power-up with EN already high does not reach full swing within 5 ns. |
| PVT[4:0], ACQ[5:0] | input | trim code, static after wafer test |
| PH0 to PH7 | output | full swing on VDD, every cycle below 10 % and above 90 % of VDD, PHk rising k x 45 degrees after PH0 |

## Use

| Command | What it does |
|---|---|
| `make` | the macro bench at typical, printing its figures |
| `make layout` | the core's GDS from `layout/core.py` into `build/gds/core.gds` |
| `make test` | the layout, the pytest cases, then `signoff run` on each configuration in `signoff/` |
| `make tables` | the gm/ID, inverter-delay, bank and ring sizing tables in `sizing/tables/` |
| `make trim` | the trim search on transistors at tt, ss and ff, which rewrites `benches/trim_codes.spice` |
| `make buffer` | the buffer bench: the eight buffers on a schematic ring at a forced VR at every corner, selected and unselected outputs (`doc/buffer.md`); `CIRCUIT=sizing/candidates/NAME.spice` runs a candidate |
| `make power` | the power table by block of the macro at typical, on the extracted core (`sizing/power_table.py`) |
| `make schematic` | the macro with its core on the schematic at every corner and over the 30 mismatch samples (`signoff/schematic/butro.toml`) |
| `make settle` | the start-up bench at every corner (`doc/startup.md`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) |
| `make records` | the model over every code at every corner and the trim over 30 mismatch samples of the bank (`doc/records.md`) |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` of each configuration in `build/signoff/` |

`make` runs the macro bench at typical and prints its figures. `signoff sim` exits non-zero when a row misses at that corner, whether or not `signoff/pending` lists it. In the sign-off run every row of the macro bench is met at typical (3.994 GHz, 1.11 degrees, 49.2 % duty, 7.76 mW), so `make` ends without an error there, while the other corners miss the rows listed in `signoff/pending` (see Results). `make test` fails only when `signoff run` ends in SIGNOFF FAIL, which means that a row missed that `signoff/pending` does not list. `make datasheet` needs a finished `make test` (or `signoff run` of each configuration) and `make records`.

`.ci/run` installs the Python packages of `requirements.txt`, prints `signoff/pending` and runs `make test`, which runs the two configurations side by side. On this machine's eight cores, with an empty HOME and no other work running, a whole `.ci/run` of commit 839ce85 in a fresh clone took 13.2 minutes (791 s), against the 30 minutes that CI aims at. The sign-off of `signoff/butro.toml` took 12.1 minutes of it for its rows and 45 s for its planted faults, and `signoff/core.toml` ran beside it. A run of commit ab46649, with the same circuits and benches, took 30.3 minutes while other simulations shared the cores, and gave the same figures. The clean-clone run of commit 3104945 took 19.8 minutes; the difference from 13.2 minutes was not looked into. Its simulations keep all eight cores busy, and the 35 runs of the macro bench take the largest share. The longest single chain is the trim bench's search on transistors at each process.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: delay_cell, ring, bank, bias, buffer, enable, and the levels core and butro |
| `layout/` | the gdstk script that draws the core (`doc/layout.md`) |
| `benches/` | ngspice decks, the shared harness with the mux load, and the committed trim codes |
| `butro/` | waveform measurement, the model and its block benches, the trim search, the command benches for model, trim, noise and drift, and the records and datasheet generators |
| `sizing/` | scripts that generate the sizing tables, the buffer bench, the power table by block, the node-load charge run, the what-if runs on the extracted core and the mismatch split, and the buffer candidates in `candidates/` |
| `signoff/` | the configurations, the copied limits, the list of open items, and the configurations run outside CI in `crossings/`, `records/` and `schematic/` |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | pytest cases, with the synthetic records in `tests/cases/` and the planted faults in `tests/faults/` |
