import numpy as np

VDD = 1.2
EDGE = 10e-12  # tanh time constant of output edges
SELECT_EDGE = 5e-12
DELAY_RAMP = 30e-12  # an output takes this long to move to its new delay after a select change


def time_grid(stop, seed, fine=0.2e-12, coarse=2.0e-12):
    steps = np.random.default_rng(seed).uniform(fine, coarse, int(stop / fine) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def step(z):
    return 0.5 * (1 + np.tanh(z))


def square(phase, period, duty=0.5):
    width = EDGE / period
    x = phase - np.floor(phase)
    return step(x / width) - step((x - duty) / width) + step((x - 1) / width)


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="% .8e")
    return path


def cut(columns, stop):
    keep = columns["time"] <= stop
    return {name: values[keep] for name, values in columns.items()}


# MACRO RECORD

def macro_columns(freq=4e9, periods_per_window=6, rotations=2, lead=0.3e-9, phase_errors=None,
                  duty=None, unselected_delay=None, current=5e-3, drift=0.0, seed=1):
    period = 1 / freq
    window = periods_per_window * period
    stop = lead + 8 * rotations * window
    t = time_grid(stop, seed)
    # The frequency falls by the fraction drift from start to stop, as after an enable kick.
    cycles = freq * (t * (1 + drift) - drift * t ** 2 / (2 * stop))
    columns = {"time": t, "vdd": np.full_like(t, VDD), "ref": 0.9 * square(cycles + 0.1, period)}
    phase_errors = phase_errors or {}
    duty = duty or {}
    unselected_delay = unselected_delay or {}

    selects = {}
    for k in range(8):
        starts = [lead + (8 * turn + k) * window for turn in range(rotations)]
        level = np.zeros_like(t)
        ramp = np.zeros_like(t)
        for start in starts:
            end = start + window
            level += step((t - start) / SELECT_EDGE)
            ramp += np.clip((t - start) / DELAY_RAMP, 0, 1)
            if end < stop:
                level -= step((t - end) / SELECT_EDGE)
                ramp -= np.clip((t - end) / DELAY_RAMP, 0, 1)
        selects[f"sel{k}"] = VDD * level
        delay = k * period / 8 + phase_errors.get(k, 0.0) / 360 * period
        delay = delay + unselected_delay.get(k, 0.0) * (1 - ramp)
        columns[f"ph{k}"] = VDD * square(cycles - delay * freq, period, duty.get(k, 0.5))

    columns.update(selects)
    columns["ivdd"] = np.where(t < 0.1e-9, 10e-3, current)
    return columns


# STARTUP RECORD

def startup_columns(enable=10e-9, period=250e-12, cycles=100, full_cycle=12, bump=0.003, seed=2):
    periods = period * (1 + 0.04 * 0.8 ** np.arange(cycles))
    first = enable + 0.75 * periods[0]
    starts = first + np.concatenate(([0.0], np.cumsum(periods)))
    bumped = int(np.flatnonzero(starts >= enable + 12e-9)[0])
    periods[bumped] *= 1 + bump
    starts = first + np.concatenate(([0.0], np.cumsum(periods)))

    t = time_grid(starts[-1] + 0.1e-9, seed)
    cycle = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, cycles - 1)
    phase = cycle + (t - starts[cycle]) / periods[cycle]
    amplitude = np.where(t < enable, 0.0, 0.6 * np.clip((t - enable) / 2e-9, 0, 1))
    amplitude = np.where(t >= starts[full_cycle], 1.0, amplitude)

    columns = {"time": t, "vdd": np.full_like(t, VDD), "en": VDD * step((t - enable) / SELECT_EDGE)}
    for k in range(8):
        columns[f"ph{k}"] = VDD * (0.5 + amplitude * (square(phase - k / 8, period) - 0.5))
    columns["ivdd"] = np.select([t < 4e-9, t < enable + 20e-12], [40e-6, 3e-6], 4e-3)

    expected = {
        "startup_ns": (starts[full_cycle] - enable) * 1e9,
        "settle_ns": (starts[10] - enable) * 1e9,
        "freq_settle_pct": 100 * bump,
        "idle_ua": 3.0,
    }
    return columns, expected


# CORE ON A BENCH CURRENT

RING_ORDER = ["p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3"]


def ring_columns(freq=4e9, stop=3e-9, vr=1.0, current=3e-3, node_offsets=None, delays=None, seed=3):
    """Ring nodes swinging 0 to VR in phase order, each offset from k/8 by a fraction of a period, and
    PHk following node k after its buffer delay."""
    period = 1 / freq
    t = time_grid(stop, seed)
    cycles = freq * t
    node_offsets = node_offsets or {}
    delays = delays or {}
    columns = {"time": t, "vdd": np.full_like(t, VDD), "vr": np.full_like(t, vr),
               "ibench": current * (1 + 0.05 * np.sin(2 * np.pi * 8 * cycles))}
    for k, name in enumerate(RING_ORDER):
        shift = k / 8 + node_offsets.get(name, 0.0)
        columns[name] = vr * square(cycles - shift, period)
        columns[f"ph{k}"] = VDD * square(cycles - shift - delays.get(k, 100e-12) * freq, period)
    return columns
