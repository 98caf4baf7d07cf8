import os
import sys
from pathlib import Path

from butro import decks, measure
from butro.trim_bench import committed_code

TEMPERATURES = (0, 27, 85)
SETTLE_NS = 6.0
STOP_NS = 9.0


def main():
    header, netlist, folder = decks.signoff_environment()
    pvt, acq = committed_code(int(float(os.environ.get("SIGNOFF_PROCESS_ID", "nan"))))
    frequencies = {}
    for temp in TEMPERATURES:
        name = f"drift_{temp}c"
        deck = decks.macro_deck(header, netlist, pvt, acq, STOP_NS, f"{name}.txt", temp=temp)
        decks.run_deck(deck, folder, name)
        frequencies[temp] = measure.frequency_hz(str(Path(folder) / f"{name}.txt"), skip_ns=SETTLE_NS)
        print(f"freq_{temp}c_ghz = {frequencies[temp] * 1e-9:.6g}")
    spread = max(frequencies.values()) - min(frequencies.values())
    print(f"freq_drift_pct = {100 * spread / frequencies[27]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, measure.RecordError, ValueError) as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        sys.exit(1)
