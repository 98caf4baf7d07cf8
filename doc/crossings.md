# Corner crossings

The sign-off corners pair slow devices with the low supply and fast devices with the high one, and take the passives at the same side as the transistors. We ran each block's shortest bench once at four crossings that the ranges also allow, with `make crossings` (configurations in `signoff/crossings/`, which add these corners to `signoff/core.toml` and `signoff/butro.toml`):

| Crossing | Devices | VDD (V) | Temperature (C) | rhigh, rppd, cap_cmim |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 0 | wcs |
| fast_hot_low | ff | 1.08 | 85 | bcs |
| slow_fast_passives | ss | 1.08 | 85 | bcs |
| fast_slow_passives | ff | 1.32 | 0 | wcs |

## Results

`signoff sim` of each bench at the four crossings, the commands of `make crossings`, on the committed tree. The core (ring and buffers) ran as core_alone on its extracted layout. buffer_quiet ran the buffer alone on a stopped ring (schematic). The start-up and range benches ran the whole macro with the core extracted and the bias, bank and enable on their schematics, at the committed trim codes.

| Crossing | core_alone, extracted | buffer_quiet swing | startup | range, lowest and highest code |
|---|---|---|---|---|
| slow_cold_high | 3.25 GHz, 1.32 deg, duty 48.7 %, in order | 0 | no result, the idle operating point is not found | 2.59 and 4.84 GHz |
| fast_hot_low | 3.62 GHz, 1.27 deg, duty 49.1 %, in order | 0 | 1.19 ns, 699 uA, 0.023 % | 2.92 and 5.04 GHz |
| slow_fast_passives | 2.60 GHz, 1.33 deg, duty 49.2 %, in order | 0.1 mV | 1.79 ns, 685 uA, 0.23 % | 2.49 and 3.45 GHz |
| fast_slow_passives | 3.94 GHz, 1.54 deg, duty 48.8 %, in order | 0 | 1.64 ns, 703 uA, 0.039 % | 2.93 and 5.80 GHz |

The start-up column gives the enable to full swing, the idle current and the period error from 10 ns after EN. core_alone and the range bench now end with a figure at ss with 1.32 V and 0 C, where the operating point was not found before the benches held the ring nodes and the buffer gates while it is found (`doc/failures.md`), and core_function is met at all four crossings. Two cases miss, and both are listed under corner_crossings in `signoff/pending`:

- The start-up bench at slow_cold_high gives no figure. The operating point of its first run, the long idle with EN low, is not found: gmin and source stepping fail, and the transient operating point stops with a timestep too small. Its second run, from the running operating point, completes.
- The highest code at slow_fast_passives gives 3.45 GHz against 4.4 GHz, the same miss as at the slow sign-off corners (untrimmed_highest).

## Earlier runs

Before the buffer was drawn again and before the operating point was held, core_alone and the start-up bench gave no result at slow_cold_high (operating point not found), and the buffers did not swing the outputs full at slow_fast_passives. The buffer with a 20 kohm bias resistor and its latch oscillated rail to rail in buffer_quiet at fast_slow_passives (`doc/failures.md`), which is why the committed buffer has no latch.
