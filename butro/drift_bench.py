import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from butro import decks, measure
from butro.trim_bench import committed_code

TEMPERATURES = (0, 27, 85)
SETTLE_NS = 6.0
STOP_NS = 9.0


def main():
    header, netlist, folder = decks.signoff_environment()
    pvt, acq = committed_code(int(float(os.environ.get("SIGNOFF_PROCESS_ID", "nan"))))
    def frequency(temp):
        name = f"drift_{temp}c"
        deck = decks.macro_deck(header, netlist, pvt, acq, STOP_NS, f"{name}.txt", temp=temp)
        decks.run_deck(deck, folder, name)
        return measure.frequency_hz(str(Path(folder) / f"{name}.txt"), skip_ns=SETTLE_NS)

    # The three runs go side by side, because this bench is among the last of a sign-off run.
    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        frequencies = dict(zip(TEMPERATURES, pool.map(frequency, TEMPERATURES)))
    for temp, hz in frequencies.items():
        print(f"freq_{temp}c_ghz = {hz * 1e-9:.6g}")
    spread = max(frequencies.values()) - min(frequencies.values())
    print(f"freq_drift_pct = {100 * spread / frequencies[27]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, measure.RecordError, ValueError) as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        sys.exit(1)
