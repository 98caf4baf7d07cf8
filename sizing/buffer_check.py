#!/usr/bin/env python3
"""Run the output buffer bench at every corner and report duty, swing, delay and current."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spice import MODELS, SPICEINIT

trapezoid = getattr(np, "trapezoid", None) or np.trapz

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "buffer_alone.spice"
BUILD = ROOT / "build" / "buffer"

# The ring reaches only 3.0 to 3.45 GHz at the slow corners, so those run at 3.3 GHz.
# The _4g rows keep the 4 GHz figures for reference.
CASES = {
    "typical": dict(mos="tt", res="typ", cap="typ", vdd=1.2, temp=27, vr=0.96),
    "slow_hot": dict(mos="ss", res="wcs", cap="wcs", vdd=1.08, temp=85, vr=1.0, freq=3.3e9),
    "slow_cold": dict(mos="ss", res="wcs", cap="wcs", vdd=1.08, temp=0, vr=1.0, freq=3.3e9),
    "slow_hot_4g": dict(mos="ss", res="wcs", cap="wcs", vdd=1.08, temp=85, vr=1.0),
    "slow_cold_4g": dict(mos="ss", res="wcs", cap="wcs", vdd=1.08, temp=0, vr=1.0),
    "fast_cold": dict(mos="ff", res="bcs", cap="bcs", vdd=1.32, temp=0, vr=0.6),
    "fast_hot": dict(mos="ff", res="bcs", cap="bcs", vdd=1.32, temp=85, vr=0.6),
    "fast_cold_4g4": dict(mos="ff", res="bcs", cap="bcs", vdd=1.32, temp=0, vr=0.6, freq=4.4e9),
    "fast_hot_4g4": dict(mos="ff", res="bcs", cap="bcs", vdd=1.32, temp=85, vr=0.75, freq=4.4e9),
    "typical_vr0p6": dict(mos="tt", res="typ", cap="typ", vdd=1.2, temp=27, vr=0.6),
    "typical_vr1p0": dict(mos="tt", res="typ", cap="typ", vdd=1.2, temp=27, vr=1.0),
    "typical_3g5": dict(mos="tt", res="typ", cap="typ", vdd=1.2, temp=27, vr=0.96, freq=3.5e9),
    "typical_4g5": dict(mos="tt", res="typ", cap="typ", vdd=1.2, temp=27, vr=0.96, freq=4.5e9),
}

WINDOW_START = 3e-9  # self-bias settled well before this
ENABLE_TIME = 0.52e-9  # middle of the enb edge in the bench
PARKED_WINDOW = (0.1e-9, 0.45e-9)


def write_deck(name, case, build, circuit):
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace("../../../", f"{ROOT}/")
    if circuit is not None:
        body = body.replace(f"{ROOT}/circuit/buffer.spice", str(circuit.resolve()))
    freq = case.get("freq", 4e9)
    body = re.sub(r"^\.param vr=.*$", f".param vr={case['vr']} freq={freq:g}", body, count=1, flags=re.M)
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{case['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{case['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{case['cap']}",
        f".temp {case['temp']}",
        f".param vdd={case['vdd']}",
    ])
    (folder / "bench.spice").write_text(f"{title}\n{header}\n{body}")
    return folder


def run(name, case, build=BUILD, circuit=None):
    folder = write_deck(name, case, build, circuit)
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    problems = [line for line in text.splitlines()
                if re.search(r"timestep too small|singular matrix|failed|error", line, re.I)]
    if proc.returncode != 0 or not (folder / "wave.txt").exists():
        return dict(name=name, error=f"ngspice exit {proc.returncode}", problems=problems[:5])
    try:
        result = measure(folder / "wave.txt", case)
    except (IndexError, ValueError) as exc:
        return dict(name=name, error=f"no usable edges at out ({exc})", problems=problems[:5])
    result.update(name=name, problems=problems[:5])
    return result


def crossings(t, v, level, rising):
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def delays(t_in, t_out):
    """Delay from each input crossing to the next output crossing."""
    out = []
    for t0 in t_in:
        later = t_out[t_out > t0]
        if later.size:
            out.append(later[0] - t0)
    return np.array(out)


def measure(path, case):
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    col = {n: data[:, i] for i, n in enumerate(names)}
    t = col["time"]
    vdd = case["vdd"]
    period = 1 / case.get("freq", 4e9)
    diff = col["v(ringp)"] - col["v(ringn)"]

    # STEADY STATE
    win = t >= WINDOW_START
    tw = t[win]
    in_rise = crossings(tw, diff[win], 0.0, True)
    in_fall = crossings(tw, diff[win], 0.0, False)
    result = dict(vr=case["vr"], vdd=vdd)
    for tag, node in (("sel", "v(phs)"), ("uns", "v(phu)")):
        v = col[node][win]
        rise = crossings(tw, v, vdd / 2, True)
        fall = crossings(tw, v, vdd / 2, False)
        fall_after = fall[fall > rise[0]]
        cycles = min(len(rise) - 1, len(fall_after))
        duty = (fall_after[:cycles] - rise[:cycles]) / np.diff(rise[: cycles + 1])
        d_rise = delays(in_rise, rise)
        d_fall = delays(in_fall, fall)
        result[tag] = dict(
            duty_pct=100 * duty.mean(),
            duty_spread_pct=100 * (duty.max() - duty.min()),
            low_pct=100 * max_low(tw, v, rise, fall) / vdd,
            high_pct=100 * min_high(tw, v, rise, fall) / vdd,
            delay_rise_ps=1e12 * d_rise.mean(),
            delay_fall_ps=1e12 * d_fall.mean(),
        )
    result["delay_shift_rise_ps"] = result["sel"]["delay_rise_ps"] - result["uns"]["delay_rise_ps"]
    result["delay_shift_fall_ps"] = result["sel"]["delay_fall_ps"] - result["uns"]["delay_fall_ps"]

    # SUPPLY CURRENT
    t_end = in_rise[-1]
    t_start = t_end - period * np.floor((t_end - WINDOW_START) / period)
    span = (t >= t_start) & (t <= t_end)
    result["current_ma"] = -1e3 * trapezoid(col["i(vdds)"][span], t[span]) / (t_end - t_start)
    result["current_unselected_ma"] = -1e3 * trapezoid(col["i(vddu)"][span], t[span]) / (t_end - t_start)

    # RING LOAD
    ring = col["v(ringp)"]
    rings = crossings(tw, ring[win] - case["vr"] / 2, 0.0, True)
    caps = []
    for tc in rings[1:-1]:
        part = (t >= tc - period / 4) & (t <= tc + period / 4)
        charge = trapezoid(col["i(vip)"][part], t[part])
        swing = np.interp(tc + period / 4, t, ring) - np.interp(tc - period / 4, t, ring)
        caps.append(charge / swing)
    result["ring_load_ff"] = 1e15 * np.mean(caps)

    # PARKED AND ENABLE
    park = (t >= PARKED_WINDOW[0]) & (t <= PARKED_WINDOW[1])
    result["parked_current_ua"] = -1e6 * trapezoid(col["i(vdds)"][park], t[park]) / (PARKED_WINDOW[1] - PARKED_WINDOW[0])
    result["parked_out_v"] = float(np.interp(PARKED_WINDOW[1], t, col["v(phs)"]))
    result["enable_to_full_swing_ns"] = 1e9 * (full_swing_start(t, col["v(phs)"], vdd) - ENABLE_TIME)
    return result


def segments(t, v, rise, fall):
    edges = np.sort(np.concatenate([rise, fall]))
    for start, stop in zip(edges[:-1], edges[1:]):
        part = (t >= start) & (t <= stop)
        yield start, v[part]


def max_low(t, v, rise, fall):
    return max(seg.min() for _, seg in segments(t, v, rise, fall) if seg.mean() < v.mean())


def min_high(t, v, rise, fall):
    return min(seg.max() for _, seg in segments(t, v, rise, fall) if seg.mean() > v.mean())


def full_swing_start(t, v, vdd):
    """Start of the first half cycle after which every half cycle reaches 10 % and 90 %."""
    after = t >= ENABLE_TIME
    t, v = t[after], v[after]
    rise = crossings(t, v, vdd / 2, True)
    fall = crossings(t, v, vdd / 2, False)
    start = None
    for begin, seg in segments(t, v, rise, fall):
        good = seg.max() > 0.9 * vdd or seg.min() < 0.1 * vdd
        if not good:
            start = None
        elif start is None:
            start = begin
    return start if start is not None else np.nan


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--circuit", type=Path, help="buffer netlist to use instead of circuit/buffer.spice")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the runs and summary.json")
    args = parser.parse_args()

    # Other macro runs share the machine, so at most two ngspice jobs run at once.
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda name: run(name, CASES[name], args.build, args.circuit), args.cases))
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "summary.json").write_text(json.dumps(results, indent=1, default=float))

    print(f"{'case':15} {'VR':>5} {'duty%':>6} {'dutyu%':>6} {'low%':>5} {'high%':>6} {'lowu%':>6} {'highu%':>6} "
          f"{'tpLH':>6} {'tpHL':>6} {'dLH':>6} {'dHL':>6} {'I mA':>6} {'Iu mA':>6} {'Cin fF':>6} {'en ns':>6} {'park uA':>7}")
    failed = False
    for r in results:
        if "error" in r:
            print(f"{r['name']:15} {r['error']} {r['problems']}")
            failed = True
            continue
        s, u = r["sel"], r["uns"]
        print(f"{r['name']:15} {r['vr']:5.2f} {s['duty_pct']:6.2f} {u['duty_pct']:6.2f} {s['low_pct']:5.1f} {s['high_pct']:6.1f} "
              f"{u['low_pct']:6.1f} {u['high_pct']:6.1f} {s['delay_rise_ps']:6.1f} {s['delay_fall_ps']:6.1f} "
              f"{r['delay_shift_rise_ps']:6.2f} {r['delay_shift_fall_ps']:6.2f} {r['current_ma']:6.3f} "
              f"{r['current_unselected_ma']:6.3f} {r['ring_load_ff']:6.2f} {r['enable_to_full_swing_ns']:6.2f} "
              f"{r['parked_current_ua']:7.3f}")
        if r["problems"]:
            print("   ", r["problems"])
        duty_ok = all(abs(side["duty_pct"] - 50) <= 1.5 for side in (s, u))
        swing_ok = all(side["low_pct"] < 10 and side["high_pct"] > 90 for side in (s, u))
        failed |= not (duty_ok and swing_ok)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
