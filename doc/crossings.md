# Corner crossings

The sign-off corners pair slow devices with the low supply and fast devices with the high one, and take the passives at the same side as the transistors. We ran each block's shortest bench once at four crossings that the ranges also allow, with `make crossings` (configurations in `signoff/crossings/`, which add these corners to `signoff/core.toml` and `signoff/butro.toml`):

| Crossing | Devices | VDD (V) | Temperature (C) | rhigh, rppd, cap_cmim |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 0 | wcs |
| fast_hot_low | ff | 1.08 | 85 | bcs |
| slow_fast_passives | ss | 1.08 | 85 | bcs |
| fast_slow_passives | ff | 1.32 | 0 | wcs |

## Results

The core (ring and buffers) ran as core_alone on the extracted layout. The buffer ran alone on a stopped ring (buffer_quiet, schematic). Bias, bank and enable ran in the start-up bench with the core taken from its schematic (`--schematic`, without wire loads), because that bench judges the enable and the bias settling rather than the core.

| Crossing | core_alone, extracted | buffer_quiet swing (V) | startup, schematic core |
|---|---|---|---|
| slow_cold_high | no result, the operating point failed and the transient start had not finished after 20 minutes | 0 | no result, operating point failed (timestep too small) |
| fast_hot_low | 3.63 GHz, 1.28 deg, duty 49.2 %, in order | 0 | 1.10 ns, 698 uA, 0.008 % |
| slow_fast_passives | outputs do not swing full | 1e-6 | outputs do not swing full |
| fast_slow_passives | 4.06 GHz, 0.75 deg, duty 48.6 %, in order | 0 | 0.97 ns, 701 uA, 0.013 % |

The fast crossings work. The slow ones fail in the same way as the slow sign-off corners: the buffers do not swing the outputs full at ss, and at ss with the high supply the operating point of the whole core is not found. Both are listed in `signoff/pending` (buffer_slow_4ghz and slow_operating_point), and the range bench was not run at the crossings.

## Buffer of attempt 60

The table above is from the buffer before it was drawn again. With a 20 kohm bias resistor and the latch still in place, a buffer enabled on a stopped ring oscillated rail to rail at fast_slow_passives (`doc/failures.md`), which is why the committed buffer has no latch. Its buffer_quiet swing at the four crossings is 0, 0, 0.1 mV and 0 (slow_cold_high, fast_hot_low, slow_fast_passives, fast_slow_passives; `signoff sim` on the schematic buffer). core_alone, the start-up bench and the range bench have not been run at the crossings with this buffer.
