import math
import os
import sys
from pathlib import Path

import numpy as np

from butro import decks, measure
from butro.trim_bench import committed_code

OFFSET_HZ = 10e6
STAGES = 4
LOAD = "25f"  # next NMOS and PMOS gates, two buffer inputs, park and wire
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


def cell_deck(header, netlist, vr, body, analysis):
    return f"""BUTRO delay cell at its crossing
{Path(header).read_text()}
.include "{netlist}"
vr vr 0 {vr}
{body}
cp outp 0 {LOAD}
cn outn 0 {LOAD}
.control
{analysis}
.endc
.end
"""


def main():
    header, netlist, folder = decks.signoff_environment()
    pvt, acq = committed_code(int(float(os.environ.get("SIGNOFF_PROCESS_ID", "nan"))))
    frequency, vr, middle, slew = ring_crossing(header, netlist, folder, pvt, acq)

    # Trip point of the cell with its inputs tied to its own outputs
    tied = cell_deck(header, netlist, vr, "x1 outp outn outp outn outp outn vr 0 0 delay_cell", "op\nprint v(outp)")
    log = decks.run_deck(tied, folder, "trip")
    trip = float(log.split("v(outp) =")[1].split()[0])

    # Output noise and output impedance with the inputs held there
    held = (f"vin in 0 dc {trip} ac 1\nx1 in in in in outp outn vr 0 0 delay_cell\n"
            "iprobe 0 outp dc 0 ac 0")
    analysis = ("noise v(outp) vin dec 20 1e8 1e11\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\n"
                "wrdata spectrum.txt onoise_spectrum\nalter vin ac=0\nalter iprobe ac=1\nac dec 20 1e8 1e11\n"
                "let impedance = mag(v(outp))\nwrdata impedance.txt impedance")
    decks.run_deck(cell_deck(header, netlist, vr, held, analysis), folder, "noise")
    hertz, density = np.loadtxt(Path(folder) / "spectrum.txt", skiprows=1, unpack=True)
    _, impedance = np.loadtxt(Path(folder) / "impedance.txt", skiprows=1, unpack=True)
    if len(impedance) != len(hertz) or not np.all(np.isfinite(density * impedance)):
        raise ValueError("the noise spectrum or the impedance is missing or not finite")

    # Short-circuit noise current of the switching devices, and the node capacitance, where the node
    # is capacitive. The noise acts over one transition of the node.
    band = (hertz >= 2 * frequency) & (hertz <= 20 * frequency)
    current_density = float(np.median((density[band] / impedance[band]) ** 2))
    capacitance = float(np.median(1 / (2 * np.pi * hertz[band] * impedance[band])))
    transition = vr / slew
    voltage = math.sqrt(current_density * transition / 2) / capacitance

    # White period jitter from eight crossings a period, then the 1/f^2 skirt
    period_jitter = math.sqrt(2 * STAGES) * voltage / slew
    phase_noise = 10 * math.log10(frequency ** 3 * period_jitter ** 2 / OFFSET_HZ ** 2)
    print(f"node_capacitance_ff = {capacitance * 1e15:.6g}")
    print(f"carrier_ghz = {frequency * 1e-9:.6g}")
    print(f"node_slew_v_per_ns = {slew * 1e-9:.6g}")
    print(f"period_jitter_fs = {period_jitter * 1e15:.6g}")
    print(f"pn_10mhz_dbc = {phase_noise:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, measure.RecordError, ValueError, IndexError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
