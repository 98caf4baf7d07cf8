import argparse
import csv
import math
import sys
from dataclasses import dataclass, field

TARGET_HZ = 4.00e9
TOLERANCE_PCT = 0.5
PVT_BITS = 5
ACQ_BITS = 6
ACQ_MAX = (1 << ACQ_BITS) - 1
ACQ_HOLD = 32  # held during the PVT search


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    pvt: int
    acq: int
    frequency: float
    error_pct: float
    visited: list = field(default_factory=list)
    ok: bool = False
    reason: str = ""

    @property
    def calls(self):
        return len(self.visited)


def falling_pairs(visited, noise_hz=0.0):
    # a code at or above another in both banks must not run slower
    pairs = []
    for low in visited:
        for high in visited:
            if low[:2] != high[:2] and low[0] <= high[0] and low[1] <= high[1] and high[2] < low[2] - noise_hz:
                pairs.append((low, high))
    return pairs


def search(measure, target=TARGET_HZ, tolerance_pct=TOLERANCE_PCT, noise_hz=0.0):
    visited = []
    seen = {}

    def probe(pvt, acq):
        if (pvt, acq) not in seen:
            frequency = float(measure(pvt, acq))
            if not math.isfinite(frequency) or frequency <= 0:
                raise TrimError(f"measurement at PVT {pvt}, ACQ {acq} returned {frequency}")
            seen[pvt, acq] = frequency
            visited.append((pvt, acq, frequency))
        return seen[pvt, acq]

    # PVT SUCCESSIVE APPROXIMATION
    pvt = 0
    for bit in reversed(range(PVT_BITS)):
        if probe(pvt | 1 << bit, ACQ_HOLD) <= target:
            pvt |= 1 << bit

    # ACQ SUCCESSIVE APPROXIMATION
    acq = 0
    for bit in reversed(range(ACQ_BITS)):
        if probe(pvt, acq | 1 << bit) <= target:
            acq |= 1 << bit

    # BEST OF THE BRACKET
    # The code one above the result was always tried and rejected by the search, so only ACQ 0 costs an extra run.
    candidates = [acq, acq + 1] if acq < ACQ_MAX else [acq]
    best = min(candidates, key=lambda code: abs(probe(pvt, code) - target))
    frequency = seen[pvt, best]
    result = TrimResult(pvt, best, frequency, 100 * (frequency / target - 1), visited)

    # JUDGEMENT
    reasons = []
    if abs(result.error_pct) > tolerance_pct:
        reasons.append(f"frequency error {result.error_pct:+.3f} % exceeds {tolerance_pct} %")
    if acq == ACQ_MAX and seen[pvt, ACQ_MAX] < target:
        reasons.append(f"ACQ pinned at {ACQ_MAX} below the target, so the acquisition bank cannot close the gap left at PVT {pvt}")
    if acq == 0 and seen[pvt, 0] > target:
        reasons.append(f"ACQ pinned at 0 above the target, so the acquisition bank cannot close the gap left at PVT {pvt}")
    for low, high in falling_pairs(visited, noise_hz):
        reasons.append(f"frequency falls from {low[2] / 1e9:.4f} GHz at (PVT, ACQ) = ({low[0]}, {low[1]}) "
                       f"to {high[2] / 1e9:.4f} GHz at ({high[0]}, {high[1]}), so the curve has a gap")
    result.ok = not reasons
    result.reason = "; ".join(reasons)
    return result


# CURVES FOR THE COMMAND LINE

def read_curve(path):
    table = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    for number, row in enumerate(rows, 2):
        try:
            code = int(row["pvt"]), int(row["acq"])
            table[code] = float(row["freq_hz"])
        except (KeyError, TypeError, ValueError):
            raise TrimError(f"{path}:{number}: expected columns pvt, acq, freq_hz") from None
    if not table:
        raise TrimError(f"{path}: no curve points")

    def measure(pvt, acq):
        if (pvt, acq) not in table:
            raise TrimError(f"{path}: no point for PVT {pvt}, ACQ {acq}")
        return table[pvt, acq]
    return measure


def linear_curve(base, pvt_step, acq_step):
    return lambda pvt, acq: base + pvt * pvt_step + acq * acq_step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m butro.trim")
    parser.add_argument("--curve", help="CSV with columns pvt, acq, freq_hz")
    parser.add_argument("--f0", type=float, help="linear model: frequency at code 0, Hz")
    parser.add_argument("--fp", type=float, help="linear model: Hz per PVT step")
    parser.add_argument("--fa", type=float, help="linear model: Hz per ACQ step")
    parser.add_argument("--target", type=float, default=TARGET_HZ)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PCT, help="%%")
    args = parser.parse_args(argv)
    model = [args.f0, args.fp, args.fa]
    if args.curve and any(value is not None for value in model) or not args.curve and None in model:
        parser.error("give either --curve or all of --f0, --fp, --fa")

    try:
        measure = read_curve(args.curve) if args.curve else linear_curve(*model)
        result = search(measure, args.target, args.tolerance)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # Print nothing on failure, because a small error from a failed search would still pass its limit.
    if not result.ok:
        print(f"trim: failed at PVT {result.pvt}, ACQ {result.acq} ({result.error_pct:+.3f} %): {result.reason}",
              file=sys.stderr)
        return 1
    print(f"pvt = {result.pvt}")
    print(f"acq = {result.acq}")
    print(f"freq_error_pct = {abs(result.error_pct):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
