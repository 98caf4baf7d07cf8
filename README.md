# BUTRO

BUTRO is an eight-phase, current-trimmed 4.00 GHz ring oscillator hard macro on IHP SG13G2. It gives the carrier and its eight 45-degree phases to the 8PSK impulse-radio UWB transmitter of an implanted neural recorder. A four-stage differential ring of negative-skewed delay cells runs from a supply node VR that a PMOS current bank feeds. The bank is trimmed once at wafer test, and an enable parks the ring between bursts. Every block is hand-written SPICE on sg13_lv MOS.

```
 IREF ──> bias ──VBP──> bank (base + PVT[4:0] + ACQ[5:0]) ──VR──> ring (4 delay cells) ──8 nodes──> 8 buffers ──PH0..PH7──> mux inputs + wires
 EN ────> enable ──> ring footer, park and release, buffer gating
```

## Results

All figures come from one `signoff run signoff/butro.toml` of the committed tree on the schematic, with estimated wire loads and with the mux load of every PHk as transistors. Nothing is extracted yet, because the core is not drawn. Rows that are not met are listed in `signoff/pending` with their reasons.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Frequency at the committed code, typical (function_typical) | 3.98 to 4.02 GHz | 3.999 GHz | typical | met |
| Eight full-swing outputs in phase order (function_corners) | 1 | 1 | every corner | met |
| Frequency error after the trim search on transistors | at most 0.5 % | 0.002 to 0.038 % | tt, ss, ff at 1.2 V, 27 C | met |
| Frequency error at the committed code | at most 0.5 % | 0.09 to 0.13 % | tt, ss, ff at 1.2 V, 27 C | met |
| Lowest code | at most 3.6 GHz | 2.67 to 3.38 GHz | every corner | met |
| Highest code | at least 4.4 GHz | 3.37 GHz | slow_hot (4.71 at typical) | missed |
| Supply pushing at the trimmed code | at most 4 % | 7.6 % | typical | missed |
| Worst adjacent-phase error | at most 3 deg | 1.64 deg | slow_hot | met |
| Phase error under mismatch, mean rms of 30 samples | at most 2 deg | 3.82 deg | typical | missed |
| Worst duty cycle | 48.5 to 51.5 % | 47.2 to 55.3 % | typical to slow_cold | missed |
| Enable to full swing | at most 5 ns | 2.78 ns | slow_hot | met |
| Power at the trimmed code | at most 8 mW | 7.66 mW | typical | met |
| Model agreement | at most 2 % | no model yet | | open |
| Idle current with EN low (project row) | at most 950 uA | 695 uA | fast_hot | met |
| Period error from 10 ns after EN (project row) | at most 0.5 % | 0.499 % | slow_cold | met, no margin |
| Output swing of an enabled buffer on a stopped ring (project row) | at most 0.12 V | 0.06 mV | slow_cold | met |
| Phase noise at 10 MHz, estimated from delay-cell .noise (stretch) | at most -95 dBc/Hz | -111.8 dBc/Hz | typical | met |
| Drift from 0 to 85 C at a fixed code (stretch) | at most 3 % | 1.26 % | typical | met |

The phase noise is an estimate. ngspice has no periodic noise analysis, so the noise bench takes the device noise current and node capacitance of one delay cell from `.noise` and `.ac`, turns them into a white period jitter over one node transition and gives the 1/f^2 skirt at 10 MHz. Flicker noise is not in it.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`), with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/butro.toml` judges every row of the specification at five corners and with 30 fixed-seed mismatch samples at typical. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its figure and reason.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 100 uA drawn out of the pin, which sits near VDD - 0.45 V |
| EN | input | high runs the oscillator, low parks the ring |
| PVT[4:0], ACQ[5:0] | input | trim code, static after wafer test |
| PH0 to PH7 | output | full swing on VDD, PHk rising k x 45 degrees after PH0 |

## Use

| Command | What it does |
|---|---|
| `make` | the macro bench at typical, printing its figures |
| `make layout` | the core's GDS from `layout/core.py` into `build/gds/core.gds` |
| `make test` | the layout, the pytest cases, then `signoff run` on each configuration in `signoff/` |
| `make tables` | the gm/ID, inverter-delay, bank and ring sizing tables in `sizing/tables/` |
| `make trim` | the trim search on transistors at tt, ss and ff, which rewrites `benches/trim_codes.spice` |
| `make buffer` | the buffer alone at every corner and at VR 0.6 and 1.0 V (`doc/buffer.md`) |
| `make settle` | the start-up bench at every corner (`doc/startup.md`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) |

`.ci/run` installs the Python packages of `requirements.txt`, prints `signoff/pending` and runs `make test`. On this machine's eight cores a whole `.ci/run` in a fresh clone, with an empty HOME, took 975 s and 752 s in two runs, against the 30 minutes that CI aims at.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: delay_cell, ring, bank, bias, buffer, enable, and the levels core and butro |
| `layout/` | the gdstk script that draws the core (`doc/layout.md`) |
| `benches/` | ngspice decks, the shared harness with the mux load, and the committed trim codes |
| `butro/` | waveform measurement, trim search and the command benches for trim, noise and drift |
| `sizing/` | scripts that generate the sizing tables |
| `signoff/` | the configuration, the copied limits and the list of open items |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | pytest cases, with the synthetic records in `tests/cases/` |
