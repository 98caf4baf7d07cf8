# Start-up and settling

The start-up bench (`benches/startup.spice`) takes its operating point with EN low, which is the parked macro after a long idle: VR and VRN sit at VDD, the footer is off and only the bias draws current. EN then rises through 500 ohm at 1 ns, and the run goes on to 20 ns. A second run in the same deck starts from the running operating point with EN high, parks the ring for 0.2 ns and runs for 16 ns. The mean period of its cycles after 12 ns is the settled period. The settling figure is the largest period error of any cycle of the first run that starts 10 ns or more after EN, against that settled period. `make settle` runs the bench at every corner.

We used the mean of the first run's own last five cycles as the reference before. At slow_cold the period was still creeping there, so that reference hid part of the error, and the row met 0.5 % by 0.001 %. Against the settled run the same circuit gave 0.30 % at slow_cold (schematic, `signoff sim` of the start-up bench).

## Results

Schematic, with the bias that holds the reference drain at a VSS-referred level, from `signoff sim signoff/butro.toml startup --corner NAME --samples 0` at each corner before the core was drawn:

| Corner | Enable to full swing (ns) | Idle current (uA) | Period error from 10 ns after EN (%) |
|---|---|---|---|
| typical | 0.95 | 691 | 0.04 |
| slow_cold | 2.28 | 674 | 0.05 |
| slow_hot | 2.04 | 679 | 0.08 |
| fast_cold | 0.71 | 707 | 0.02 |
| fast_hot | 0.32 | 717 | 0.01 |

The idle current is the bias alone, IREF included, so the park draws nothing that the bench can see. The figures of the extracted core are in the README, from the sign-off run of the committed tree.
