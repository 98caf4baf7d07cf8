import argparse
import sys
from pathlib import Path

import numpy as np

PHASES = [f"ph{k}" for k in range(8)]
RING_NODES = ["p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3"]  # in phase order
SELECTS = [f"sel{k}" for k in range(8)]
MACRO_FIGURES = ["freq_ghz", "phase_error_deg", "phase_rms_deg", "duty_worst_pct", "phases_in_order", "power_mw"]
CORE_FIGURES = ["freq_ghz", "phase_error_deg", "phase_rms_deg", "duty_worst_pct", "phases_in_order"]
STARTUP_FIGURES = ["startup_ns", "idle_ua", "settle_ns", "freq_settle_pct", "settled_ghz"]

SWING_LOW = 0.1  # of VDD
SWING_HIGH = 0.9
SETTLE_BAND = 0.005  # relative period error
SETTLE_WINDOW = 10e-9  # after EN, for freq_settle_pct
SETTLED_CYCLES = 5


class RecordError(Exception):
    pass


class PhaseOrderError(RecordError):
    pass


# RECORD READING

def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0][1]
    if names[0] != "time":
        raise RecordError(f"{path}: first column is '{names[0]}', not 'time'")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column name in header")
    rows = lines[1:]
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    for number, fields in rows:
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number = next(n for n, fields in rows if not all(is_number(field) for field in fields))
        raise RecordError(f"{path}:{number}: non-numeric field") from None
    if not np.all(np.isfinite(data)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])][0]
        raise RecordError(f"{path}:{number}: value is not finite")

    record = {name: data[:, column] for column, name in enumerate(names)}
    backward = np.flatnonzero(np.diff(record["time"]) <= 0)
    if backward.size:
        raise RecordError(f"{path}:{rows[backward[0] + 1][0]}: time does not increase")
    return record


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def as_record(record):
    return record if isinstance(record, dict) else read_record(record)


def require(record, names):
    missing = [name for name in names if name not in record]
    if missing:
        raise RecordError(f"missing column {', '.join(missing)}")


def supply(record):
    vdd = float(np.median(record["vdd"]))
    if vdd <= 0:
        raise RecordError(f"supply column 'vdd' has median {vdd} V")
    return vdd


# WAVEFORM HELPERS

def crossings(t, v, level, rising=True):
    above = v >= level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def high_intervals(t, v, level):
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    start = t[0] if v[0] >= level else None
    intervals = []
    for time, rising in sorted([(x, True) for x in rises] + [(x, False) for x in falls]):
        if rising:
            start = time
        elif start is not None:
            intervals.append((start, time))
            start = None
    if start is not None:
        intervals.append((start, t[-1]))
    return intervals


def time_average(t, y, start, end):
    if not t[0] <= start < end <= t[-1]:
        raise RecordError(f"cannot average over {start:.4g} s to {end:.4g} s")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - start))


# MACRO RECORD

def reference_edges(t, wave, start):
    """Rising mid-swing crossings of the ring reference from start on."""
    later = t >= start
    level = (wave[later].min() + wave[later].max()) / 2
    edges = crossings(t, wave, level, True)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise RecordError("the ring reference completes fewer than two cycles in the select span")
    return edges


def reference_cycles(reference, times):
    """Each time as a fraction of the reference cycle that holds it."""
    first, last = reference[1] - reference[0], reference[-1] - reference[-2]
    if np.any(times < reference[0] - first) or np.any(times > reference[-1] + last):
        raise RecordError("an output edge lies more than a cycle outside the reference record")
    # An edge in the cycle before the first or after the last reference edge uses the nearest whole cycle.
    slot = np.clip(np.searchsorted(reference, times, side="right") - 1, 0, len(reference) - 2)
    return (times - reference[slot]) / (reference[slot + 1] - reference[slot])


def mean_cycle(cycles, name):
    """Circular mean of fractions of a cycle, which must not spread more than an eighth about it."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * cycles)))
    spread = np.abs(np.angle(np.exp(2j * np.pi * cycles - 1j * angle))) / (2 * np.pi)
    if np.max(spread) > 1 / 8:
        raise RecordError(f"{name} wanders {np.max(spread) * 360:.1f} deg against the reference within its window")
    return angle / (2 * np.pi)


def high_fraction_lists(taken, high_times, reference):
    """High time of each output over the local reference period."""
    lists = []
    for groups, highs in zip(taken, high_times):
        starts = np.concatenate([edges[:-1] for edges in groups])
        slot = np.clip(np.searchsorted(reference, starts, side="right") - 1, 0, len(reference) - 2)
        local = reference[slot + 1] - reference[slot]
        lists.append(np.array(highs) / local)
    return lists

def measure_macro(record, settle_periods=1):
    record = as_record(record)
    require(record, ["vdd", "ref", *PHASES, *SELECTS])
    if settle_periods < 0:
        raise RecordError("settle periods must not be negative")
    t = record["time"]
    vdd = supply(record)
    half = vdd / 2

    # select windows
    windows = [high_intervals(t, record[name], half) for name in SELECTS]
    for name, spans in zip(SELECTS, windows):
        if not spans:
            raise RecordError(f"{name} is never asserted")

    # first period estimate
    rises = [crossings(t, record[name], half, True) for name in PHASES]
    falls = [crossings(t, record[name], half, False) for name in PHASES]
    spacings = []
    for k in range(8):
        for start, end in windows[k]:
            spacings.extend(np.diff(rises[k][(rises[k] >= start) & (rises[k] < end)]))
    if not spacings:
        raise RecordError("no output rises twice within its select window")
    period = float(np.median(spacings))

    # edges taken inside the windows
    taken = [[] for _ in range(8)]
    high_times = [[] for _ in range(8)]
    problems = []
    for k, name in enumerate(PHASES):
        wave = record[name]
        for start, end in windows[k]:
            first = start + settle_periods * period
            where = f"{name} in the sel{k} window at {start * 1e9:.3f} ns"
            if end - first < 2 * period:
                raise RecordError(f"{where} holds fewer than two cycles after settling (truncated record?)")
            region = (t >= first) & (t < end)
            if wave[region].min() > SWING_LOW * vdd or wave[region].max() < SWING_HIGH * vdd:
                problems.append(f"{where} does not swing full")
            edges = rises[k][(rises[k] >= first) & (rises[k] < end)]
            if len(edges) < 3:
                problems.append(f"{where} rises {len(edges)} times")
                continue
            if np.any(np.abs(np.diff(edges) / period - 1) > 0.5):
                problems.append(f"{where} has extra or missing rising crossings")
                continue
            drops = falls[k][(falls[k] > edges[0]) & (falls[k] < edges[-1])]
            slot = np.searchsorted(edges, drops) - 1
            if not np.array_equal(np.bincount(slot, minlength=len(edges) - 1), np.ones(len(edges) - 1)):
                problems.append(f"{where} does not fall exactly once per cycle")
                continue
            taken[k].append(edges)
            high_times[k].extend(drops - edges[slot])
    if problems:
        raise PhaseOrderError("; ".join(problems))

    # phases against the ring reference, one local period at a time
    reference = reference_edges(t, record["ref"], min(spans[0][0] for spans in windows))
    window_phases = []
    for k in range(8):
        cycles = []
        for edges in taken[k]:
            cycles.extend(reference_cycles(reference, edges))
        window_phases.append(mean_cycle(np.array(cycles), f"ph{k}"))
    period = float(np.mean(np.diff(reference)))
    phases = ((np.array(window_phases) - window_phases[0]) * 360) % 360
    misplaced = [f"ph{k} at {phases[k]:.1f} deg" for k in range(1, 8) if abs(phases[k] - 45 * k) >= 22.5]
    if misplaced:
        raise PhaseOrderError("outputs out of phase order: " + ", ".join(misplaced))
    spacing = np.diff(np.append(phases, 360.0))
    errors = spacing - 45

    duties = [100 * float(np.mean(fractions)) for fractions in high_fraction_lists(taken, high_times, reference)]
    figures = {
        "freq_ghz": 1e-9 / period,
        "phase_error_deg": float(np.max(np.abs(errors))),
        "phase_rms_deg": float(np.sqrt(np.mean(errors ** 2))),
        "duty_worst_pct": max(duties, key=lambda duty: abs(duty - 50)),
        "phases_in_order": 1,
        "phases_deg": phases.tolist(),
        "phase_errors_deg": errors.tolist(),
        "duty_pct": duties,
    }

    # supply power over the select windows
    if "ivdd" in record:
        start = min(spans[0][0] for spans in windows)
        figures["power_mw"] = 1e3 * time_average(t, record["ivdd"] * record["vdd"], start, t[-1])
    return figures


# STARTUP RECORD

def measure_startup(record, reference=None, reference_skip_ns=0.0):
    """Settling is judged against the period of a settled reference record, or else the last cycles."""
    record = as_record(record)
    require(record, ["vdd", "en", *PHASES])
    t = record["time"]
    vdd = supply(record)
    half = vdd / 2

    enables = crossings(t, record["en"], half, True)
    if not enables.size:
        raise RecordError("en never rises")
    enable = enables[0]
    starts = crossings(t, record["ph0"], half, True)
    starts = starts[starts > enable]
    if len(starts) < SETTLED_CYCLES + 2:
        raise RecordError(f"only {max(len(starts) - 1, 0)} ph0 cycles after the enable")

    # full swing on every output, cycle by cycle
    full = []
    for begin, end in zip(starts[:-1], starts[1:]):
        low, high = np.searchsorted(t, begin), np.searchsorted(t, end, side="right")
        full.append(all(record[name][low:high].min() < SWING_LOW * vdd
                        and record[name][low:high].max() > SWING_HIGH * vdd for name in PHASES))
    trailing = len(full) - next((i + 1 for i in reversed(range(len(full))) if not full[i]), 0)
    if trailing < 3:
        raise RecordError(f"outputs swing full on only the last {trailing} cycles of the record")
    figures = {"startup_ns": (starts[len(full) - trailing] - enable) * 1e9}

    # idle current over the last half of the idle interval
    if "ivdd" in record:
        if enable <= t[0]:
            raise RecordError("no idle interval before the enable")
        figures["idle_ua"] = 1e6 * time_average(t, record["ivdd"], (t[0] + enable) / 2, enable)

    # period settling
    periods = np.diff(starts)
    if reference is None:
        settled = np.mean(periods[-SETTLED_CYCLES:])
    else:
        settled = 1 / frequency_hz(reference, skip_ns=reference_skip_ns)
        figures["settled_ghz"] = 1e-9 / settled
    error = periods / settled - 1
    outside = np.flatnonzero(np.abs(error) > SETTLE_BAND)
    figures["settle_ns"] = (starts[outside[-1] + 1 if outside.size else 0] - enable) * 1e9
    late = starts[:-1] >= enable + SETTLE_WINDOW
    if not late.any():
        raise RecordError(f"no cycle starts {SETTLE_WINDOW * 1e9:g} ns after the enable")
    figures["freq_settle_pct"] = 100 * float(np.max(np.abs(error[late])))
    return {name: float(value) for name, value in figures.items()}


# CORE ON A BENCH CURRENT

def level_edges(record, start, end):
    """Rising crossings of P0 at mid-swing between start and end, which must be regular."""
    record = as_record(record)
    t = record["time"]
    if not t[0] <= start < end <= t[-1]:
        raise RecordError(f"record of {t[0] * 1e9:.3g} to {t[-1] * 1e9:.3g} ns does not hold "
                          f"{start * 1e9:.3g} to {end * 1e9:.3g} ns")
    inside = (t >= start) & (t <= end)
    wave = record["p0"]
    reference = crossings(t, wave, (wave[inside].min() + wave[inside].max()) / 2, True)
    reference = reference[(reference >= start) & (reference <= end)]
    if len(reference) < 4:
        raise RecordError(f"p0 completes {max(len(reference) - 1, 0)} cycles between {start * 1e9:.3g} and "
                          f"{end * 1e9:.3g} ns, three are needed")
    periods = np.diff(reference)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise RecordError("p0 has extra or missing rising crossings")
    return reference


def measure_carrier(record, start, end):
    """Carrier, current, VR and P0 slew over whole cycles of P0 between start and end."""
    record = as_record(record)
    require(record, ["vr", "ibench", "p0"])
    reference = level_edges(record, start, end)
    t = record["time"]
    first, last = reference[0], reference[-1]
    slopes = np.interp(reference, t[1:], np.diff(record["p0"]) / np.diff(t))
    return {
        "freq_hz": (len(reference) - 1) / (last - first),
        "current_a": time_average(t, record["ibench"], first, last),
        "vr_v": time_average(t, record["vr"], first, last),
        "slew_v_per_s": float(np.mean(np.abs(slopes))),
    }


def measure_phases(record, start, end):
    """Each ring node's rising crossing as a fraction of the period after P0, in phase order, and each
    buffer's delay from its node to PHk at VDD/2, over whole cycles of P0 between start and end."""
    record = as_record(record)
    require(record, ["vdd", *RING_NODES, *PHASES])
    reference = level_edges(record, start, end)
    t = record["time"]
    first, last = reference[0], reference[-1]
    period = (last - first) / (len(reference) - 1)
    region = (t >= first) & (t <= last)
    vdd = supply(record)

    problems = []
    node_phase, output_phase = [], []
    for node, output in zip(RING_NODES, PHASES):
        if record[output][region].min() > SWING_LOW * vdd or record[output][region].max() < SWING_HIGH * vdd:
            problems.append(f"{output} does not swing full")
            continue
        wave = record[node][region]
        for name, level, phases in ((node, (wave.min() + wave.max()) / 2, node_phase), (output, vdd / 2, output_phase)):
            found = crossings(t, record[name], level, True)
            found = found[(found >= first) & (found <= last)]
            if len(found) < len(reference) - 2 or np.any(np.abs(np.diff(found) / period - 1) > 0.25):
                problems.append(f"{name} does not rise once a cycle")
                break
            phases.append(mean_cycle(reference_cycles(reference, found), name) % 1)
    if problems:
        raise PhaseOrderError("; ".join(problems))
    slots = np.arange(8) / 8
    offsets = (np.array(node_phase) - slots + 0.5) % 1 - 0.5
    misplaced = [f"{name} at {360 * phase:.1f} deg" for name, phase, offset in zip(RING_NODES, node_phase, offsets)
                 if abs(offset) >= 1 / 16]
    if misplaced:
        raise PhaseOrderError("ring nodes out of phase order: " + ", ".join(misplaced))
    return {"node_phase": slots + offsets, "buffer_delay_s": ((np.array(output_phase) - np.array(node_phase)) % 1) * period}


# PLAIN FREQUENCY

def frequency_hz(record, column="ph0", skip_ns=0.0):
    record = as_record(record)
    require(record, [column])
    t, v = record["time"], record[column]
    if "vdd" in record:
        level = supply(record) / 2
    else:
        later = v[t >= skip_ns * 1e-9]
        if not later.size:
            raise RecordError(f"record ends before {skip_ns} ns")
        level = (later.min() + later.max()) / 2
    edges = crossings(t, v, level, True)
    edges = edges[edges >= skip_ns * 1e-9]
    if len(edges) < 3:
        raise RecordError(f"{column} completes {max(len(edges) - 1, 0)} cycles after {skip_ns} ns, two are needed")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def measure_frequency(record, column="ph0", skip_ns=0.0):
    return {"freq_ghz": frequency_hz(record, column, skip_ns) * 1e-9}


# RANGE AND SUPPLY

def settled_mean(record, column, skip_ns):
    later = record["time"] >= skip_ns * 1e-9
    if not later.any():
        raise RecordError(f"record ends before {skip_ns} ns")
    return float(np.mean(record[column][later]))


def measure_range(low, high, skip_ns=0.0):
    figures = {}
    for label, record in (("lowest", low), ("highest", high)):
        record = as_record(record)
        require(record, ["vr", "vrn"])
        figures[f"f_{label}_ghz"] = frequency_hz(record, skip_ns=skip_ns) * 1e-9
        figures[f"vr_{label}_v"] = settled_mean(record, "vr", skip_ns)
        figures[f"vrn_{label}_v"] = settled_mean(record, "vrn", skip_ns)
    return figures


def measure_supply(nominal, others, skip_ns=0.0):
    """The first record is the nominal supply; the shift is the largest departure from it."""
    figures, frequencies = {}, []
    for record in [nominal, *others]:
        record = as_record(record)
        require(record, ["vdd", "vr"])
        label = f"{supply(record):.2f}".replace(".", "v")
        frequency = frequency_hz(record, skip_ns=skip_ns)
        figures[f"freq_{label}_ghz"] = frequency * 1e-9
        figures[f"vr_{label}_v"] = settled_mean(record, "vr", skip_ns)
        frequencies.append(frequency)
    figures["freq_shift_pct"] = 100 * max(abs(f - frequencies[0]) for f in frequencies[1:]) / frequencies[0]
    return figures


# COMMAND LINE

def show(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m butro.measure")
    kinds = parser.add_subparsers(dest="kind", required=True)
    macro = kinds.add_parser("macro")
    macro.add_argument("record")
    macro.add_argument("--settle-periods", type=int, default=1)
    core = kinds.add_parser("core")
    core.add_argument("record")
    core.add_argument("--settle-periods", type=int, default=1)
    startup = kinds.add_parser("startup")
    startup.add_argument("record")
    startup.add_argument("--reference")
    startup.add_argument("--reference-skip-ns", type=float, default=0.0)
    freq = kinds.add_parser("freq")
    freq.add_argument("record")
    freq.add_argument("--column", default="ph0")
    freq.add_argument("--skip-ns", type=float, default=0.0)
    span = kinds.add_parser("range")
    span.add_argument("low")
    span.add_argument("high")
    span.add_argument("--skip-ns", type=float, default=0.0)
    pushing = kinds.add_parser("supply")
    pushing.add_argument("nominal")
    pushing.add_argument("others", nargs="+")
    pushing.add_argument("--skip-ns", type=float, default=0.0)
    args = parser.parse_args(argv)

    try:
        if args.kind in ("macro", "core"):
            figures = measure_macro(args.record, args.settle_periods)
            names = MACRO_FIGURES if args.kind == "macro" else CORE_FIGURES
        elif args.kind == "startup":
            figures = measure_startup(args.record, args.reference, args.reference_skip_ns)
            names = STARTUP_FIGURES
        elif args.kind == "range":
            figures = measure_range(args.low, args.high, args.skip_ns)
            names = list(figures)
        elif args.kind == "supply":
            figures = measure_supply(args.nominal, args.others, args.skip_ns)
            names = list(figures)
        else:
            figures, names = measure_frequency(args.record, args.column, args.skip_ns), ["freq_ghz"]
    except PhaseOrderError as error:
        print("phases_in_order = 0")
        print(f"measure: {error}", file=sys.stderr)
        return 1
    except RecordError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name in names:
        if name in figures:
            show(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
