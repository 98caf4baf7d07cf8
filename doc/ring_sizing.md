# Ring sizing at slow_hot

The ring was sized first at slow_hot (ss, 1.08 V, 85 C) with the highest bank current, because that corner sets the untrimmed_highest row. At the highest code the bank is in triode, so the sizing run holds VR at VDD - 50 mV and loads every node with 15 fF for two buffer inputs, the park devices and the wire. `sizing/ring_sweep.py` runs the four-stage ring over the input NMOS width, the P/N ratio of the skewed pull-up and the size of the PMOS latch, with the NMOS latch at a third of the input pair. It checks that N1 lags P0 by 45 degrees, so every result is the eight-phase mode. The table is `sizing/tables/ring_slow_hot.csv`.

| NMOS (um) | PMOS (um) | PMOS latch (um) | f at slow_hot (GHz) | ring current (mA) |
|---|---|---|---|---|
| 4 | 8 | 0.4 | 2.99 | 1.34 |
| 4 | 16 | 0.8 | 3.38 | 1.94 |
| 4 | 16 | 5.28 | 2.74 | 1.94 |
| 6 | 24 | 1.2 | 3.72 | 2.93 |
| 6 | 24 | 7.92 | 2.97 | 2.94 |
| 8 | 32 | 1.6 | 3.94 | 3.92 |
| 8 | 40 | 2.0 | 3.85 | 4.34 |

What the sweep shows:

- No size reaches 4.4 GHz. The best point, 8 um NMOS and 32 um PMOS, gives 3.94 GHz at 3.9 mA, and a larger ring only trades the fixed 15 fF for its own gate load. Unloaded, the 4/16 um ring reaches 4.48 GHz, so the kit's devices at 1.03 V and 85 C leave no room for the load.
- The PMOS latch slows the ring. At a third of the pull-up it fights the skewed PMOS and costs about 20 % of the frequency, so it is kept at a twentieth. Without any latch the ring falls into another mode.
- A P/N ratio of 4 is best. The PMOS sees its gate only 45 degrees early and has the weaker mobility.
- Minimum length wins. An exploratory run of the same ring with 0.18 um devices, which the script does not repeat, was 5 to 25 % slower. The lower threshold of the longer device does not make up for its length.

We chose 5 um NMOS and 20 um PMOS (latches 1.6 and 1.0 um) as a compromise between the slow corners and power at typical. At 1.2 V and 27 C the slow process still trims to 4.00 GHz.

On the drawn core each node carries about 79 fF against the 15 fF of external load assumed here, and the input pair went to 7.5 um with the NMOS latch at 2.4 um. Against that load the NMOS gives 10 % more speed at a given VR for 23 % more current, while more PMOS width gives almost nothing (`doc/layout.md`, Node load; `doc/failures.md`, trimmed_frequency).

## Bound at the slow corners

The highest code must reach 4.4 GHz, which is 28.4 ps a stage. Three figures bound what the ring can do at slow_hot:

- The unloaded 4/16 um ring gives 4.48 GHz with VR at VDD - 50 mV.
- The best loaded ring of the sweep gives 3.94 GHz, and a wider one only adds its own gate load.
- A fanout-of-one inverter is 1.59 times slower at slow_hot than at typical (`sizing/tables/inverter_delay.csv`), so by that ratio alone a ring that reaches 4.7 GHz at typical would reach 3.0 GHz there.

The bank is not the limit. At the highest code the range bench gives VR within 50 mV of VDD at slow_hot. The attempts on the fixed load, the footer and the ring width are recorded under untrimmed_highest in `doc/failures.md`. Halving the park devices and doubling the footer raised the highest code at slow_hot from 3.37 to 3.55 GHz, and a 20 % wider ring added only 1 % more. The row stays unmet at the slow corners.

The macro runs show why VR at the trimmed code cannot meet the 0.88 V budget of the plan. At typical the ring needs about 1.0 V on VR for 4.0 GHz with its real loads (range and supply benches, schematic), so at 1.08 V the bank has about 0.1 V and leaves saturation. supply_pushing is unmet for that reason.
