# Phase output buffer

## Design

Each of the eight phases has its own buffer (`circuit/buffer.spice`), which turns the low-swing ring nodes into full-swing PHk on VDD for the transmitter phase mux.

| Port | Direction | Function |
|---|---|---|
| inp | in | ring node of phase k, 0 to VR |
| inn | in | ring node four phases away |
| out | out | PHk, full swing on VDD |
| enb | in | enable, active low on VDD levels |
| vdd, vss | supply | |

Both inputs are AC-coupled through a 30 fF cap_cmim into an inverter. The top plate (PLUS) faces the ring, because the bottom plate carries the larger parasitic to substrate. The kit model has no plate parasitic, so this choice only shows up after extraction.

Each coupling node is biased through a 20 kohm rhigh from the output of its own side three inversions later (`out` for gn, the dummy output for gp). No DC flows through the resistor, so the coupling node settles at the average of that output, and the output duty is pulled towards the point where that average equals the input trip level. This loop takes out most of the skew of the input inverter, predriver and driver at every corner, which no fixed P/N ratio could do. It settles with a time constant near 0.7 ns, and the ripple it puts on the coupling node stays small.

A weak cross-coupled latch between the two first-stage outputs keeps them complementary. Each side then has a predriver and a driver. The driver on the inn side produces `out`, so PHk has the polarity of inp after three inversions. The inp side drives a half-size dummy driver into a 5 fF cap_cmim. The dummy closes the loop on the inp side and keeps the latch loads close, and because the loop corrects each side on its own, it does not have to match `out`.

While enb is high, a PMOS header cuts the supply of the input inverters and the latch, and two NMOS pull the first-stage outputs low. `out` is then parked low and the buffer draws under 1 uA of leakage.

## Sizes

| Stage | NMOS | PMOS | Note |
|---|---|---|---|
| Input inverter | 1.375 u | 2.75 u | ring load near 6 fF |
| Bias resistor | | | rhigh 0.5 u x 7 u, about 20 kohm |
| Latch | 0.15 u | 0.3 u | weak |
| Predriver | 1.5 u | 2.25 u | P width centres the duty left by the loop |
| Driver | 3 u | 4.5 u | ng=2 |
| Dummy driver | 1.5 u | 2 u | ng=2, into 5 fF |
| Header | | 8 u | ng=2 |
| Park pull-downs | 0.3 u | | |

Every length is 0.13 um.

## Results

The figures below are from the schematic, run by `sizing/buffer_check.py` on `benches/buffer_alone.spice`. The bench drives two buffers from 0..VR trapezoids with 48 ps edges through 1 kohm. One buffer feeds a selected mux input and the other an unselected one. Delay is from the differential input crossing to VDD/2 at `out`, and the shift is selected minus unselected delay. Current is the average supply current of one buffer, including its load. The ring only reaches 3.0 to 3.45 GHz at ss and 1.08 V, so the slow rows run at 3.3 GHz, and the 4 GHz rows are kept for reference.

| Run | f (GHz) | VR (V) | Duty sel/unsel (%) | Low sel/unsel (% VDD) | High sel/unsel (% VDD) | Delay rise/fall (ps) | Shift rise/fall (ps) | I sel/unsel (mA) | Ring load (fF) | Enable to full swing (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4.0 | 0.96 | 49.8 / 49.5 | 3.2 / -3.7 | 94.4 / 105.0 | 113 / 113 | -1.4 / -0.7 | 0.48 / 0.41 | 5.4 | 0.33 |
| slow_hot | 3.3 | 1.0 | 49.7 / 49.4 | 4.2 / -4.7 | 92.9 / 105.6 | 155 / 154 | -5.5 / -4.5 | 0.31 / 0.28 | 5.8 | 0.27 |
| slow_cold | 3.3 | 1.0 | 49.9 / 49.4 | 3.9 / -6.3 | 93.2 / 107.2 | 159 / 159 | -5.9 / -4.3 | 0.31 / 0.28 | 5.9 | 0.27 |
| slow_hot_4g | 4.0 | 1.0 | 49.6 / 49.0 | 5.8 / -3.8 | 90.9 / 104.0 | 146 / 145 | -6.3 / -4.8 | 0.33 / 0.31 | 6.1 | 1.29 |
| slow_cold_4g | 4.0 | 1.0 | 49.9 / 49.0 | 6.4 / -4.9 | 90.6 / 104.8 | 150 / 149 | -7.2 / -4.9 | 0.32 / 0.30 | 6.0 | 2.29 |
| fast_cold | 4.0 | 0.6 | 50.2 / 49.6 | 0.4 / -2.3 | 97.9 / 103.3 | 98 / 99 | 2.6 / 3.9 | 0.63 / 0.50 | 3.6 | 0.09 |
| fast_hot | 4.0 | 0.6 | 50.0 / 49.6 | 1.6 / -1.9 | 96.7 / 102.7 | 97 / 97 | 2.5 / 3.6 | 0.65 / 0.52 | 2.8 | 0.09 |
| fast_cold_4g4 | 4.4 | 0.6 | 50.2 / 49.6 | 1.5 / -2.3 | 96.4 / 103.3 | 98 / 99 | 1.5 / 2.8 | 0.67 / 0.54 | 4.1 | 0.08 |
| fast_hot_4g4 | 4.4 | 0.75 | 50.0 / 49.6 | 2.3 / -2.1 | 95.8 / 103.0 | 90 / 90 | 1.4 / 2.2 | 0.68 / 0.56 | 3.9 | 0.08 |
| typical_vr0p6 | 4.0 | 0.6 | 50.4 / 49.5 | 4.5 / -2.5 | 92.8 / 103.4 | 133 / 134 | -3.1 / -0.9 | 0.45 / 0.38 | 5.5 | 0.12 |
| typical_vr1p0 | 4.0 | 1.0 | 49.8 / 49.5 | 3.1 / -3.8 | 94.5 / 105.1 | 111 / 111 | -1.3 / -0.7 | 0.48 / 0.41 | 5.4 | 0.35 |
| typical_3g5 | 3.5 | 0.96 | 49.8 / 49.6 | 1.9 / -3.8 | 95.6 / 105.1 | 115 / 114 | 0.3 / 1.0 | 0.44 / 0.36 | 5.0 | 0.18 |
| typical_4g5 | 4.5 | 0.96 | 49.9 / 49.4 | 3.9 / -3.6 | 93.3 / 104.8 | 110 / 110 | -2.6 / -1.6 | 0.51 / 0.44 | 5.6 | 0.11 |

Every row meets full swing (below 10 % and above 90 % of VDD) and a duty of 50 +- 1.5 % on both buffers. The unselected output overshoots the rails by up to 7 % of VDD through the driver's gate-drain capacitance. With one buffer selected and seven unselected, the eight buffers draw 3.3 mA at typical. The parked current is under 1 uA in every row.

## Attempts

Each attempt was a scratch netlist run by `sizing/buffer_check.py --circuit` on the schematic, over the cases listed (T typical, V typical_vr0p6, SC and SH slow at 3.3 GHz, SC4 and SH4 slow at 4 GHz, FH fast_hot, all for every row of the results table). Duty and swing are the worst of both buffers over those cases, current is at typical, and ring load and shift are the largest seen. Each row changes the one above it unless it names another.

| # | Change | Cases | Duty (%) | Worst low / high (% VDD) | I sel/unsel (mA) | Ring load (fF) | Max shift (ps) | Outcome |
|---|---|---|---|---|---|---|---|---|
| 0 | first cut, each input biased from its own inverter | all | 48.6 to 67.2 | 31.7 / 91.2 | 0.53 / 0.47 | 6.7 | 13.3 | fails SC4, SH4 and V (55 %), SC at 52.8 % |
| 1 | from 0, cross-coupled pair 0.8/0.5 u on cp and cn, predriver P 2.5 u, driver 6/3 u | SC, T, V, FH | 48.0 to 51.6 | 6.2 / 91.0 | 0.65 / 0.58 | 7.2 | 9.9 | parked current 150 to 430 uA, because the pair fights both predrivers while cp and cn are high |
| 2 | from 0, predriver 3/1.5 u, driver 6/3 u | SC, V, SC4, T | 33.4 to 47.0 | no edges at SC4 | 0.60 / 0.53 | 4.6 | 11.4 | fails, the first-stage outputs swing only 0.1 to 0.95 V, so the predriver ratio alone moves the duty by about 8 % at ss |
| 3 | from 0, duty loop with 10 kohm from out and dummy | SC, V, SC4, T | 49.9 to 51.0 | 4.6 / 91.8 | 0.54 / 0.47 | 7.0 | 38.8 | duty fixed, delay at SC4 jumps to 370 ps |
| 4 | 20 kohm | all but fast_cold_4g4 | 49.5 to 51.0 | 5.9 / 90.4 | 0.53 / 0.47 | 6.9 | 7.2 | passes duty and swing, ring load and current high |
| 5 | input inverter 2/1 u | T, SC4, V, FH | 50.3 to 52.0 | 36.9 / 71.6 | 0.51 / 0.45 | 4.6 | 168 | fails SC4 and V |
| 6 | from 4, coupling cap 3.6 u (20 fF) | T, SC4, V, FH | 49.4 to 51.1 | 27.0 / 71.6 | 0.53 / 0.46 | 6.4 | 246 | fails SC4 |
| 7 | from 4, half dummy driver into 5 fF | T, SC4, V, SH | 49.4 to 50.9 | 5.9 / 90.6 | 0.47 / 0.40 | 6.4 | 7.3 | current in budget |
| 8 | from 4, 40 kohm | T, SC4, V, SH | 49.5 to 51.0 | 5.8 / 90.6 | 0.53 / 0.46 | 7.0 | 7.1 | no gain |
| 9 | from 4, input inverter 2.5/1.25 u | T, SC4, V, SH | 49.8 to 51.2 | 6.3 / 90.3 | 0.52 / 0.46 | 6.1 | 7.5 | lower ring load |
| 10 | 7 and 9 together | all but fast_cold_4g4 | 49.6 to 51.1 | 6.5 / 90.3 | 0.46 / 0.39 | 5.7 | 7.7 | passes, V at 51.1 % |
| 11 | driver 6/3.5 u | T, SC4, V, SH | 49.3 to 51.5 | 15.2 / 80.7 | 0.49 / 0.41 | 5.7 | 6.8 | fails SC4, predriver too weak |
| 12 | from 10, driver P 5 u, predriver P 2.5 u | T, SC4, V, SH | 47.8 to 50.0 | 14.6 / 85.3 | 0.49 / 0.41 | 5.7 | 8.6 | fails SC4 |
| 13 | driver N 3.5 u, predriver N 1.75 u | T, SC4, V, SH | 48.2 to 50.6 | 33.7 / 61.4 | 0.50 / 0.43 | 5.6 | 6.5 | fails SC4 |
| 14 | from 10, driver P 4.5 u | T, SC4, V, SH, FH, SC | 49.7 to 50.9 | 7.0 / 90.5 | 0.46 / 0.39 | 5.7 | 7.4 | passes |
| 15 | predriver P 2.25 u | T, SC4, V, SH, FH, SC | 49.2 to 50.5 | 7.3 / 89.8 | 0.47 / 0.40 | 5.7 | 7.3 | duty centred, SC4 high just short |
| 16 | input inverter 2.75/1.375 u | all | 49.0 to 50.4 | 6.4 / 90.6 | 0.48 / 0.41 | 6.1 | 7.2 | chosen |
| 17 | from 15, latch 0.5/0.25 u | SC4, SH4, V, T | 45.3 to 51.0 | 50.0 / 57.5 | 0.48 / 0.41 | 5.7 | 65 | fails SC4, the latch holds against the input |
| 18 | from 16, predriver 2.75/1.75 u, driver 5.5/3.5 u | SC, SC4, FH, T | 43.3 to 50.5 | 39.3 / 60.3 | 0.52 / 0.44 | 6.0 | 26.5 | fails SC4, shift at SC only 1 ps better |
| 19 | from 16, 4 fF cap_cmim on out | SC, FH, T, SC4 | 49.4 to 50.0 | 7.5 / 89.2 | 0.49 / 0.43 | 6.0 | 7.7 | shift worse at ss, rejected |

Attempts 1, 2 and 11 to 13 show the limit of sizing alone. The first-stage outputs are partial-swing and slow at ss, so each later stage adds several percent of skew whose sign depends on its P/N ratio and the corner. Attempts 14 and 15 show that the loop removes only part of a stage skew, because 0.25 u more predriver P still moved the duty by about 1 %. The slow 4 GHz rows are the first to fail whenever the predriver or driver grows, because the input inverter then cannot swing the predriver fully.

## Limitations

- The selected-versus-unselected shift is -7 to +4 ps over the corners, and -1.4 ps at typical. At ss the unselected output undershoots through the driver's gate-drain capacitance and starts each edge lower, while the selected output starts higher on charge from the mux node, so the selected buffer is the faster one there. A larger driver and predriver gained only 1 ps at ss (attempt 18) for 10 % more current.
- With enb low and the ring stopped, the duty loop makes each buffer oscillate at about 1 GHz with full swing at `out` and 0.27 V peak to peak on the coupling node. In normal start-up this lasts only until the ring runs, about 0.3 ns after enb falls plus the ring's own start, but the buffers should not be left enabled on a stopped ring.
- After enb falls, `out` needs up to 2.3 ns to reach full swing at ss and 4 GHz, set by the 0.7 ns loop time constant.
- The slow 4 GHz rows pass with under 1 % of VDD to spare on the high level.
- The fast corners draw 0.63 to 0.68 mA per selected buffer.
