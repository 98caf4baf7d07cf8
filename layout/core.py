import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# LAYERS
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25
GRID = 0.005

WIDTH = {1: 0.3, 2: 0.3, 3: 0.3, 4: 0.3, 5: 0.3}
PAD = 0.38  # via landing, square, meets the 0.144 um2 minimum area of Metal2 to Metal5


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(cell, level, x0, x1, y, width=None):
    half = (width or WIDTH[level]) / 2
    x0, x1 = sorted((x0, x1))
    box(cell, METAL[level], x0 - half, y - half, x1 + half, y + half)


def vwire(cell, level, x, y0, y1, width=None):
    half = (width or WIDTH[level]) / 2
    y0, y1 = sorted((y0, y1))
    box(cell, METAL[level], x - half, y0 - half, x + half, y1 + half)


def stack(cell, x, y, low, high):
    """Vias from Metal low to Metal high at one point, with landing pads."""
    for level in range(low, high + 1):
        box(cell, METAL[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(low, high):
        box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL))


# DEVICE SIZES FROM THE SCHEMATIC
def sizes(block):
    found = {}
    for line in (ROOT / "circuit" / f"{block}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX" and any("=" in word for word in words):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            params["model"] = [word for word in words if "=" not in word][-1]
            found[words[0].lower()] = params
    return found


# KIT PCELLS
class Kit:
    """The kit's PCells, made one at a time in KLayout and read back into the gdstk library."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.holder = self.layout.create_cell("holder")
        self.made = {}

    def device(self, kind, **params):
        params = {key: str(value) for key, value in params.items()}
        key = kind + "_" + "_".join(f"{name}{value}" for name, value in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key not in self.made:
            pcell = self.layout.create_cell(kind, "SG13_dev", params)
            self.holder.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
            self.made[key] = Device(key, pcell)
        return self.made[key]

    def into(self, library):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcells.gds")
            options = pya.SaveLayoutOptions()
            options.write_context_info = False
            self.layout.write(path, options)
            read = {cell.name: cell for cell in gdstk.read_gds(path).cells}
        named = {device.pcell_name: key for key, device in self.made.items()}
        for name, cell in read.items():
            if name != "holder":
                cell.name = named.get(name, "kit_" + re.sub(r"[^A-Za-z0-9_]", "_", name))
                library.add(cell)


class Device:
    def __init__(self, key, pcell):
        self.name, self.pcell_name = key, pcell.name
        layout = pcell.layout()

        def rects(layer):
            index = layout.find_layer(*layer)
            return [] if index is None else [shape.dbbox() for shape in pcell.shapes(index).each() if not shape.is_text()]

        self.strips = sorted({round(r.center().x, 3) for r in rects(METAL[1]) if r.height() > r.width()})
        self.gates = sorted({round(r.center().x, 3) for r in rects(GATPOLY)})
        active = max(rects(ACTIV), key=lambda r: r.area(), default=None)
        self.bottom, self.top = (active.bottom, active.top) if active else (0, 0)


class Placed:
    """A MOS with its fingers upright, y being its active's lower edge. flip puts the gate bar below and the sources above."""

    def __init__(self, cell, device, x, y, flip=False, drain_even=False, gate_gap=0.4):
        self.cell, self.device, self.flip = cell, device, flip
        height = device.top - device.bottom
        origin = (x, y + height + device.bottom) if flip else (x, y - device.bottom)
        cell.add(gdstk.Reference(device.name, origin, x_reflection=flip))
        self.bottom, self.top = y, y + height
        self.strips = [x + s for s in device.strips]
        self.gates = [x + g for g in device.gates]
        even, odd = self.strips[0::2], self.strips[1::2]
        self.drains, self.sources = (even, odd) if drain_even else (odd, even)
        self.gate_y = self.bottom - gate_gap if flip else self.top + gate_gap
        self.far = self.bottom + 0.1 if flip else self.top - 0.1
        self.near = self.top - 0.1 if flip else self.bottom + 0.1

    def gate_bar(self, reach=()):
        """Poly bar over every finger with a contact on each, and Metal1 over it out to the x in reach."""
        y = self.gate_y
        x0, x1 = self.gates[0] - 0.15, self.gates[-1] + 0.15
        inner = self.bottom if self.flip else self.top
        for gate in self.gates:
            box(self.cell, GATPOLY, gate - 0.065, inner, gate + 0.065, y)
            box(self.cell, CONT, gate - 0.08, y - 0.08, gate + 0.08, y + 0.08)
        box(self.cell, GATPOLY, x0, y - 0.15, x1, y + 0.15)
        xs = [x0, x1, *[x + sign * 0.15 for x in reach for sign in (-1, 1)]]
        box(self.cell, METAL[1], min(xs), y - 0.15, max(xs), y + 0.15)
        return y

    def source_ends(self, rail_y):
        for x in self.sources:
            box(self.cell, METAL[1], x - 0.08, self.far, x + 0.08, rail_y)

    def drain_bar(self, y, reach=()):
        """Via1 on every drain strip, joined by a Metal2 bar that runs out to the x in reach."""
        for x in self.drains:
            box(self.cell, METAL[1], x - 0.15, y - 0.155, x + 0.15, y + 0.155)
            box(self.cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        xs = [*self.drains, *reach]
        hwire(self.cell, 2, min(xs), max(xs), y)

    def tied(self, rail_y, reach=()):
        """A dummy: every strip to the rail and the gate bar to the first strip."""
        for x in self.strips:
            box(self.cell, METAL[1], x - 0.08, self.far, x + 0.08, rail_y)
        first = self.strips[0]
        self.gate_bar(reach=[first - 0.07, *reach])
        box(self.cell, METAL[1], first - 0.08, self.near, first + 0.08, self.gate_y)


def mirror(cell, width, name):
    """The cell with its right half drawn as the mirror image of its left half."""
    whole = gdstk.Cell(name)
    whole.add(gdstk.Reference(cell))
    whole.add(gdstk.Reference(cell, (width, 0), x_reflection=True, rotation=3.141592653589793))
    return whole


# DELAY CELL
# Left half carries outp, right half outn, mirrored about x = CELL_WIDTH / 2.
CELL_WIDTH, CELL_HEIGHT = 12.0, 13.8
RAIL_VSS, RAIL_VRN, RAIL_VR = 0.5, 1.35, 9.55
NMOS_Y, PMOS1_TOP, PMOS2_Y = 2.3, 8.6, 10.5
NWELL_Y0, NWELL_Y1 = 5.8, 13.4
COLUMN = {"in": 1.0, "skew": 2.2, "cross": 3.3, "out": 4.2}
TAB_X = 5.65
TIE_Y = {"park": 2.9, "vss": 3.7, "vdd": 6.2, "parkb": 6.9}  # Metal4 lines along the ring row
DRAIN_Y = {"nmos": 2.8, "pmos1": 8.1, "pmos2": 11.5}
CROSS_Y = {"outp": 5.0, "outn": 5.6}


def rails(cell, width):
    box(cell, ACTIV, 0.4, RAIL_VSS - 0.2, width - 0.4, RAIL_VSS + 0.2)
    box(cell, PSD, 0.35, RAIL_VSS - 0.25, width - 0.35, RAIL_VSS + 0.25)
    hwire(cell, 1, 0, width, RAIL_VSS, 0.7)
    hwire(cell, 1, 0, width, RAIL_VRN, 0.5)
    box(cell, ACTIV, 0.4, RAIL_VR - 0.2, width - 0.4, RAIL_VR + 0.2)
    hwire(cell, 1, 0, width, RAIL_VR, 0.7)
    for index in range(1, int(width / 0.5) - 1):
        x = 0.25 + 0.5 * index
        for y in (RAIL_VSS, RAIL_VR):
            box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, NWELL, 0, NWELL_Y0, width, NWELL_Y1)




def delay_half(kit, dummy):
    cell = gdstk.Cell("delay_dummy_half" if dummy else "delay_half")
    cell_sizes, ring_sizes = sizes("delay_cell"), sizes("ring")

    def mos(params, x, y, flip=False, drain_even=False):
        kind = "nmos" if "nmos" in params["model"] else "pmos"
        device = kit.device(kind, w=params["w"], l=params["l"], ng=params.get("ng", "1"))
        if flip:
            y -= device.top - device.bottom
        return Placed(cell, device, x, y, flip, drain_even)

    # Park devices of every node are drawn like those of P0 and N0.
    input_n = mos(cell_sizes["xmnp"], 0.45, NMOS_Y)
    cross_n = mos(cell_sizes["xmxnp"], 2.895, NMOS_Y)
    park_n = mos(ring_sizes["xpn0"], 4.5, DRAIN_Y["nmos"] - float(ring_sizes["xpn0"]["w"].rstrip("u")) / 2, drain_even=True)
    cross_p = mos(cell_sizes["xmxpp"], 2.895, PMOS1_TOP, flip=True)
    park_p = mos(ring_sizes["xpp1"], 4.5, PMOS1_TOP, flip=True, drain_even=True)
    pull_up = mos(cell_sizes["xmpp"], 0.45, PMOS2_Y)

    if dummy:
        for placed in (input_n, cross_n):
            placed.tied(RAIL_VRN)
        for placed in (cross_p, pull_up):
            placed.tied(RAIL_VR)
        park_n.tied(RAIL_VRN, reach=[TAB_X])
        park_p.tied(RAIL_VR, reach=[TAB_X])
        vwire(cell, 1, TAB_X, TIE_Y["park"], max(TIE_Y["vss"], park_n.gate_y))
        vwire(cell, 1, TAB_X, TIE_Y["vdd"], max(TIE_Y["parkb"], park_p.gate_y))
        return cell

    # NMOS ROW
    for placed in (input_n, cross_n, park_n):
        placed.source_ends(RAIL_VRN)
        placed.drain_bar(DRAIN_Y["nmos"], reach=[COLUMN["out"]])
    input_n.gate_bar()
    stack(cell, COLUMN["in"], input_n.gate_y, 1, 3)
    cross_n.gate_bar()
    stack(cell, COLUMN["cross"], cross_n.gate_y, 1, 3)
    park_n.gate_bar(reach=[TAB_X])
    vwire(cell, 1, TAB_X, TIE_Y["park"], max(TIE_Y["vss"], park_n.gate_y))
    stack(cell, COLUMN["out"], DRAIN_Y["nmos"], 2, 3)

    # PMOS ROWS
    for placed in (cross_p, park_p):
        placed.source_ends(RAIL_VR)
        placed.drain_bar(DRAIN_Y["pmos1"], reach=[COLUMN["out"]])
    cross_p.gate_bar()
    stack(cell, COLUMN["cross"], cross_p.gate_y, 1, 3)
    park_p.gate_bar(reach=[TAB_X])
    vwire(cell, 1, TAB_X, TIE_Y["vdd"], max(TIE_Y["parkb"], park_p.gate_y))
    stack(cell, COLUMN["out"], DRAIN_Y["pmos1"], 2, 3)
    pull_up.source_ends(RAIL_VR)
    pull_up.drain_bar(DRAIN_Y["pmos2"], reach=[COLUMN["out"]])
    pull_up.gate_bar()
    stack(cell, COLUMN["skew"], pull_up.gate_y, 1, 3)
    stack(cell, COLUMN["out"], DRAIN_Y["pmos2"], 2, 3)

    # COLUMNS
    vwire(cell, 3, COLUMN["out"], DRAIN_Y["nmos"], CELL_HEIGHT)
    vwire(cell, 3, COLUMN["in"], input_n.gate_y, CELL_HEIGHT)
    vwire(cell, 3, COLUMN["skew"], pull_up.gate_y, CELL_HEIGHT)
    vwire(cell, 3, COLUMN["cross"], cross_n.gate_y, cross_p.gate_y)
    return cell


def delay_cell(kit, dummy=False):
    cell = mirror(delay_half(kit, dummy), CELL_WIDTH, "delay_dummy" if dummy else "delay_cell")
    if dummy:
        return cell

    # CROSS-COUPLING
    # Both outputs cross the centre line on Metal2, at two heights, with equal lengths.
    for out_x, cross_x, y in ((COLUMN["out"], CELL_WIDTH - COLUMN["cross"], CROSS_Y["outp"]),
                              (CELL_WIDTH - COLUMN["out"], COLUMN["cross"], CROSS_Y["outn"])):
        hwire(cell, 2, out_x, cross_x, y)
        stack(cell, out_x, y, 2, 3)
        stack(cell, cross_x, y, 2, 3)
    return cell


# RING ROW AND BUS
# Row: dummy, stages 0 to 3, dummy. Every node has one Metal4 track over the whole bus, and every
# column that taps the bus crosses all of it, so each node carries the same wire.
STAGE_X = [CELL_WIDTH * (k + 1) for k in range(4)]
ROW_WIDTH = CELL_WIDTH * 6
STAGES = [("n3", "p3", "p2", "n2"), ("p0", "n0", "p3", "n3"), ("p1", "n1", "n0", "p0"), ("p2", "n2", "n1", "p1")]
NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
BUS_Y0, BUS_PITCH = CELL_HEIGHT + 0.6, 0.8
BUS_TOP = BUS_Y0 + 2 * len(NODES) * BUS_PITCH
BUS_X0, BUS_X1 = STAGE_X[0], STAGE_X[-1] + CELL_WIDTH
SHIELD_STRAP_X, VDD_STRAP_X = STAGE_X[0] - 0.8, STAGE_X[-1] + CELL_WIDTH + 0.8


def track_y(node):
    return BUS_Y0 + (2 * NODES.index(node) + 1) * BUS_PITCH


def ring_row(top, kit, library):
    stage, dummy = delay_cell(kit), delay_cell(kit, dummy=True)
    library.add(stage, dummy, *stage.dependencies(False))
    library.add(*[cell for cell in dummy.dependencies(False) if cell not in library.cells])
    for x in (0, ROW_WIDTH - CELL_WIDTH):
        top.add(gdstk.Reference(dummy, (x, 0)))
    for x in STAGE_X:
        top.add(gdstk.Reference(stage, (x, 0)))
    rails(top, ROW_WIDTH)
    label(top, 1, "vss", 0.5, RAIL_VSS)
    label(top, 1, "vrn", 0.5, RAIL_VRN)
    label(top, 1, "vr", 0.5, RAIL_VR)

    # PARK GATES
    # Only P0's NMOS and N0's PMOS are driven; every other park gate is held off.
    for line, y in TIE_Y.items():
        hwire(top, 4, 0, ROW_WIDTH, y)
        if line in ("park", "parkb"):
            label(top, 4, line, 0.5, y)
    for k, x in enumerate(STAGE_X):
        ties = {(TAB_X, "nmos"): "park" if k == 0 else "vss", (TAB_X, "pmos"): "vdd",
                (CELL_WIDTH - TAB_X, "nmos"): "vss", (CELL_WIDTH - TAB_X, "pmos"): "parkb" if k == 0 else "vdd"}
        for (tab, _), line in ties.items():
            stack(top, x + tab, TIE_Y[line], 1, 4)

    # BUS
    for index in range(2 * len(NODES) + 1):
        y = BUS_Y0 + index * BUS_PITCH
        if index % 2:
            hwire(top, 4, BUS_X0, BUS_X1, y)
        else:
            hwire(top, 4, SHIELD_STRAP_X, BUS_X1, y)
            box(top, VIA[3], SHIELD_STRAP_X - 0.095, y - 0.095, SHIELD_STRAP_X + 0.095, y + 0.095)
    vwire(top, 3, SHIELD_STRAP_X, RAIL_VSS, BUS_TOP)
    stack(top, SHIELD_STRAP_X, RAIL_VSS, 1, 3)
    stack(top, SHIELD_STRAP_X, TIE_Y["vss"], 3, 4)

    # STAGE COLUMNS
    for k, x in enumerate(STAGE_X):
        inp, inn, skp, skn = STAGES[k]
        for offset, node in ((COLUMN["out"], f"p{k}"), (CELL_WIDTH - COLUMN["out"], f"n{k}"),
                             (COLUMN["in"], inp), (CELL_WIDTH - COLUMN["in"], inn),
                             (COLUMN["skew"], skp), (CELL_WIDTH - COLUMN["skew"], skn)):
            vwire(top, 3, x + offset, CELL_HEIGHT, BUS_TOP)
            box(top, VIA[3], x + offset - 0.095, track_y(node) - 0.095, x + offset + 0.095, track_y(node) + 0.095)


# SUPPLIES OF THE RING
# VR and VRN carry the whole ring current along the row, so each is strapped above its Metal1 rail.
CAP_X, CAP_Y = 23.5, -27.0  # VR decoupling capacitor, lower left of its MIM
VR_FEED_X = -2.0


def ring_supplies(top, kit):
    for x in [0.75 + 0.75 * index for index in range(int(ROW_WIDTH / 0.75) - 1)]:
        if abs(x - SHIELD_STRAP_X) > 0.8:
            stack(top, x, RAIL_VRN, 1, 4)
    for level in (2, 4):  # Metal3 is left open for the shield strap
        hwire(top, level, 0.5, ROW_WIDTH - 0.5, RAIL_VRN, 0.5)
    hwire(top, 5, VR_FEED_X, ROW_WIDTH - 0.5, RAIL_VR, 1.2)
    for cell_x in range(0, int(ROW_WIDTH), int(CELL_WIDTH)):
        for x in (3.2, CELL_WIDTH / 2, CELL_WIDTH - 3.2):
            stack(top, cell_x + x, RAIL_VR, 1, 5)

    # DECOUPLING CAPACITOR
    size = sizes("ring")["xcvr"]
    cap = kit.device("cmim", w=size["w"], l=size["l"])
    top.add(gdstk.Reference(cap.name, (CAP_X, CAP_Y)))
    width = float(size["w"].rstrip("u"))
    box(top, METAL[5], CAP_X - 0.6, CAP_Y + width, CAP_X + width + 0.6, RAIL_VSS + 0.4)
    for x in [CAP_X + 0.5 + index for index in range(int(width))]:
        stack(top, x, RAIL_VSS, 1, 5)
    # The top plate reaches the VR strap past the row's left end.
    box(top, TOPMETAL1, VR_FEED_X - 0.9, CAP_Y + 1.0, CAP_X + 2.0, CAP_Y + 3.0)
    box(top, TOPMETAL1, VR_FEED_X - 0.9, CAP_Y + 1.0, VR_FEED_X + 0.9, RAIL_VR + 0.9)
    box(top, METAL[5], VR_FEED_X - 0.6, RAIL_VR - 0.6, VR_FEED_X + 0.6, RAIL_VR + 0.6)
    box(top, TOPVIA1, VR_FEED_X - 0.21, RAIL_VR - 0.21, VR_FEED_X + 0.21, RAIL_VR + 0.21)


# BUFFER
# The P side (gp, bp, cp, dum) fills the lower half and the N side (gn, bn, cn, out) the upper half,
# mirrored about y = HALF. NMOS sit at the outer edges and PMOS about the centre line, on vddi.
BUFFER_WIDTH, HALF = 6.0, 16.2
BUFFER_Y = BUS_TOP + 2.2
BUFFER_X = [BUS_X0 + BUFFER_WIDTH * k for k in range(8)]
BUFFERS = [("p0", "n0"), ("n1", "p1"), ("p2", "n2"), ("n3", "p3"), ("n0", "p0"), ("p1", "n1"), ("n2", "p2"), ("p3", "n3")]
BUF_RAIL = {"vss": 4.6, "vdd": 11.4, "vddi": HALF}
LANE = {"g": 1.0, "c": 1.7, "cross": 2.4, "latch": 3.0, "out": 3.6, "b": 4.4, "enb": 5.2, "inp": 0.3, "inn": 4.8}
BUS_LANE = {"inp": 0.3, "inn": 5.7}  # Metal3 down to the bus, clear of the stage columns
CAP_MIM_Y, CAP_PAD_Y = 9.6, 8.3  # input capacitor of the lower half, and the landing of its top plate
ENB_Y = -0.5
NA_TOP, NA_DRAIN = 3.9, 3.8


def buffer_half(kit, side, dummy=False):
    """One side of the buffer, drawn as the lower half."""
    spec = sizes("buffer")
    cell = gdstk.Cell(f"buffer_{'dummy_' if dummy else ''}{side}")
    driver = "3d" if side == "p" else "3"

    def mos(name, x, y, flip=False, drain_even=False, gate_gap=0.4, **override):
        params = {**spec[name], **override}
        kind = "nmos" if "nmos" in params["model"] else "pmos"
        device = kit.device(kind, w=params["w"], l=params["l"], ng=params.get("ng", "1"))
        if flip:
            y -= device.top - device.bottom
        return Placed(cell, device, x, y, flip, drain_even, gate_gap)

    head = spec["xmhead"]
    rows = {
        "na": [mos(f"xm1{side}n", 0.5, NA_TOP, flip=True),
               mos(f"xml{side}n", 1.9, NA_TOP, flip=True, drain_even=True, gate_gap=0.6),
               mos(f"xmpark{side}", 3.3, NA_TOP, flip=True, drain_even=True)],
        "nb": [mos(f"xm2{side}n", 0.5, 5.2), mos(f"xm{driver}n", 2.0, 5.2)],
        "pa": [mos(f"xm2{side}p", 0.5, 10.6, flip=True), mos(f"xm{driver}p", 2.0, 10.6, flip=True)],
        # Each half draws half of the enable header, so both halves load vddi alike.
        "pb": [mos(f"xm1{side}p", 0.5, 15.6, flip=True), mos(f"xml{side}p", 2.0, 15.6, flip=True),
               mos("xmhead", 3.9, 15.6, flip=True, w=f"{float(head['w'].rstrip('u')) / 2:g}u")],
    }
    resistor = kit.device("rhigh", w=spec[f"xrb{side}"]["w"], l=spec[f"xrb{side}"]["l"])
    cell.add(gdstk.Reference(resistor.name, (5.01, 0.5), rotation=3.141592653589793 / 2))
    ends = (1.23, 5.29)

    # RAILS
    box(cell, ACTIV, 0.3, BUF_RAIL["vss"] - 0.2, BUFFER_WIDTH - 0.3, BUF_RAIL["vss"] + 0.2)
    box(cell, PSD, 0.27, BUF_RAIL["vss"] - 0.23, BUFFER_WIDTH - 0.27, BUF_RAIL["vss"] + 0.23)
    box(cell, ACTIV, 0.3, BUF_RAIL["vdd"] - 0.2, BUFFER_WIDTH - 0.3, BUF_RAIL["vdd"] + 0.2)
    for x in [0.45 + 0.5 * index for index in range(11)]:
        for y in (BUF_RAIL["vss"], BUF_RAIL["vdd"]):
            box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    hwire(cell, 1, 0, BUFFER_WIDTH, BUF_RAIL["vss"], 0.7)
    hwire(cell, 1, 0, BUFFER_WIDTH, BUF_RAIL["vdd"], 0.7)
    hwire(cell, 1, 0.45, BUFFER_WIDTH - 0.45, BUF_RAIL["vddi"], 0.6)
    box(cell, NWELL, 0, 7.6, BUFFER_WIDTH, HALF)

    if dummy:
        for placed in rows["na"] + rows["nb"]:
            placed.tied(BUF_RAIL["vss"])
        for placed in rows["pa"]:
            placed.tied(BUF_RAIL["vdd"])
        for placed in rows["pb"]:
            placed.tied(BUF_RAIL["vddi"])
        for x in ends:
            stack(cell, x, 0.75, 1, 2)
        hwire(cell, 2, ends[0], ends[1], 0.75)
        vwire(cell, 2, ends[0], 0.75, BUF_RAIL["vss"])
        stack(cell, ends[0], BUF_RAIL["vss"], 1, 2)
        vwire(cell, 2, BUFFER_WIDTH - 0.3, BUF_RAIL["vdd"], BUF_RAIL["vddi"])
        for y in (BUF_RAIL["vdd"], BUF_RAIL["vddi"]):
            stack(cell, BUFFER_WIDTH - 0.3, y, 1, 2)
        return cell

    m1n, mln, mpark = rows["na"]
    m2n, m3n = rows["nb"]
    m2p, m3p = rows["pa"]
    m1p, mlp, header = rows["pb"]
    for placed in rows["na"] + rows["nb"]:
        placed.source_ends(BUF_RAIL["vss"])
    for placed in rows["pa"]:
        placed.source_ends(BUF_RAIL["vdd"])
    for placed in rows["pb"]:
        placed.source_ends(BUF_RAIL["vddi"])

    # INPUT INVERTER AND BIAS RESISTOR
    hwire(cell, 1, ends[0], LANE["g"], 0.75)
    stack(cell, LANE["g"], 0.75, 1, 3)
    m1n.gate_bar(reach=[LANE["g"]])
    stack(cell, LANE["g"], m1n.gate_y, 1, 3)
    m1p.gate_bar(reach=[LANE["g"]])
    stack(cell, LANE["g"], m1p.gate_y, 1, 3)
    vwire(cell, 3, LANE["g"], 0.75, m1p.gate_y)
    hwire(cell, 1, ends[1], LANE["b"], 0.75)
    stack(cell, LANE["b"], 0.75, 1, 3)
    for placed in (m1n, mln, mpark):
        placed.drain_bar(NA_DRAIN, reach=[LANE["b"]])
    stack(cell, LANE["b"], NA_DRAIN, 2, 3)
    for placed in (m1p, mlp):
        placed.drain_bar(15.45, reach=[LANE["b"]])
    stack(cell, LANE["b"], 15.45, 2, 3)

    # PREDRIVER
    m2n.gate_bar()
    m2p.gate_bar()
    vwire(cell, 1, m2n.gates[0], m2n.gate_y, m2p.gate_y)
    stack(cell, m2n.gates[0], 7.65, 1, 2)
    hwire(cell, 2, m2n.gates[0], LANE["b"], 7.65)
    stack(cell, LANE["b"], 7.65, 2, 3)
    vwire(cell, 3, LANE["b"], 0.75, 15.45)
    for placed in (m2n, m2p):
        placed.drain_bar(5.6 if placed is m2n else 10.1, reach=[LANE["c"]])
    for placed in (m3n, m3p):
        placed.gate_bar(reach=[LANE["c"]])
        stack(cell, LANE["c"], placed.gate_y, 1, 3)
        placed.drain_bar(5.6 if placed is m3n else 10.1, reach=[LANE["out"]])
    for y in (5.6, 10.1):
        stack(cell, LANE["c"], y, 2, 3)
        stack(cell, LANE["out"], y, 2, 3)
    vwire(cell, 3, LANE["c"], 5.6, 10.1)
    vwire(cell, 3, LANE["out"], 5.6, 10.1)

    # LATCH GATES
    mln.gate_bar(reach=[LANE["latch"]])
    stack(cell, LANE["latch"], mln.gate_y, 1, 3)
    mlp.gate_bar(reach=[LANE["latch"]])
    stack(cell, LANE["latch"], mlp.gate_y, 1, 3)
    vwire(cell, 3, LANE["latch"], mln.gate_y, mlp.gate_y)

    # ENABLE
    mpark.gate_bar(reach=[LANE["enb"]])
    stack(cell, LANE["enb"], mpark.gate_y, 1, 3)
    header.gate_bar(reach=[LANE["enb"]])
    stack(cell, LANE["enb"], header.gate_y, 1, 3)
    for y in (14.6, BUF_RAIL["vdd"]):
        stack(cell, header.drains[0], y, 1, 2)
    vwire(cell, 2, header.drains[0], BUF_RAIL["vdd"], 14.6)

    # INPUT CAPACITOR
    cap = kit.device("cmim", w=spec[f"xcc{side}"]["w"], l=spec[f"xcc{side}"]["l"])
    cell.add(gdstk.Reference(cap.name, (0.8, CAP_MIM_Y)))
    stack(cell, LANE["g"], m1p.gate_y, 3, 5)
    return cell


def top_plate_landing(cell, x, y, top):
    """TopMetal1 from a MIM top plate down to a Metal5 landing at (x, y), with the via to Metal4."""
    box(cell, METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, TOPMETAL1, x - 0.82, min(y, top) - 0.82, x + 0.82, max(y, top) + 0.82)
    stack(cell, x, y, 4, 5)


def buffer_cell(kit, dummy=False):
    cell = gdstk.Cell("buffer_dummy" if dummy else "buffer")
    lower, upper = buffer_half(kit, "p", dummy), buffer_half(kit, "n", dummy)
    cell.add(gdstk.Reference(lower), gdstk.Reference(upper, (0, 2 * HALF), x_reflection=True))
    if dummy:
        return cell, (lower, upper)

    def mirrored(y):
        return 2 * HALF - y

    # LATCH CROSSING
    # bp reaches the upper latch gates on the out lane and bn the lower ones on the cross lane, equal lengths.
    for lane, start, end in ((LANE["out"], 15.45, mirrored(14.9)), (LANE["cross"], mirrored(15.45), 14.9)):
        stack(cell, lane, start, 2, 3)
        vwire(cell, 3, lane, start, end)
        stack(cell, lane, end, 2, 3)
        hwire(cell, 2, lane, LANE["latch"], end)

    # ENABLE AND OUTPUT LANES
    vwire(cell, 3, LANE["enb"], ENB_Y, mirrored(3.3))
    stack(cell, LANE["enb"], ENB_Y, 2, 3)
    vwire(cell, 3, LANE["out"], mirrored(10.1), 2 * HALF + 1.0)

    # INPUTS
    # The inn lane is the longer one. Every ring node drives one inp and one inn, so all carry the same wire.
    for lane, landing_x, landing_y, mim_edge in ((LANE["inp"], 1.93, CAP_PAD_Y, CAP_MIM_Y + 0.31),
                                                 (LANE["inn"], 4.07, mirrored(CAP_PAD_Y), mirrored(CAP_MIM_Y + 0.31))):
        vwire(cell, 4, lane, -1.4, landing_y)
        hwire(cell, 4, lane, landing_x, landing_y)
        top_plate_landing(cell, landing_x, landing_y, mim_edge)

    # DUMMY LOAD CAPACITOR OF CP
    size = sizes("buffer")["xcdum"]
    dummy_cap = kit.device("cmim", w=size["w"], l=size["l"])
    cell.add(gdstk.Reference(dummy_cap.name, (3.0, 3.9)))
    stack(cell, 2.45, BUF_RAIL["vss"], 1, 5)
    vwire(cell, 3, LANE["out"], 2.7, 5.6)
    stack(cell, LANE["out"], 2.7, 3, 4)
    top_plate_landing(cell, LANE["out"], 2.7, 4.4)
    return cell, (lower, upper)


def buffer_row(top, kit, library):
    cell, halves = buffer_cell(kit)
    dummy, dummy_halves = buffer_cell(kit, dummy=True)
    library.add(cell, dummy, *halves, *dummy_halves)
    for x in (BUS_X0 - BUFFER_WIDTH, BUS_X1):
        top.add(gdstk.Reference(dummy, (x, BUFFER_Y)))
    for k, x in enumerate(BUFFER_X):
        top.add(gdstk.Reference(cell, (x, BUFFER_Y)))
        for lane, node in zip(("inp", "inn"), BUFFERS[k]):
            column = x + BUS_LANE[lane]
            vwire(top, 3, column, BUS_Y0, BUFFER_Y - 1.4)
            stack(top, column, BUFFER_Y - 1.4, 3, 4)
            hwire(top, 4, column, x + LANE[lane], BUFFER_Y - 1.4)
            box(top, VIA[3], column - 0.095, track_y(node) - 0.095, column + 0.095, track_y(node) + 0.095)
        out_x, out_top = x + LANE["out"], BUFFER_Y + 2 * HALF + 1.0
        label(top, 3, f"ph{k}", out_x, out_top - 0.2)
    hwire(top, 2, BUS_X0 - BUFFER_WIDTH + 0.5, BUS_X1 - 0.5, BUFFER_Y + ENB_Y)
    label(top, 2, "enb", BUS_X0 - BUFFER_WIDTH + 0.6, BUFFER_Y + ENB_Y)

    # BUFFER SUPPLIES
    for y in (BUF_RAIL["vss"], 2 * HALF - BUF_RAIL["vss"]):
        stack(top, SHIELD_STRAP_X, BUFFER_Y + y, 1, 3)
    vwire(top, 3, SHIELD_STRAP_X, BUS_TOP, BUFFER_Y + 2 * HALF - BUF_RAIL["vss"])
    for y in (BUF_RAIL["vdd"], 2 * HALF - BUF_RAIL["vdd"]):
        stack(top, VDD_STRAP_X, BUFFER_Y + y, 1, 3)
    vwire(top, 3, VDD_STRAP_X, TIE_Y["vdd"], BUFFER_Y + 2 * HALF - BUF_RAIL["vdd"])
    box(top, VIA[3], VDD_STRAP_X - 0.095, TIE_Y["vdd"] - 0.095, VDD_STRAP_X + 0.095, TIE_Y["vdd"] + 0.095)
    label(top, 1, "vdd", BUS_X0 - BUFFER_WIDTH + 0.3, BUFFER_Y + BUF_RAIL["vdd"])


def main():
    library = gdstk.Library("butro_core", unit=1e-6, precision=1e-9)
    kit = Kit()
    top = gdstk.Cell("core")
    ring_row(top, kit, library)
    ring_supplies(top, kit)
    buffer_row(top, kit, library)
    kit.into(library)
    library.add(top)
    out = ROOT / "build/gds/core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"wrote {out.relative_to(ROOT)}")
    if len(sys.argv) > 2 and sys.argv[1] == "--png":
        picture(out, Path(sys.argv[2]))


def picture(gds, png):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 900)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
