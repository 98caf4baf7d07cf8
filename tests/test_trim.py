import subprocess
import sys
from pathlib import Path

import pytest

from butro import trim

ROOT = Path(__file__).resolve().parent.parent
PVT_STEP = 30e6
ACQ_STEP = 1.2e6


def carry_curve(base, drop):
    # PVT code 16 runs slower than 15 when drop exceeds the PVT step
    def measure(pvt, acq):
        return base + pvt * PVT_STEP + acq * ACQ_STEP - (drop if pvt >= 16 else 0.0)
    return measure


class Counter:
    def __init__(self, curve):
        self.curve = curve
        self.calls = 0

    def __call__(self, pvt, acq):
        self.calls += 1
        return self.curve(pvt, acq)


def run(*args):
    return subprocess.run([sys.executable, "-m", "butro.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# MONOTONIC CURVES

@pytest.mark.parametrize("base", [3.45e9, 3.5e9, 3.61e9, 3.7e9])
def test_linear_curve_converges(base):
    measure = Counter(trim.linear_curve(base, PVT_STEP, ACQ_STEP))
    result = trim.search(measure)
    assert result.ok, result.reason
    assert abs(result.error_pct) <= ACQ_STEP / 4e9 * 100 / 2 + 1e-9
    assert result.frequency == measure.curve(result.pvt, result.acq)
    assert 10 <= measure.calls <= 12
    assert measure.calls == result.calls == len(result.visited)


def test_search_order():
    result = trim.search(trim.linear_curve(3.5e9, PVT_STEP, ACQ_STEP))
    assert [code[:2] for code in result.visited[:5]] == [(16, 32), (8, 32), (12, 32), (14, 32), (15, 32)]
    assert all(code[0] == result.pvt for code in result.visited[5:])
    assert [code[1] for code in result.visited[5:7]] == [48, 40]


def test_error_is_signed():
    result = trim.search(trim.linear_curve(3.5e9, PVT_STEP, 7e6), tolerance_pct=1.0)
    assert result.error_pct == pytest.approx(100 * (result.frequency / 4e9 - 1))


# FAILURES

def test_carry_gap_is_flagged():
    result = trim.search(carry_curve(3.59e9, 100e6))
    assert abs(result.error_pct) < 0.5
    assert not result.ok
    assert "(14, 32)" in result.reason and "(16, 32)" in result.reason


def test_gap_wider_than_acquisition_bank_fails():
    result = trim.search(carry_curve(3.4e9, -300e6))
    assert not result.ok
    assert result.acq == trim.ACQ_MAX
    assert "ACQ pinned" in result.reason
    assert abs(result.error_pct) > 0.5


@pytest.mark.parametrize("target", [3.0e9, 5.0e9])
def test_target_out_of_range_fails(target):
    result = trim.search(trim.linear_curve(3.5e9, PVT_STEP, ACQ_STEP), target=target)
    assert not result.ok
    assert abs(result.error_pct) > 0.5
    assert "pinned" in result.reason


def test_never_success_outside_tolerance():
    for base in range(3300, 4000, 7):
        for drop in (0.0, 60e6, 100e6, -200e6):
            result = trim.search(carry_curve(base * 1e6, drop))
            assert not result.ok or abs(result.error_pct) <= 0.5


def test_bad_measurement_raises():
    with pytest.raises(trim.TrimError):
        trim.search(lambda pvt, acq: float("nan"))


# COMMAND LINE

def write_curve(path, measure):
    lines = ["pvt,acq,freq_hz"]
    lines += [f"{pvt},{acq},{measure(pvt, acq):.1f}" for pvt in range(32) for acq in range(64)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_on_table(tmp_path):
    result = run("--curve", write_curve(tmp_path / "curve.csv", trim.linear_curve(3.5e9, PVT_STEP, ACQ_STEP)))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pvt", "acq", "freq_error_pct"]
    assert float(lines[2].split(" = ")[1]) < 0.02


def test_command_on_linear_model():
    result = run("--f0", 3.5e9, "--fp", PVT_STEP, "--fa", ACQ_STEP)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("pvt = ")


def test_command_out_of_range_prints_no_figure():
    result = run("--f0", 3.5e9, "--fp", PVT_STEP, "--fa", ACQ_STEP, "--target", 5e9)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pinned" in result.stderr


def test_command_on_gap_table(tmp_path):
    result = run("--curve", write_curve(tmp_path / "gap.csv", carry_curve(3.59e9, 100e6)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "gap" in result.stderr


@pytest.mark.parametrize("text", ["", "pvt,acq,freq_hz\n", "pvt,acq,freq_hz\n0,0,abc\n", "pvt,acq,freq_hz\n0,0,3.5e9\n"])
def test_command_on_broken_table(tmp_path, text):
    path = tmp_path / "broken.csv"
    path.write_text(text)
    result = run("--curve", path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ")


def test_command_on_missing_table(tmp_path):
    result = run("--curve", tmp_path / "absent.csv")
    assert result.returncode == 1
    assert result.stdout == ""
