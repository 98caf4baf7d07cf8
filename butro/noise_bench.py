import os
import sys
from pathlib import Path

import numpy as np

from butro import characterise, decks, measure
from butro.model import period_jitter, phase_noise_dbc
from butro.trim_bench import committed_code

SETTLE_NS = 6.0
STOP_NS = 9.0


def ring_crossing(header, netlist, folder, pvt, acq):
    """Carrier, VR and the slew of one ring node at its mid-swing crossing, from a macro run."""
    columns = "vdd ph0 xdut.vr xdut.xcore.p0"
    deck = decks.macro_deck(header, netlist, pvt, acq, STOP_NS, "ring.txt", columns=columns)
    decks.run_deck(deck, folder, "ring")
    record = measure.read_record(Path(folder) / "ring.txt")
    frequency = measure.frequency_hz(record, skip_ns=SETTLE_NS)
    late = record["time"] >= SETTLE_NS * 1e-9
    time, node = record["time"][late], record["xdut.xcore.p0"][late]
    vr = float(np.mean(record["xdut.vr"][late]))
    middle = (node.min() + node.max()) / 2
    edges = measure.crossings(time, node, middle, True)
    slopes = np.interp(edges, time[1:], np.diff(node) / np.diff(time))
    return frequency, vr, middle, float(np.mean(np.abs(slopes)))


def main():
    header, netlist, folder = decks.signoff_environment()
    pvt, acq = committed_code(int(float(os.environ.get("SIGNOFF_PROCESS_ID", "nan"))))
    frequency, vr, middle, slew = ring_crossing(header, netlist, folder, pvt, acq)
    current_density, capacitance = characterise.cell_noise(header, netlist, folder, vr, frequency)
    jitter = period_jitter(current_density, capacitance, vr, slew)
    print(f"node_capacitance_ff = {capacitance * 1e15:.6g}")
    print(f"carrier_ghz = {frequency * 1e-9:.6g}")
    print(f"node_slew_v_per_ns = {slew * 1e-9:.6g}")
    print(f"period_jitter_fs = {jitter * 1e15:.6g}")
    print(f"pn_10mhz_dbc = {phase_noise_dbc(frequency, jitter):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, measure.RecordError, ValueError, IndexError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
