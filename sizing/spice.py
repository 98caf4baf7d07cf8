import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
MODELS = KIT / "models"
OSDI = KIT / "osdi"

CORNERS = {
    "typical": ("tt", "typ", 1.20, 27),
    "slow_cold": ("ss", "wcs", 1.08, 0),
    "slow_hot": ("ss", "wcs", 1.08, 85),
    "fast_cold": ("ff", "bcs", 1.32, 0),
    "fast_hot": ("ff", "bcs", 1.32, 85),
}

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {OSDI}/psp103.osdi
osdi {OSDI}/r3_cmc.osdi
osdi {OSDI}/mosvar.osdi
osdi {OSDI}/psp103_nqs.osdi
"""


def header(corner, vdd=None, temp=None):
    process, passive, corner_vdd, corner_temp = CORNERS[corner]
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
            f".lib {MODELS}/cornerRES.lib res_{passive}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{passive}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")


def run(name, title, body, corner="typical", vdd=None, temp=None):
    """Run one deck in its own folder and return the echoed name = value pairs and stdout."""
    folder = SCRATCH / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = f"{title}\n{header(corner, vdd, temp)}{body}\n.end\n"
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / "stdout.txt").write_text(done.stdout + done.stderr)
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values, done.stdout


def include(*cells):
    return "".join(f".include {ROOT}/circuit/{cell}.spice\n" for cell in cells)
