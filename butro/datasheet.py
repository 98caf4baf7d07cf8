import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from butro import measure
from butro.decks import ROOT
from butro.model import Model
from butro.trim import ACQ_BITS, PVT_BITS

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
TRIM_CORNERS = {"typical": "tt", "slow_cold": "ss", "fast_cold": "ff"}
MACRO_SOURCE = "extracted core, schematic bias, bank and enable"
SOURCES = {
    "macro": MACRO_SOURCE, "startup": MACRO_SOURCE, "range": MACRO_SOURCE, "supply": MACRO_SOURCE,
    "trim": MACRO_SOURCE, "drift": MACRO_SOURCE,
    "noise": "estimate: schematic delay-cell .noise, slew from the macro run",
    "buffer_quiet": "schematic buffer",
    "model": "model: schematic bank terms, extracted core on a bench current",
    "core_alone": "extracted core",
}
MODEL_ROWS = {"model_agreement": "model against the extracted-core macro"}


class DatasheetError(Exception):
    pass


# SIGN-OFF RUN

def read_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes."""
    rows, path = [], ROOT / config
    while path:
        text = tomllib.loads(path.read_text())
        rows = text.get("spec", []) + rows
        path = ROOT / text["include"] if "include" in text else None
    return rows


def read_values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off values; run signoff run first")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return values


def read_pending():
    keys = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("  ")
            keys[key.strip()] = reason.strip()
    return keys


def worst(row, found):
    if row.get("samples"):
        means = [(where, value) for where, value in found if "samples" in where]
        if len(means) != 1:
            raise DatasheetError(f"row {row['name']} has no mean over mismatch samples in the run")
        return means[0]
    if not found:
        raise DatasheetError(f"row {row['name']} has no value in the run")
    if "min" in row and "max" in row:
        centre = (row["min"] + row["max"]) / 2
        return max(found, key=lambda pair: abs(pair[1] - centre))
    if "min" in row:
        return min(found, key=lambda pair: pair[1])
    return max(found, key=lambda pair: pair[1])


def sample_figures(run, name):
    """One figure of the macro bench's post script in every mismatch sample of the run."""
    values = []
    for log in sorted((run / "spec/macro").glob("typical_sample_*/post.log")):
        found = [line.split("=")[1] for line in log.read_text().splitlines() if line.startswith(f"{name} =")]
        if len(found) != 1:
            raise DatasheetError(f"{log}: no single line for {name}")
        values.append(float(found[0]))
    if not values:
        raise DatasheetError(f"{run}: no mismatch samples of the macro bench")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at most {row['max']:g}{unit}" if "max" in row else f"at least {row['min']:g}{unit}"


def status(row, value, pending):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    if met:
        return "met"
    return "missed, listed in signoff/pending" if pending else "missed"


def table(configs, pending):
    lines = ["| Row | Limit | Worst | Where | Source | Run | Status |", "|---|---|---|---|---|---|---|"]
    for config, run in configs:
        values = read_values(run)
        for row in read_rows(config):
            bench = row["figure"].split(".")[0]
            where, value = worst(row, values.get(row["name"], []))
            source = MODEL_ROWS.get(row["name"], SOURCES.get(bench, bench))
            key = f"{Path(config).stem}:spec:{row['name']}"
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append(f"| {row['name']}: {row['about']} | {limit_text(row)} | {value:.4g}{unit} | {where} | "
                         f"{source} | `signoff run {config}` | {status(row, value, key in pending)} |")
    return lines


# PLOTS

def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise DatasheetError(f"{path}: the sign-off run has no such bench run")
    return path


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_codes(run, models, plots, plt):
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.8))
    code = np.arange(2 ** (PVT_BITS + ACQ_BITS))
    for corner, process in TRIM_CORNERS.items():
        trim = folder(run, "trim", f"{corner}_temp_27_vdd_1.2")
        model = Model.load(trim / "model.json")
        visited = np.genfromtxt(trim / "visited.csv", delimiter=",", names=True)
        index = visited["pvt"] * 2 ** ACQ_BITS + visited["acq"]
        line, = axes[0].plot(code, model.frequency_table().ravel() * 1e-9, linewidth=0.7, label=f"{process} model")
        axes[0].plot(index, visited["transistor_hz"] * 1e-9, "o", markersize=4, color=line.get_color(),
                     label=f"{process} transistors")
    axes[0].axhline(4.0, color="black", linewidth=0.5, linestyle=":")
    axes[0].set(xlabel="code, 64 x PVT + ACQ", ylabel="frequency (GHz)", title="Trim search at 1.2 V, 27 C")
    axes[0].legend(fontsize=7)
    for corner in CORNERS:
        path = models / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: no model at {corner}; run make records first")
        line, = axes[1].plot(code, Model.load(path).frequency_table().ravel() * 1e-9, linewidth=0.7, label=corner)
        ends = measure.measure_range(*(folder(run, "range", corner) / f"range_{end}.txt" for end in ("lowest", "highest")),
                                     skip_ns=6)
        axes[1].plot([code[0], code[-1]], [ends["f_lowest_ghz"], ends["f_highest_ghz"]], "o", color=line.get_color())
    axes[1].set(xlabel="code, 64 x PVT + ACQ", ylabel="frequency (GHz)",
                title="Model at every corner, range bench at both ends")
    axes[1].legend(fontsize=7)
    save(plt, figure, plots / "frequency_code.png")


def plot_phase_duty(run, plots, plt):
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.4))
    spacing = np.arange(8)
    for offset, corner in enumerate(CORNERS):
        figures = measure.measure_macro(folder(run, "macro", corner) / "macro.txt")
        axes[0].plot(spacing + (offset - 2) * 0.08, figures["phase_errors_deg"], "o", markersize=4, label=corner)
        axes[1].plot(spacing + (offset - 2) * 0.08, figures["duty_pct"], "o", markersize=4, label=corner)
    axes[0].axhspan(-3, 3, color="green", alpha=0.08)
    axes[0].set(xlabel="spacing PHk to PHk+1", ylabel="error (deg)", title="Adjacent-phase error")
    axes[1].axhspan(48.5, 51.5, color="green", alpha=0.08)
    axes[1].set(xlabel="output PHk", ylabel="duty (%)", title="Duty cycle")
    axes[1].legend(fontsize=7)
    save(plt, figure, plots / "phase_duty.png")


def plot_sigma(run, plots, plt):
    samples = sample_figures(run, "phase_rms_deg")
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.hist(samples, bins=12)
    axis.axvline(np.mean(samples), color="black", linestyle="--", linewidth=0.8, label=f"mean {np.mean(samples):.2f}")
    axis.axvline(2, color="red", linewidth=0.8, label="limit of the mean")
    axis.set(xlabel="rms adjacent-phase error (deg)", ylabel="samples", title=f"{len(samples)} mismatch samples, typical")
    axis.legend(fontsize=7)
    save(plt, figure, plots / "phase_sigma.png")


def plot_startup(run, plots, plt):
    record = measure.read_record(folder(run, "startup", "typical") / "startup.txt")
    figure, axis = plt.subplots(figsize=(8, 3))
    t = record["time"] * 1e9
    axis.plot(t, record["en"], color="black", linewidth=1, label="EN")
    for k in range(8):
        axis.plot(t, record[f"ph{k}"], linewidth=0.6, label=f"PH{k}" if k in (0, 7) else None)
    axis.set(xlim=(0.8, 3.6), xlabel="time (ns)", ylabel="V", title="Start-up after a long idle, typical")
    axis.legend(fontsize=7, loc="lower right")
    save(plt, figure, plots / "startup.png")


def plot_supply_temperature(run, plots, plt):
    supply = folder(run, "supply", "typical")
    figures = measure.measure_supply(supply / "supply_nominal.txt", [supply / "supply_low.txt", supply / "supply_high.txt"],
                                     skip_ns=6)
    volts = sorted(float(name[5:-4].replace("v", ".")) for name in figures
                   if name.startswith("freq_") and name.endswith("_ghz"))
    ghz = [figures[f"freq_{volt:.2f}".replace(".", "v") + "_ghz"] for volt in volts]
    log = (folder(run, "drift", "typical") / "command.log").read_text()
    drift = {int(line.split("_")[1][:-1]): float(line.split("=")[1]) for line in log.splitlines()
             if line.startswith("freq_") and "c_ghz" in line}
    if len(drift) != 3:
        raise DatasheetError("the drift bench's log does not give three temperatures")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    axes[0].plot(volts, ghz, "o-")
    axes[0].set(xlabel="VDD (V)", ylabel="frequency (GHz)", title="Supply, typical, committed code")
    axes[1].plot(sorted(drift), [drift[key] for key in sorted(drift)], "o-")
    axes[1].set(xlabel="temperature (C)", ylabel="frequency (GHz)", title="Temperature, tt, 1.2 V, committed code")
    save(plt, figure, plots / "supply_temperature.png")


# DOCUMENT

def commit(build):
    """The commit of the checkout that holds the sign-off runs."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=build, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError(f"{build}: not inside a git checkout, so the commit of the run is unknown")
    return done.stdout.strip()


def verdict(run):
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no sign-off report")
    return json.loads(report.read_text())["verdict"]


def write(build, out):
    configs = [("signoff/butro.toml", build / "butro"), ("signoff/core.toml", build / "core")]
    verdicts = {config: verdict(run) for config, run in configs}
    pending = read_pending()
    rows = table(configs, pending)
    template = (ROOT / "doc/datasheet.in.md").read_text()
    text = template.format(
        commit=commit(build),
        verdicts=", ".join(f"SIGNOFF {value} for `{config}`" for config, value in verdicts.items()),
        table="\n".join(rows),
        pending="\n".join(f"- `{key}`: {reason}" for key, reason in pending.items()),
    )
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m butro.datasheet")
    parser.add_argument("build", type=Path, help="the sign-off output folder, holding butro/ and core/")
    parser.add_argument("--models", type=Path, default=ROOT / "build/signoff/records.sim.corner_model/spec/corner_model",
                        help="the model bench's runs at every corner, from make records")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = ROOT / "doc/plots"
    plots.mkdir(parents=True, exist_ok=True)
    run = args.build / "butro"
    try:
        write(args.build, ROOT / "doc/datasheet.md")
        plot_codes(run, args.models, plots, plt)
        plot_phase_duty(run, plots, plt)
        plot_sigma(run, plots, plt)
        plot_startup(run, plots, plt)
        plot_supply_temperature(run, plots, plt)
    except (DatasheetError, measure.RecordError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print("wrote doc/datasheet.md and doc/plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
