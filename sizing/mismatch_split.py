#!/usr/bin/env python3
import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from buffer_check import WINDOW_START, crossings, delays
from spice import MODELS, ROOT, SPICEINIT

BUILD = ROOT / "build" / "mismatch_split"
DRAWS = {"vt": ("delvto", "factuo"), "lw": ("dl", "dw")}
WAYS = {  # the draws whose sigma is set to zero
    "a": (),
    "b": ("vt",),
    "c": ("lw",),
    "zero": ("vt", "lw"),
}
VDD = 1.2


def header(way, seed):
    zeroed = [f"sg13g2_lv_{kind}_{name}_mm=0" for group in WAYS[way] for name in DRAWS[group] for kind in ("nmos", "pmos")]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ"]
    # Passives stay nominal, so that the ways differ only in the MOS draws. The override must come
    # after the library, because the last definition of a parameter wins.
    if zeroed:
        lines.append(".param " + " ".join(zeroed))
    lines += [f".option seed={seed} reltol=1e-4", ".temp 27", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def probe(device):
    names = ("l", "w", "delvto", "factuo")
    return "".join(f"let {name}_probe = @{device}[{name}]\nprint {name}_probe\n" for name in names)


def run(name, title, body):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(f"{title}\n{body}.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    values = {key.lower(): float(value) for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M)}
    values["folder"] = folder
    return values


# BUFFER
def buffer_deck(way, seed):
    title, body = (ROOT / "benches" / "buffer_alone.spice").read_text().split("\n", 1)
    body = body.replace("../../../", f"{ROOT}/").split(".control")[0]
    control = (".control\ntran 0.5p 5n 0 0.5p\nset wr_singlescale\nset wr_vecnames\n"
               "wrdata wave.txt v(ringp) v(ringn) v(phs)\n" + probe("n.xsel.xm1nn.nsg13_lv_nmos") + ".endc\n")
    return run(f"buffer_{way}_{seed}", title, header(way, seed) + body + control)


def rising_delay(values):
    path = values["folder"] / "wave.txt"
    data = np.loadtxt(path, skiprows=1)
    t, ringp, ringn, out = data.T
    window = t >= WINDOW_START
    start = crossings(t[window], ringp[window] - ringn[window], 0.0, True)
    rise = crossings(t[window], out[window], VDD / 2, True)
    return delays(start, rise).mean()


# BASE GROUP
def bank_deck(way, seed):
    title, body = (ROOT / "benches" / "bank_dc.spice").read_text().split("\n", 1)
    body = re.sub(r"vrset=[0-9.]+", "vrset=1.0", body.split(".control")[0])
    cells = "".join(f".include {ROOT}/circuit/{cell}.spice\n" for cell in ("bias", "bank"))
    device = "n.xbank.xbase.nsg13_lv_pmos"
    control = f".control\nop\nlet base_ua = @{device}[ids] * 1e6\nlet vbp = v(vbp)\nprint base_ua vbp\n{probe(device)}.endc\n"
    return run(f"bank_{way}_{seed}", title, header(way, seed) + cells + body + control)


def spread(samples):
    """Sample sigma and its standard error."""
    sigma = np.std(samples, ddof=1)
    return sigma, sigma / np.sqrt(2 * (len(samples) - 1))


def varying(runs, way, seeds):
    moved = [name for name in ("l", "w", "delvto", "factuo")
             if len({runs[way, seed][f"{name}_probe"] for seed in seeds}) > 1]
    return ",".join(moved) or "none"


def main():
    parser = argparse.ArgumentParser(description="MOS mismatch of the buffer delay and the base group, split by draw")
    parser.add_argument("--seeds", type=int, default=32, help="seeds 1 to N for every way")
    args = parser.parse_args()
    seeds = list(range(1, args.seeds + 1))
    jobs = [(way, seed) for way in "abc" for seed in seeds] + [("zero", 1), ("zero", 2)]

    # Other work shares the machine, so at most two ngspice runs go at once.
    with ThreadPoolExecutor(max_workers=2) as pool:
        bank = dict(zip(jobs, pool.map(lambda job: bank_deck(*job), jobs)))
        buffer = dict(zip(jobs, pool.map(lambda job: buffer_deck(*job), jobs)))
    delay = {job: 1e12 * rising_delay(values) for job, values in buffer.items()}

    # OVERRIDE CHECK
    print(f"{'way':5} {'drawn in xbase':22} {'drawn in xsel.xm1nn':22} {'currents':>8} {'delays':>6}")
    for way in WAYS:
        picked = seeds if way != "zero" else [1, 2]
        currents = {bank[way, seed]["base_ua"] for seed in picked}
        delays_ps = {round(delay[way, seed], 6) for seed in picked}
        print(f"{way:5} {varying(bank, way, picked):22} {varying(buffer, way, picked):22} "
              f"{len(currents):8} {len(delays_ps):6}")

    # TABLE
    print(f"\nnominal: rising delay {delay['zero', 1]:.2f} ps, base group {bank['zero', 1]['base_ua']:.1f} uA, "
          f"VBP {bank['zero', 1]['vbp']:.4f} V")
    print(f"{len(seeds)} seeds per way, {seeds[0]} to {seeds[-1]}\n")
    print(f"{'way':31} {'delay ps':>8} {'sigma ps':>12} {'base uA':>8} {'sigma %':>12}")
    labels = {"a": "a, every draw", "b": "b, length and width only", "c": "c, threshold and mobility only"}
    for way in "abc":
        delays_ps = np.array([delay[way, seed] for seed in seeds])
        currents = np.array([bank[way, seed]["base_ua"] for seed in seeds])
        delay_sigma, delay_error = spread(delays_ps)
        current_sigma, current_error = spread(100 * currents / currents.mean())
        print(f"{labels[way]:31} {delays_ps.mean():8.2f} {delay_sigma:6.3f} ±{delay_error:5.3f} "
              f"{currents.mean():8.1f} {current_sigma:6.3f} ±{current_error:5.3f}")


if __name__ == "__main__":
    main()
