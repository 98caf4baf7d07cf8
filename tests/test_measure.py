import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from butro import measure
from cases import synth

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12
WINDOW = 6 * PERIOD
LEAD = 0.3e-9


def run(*args):
    return subprocess.run([sys.executable, "-m", "butro.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    columns = synth.macro_columns()
    return columns, synth.write_record(tmp_path_factory.mktemp("macro") / "nominal.txt", columns)


# MACRO FIGURES

def test_nominal_macro(nominal):
    result = run("macro", nominal[1])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["freq_ghz", "phase_error_deg", "phase_rms_deg", "duty_worst_pct",
                            "phases_in_order", "power_mw"]
    assert values["freq_ghz"] == pytest.approx(4.0, abs=1e-4)
    assert values["phase_error_deg"] < 0.05
    assert values["phase_rms_deg"] < 0.05
    assert values["duty_worst_pct"] == pytest.approx(50.0, abs=0.05)
    assert values["phases_in_order"] == 1
    assert values["power_mw"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("freq", [2e9, 3.7e9, 4.3e9])
def test_frequency_follows_record(freq):
    values = measure.measure_macro(synth.macro_columns(freq=freq))
    assert values["freq_ghz"] == pytest.approx(freq / 1e9, rel=1e-5)
    assert values["phase_error_deg"] < 0.05


def test_settle_periods_option(nominal):
    result = run("macro", nominal[1], "--settle-periods", "2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["freq_ghz"] == pytest.approx(4.0, abs=1e-4)


def test_phase_error_sign():
    values = measure.measure_macro(synth.macro_columns(phase_errors={3: 2.0}))
    expected = [0, 0, 2.0, -2.0, 0, 0, 0, 0]
    assert values["phase_errors_deg"] == pytest.approx(expected, abs=0.02)
    assert values["phases_deg"][3] == pytest.approx(137.0, abs=0.02)
    assert values["phase_error_deg"] == pytest.approx(2.0, abs=0.02)


def test_unequal_errors_in_both_orders():
    forward = measure.measure_macro(synth.macro_columns(phase_errors={3: 2.0, 5: -1.0}))
    reverse = measure.measure_macro(synth.macro_columns(phase_errors={3: -1.0, 5: 2.0}))
    for values in forward, reverse:
        assert values["phase_error_deg"] == pytest.approx(2.0, abs=0.02)
        assert values["phase_rms_deg"] == pytest.approx(np.sqrt(10 / 8), abs=0.02)


def test_only_selected_windows_count():
    # odd outputs run 10 ps (14.4 deg) late whenever their select is low
    late = {k: 10e-12 for k in (1, 3, 5, 7)}
    values = measure.measure_macro(synth.macro_columns(unselected_delay=late))
    assert values["phase_error_deg"] < 0.05
    assert values["freq_ghz"] == pytest.approx(4.0, abs=1e-4)


def test_duty_cycle_not_inverted():
    values = measure.measure_macro(synth.macro_columns(duty={5: 0.47}))
    assert values["duty_worst_pct"] == pytest.approx(47.0, abs=0.05)
    assert values["duty_pct"][5] == pytest.approx(47.0, abs=0.05)
    assert values["phase_error_deg"] < 0.05


def test_power_over_select_span():
    values = measure.measure_macro(synth.macro_columns(current=2.5e-3))
    assert values["power_mw"] == pytest.approx(2.5e-3 * synth.VDD * 1e3, rel=1e-6)


def test_power_needs_ivdd():
    columns = synth.macro_columns()
    del columns["ivdd"]
    assert "power_mw" not in measure.measure_macro(columns)


# PHASE ORDER

def test_swapped_outputs_fail(nominal, tmp_path):
    columns = dict(nominal[0])
    columns["ph2"], columns["ph3"] = columns["ph3"], columns["ph2"]
    path = synth.write_record(tmp_path / "swapped.txt", columns)
    with pytest.raises(measure.PhaseOrderError):
        measure.measure_macro(path)
    result = run("macro", path)
    assert result.returncode != 0
    assert result.stdout == "phases_in_order = 0\n"
    assert "ph2" in result.stderr


def test_stuck_output_fails(nominal, tmp_path):
    columns = dict(nominal[0])
    columns["ph4"] = np.zeros_like(columns["time"])
    result = run("macro", synth.write_record(tmp_path / "stuck.txt", columns))
    assert result.returncode != 0
    assert result.stdout == "phases_in_order = 0\n"


def test_extra_crossings_fail():
    columns = synth.macro_columns()
    glitch = (columns["time"] > LEAD + 3.6 * WINDOW) & (columns["time"] < LEAD + 3.6 * WINDOW + 5e-12)
    columns["ph3"] = np.where(glitch, synth.VDD - columns["ph3"], columns["ph3"])
    with pytest.raises(measure.PhaseOrderError):
        measure.measure_macro(columns)


# BROKEN RECORDS

def broken_records(nominal, folder):
    columns, path = nominal
    lines = Path(path).read_text().splitlines(keepends=True)
    cases = {
        "empty": "",
        "header_only": lines[0],
        "short_row": "".join(lines[:500]) + lines[500].rsplit(None, 1)[0] + "\n" + "".join(lines[501:]),
        "garbled": "".join(lines[:500]) + lines[500].replace("e-01", "e-O1", 1) + "".join(lines[501:]),
        "misordered": "".join(lines[:400] + [lines[401], lines[400]] + lines[402:]),
        "cut_mid_line": "".join(lines[:-300]) + lines[-300][:40],
    }
    paths = {}
    for name, text in cases.items():
        paths[name] = folder / f"{name}.txt"
        paths[name].write_text(text)
    without = {name: values for name, values in columns.items() if name != "sel3"}
    paths["missing_column"] = synth.write_record(folder / "missing_column.txt", without)
    paths["cut_in_window"] = synth.write_record(folder / "cut_in_window.txt",
                                                synth.cut(columns, LEAD + 8.5 * WINDOW))
    paths["cut_before_last_windows"] = synth.write_record(folder / "cut_before_last_windows.txt",
                                                          synth.cut(synth.macro_columns(rotations=1),
                                                                    LEAD + 6 * WINDOW - 10e-12))
    paths["missing_file"] = folder / "absent.txt"
    return paths


BROKEN = ["empty", "header_only", "short_row", "garbled", "misordered", "cut_mid_line", "missing_column",
          "cut_in_window", "cut_before_last_windows", "missing_file"]


@pytest.fixture(scope="module")
def broken(nominal, tmp_path_factory):
    return broken_records(nominal, tmp_path_factory.mktemp("broken"))


@pytest.mark.parametrize("case", BROKEN)
def test_broken_macro_record_fails(broken, case):
    result = run("macro", broken[case])
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.startswith("measure: ")
    with pytest.raises(measure.RecordError):
        measure.measure_macro(broken[case])


@pytest.mark.parametrize("case", ["empty", "garbled", "missing_file"])
def test_broken_record_fails_every_kind(broken, case):
    for kind in ("startup", "freq"):
        result = run(kind, broken[case])
        assert result.returncode != 0
        assert result.stdout == ""


# STARTUP

@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    columns, expected = synth.startup_columns()
    return columns, expected, synth.write_record(tmp_path_factory.mktemp("startup") / "startup.txt", columns)


def test_startup_figures(startup):
    _, expected, path = startup
    result = run("startup", path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["startup_ns", "idle_ua", "settle_ns", "freq_settle_pct"]
    assert values["startup_ns"] == pytest.approx(expected["startup_ns"], abs=1e-3)
    assert values["idle_ua"] == pytest.approx(expected["idle_ua"], rel=1e-4)
    assert values["settle_ns"] == pytest.approx(expected["settle_ns"], abs=1e-3)
    assert values["freq_settle_pct"] == pytest.approx(expected["freq_settle_pct"], abs=0.005)


def test_startup_without_full_swing_fails(startup):
    columns = dict(startup[0])
    columns["ph6"] = 0.5 * synth.VDD + 0.6 * (columns["ph6"] - 0.5 * synth.VDD)
    with pytest.raises(measure.RecordError, match="swing full"):
        measure.measure_startup(columns)


def test_startup_without_enable_fails(startup):
    columns = dict(startup[0])
    columns["en"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.RecordError, match="en never rises"):
        measure.measure_startup(columns)


def test_startup_too_short_fails(startup, tmp_path):
    path = synth.write_record(tmp_path / "short.txt", synth.cut(startup[0], 19e-9))
    result = run("startup", path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_startup_against_settled_reference(startup, tmp_path):
    _, _, path = startup
    columns = synth.macro_columns(freq=1 / (1.01 * PERIOD))
    reference = synth.write_record(tmp_path / "settled.txt", {name: columns[name] for name in ("time", "vdd", "ph0")})
    result = run("startup", path, "--reference", reference, "--reference-skip-ns", "1")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["freq_settle_pct"] == pytest.approx(100 * (1 - 1 / 1.01), abs=0.005)
    assert values["settled_ghz"] == pytest.approx(4 / 1.01, rel=1e-5)


def test_startup_reference_too_short(startup, tmp_path):
    _, _, path = startup
    columns = synth.macro_columns()
    reference = synth.write_record(tmp_path / "settled.txt", {name: columns[name] for name in ("time", "vdd", "ph0")})
    result = run("startup", path, "--reference", reference, "--reference-skip-ns", "500")
    assert result.returncode != 0
    assert result.stdout == ""


# PLAIN FREQUENCY

def test_frequency_command(nominal):
    result = run("freq", nominal[1], "--column", "ph3", "--skip-ns", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["freq_ghz"] == pytest.approx(4.0, abs=1e-4)


def test_frequency_without_vdd_column():
    columns = synth.macro_columns(freq=3.2e9)
    del columns["vdd"]
    assert measure.frequency_hz(columns, "ph0", 0.5) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_needs_two_cycles(nominal):
    result = run("freq", nominal[1], "--skip-ns", "23.9")
    assert result.returncode != 0
    assert result.stdout == ""


# REFERENCE AND DRIFT

def test_phases_hold_through_frequency_drift():
    values = measure.measure_macro(synth.macro_columns(drift=0.02, phase_errors={6: 1.5}))
    assert values["phase_error_deg"] == pytest.approx(1.5, abs=0.05)
    assert values["duty_worst_pct"] == pytest.approx(50, abs=0.1)


def test_macro_needs_reference(tmp_path):
    columns = synth.macro_columns()
    del columns["ref"]
    result = run("macro", synth.write_record(tmp_path / "noref.txt", columns))
    assert result.returncode != 0
    assert result.stdout == ""


# RANGE AND SUPPLY

def range_record(path, freq, vr, vrn):
    columns = synth.macro_columns(freq=freq)
    columns["vr"] = np.where(columns["time"] < 1e-9, 1.2, vr)
    columns["vrn"] = np.full_like(columns["time"], vrn)
    return synth.write_record(path, columns)


def test_range_command(tmp_path):
    low = range_record(tmp_path / "low.txt", 3.3e9, 0.62, 0.004)
    high = range_record(tmp_path / "high.txt", 4.6e9, 1.04, 0.034)
    result = run("range", low, high, "--skip-ns", "1")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f_lowest_ghz"] == pytest.approx(3.3, abs=1e-4)
    assert values["f_highest_ghz"] == pytest.approx(4.6, abs=1e-4)
    assert values["vr_lowest_v"] == pytest.approx(0.62)
    assert values["vr_highest_v"] == pytest.approx(1.04)
    assert values["vrn_highest_v"] == pytest.approx(0.034)


def test_range_needs_vrn(tmp_path):
    low = range_record(tmp_path / "low.txt", 3.3e9, 0.62, 0.004)
    columns = synth.macro_columns(freq=4.6e9)
    columns["vr"] = np.full_like(columns["time"], 1.04)
    high = synth.write_record(tmp_path / "high.txt", columns)
    result = run("range", low, high, "--skip-ns", "1")
    assert result.returncode != 0
    assert "vrn" in result.stderr


def supply_record(path, freq, vdd, vr):
    columns = synth.macro_columns(freq=freq)
    columns["ph0"] *= vdd / synth.VDD
    columns["vdd"] = np.full_like(columns["time"], vdd)
    columns["vr"] = np.full_like(columns["time"], vr)
    return synth.write_record(path, columns)


def test_supply_shift_takes_the_larger_side(tmp_path):
    nominal = supply_record(tmp_path / "n.txt", 4.0e9, 1.2, 0.9)
    low = supply_record(tmp_path / "l.txt", 3.8e9, 1.08, 0.88)
    high = supply_record(tmp_path / "h.txt", 4.1e9, 1.32, 0.92)
    for order in ([low, high], [high, low]):
        result = run("supply", nominal, *order, "--skip-ns", "1")
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["freq_shift_pct"] == pytest.approx(5.0, abs=1e-3)
        assert values["vr_1v08_v"] == pytest.approx(0.88)


def test_supply_needs_vr(tmp_path):
    nominal = synth.write_record(tmp_path / "n.txt", synth.macro_columns())
    result = run("supply", nominal, nominal)
    assert result.returncode != 0
    assert result.stdout == ""
