"""Ring frequency of an edited copy of the extracted core with VR held by a source.

    python3 sizing/core_whatif.py CORNER VR [ring=K] [nmos=K] [pmos=K] [wiring=K] [coupling=K] [complement=K] [rails=K] [gates=K]
"""
import re
import sys

from node_load import COMPLEMENT, RING, netlist
from spice import run


def edit(elements, ring=1.0, wiring=1.0, gates=1.0, coupling=1.0, complement=1.0, rails=1.0, nmos=1.0, pmos=1.0):
    """ring, nmos and pmos scale the delay cell's widths and junctions. wiring scales every extracted
    capacitance on a ring node, coupling those between ring nodes, complement those to the node's
    complement and rails those to VR, VRN and VSS. gates scales those on the buffer input gates."""
    out = []
    for name, model, nets, params in elements:
        if model == "c":
            value = float(params[0])
            if set(nets) <= set(RING):
                value *= coupling * (complement if COMPLEMENT[nets[0]] == nets[1] else 1.0)
            if set(nets) & set(RING) and set(nets) & {"vr", "vrn", "vss"}:
                value *= rails
            if set(nets) & set(RING):
                value *= wiring
            elif any(re.match(r"xb\d_g[pn]$", net) for net in nets):
                value *= gates
            params = [f"{value:.4e}"]
        elif model.startswith("sg13_lv") and {nets[0], nets[2]} & set(RING) and nets[1] in RING:
            factor = ring * (nmos if "nmos" in model else pmos)
            scaled = []
            for param in params:
                key, value = param.split("=", 1)
                if key in ("w", "ad", "as", "pd", "ps"):
                    number = float(value.rstrip("pum")) * factor
                    value = f"{number:.5g}{value[-1] if value[-1] in 'pum' else ''}"
                scaled.append(f"{key}={value}")
            params = scaled
        out.append((name, model, nets, params))
    return out


def frequency(corner, vr, **edits):
    elements = edit(netlist("extracted"), **edits)
    lines = [f"{name} {' '.join(nets)} {'' if model == 'c' else model} {' '.join(params)}" for name, model, nets, params in elements]
    label = "_".join(f"{key}{value:g}" for key, value in edits.items()) or "asdrawn"
    body = "\n".join([
        *lines,
        f"vvr vr 0 {vr}", "rvrn vrn 0 10", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "venb enb 0 0",
        "vpark park_s 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)", "rpark park_s park 500",
        "vparkb parkb_s 0 pwl(0 0 0.3n 0 0.33n {vdd})", "rparkb parkb_s parkb 500",
        *[f"cph{k} ph{k} 0 10f" for k in range(8)],
        ".ic v(p0)=0 v(n1)=0 v(p2)=0 v(n3)=0 v(n0)={vdd} v(p1)={vdd} v(n2)={vdd} v(p3)={vdd}",
        *[f".ic v(xb{k}_gp)={{0.4*vdd}} v(xb{k}_gn)={{0.4*vdd}}" for k in range(8)],
        ".control", "option reltol=1e-4 klu method=gear", "tran 1p 6n 0 2p",
        "meas tran t1 when v(p0)={vr / 2} rise=2 from=3n",
        "meas tran t2 when v(p0)={vr / 2} rise=8 from=3n",
        "meas tran iring avg i(vvr) from=3n to=6n",
        "print (6 / (t2 - t1)) / 1e9", ".endc",
    ]).replace("{vr / 2}", f"{vr / 2}")
    _, stdout = run(f"whatif_{corner}_{vr}_{label}", "BUTRO core what-if", body, corner)
    found = re.search(r"\(6 / \(t2 - t1\)\) / 1e9 = ([-+0-9.eE]+)", stdout)
    current = re.search(r"^iring\s*=\s*([-+0-9.eE]+)", stdout, re.M)
    return (float(found.group(1)) if found else float("nan"),
            -float(current.group(1)) * 1e3 if current else float("nan"))


def main():
    corner, vr = sys.argv[1], float(sys.argv[2])
    edits = {key: float(value) for key, value in (arg.split("=") for arg in sys.argv[3:])}
    ghz, milliamp = frequency(corner, vr, **edits)
    print(f"{corner} VR {vr} V {edits or 'as drawn'}: {ghz:.3f} GHz, ring {milliamp:.2f} mA")


if __name__ == "__main__":
    main()
