# BUTRO

BUTRO is an eight-phase, current-trimmed 4.00 GHz ring oscillator hard macro on IHP SG13G2. It gives the carrier and its eight 45-degree phases to the 8PSK impulse-radio UWB transmitter of an implanted neural recorder. A four-stage differential ring of negative-skewed delay cells runs from a supply node VR that a PMOS current bank feeds. The bank is trimmed once at wafer test, and an enable parks the ring between bursts. Every block is hand-written SPICE on sg13_lv MOS.

```
 IREF ──> bias ──VBP──> bank (base + PVT[4:0] + ACQ[5:0]) ──VR──> ring (4 delay cells) ──8 nodes──> 8 buffers ──PH0..PH7──> mux inputs + wires
 EN ────> enable ──> ring footer, park and release, buffer gating
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 100 uA drawn out of the pin, which sits near VDD - 0.45 V |
| EN | input | high runs the oscillator, low parks the ring |
| PVT[4:0], ACQ[5:0] | input | trim code, static after wafer test |
| PH0 to PH7 | output | full swing on VDD, PHk rising k x 45 degrees after PH0 |

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`), with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/butro.toml` judges every row of the specification at five corners and with 30 fixed-seed mismatch samples at typical. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its figure and reason.

## Use

| Command | What it does |
|---|---|
| `make` | the macro bench at typical, printing its figures |
| `make test` | the pytest cases, then `signoff run` on each configuration in `signoff/` |
| `make tables` | the gm/ID, inverter-delay, bank and ring sizing tables in `sizing/tables/` |
| `make trim` | the trim search on transistors at tt, ss and ff, which rewrites `benches/trim_codes.spice` |
| `make buffer` | the buffer alone at every corner and at VR 0.6 and 1.0 V (`doc/buffer.md`) |
| `make settle` | the start-up bench at every corner (`doc/startup.md`) |

`.ci/run` installs the Python packages of `requirements.txt` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: delay_cell, ring, bank, bias, buffer, enable, and the levels core and butro |
| `benches/` | ngspice decks, the shared harness with the mux load, and the committed trim codes |
| `butro/` | waveform measurement, trim search and the command benches for trim, noise and drift |
| `sizing/` | scripts that generate the sizing tables |
| `signoff/` | the configuration, the copied limits and the list of open items |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | pytest cases, with the synthetic records in `tests/cases/` |
