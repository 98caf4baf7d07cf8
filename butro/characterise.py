import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from butro import decks, measure
from butro.model import Bank, Model, Ring
from butro.trim import ACQ_BITS, PVT_BITS

VR_STEP = 0.005
RING_STEPS = 5
SETTLE_NS = 3.0  # enable, start and VR settling
WINDOW_NS = 1.8  # three whole cycles of P0 at 2.3 GHz, below the lowest code at ff
NOISE_LOAD = "25f"  # next NMOS and PMOS gates, two buffer inputs, park and wire


def code_sources(pvt, acq):
    """Static trim pins for one code, each through its pad's driver resistance."""
    pins = [(f"pvt{bit}", (pvt >> bit) & 1) for bit in range(PVT_BITS)]
    pins += [(f"acq{bit}", (acq >> bit) & 1) for bit in range(ACQ_BITS)]
    return "\n".join(f"v{pin} {pin}_s 0 {{vdd * {level}}}\nr{pin} {pin}_s {pin} 1k" for pin, level in pins)


def configurations():
    """The base group alone, then each trim bit alone."""
    yield "base", 0, 0
    for bit in range(PVT_BITS):
        yield f"pvt{bit}", 1 << bit, 0
    for bit in range(ACQ_BITS):
        yield f"acq{bit}", 0, 1 << bit


# BANK ALONE

def bank_deck(header, netlist, vdd, name, pvt, acq):
    return f"""BUTRO bias and bank at forced VR, {name}
{Path(header).read_text()}
.include "{netlist}"
vdd vdd 0 {{vdd}}
iiref iref 0 dc 100u
riref iref 0 200k
xbias vdd iref vbp 0 bias
xbank vdd vr vbp pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 acq5 0 bank
{code_sources(pvt, acq)}
vr vr 0 0.3
.control
dc vr 0.3 {vdd:.4f} {VR_STEP}
let ibank = i(vr)
wrdata {name}.txt ibank
.endc
.end
"""


def bank(header, netlist, folder, vdd, workers=1):
    def sweep(configuration):
        name, pvt, acq = configuration
        decks.run_deck(bank_deck(header, netlist, vdd, name, pvt, acq), folder, f"bank_{name}")
        table = np.loadtxt(Path(folder) / f"{name}.txt")
        if table.ndim != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
            raise measure.RecordError(f"{name}.txt: bank sweep missing or not finite")
        return name, table

    with ThreadPoolExecutor(workers) as pool:
        rows = dict(pool.map(sweep, configurations()))
    grid = rows["base"][:, 0]
    base = rows["base"][:, 1]
    alone = lambda prefix, count: np.array([rows[f"{prefix}{bit}"][:, 1] - base for bit in range(count)])
    return Bank(grid, base, alone("pvt", PVT_BITS), alone("acq", ACQ_BITS))


# CORE ON A BENCH CURRENT

def level_deck(header, netlist, current, name):
    nodes = " ".join(measure.RING_NODES)
    names = "\n".join(f"let {node} = v(xcore.{node})" for node in measure.RING_NODES)
    gates = "\n".join(f".ic v(xcore.xb{k}_gp)={{0.4*vdd}} v(xcore.xb{k}_gn)={{0.4*vdd}}" for k in range(8))
    return f"""BUTRO core and enable on a bench current of {current * 1e3:.4f} mA
{Path(header).read_text()}
.include "{netlist}"
.include "{decks.ROOT / 'benches/mux_load.spice'}"
.param supply={{vdd}} sel_start=1 sel_window=1
.include "{decks.ROOT / 'benches/phase_mux.spice'}"
vdd vdd 0 {{vdd}}

* ENABLE
ven en_s 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.13n 0 0.3n 0 0.33n {{vdd}})
ren en_s en 500
xenable en vr vrn park parkb enb vdd 0 enable
xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vr vrn park parkb enb vdd 0 core

* BENCH CURRENT
* A Norton source of 10 kohm stands in for the bank's output resistance. The meter reads what the
* ring draws, whatever the shunt adds.
ibench vdd vrs dc {current:.6g}
rbench vdd vrs 10k
vmeter vrs vr 0

* STARTING STATE
* The ring and the buffer gates are held as in the macro benches while the operating point is found.
.ic v(xcore.p0)=0 v(xcore.n1)=0 v(xcore.p2)=0 v(xcore.n3)=0
.ic v(xcore.n0)={{vdd}} v(xcore.p1)={{vdd}} v(xcore.n2)={{vdd}} v(xcore.p3)={{vdd}}
{gates}

.control
option klu
set wr_singlescale
set wr_vecnames
save vdd vr i(vmeter) ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {' '.join(f'xcore.{node}' for node in measure.RING_NODES)}
tran 1p {SETTLE_NS + WINDOW_NS + 0.01:.4f}n 0 4p
let ibench = i(vmeter)
{names}
wrdata {name}.txt vdd vr ibench {nodes} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.endc
.end
"""


def run_levels(header, netlist, folder, prefix, currents, workers):
    """One run a bench current, each in the same folder under its own name, measured over WINDOW_NS
    after SETTLE_NS. The runs are independent, so they may go side by side."""
    def run(item):
        index, current = item
        name = f"{prefix}_{index}"
        decks.run_deck(level_deck(header, netlist, current, name), folder, name)
        return measure.read_record(Path(folder) / f"{name}.txt")

    window = (SETTLE_NS * 1e-9, (SETTLE_NS + WINDOW_NS) * 1e-9)
    with ThreadPoolExecutor(workers) as pool:
        return [(record, window) for record in pool.map(run, enumerate(currents))]


def ring_span(bank_model, probe):
    """Currents of the lowest and the highest code, from the bank and a ring known at two currents."""
    model = Model("probe", 0.0, bank_model, probe)
    current, _ = model.operating_point([0, 2 ** PVT_BITS - 1], [0, 2 ** ACQ_BITS - 1])
    return current


def ring(header, netlist, folder, bank_model, vdd, workers=1):
    """The core at bench currents that span the codes' currents. Two first runs near the lowest and the
    highest code place the others, because the bank sits deep in triode at the slow corners and in
    saturation at the fast ones."""
    saturated = lambda pvt, acq: bank_model.current(pvt, acq, vdd - 0.25)[0]
    probe_currents = [0.8 * saturated(0, 0), 0.6 * saturated(2 ** PVT_BITS - 1, 2 ** ACQ_BITS - 1)]
    levels = [measure.measure_carrier(record, *window)
              for record, window in run_levels(header, netlist, folder, "probe", probe_currents, workers)]
    column = lambda name: np.array([level[name] for level in levels])
    unknown = np.full((len(levels), 8), np.nan)
    probe = Ring(column("current_a"), column("vr_v"), column("freq_hz"), column("slew_v_per_s"), unknown, unknown)
    lowest, highest = ring_span(bank_model, probe)

    currents = np.geomspace(0.92 * lowest, 1.06 * highest, RING_STEPS)
    levels, skipped = [], []
    for record, window in run_levels(header, netlist, folder, "level", currents, workers):
        level = measure.measure_carrier(record, *window)
        try:
            level.update(measure.measure_phases(record, *window))
        except measure.PhaseOrderError as error:
            level.update(node_phase=np.full(8, np.nan), buffer_delay_s=np.full(8, np.nan))
            skipped.append(f"{level['current_a'] * 1e3:.3f} mA: {error}")
        levels.append(level)
    levels.sort(key=lambda level: level["current_a"])
    column = lambda name: np.array([level[name] for level in levels])
    return Ring(column("current_a"), column("vr_v"), column("freq_hz"), column("slew_v_per_s"),
                column("node_phase"), column("buffer_delay_s")), skipped


# DELAY CELL NOISE

def cell_deck(header, netlist, vr, body, analysis):
    return f"""BUTRO delay cell at its crossing
{Path(header).read_text()}
.include "{netlist}"
vr vr 0 {vr}
{body}
cp outp 0 {NOISE_LOAD}
cn outn 0 {NOISE_LOAD}
.control
{analysis}
.endc
.end
"""


def cell_noise(header, netlist, folder, vr, frequency):
    """Short-circuit noise current density of the switching devices and the node capacitance, from
    .noise and .ac with the inputs held at the cell's own trip point, over 2 to 20 times the carrier."""
    tied = cell_deck(header, netlist, vr, "x1 outp outn outp outn outp outn vr 0 0 delay_cell", "op\nprint v(outp)")
    log = decks.run_deck(tied, folder, "trip")
    trip = float(log.split("v(outp) =")[1].split()[0])

    held = (f"vin in 0 dc {trip} ac 1\nx1 in in in in outp outn vr 0 0 delay_cell\n"
            "iprobe 0 outp dc 0 ac 0")
    analysis = ("noise v(outp) vin dec 20 1e8 1e11\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\n"
                "wrdata spectrum.txt onoise_spectrum\nalter vin ac=0\nalter iprobe ac=1\nac dec 20 1e8 1e11\n"
                "let impedance = mag(v(outp))\nwrdata impedance.txt impedance")
    decks.run_deck(cell_deck(header, netlist, vr, held, analysis), folder, "noise")
    hertz, density = np.loadtxt(Path(folder) / "spectrum.txt", skiprows=1, unpack=True)
    _, impedance = np.loadtxt(Path(folder) / "impedance.txt", skiprows=1, unpack=True)
    if len(impedance) != len(hertz) or not np.all(np.isfinite(density * impedance)):
        raise measure.RecordError("the noise spectrum or the impedance is missing or not finite")
    band = (hertz >= 2 * frequency) & (hertz <= 20 * frequency)
    current_density = float(np.median((density[band] / impedance[band]) ** 2))
    capacitance = float(np.median(1 / (2 * np.pi * hertz[band] * impedance[band])))
    return current_density, capacitance


# WHOLE MODEL AT ONE CORNER

def model(header, netlist, folder, corner, vdd, noise_code=None, workers=1):
    folder = Path(folder)
    bank_model = bank(header, netlist, folder / "bank", vdd, workers)
    ring_model, skipped = ring(header, netlist, folder / "ring", bank_model, vdd, workers)
    for reason in skipped:
        print(f"model: no phases at {reason}", file=sys.stderr)
    result = Model(corner, vdd, bank_model, ring_model)
    if noise_code is not None:
        current, vr = (value[0] for value in result.operating_point(*noise_code))
        frequency = result.ring.frequency_at(current)[0]
        result.noise_density, result.node_capacitance = cell_noise(header, netlist, folder / "noise", vr, frequency)
        result.noise_vr = float(vr)
    return result
