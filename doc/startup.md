# Start-up and settling

The start-up bench (`benches/startup.spice`) takes its operating point with EN low, which is the parked macro after a long idle: VR and VRN sit at VDD, the footer is off and only the bias draws current. EN then rises through 500 ohm at 1 ns, and the run goes on to 24 ns. `make settle` runs it at every corner. The figures below are from the schematic, in the sign-off run of the committed tree.

| Corner | Enable to full swing (ns) | Idle current (uA) | Period error from 10 ns after EN (%) |
|---|---|---|---|
| typical | 0.81 | 669 | 0.05 |
| slow_cold | 1.78 | 653 | 0.50 |
| slow_hot | 2.78 | 657 | 0.15 |
| fast_cold | 0.25 | 684 | 0.01 |
| fast_hot | 0.55 | 695 | 0.01 |

The idle current is the bias alone, IREF included, so the park draws nothing that the bench can see. The settling figure is the largest period error of any cycle that starts 10 ns or more after EN, against the mean of the last five cycles.

At slow_cold the figure meets 0.5 % by only 0.001 %, and the period is still moving by about 0.01 % a cycle at the end of the run. The bank runs close to triode there at the ss code, and VR keeps creeping down by a few millivolts after VBP has settled. The reference of the last five cycles is therefore not fully settled either, so the true error at 10 ns is somewhat larger than printed. A longer run at slow_cold and the cause of the creep are the next items here.
