import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
# the kit's PCell library writes and deletes fixed file names in the temporary folder while it loads, so two drawings
# at once (the fault builds of a sign-off run) remove each other's files; each drawing loads it in a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="noar_pycell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/noar_core.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# cut above each metal: layer, size, space, enclosure
CUTS = {
    "m1": ("via1", 0.19, 0.29, 0.05), "m2": ("via2", 0.19, 0.29, 0.05),
    "m3": ("via3", 0.19, 0.29, 0.05), "m4": ("via4", 0.19, 0.29, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42), "tm1": ("topvia2", 0.9, 1.06, 0.5),
}

# outline, with a metal5 vss ring of width EDGE. The ESD diodes take a strip of height STRIP along the bottom edge:
# the rest of the core is drawn above y = 0, the strip below it, and the finished cell is moved up by STRIP.
WIDTH = 294.6
HEIGHT = 138.7
EDGE = 3.0
STRIP = 15.0
BOTTOM = -STRIP

# finger rows
PITCH = 0.51
DUMMY_GAP = 0.4
COLUMN_GAP = 1.0
DRAIN_GAP = 0.6
GATE_REACH = 0.66
RING = 0.78
RING_CLEAR = 1.0
COLLECTOR = 3.0
LINE = 0.6
OVERLAP = 2.0

# source and drain buses are kept apart, and so are the stripes, to hold down the RFIN to L1A coupling
BUS_GAP = 1.0
STRIPE_GAP = 1.5

M1_ARRAY = dict(name="m1", origin=(66.0, 37.78), half=20, finger=5.0, replica=2, replica_finger=5.0,
                rows=[False, True, False, True], stripes=2, source_below=True,
                lines={"replica_gate": ["gate"], "replica_source": ["source"], "replica_x": ["drain"]})
M2_ARRAY = dict(name="m2", origin=(143.0, 33.58), half=12, finger=5.0, replica=2, replica_finger=3.0,
                rows=[True], stripes=2, source_below=False,
                lines={"VG2": ["gate", "drain"], "replica_x": ["source"]})

# lower left corner of each MIM, its width and its length. C1's plate must stay at least 1.64 um below the source
# collector (TM1.b), and C5 is centred on the LD pin, whose edges must stay inside the MIM.
CAPACITORS = {
    "CG1A": (3.6, 3.6, 57.7, 57.7), "CG1B": (3.6, 63.7, 57.7, 57.7),
    "C3A": (173.2, 3.6, 57.7, 57.7), "C3B": (233.3, 3.6, 57.7, 57.7),
    "C1": (64.1, 5.1, 24.0, 24.0),
    "C4": (96.0, 20.6, 44.3, 44.3),
    "C2": (143.0, 7.0, 19.4, 19.4), "C5": (164.15, 3.6, 4.7, 4.7),
}

# metal3 lines between the rf devices and the bias region
CHANNEL_X = (64.0, 171.0)
CHANNEL = {"VG1": 67.0, "replica_source": 68.2, "replica_x": 69.4, "VG2": 70.6, "ENB": 71.8}

# the bias block taps the channel lines below it, the vdd rail and the VG1D stub above it, and the EN line on
# its left; a grounded metal5 plane over its right half holds the VG2 capacitor and joins the vss ring at the top
BIAS_REGION = (84.0, 73.5, 164.0, HEIGHT - 5.7)
VDD_RAIL = (63.0, HEIGHT - 5.1, 171.0, HEIGHT - 3.6)

VSS_CROSS = (61.5, 67.0, 163.0, 70.0)
VSS_SPINE = (92.2, EDGE, 94.7, 67.0)

RG1_CORNER = (64.0, 74.0)
RG2_CORNER = (158.0, 50.0)
POWERDOWN_CORNER = (69.0, 73.5)
PIN_X = {"EN": 72.1, "VG1": 82.8, "VG1D": 85.7, "VDD": 123.7, "GAIN": 172.1}


def grid(value):
    return int(round(value * 200)) * 5


def snap(value):
    return grid(value) / 1000


def bus_zones(height):
    return (0.15, height / 2 - BUS_GAP / 2), (height / 2 + BUS_GAP / 2, height - 0.15)


def merged(spans):
    out = []
    for low, high in sorted(spans):
        if out and low <= out[-1][1] + 1e-6:
            out[-1] = (out[-1][0], max(out[-1][1], high))
        else:
            out.append((low, high))
    return out


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("noar_core")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        (cell or self.top).shapes(self.layers[layer]).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))

    def pcell(self, name, x, y, cell=None, **parameters):
        device = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        (cell or self.top).insert(db.CellInstArray(device.cell_index(), db.Trans(grid(x), grid(y))))
        return device

    def cuts(self, metal, x1, y1, x2, y2, cell=None):
        layer, size, space, enclose = CUTS[metal]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - 2 * enclose + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 - 2 * enclose + space) / (size + space) + 1e-6))
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                self.box(layer, x, y, x + size, y + size, cell)

    def stack(self, x1, y1, x2, y2, low, high, cell=None):
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x1, y1, x2, y2, cell)
        for metal in levels[:-1]:
            self.cuts(metal, x1, y1, x2, y2, cell)

    def label(self, text, metal, x, y):
        number, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.Text(text, grid(x), grid(y)))

    def guard_ring(self, x1, y1, x2, y2):
        side = f"{y2 - y1 - 2 * RING:.3f}u"
        self.pcell("ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{RING}u")
        self.pcell("ptap1", x1, y2 - RING, w=f"{x2 - x1:.3f}u", l=f"{RING}u")
        self.pcell("ptap1", x1, y1 + RING, w=f"{RING}u", l=side)
        self.pcell("ptap1", x2 - RING, y1 + RING, w=f"{RING}u", l=side)
        self.box("m1", x1, y1, x2, y1 + RING)
        self.box("m1", x1, y2 - RING, x2, y2)
        self.box("m1", x1, y1, x1 + RING, y2)
        self.box("m1", x2 - RING, y1, x2, y2)


class Fingers:
    def __init__(self, core, kind, x, y, finger, length, ng, cell=None):
        self.core, self.x, self.y, self.finger, self.length, self.ng = core, x, y, finger, length, ng
        self.pitch = length + 0.38
        self.width = ng * self.pitch + 0.3
        core.pcell(kind, x, y, cell, model=f"sg13_lv_{kind}", w=f"{snap(finger * ng)}u", l=f"{length}u", ng=ng)

    def strip(self, k):
        return self.x + k * self.pitch + 0.15

    def poly(self, k):
        left = self.x + 0.34 + k * self.pitch
        return left, left + self.length

    def vias(self, strips, y1, y2, bus=True):
        for k in strips:
            centre = self.strip(k)
            self.core.box("m1", centre - 0.105, self.y + y1, centre + 0.105, self.y + y2)
            self.core.cuts("m1", centre - 0.105, self.y + y1, centre + 0.105, self.y + y2)
            if not bus:
                self.core.box("m2", centre - 0.15, self.y + y1, centre + 0.15, self.y + y2)
        if bus:
            self.core.box("m2", self.strip(min(strips)) - 0.15, self.y + y1, self.strip(max(strips)) + 0.15, self.y + y2)
        return self.strip(min(strips)) - 0.15, self.y + y1, self.strip(max(strips)) + 0.15, self.y + y2

    # a poly bar past the active end, contacted over each finger, with its metal1 bar returned
    def gate(self, fingers, above=False, bar=None):
        y1, y2 = (self.finger + 0.18, self.finger + 0.66) if above else (-0.66, -0.18)
        y1, y2 = (self.y + y1, self.y + y2) if bar is None else bar
        centres = [sum(self.poly(k)) / 2 for k in fingers]
        left = min(self.poly(min(fingers))[0], centres[0] - 0.15)
        right = max(self.poly(max(fingers))[1], centres[-1] + 0.15)
        self.core.box("poly", left, y1, right, y2)
        middle = (y1 + y2) / 2 + (0.05 if above else -0.05)
        for centre in centres:
            self.core.box("cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        metal = (centres[0] - 0.2, middle - 0.15, centres[-1] + 0.2, middle + 0.15)
        self.core.box("m1", *metal)
        return metal


def finger_row(core, spec):
    row = core.layout.create_cell(spec["name"] + "_row")
    half, finger = spec["half"], spec["finger"]
    replica, replica_finger = spec["replica"], spec["replica_finger"]
    main_width = half * PITCH + 0.3
    replica_width = replica * PITCH + 0.3
    xa = 0.81 + DUMMY_GAP
    xr = xa + main_width + COLUMN_GAP
    xb = xr + replica_width + COLUMN_GAP
    xd = xb + main_width + DUMMY_GAP
    spec.update(main_width=main_width, replica_width=replica_width, xa=xa, xr=xr, xb=xb, xd=xd,
                row_width=xd + 0.81, column=(xa + main_width, xb))

    # devices
    for x in (0.0, xd):
        core.pcell("nmos", x, 0, row, model="sg13_lv_nmos", w=f"{finger}u", l="0.13u", ng=1)
    for x in (xa, xb):
        core.pcell("nmos", x, 0, row, model="sg13_lv_nmos", w=f"{half * finger}u", l="0.13u", ng=half)
    core.pcell("nmos", xr, 0, row, model="sg13_lv_nmos", w=f"{replica * replica_finger}u", l="0.13u", ng=replica)

    # gate bars below the active
    for x, count in ((xa, half), (xb, half), (xr, replica)):
        width = count * PITCH + 0.3
        core.box("poly", x + 0.25, -GATE_REACH, x + width - 0.25, -0.18, row)
        core.box("m1", x + 0.275, -GATE_REACH, x + width - 0.275, -0.35, row)
        for k in range(count):
            centre = x + 0.405 + k * PITCH
            core.box("cont", centre - 0.08, -0.56, centre + 0.08, -0.40, row)

    # dummies have gate, source and drain on vss, because LVS drops only devices whose three terminals share a net
    for x in (0.0, xd):
        core.box("poly", x + 0.255, -GATE_REACH, x + 0.555, -0.18, row)
        core.box("cont", x + 0.325, -0.56, x + 0.485, -0.40, row)
        core.box("m1", x + 0.07, -GATE_REACH, x + 0.74, finger, row)

    # source and drain buses on metal2, the drain bus running on into the gap to the next row
    def buses(x, count, height, left, right):
        source, drain = bus_zones(height)
        for k in range(count + 1):
            strip = x + k * PITCH
            low, high = source if k % 2 == 0 else drain
            core.box("m1", strip + 0.045, low, strip + 0.255, high, row)
            core.cuts("m1", strip + 0.045, low, strip + 0.255, high, row)
        core.box("m2", left, source[0], right, source[1], row)
        reach = height + DRAIN_GAP / 2 if height == finger else drain[1]
        core.box("m2", left, drain[0], right, reach, row)

    buses(xa, half, finger, xa, xa + main_width)
    buses(xb, half, finger, xb, xb + main_width)
    buses(xr, replica, replica_finger, spec["column"][0] + 0.3, spec["column"][1] - 0.3)
    return row


def transistor_array(core, spec):
    row = finger_row(core, spec)
    ox, oy = spec["origin"]
    finger, replica_finger = spec["finger"], spec["replica_finger"]
    xa, xb, xr, xd = spec["xa"], spec["xb"], spec["xr"], spec["xd"]
    main_width = spec["main_width"]
    column = spec["column"]

    # rows stacked with drain sides and gate sides facing
    placed, y = [], 0.0
    for index, mirror in enumerate(spec["rows"]):
        if index:
            y += DRAIN_GAP if mirror else 2 * GATE_REACH
        placed.append((y, mirror))
        anchor = oy + y + (finger if mirror else 0)
        transform = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, grid(ox), grid(anchor))
        core.top.insert(db.CellInstArray(row.cell_index(), transform))
        y += finger

    spans = {key: [] for key in ("gate", "bar", "source", "drain", "replica_source", "replica_drain", "tie")}
    for base, mirror in placed:
        def span(a, b):
            ends = [oy + base + (finger - value if mirror else value) for value in (a, b)]
            return min(ends), max(ends)
        spans["gate"].append(span(-GATE_REACH, -0.18))
        spans["bar"].append(span(-GATE_REACH, -0.35))
        source, drain = bus_zones(finger)
        spans["source"].append(span(*source))
        spans["drain"].append(span(drain[0], finger + DRAIN_GAP / 2))
        source, drain = bus_zones(replica_finger)
        spans["replica_source"].append(span(*source))
        spans["replica_drain"].append(span(*drain))
        spans["tie"].append(span(1.5, 3.5))
    gates = merged(spans["gate"])
    bars = merged(spans["bar"])
    drains = merged(spans["drain"])
    lowest = min(gates[0][0], oy)
    highest = max(gates[-1][1], oy + y)
    join_below = gates[0][0] < oy

    # gate straps over the dummies on metal2, joined past the outer gate zone
    straps = (ox + 0.1, ox + 0.7), (ox + xd + 0.1, ox + xd + 0.7)
    join = (lowest - 0.84, lowest - 0.3) if join_below else (highest + 0.3, highest + 0.84)
    for left, right in straps:
        core.box("m2", left, min(join[0], bars[0][0]), right, max(join[1], bars[-1][1]))
    core.box("m2", straps[0][0], join[0], straps[1][1], join[1])
    for y1, y2 in bars:
        left_via, right_via = ox + xa + 0.42, ox + xb + main_width - 0.42
        core.cuts("m1", left_via - 0.145, y1, left_via + 0.145, y2)
        core.cuts("m1", right_via - 0.145, y1, right_via + 0.145, y2)
        core.box("m2", straps[0][0], y1, left_via + 0.145, y2)
        core.box("m2", right_via - 0.145, y1, straps[1][1], y2)

    # replica terminals up to their lines in the middle column, on metal4
    lines = {}
    for k, (net, roles) in enumerate(spec["lines"].items()):
        x = ox + column[0] + 0.36 + k * 1.0
        lines[net] = [x, x + LINE, 1e9]
        for role in roles:
            if role == "gate":
                centre = ox + xr + spec["replica_width"] / 2
                for y1, y2 in bars:
                    core.cuts("m1", centre - 0.145, y1, centre + 0.145, y2)
                    core.box("m2", x, y1, centre + 0.145, y2)
                    core.stack(x, y1, x + LINE, y2, "m2", "m4")
                    lines[net][2] = min(lines[net][2], y1)
            else:
                for y1, y2 in merged(spans["replica_" + role]):
                    core.stack(x, y1, x + LINE, y2, "m2", "m4")
                    lines[net][2] = min(lines[net][2], y1)

    ring = (ox - RING_CLEAR - RING, min(join[0], lowest) - RING_CLEAR - RING,
            ox + spec["row_width"] + RING_CLEAR + RING, max(join[1], highest) + RING_CLEAR + RING)
    below = (ring[1] - 0.5 - COLLECTOR, ring[1] - 0.5)
    above = (ring[3] + 0.5, ring[3] + 0.5 + COLLECTOR)
    collectors = {"source": below, "drain": above} if spec["source_below"] else {"source": above, "drain": below}

    # metal3 stripes from the buses out to the collectors
    width = (main_width - (spec["stripes"] - 1) * STRIPE_GAP) / spec["stripes"]
    for start in (xa, xb):
        for k in range(spec["stripes"]):
            role = "source" if k % 2 == 0 else "drain"
            buses = spans["source"] if role == "source" else drains
            x1 = ox + start + k * (width + STRIPE_GAP)
            ends = [value for bus in buses for value in bus] + list(collectors[role])
            core.box("m3", x1, min(ends), x1 + width, max(ends))
            for y1, y2 in buses:
                core.cuts("m2", x1, y1, x1 + width, y2)

    # collectors up to topmetal1, with no metal4 across the column where the replica lines leave
    x1, x2 = ox + xa, ox + xb + main_width
    for y1, y2 in collectors.values():
        if y1 > oy:
            core.stack(x1, y1, ox + column[0], y2, "m3", "m5")
            core.stack(ox + column[1], y1, x2, y2, "m3", "m5")
            core.box("m3", x1, y1, x2, y2)
        else:
            core.stack(x1, y1, x2, y2, "m3", "m5")
        core.stack(x1, y1, x2, y2, "m5", "tm1")

    # ring, with the dummies tied to it
    core.guard_ring(*ring)
    for y1, y2 in spans["tie"]:
        core.box("m1", ring[0] + RING, y1, ox + 0.3, y2)
        core.box("m1", ox + xd + 0.5, y1, ring[2] - RING, y2)

    return dict(ring=ring, join=join, straps=straps, lines=lines,
                collectors={role: (x1, y1, x2, y2) for role, (y1, y2) in collectors.items()})


# the PCell insets the topmetal1 plate up to 0.5 um inside the MIM, and MIM.e flags topmetal1 edges that
# touch or run within 0.6 um outside a MIM edge, so a route must cross the edge square and overlap the plate
def capacitors(core):
    plates = {}
    for name, (x, y, width, length) in CAPACITORS.items():
        device = core.pcell("cmim", x, y, model="cap_cmim", w=f"{width}u", l=f"{length}u")
        plate = device.dbbox_per_layer(core.layers["tm1"])
        plates[name] = (x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)
    return plates


def ringed_resistor(core, corner, width, length):
    x, y = corner
    rx = x + RING + RING_CLEAR + 0.2
    ry = y + RING + RING_CLEAR + 0.61
    core.pcell("rppd", rx, ry, model="res_rppd", w=f"{width}u", l=f"{length}u", b=0)
    ring = (x, y, rx + width + 0.2 + RING_CLEAR + RING, ry + length + 0.61 + RING_CLEAR + RING)
    core.guard_ring(*ring)
    bottom = (rx + 0.02, ry - 0.43, rx + width - 0.02, ry - 0.13)
    top = (rx + 0.02, ry + length + 0.13, rx + width - 0.02, ry + length + 0.43)
    return ring, bottom, top


def powerdown(core):
    ox, oy = POWERDOWN_CORNER
    nmos = {"inverter_n": (2.0, 0.5), "pull_vg1": (4.0, 1.0), "pull_vg2": (6.0, 1.0)}
    for x, w in nmos.values():
        core.pcell("nmos", ox + x, oy + 2.5, model="sg13_lv_nmos", w=f"{w}u", l="0.13u", ng=1)
    core.pcell("pmos", ox + 10.5, oy + 2.5, model="sg13_lv_pmos", w="1u", l="0.13u", ng=1)
    core.pcell("ntap1", ox + 8.5, oy + 2.5, w="1u", l="1u")
    core.box("nwell", ox + 8.0, oy + 1.7, ox + 11.9, oy + 4.3)
    core.guard_ring(ox, oy, ox + 13.28, oy + 6.5)

    # inverter gates (EN) contacted below, pull-down gates (ENB) above
    for x in (2.0, 10.5):
        centre = ox + x + 0.405
        core.box("poly", centre - 0.15, oy + 1.84, centre + 0.15, oy + 2.32)
        core.box("cont", centre - 0.08, oy + 1.94, centre + 0.08, oy + 2.10)
        core.box("m1", centre - 0.145, oy + 1.84, centre + 0.145, oy + 2.2)
        core.cuts("m1", centre - 0.145, oy + 1.84, centre + 0.145, oy + 2.2)
    core.box("m2", ox + 2.26, oy + 1.84, ox + 11.05, oy + 2.2)
    for x in (4.0, 6.0):
        centre = ox + x + 0.405
        core.box("poly", centre - 0.15, oy + 3.68, centre + 0.15, oy + 4.16)
        core.box("cont", centre - 0.08, oy + 3.82, centre + 0.08, oy + 3.98)
    core.box("m1", ox + 2.58, oy + 3.77, ox + 11.24, oy + 4.03)

    # inverter drains up to the ENB bar, sources to vss and vdd
    core.box("m1", ox + 2.58, oy + 3.0, ox + 2.74, oy + 4.03)
    core.box("m1", ox + 11.08, oy + 3.5, ox + 11.24, oy + 4.03)
    core.box("m1", ox + RING, oy + 2.55, ox + 2.23, oy + 2.95)
    core.box("m1", ox + 9.0, oy + 2.7, ox + 10.73, oy + 3.1)
    for x in (4.0, 6.0):
        core.box("m1", ox + x + 0.07, oy + RING, ox + x + 0.23, oy + 2.5)

    # exits on metal4
    exits = {}
    for net, x in (("VG1", 4.0), ("VG2", 6.0)):
        core.box("m1", ox + x + 0.555, oy + 2.6, ox + x + 0.765, oy + 3.4)
        core.cuts("m1", ox + x + 0.555, oy + 2.6, ox + x + 0.765, oy + 3.4)
        core.stack(ox + x + 0.36, oy + 2.6, ox + x + 0.96, oy + 3.4, "m2", "m4")
        exits[net] = (ox + x + 0.36, ox + x + 0.96, oy + 3.4)
    core.stack(ox + 7.6, oy + 3.7, ox + 8.2, oy + 4.1, "m1", "m4")
    exits["ENB"] = (ox + 7.6, ox + 8.2, oy + 4.1)
    core.stack(ox + 8.58, oy + 2.68, ox + 9.42, oy + 3.32, "m1", "m4")
    exits["VDD"] = (ox + 8.7, ox + 9.3, oy + 2.68)
    en = PIN_X["EN"]
    core.stack(en, oy + 1.84, en + LINE, oy + 2.2, "m2", "m4")
    exits["EN"] = (en, en + LINE, oy + 1.84)
    return exits


# metal5 ring, the line above the diode strip, cross line and spine, joined by the grounded capacitors' bottom plates
# and by every guard ring
def vss_mesh(core, rings):
    core.box("m5", 0, BOTTOM, WIDTH, BOTTOM + EDGE)
    core.box("m5", 0, HEIGHT - EDGE, WIDTH, HEIGHT)
    core.box("m5", 0, BOTTOM, EDGE, HEIGHT)
    core.box("m5", WIDTH - EDGE, BOTTOM, WIDTH, HEIGHT)
    core.box("m5", 0, 0, WIDTH, EDGE)
    core.box("m5", *VSS_CROSS)
    core.box("m5", *VSS_SPINE)

    m1 = rings["m1"]
    core.stack(m1[0] + RING, m1[1], m1[0] + RING + 1.6, m1[1] + RING, "m1", "m5")
    core.box("m5", m1[0] + RING, 29.5, m1[0] + RING + 1.6, m1[1] + RING)
    core.stack(m1[2] - RING, m1[1] + 5.0, m1[2], m1[3] - 5.0, "m1", "m5")

    m2 = rings["m2"]
    core.stack(m2[2] - RING, 34.0, m2[2], 36.0, "m1", "m5")
    core.box("m5", m2[2] - RING, 34.0, 173.0, 36.0)

    for x in (RG1_CORNER[0], POWERDOWN_CORNER[0]):
        core.stack(x, 76.0, x + RING, 78.0, "m1", "m5")
    core.box("m5", 61.5, 76.0, POWERDOWN_CORNER[0] + RING, 78.0)

    rg2 = rings["rg2"]
    core.stack(rg2[2] - RING, 55.0, rg2[2], 57.0, "m1", "m5")
    core.box("m5", rg2[2] - RING, 55.0, 173.0, 57.0)


def channel(core, lines):
    for net, y in CHANNEL.items():
        core.box("m3", CHANNEL_X[0], y, CHANNEL_X[1], y + LINE)
    for net, x1, x2, low in lines:
        y = CHANNEL[net]
        core.box("m4", x1, min(low, y), x2, max(low, y + LINE))
        core.cuts("m3", x1, y, x2, y + LINE)


# pmos mirror bank: two row pairs of 4 um by 0.5 um fingers, the upper halves of the split-length cells on the
# supply side of a shared gate bar and the lower halves under them
BANK_TOP = [
    [("feed_mid", 30), ("diode_mid", 3), ("mirror_mid", 8), ("tail", 3)],
    [("feed_mid", 30), ("diode_mid", 3), ("mirror_mid", 7), ("vcas", 1), ("slew_node", 1)],
]
BANK_BOTTOM = [("feed_mid", "VG2", 20), ("diode_mid", "pbias", 2), ("mirror_mid", "nbias", 5)]
BANK_LINES = [["VG2", "nbias", "pbias", "tail"], ["VG2", "nbias", "pbias", "vcas", "slew_node"]]
BANK_RISERS = 54.42  # from the bank's left edge, clear of the nmos block's taps
LOWER, UPPER = bus_zones(4.0)
STUB = 0.5
LINE_PITCH = 1.1


def spread(x1, x2, width, count):
    step = (x2 - x1 - width) / max(1, count - 1)
    return [snap(x1 + k * step if count > 1 else (x1 + x2 - width) / 2) for k in range(count)]


def riser(core, x, y1, y2):
    core.box("m3", x, y1, x + STUB, y2)
    core.cuts("m3", x, y1, x + STUB, y1 + LINE)
    core.cuts("m3", x, y2 - LINE, x + STUB, y2)


def pmos_row(core, x, y, devices, gap=0.5):
    placed = [Fingers(core, "pmos", x, y, 4.0, 0.5, 1)]
    x += placed[0].width + gap
    for _, count in devices:
        placed.append(Fingers(core, "pmos", x, y, 4.0, 0.5, count))
        x += placed[-1].width + gap
    placed.append(Fingers(core, "pmos", x, y, 4.0, 0.5, 1))
    return placed


def row_pair(core, x, y, top, width, lines):
    line_y = {net: y + k * LINE_PITCH for k, net in enumerate(lines)}
    yb = y + len(lines) * LINE_PITCH + 0.5
    yt = yb + 5.0
    upper = pmos_row(core, x, yt, top)

    # the lower row is placed with its diode half centred under the upper one
    feed_width, diode_width = (BANK_BOTTOM[k][2] * 0.88 + 0.3 for k in (0, 1))
    start = upper[2].x + (upper[2].width - diode_width) / 2 - feed_width - 1.18 - 2 * 0.5
    lower = pmos_row(core, snap(start), yb, [(net, count) for _, net, count in BANK_BOTTOM])
    tap = x + 2.28
    reach, drops = {net: [] for net in lines}, [(tap, line_y["pbias"])]
    for row in (upper, lower):
        core.box("psd", row[0].x - 0.18, row[0].y - 0.3, row[-1].x + row[-1].width + 0.18, row[0].y + 4.3)

    # shared pbias bar, held off the lower row's dummy gates where it meets the upper halves
    bar = (yb + 4.18, yb + 4.82)
    first, last = upper[1], upper[-2]
    for device in upper[1:-1]:
        device.gate(list(range(device.ng)), bar=(bar[0] + 0.18, bar[1]))
    for device in lower[1:-1]:
        metal = device.gate(list(range(device.ng)), bar=bar)
    core.box("poly", first.poly(0)[0], bar[0] + 0.18, last.poly(last.ng - 1)[1], bar[1])
    core.box("m1", first.poly(0)[0] + 0.025, metal[1], last.poly(last.ng - 1)[1] - 0.025, metal[3])
    core.box("m2", tap, metal[1] - 0.1, tap + STUB, metal[3] + 0.1)
    core.cuts("m1", tap, metal[1], tap + STUB, metal[3])
    core.box("m3", tap, line_y["pbias"], tap + STUB, metal[3])
    core.cuts("m2", tap, metal[1], tap + STUB, metal[3])
    core.cuts("m3", tap, line_y["pbias"], tap + STUB, line_y["pbias"] + LINE)
    reach["pbias"].append(tap)

    # buses: sources in the upper zone, drains in the lower
    for device in upper[1:-1] + lower[1:-1]:
        device.vias(range(0, device.ng + 1, 2), *UPPER)
        device.vias(range(1, device.ng + 1, 2), *LOWER)

    # outputs down to their lines
    outputs = [(device, yb, net) for device, (_, net, _) in zip(lower[1:-1], BANK_BOTTOM)]
    outputs += [(device, yt, net) for device, (net, _) in zip(upper[4:-1], top[3:])]
    for device, base, net in outputs:
        x1, x2 = device.strip(1) - 0.15, device.strip(device.ng - 1 + device.ng % 2) + 0.15
        for sx in spread(x1, x2, STUB, max(1, int((x2 - x1) / 2.6))):
            core.box("m3", sx, line_y[net], sx + STUB, base + LOWER[1])
            core.cuts("m2", sx, base + LOWER[0], sx + STUB, base + LOWER[1])
            core.cuts("m3", sx, line_y[net], sx + STUB, line_y[net] + LINE)
            reach[net].append(sx)
            drops.append((sx, line_y[net]))

    # supply stubs
    stubs = []
    for device in upper[1:-1]:
        x1, x2 = device.strip(0) - 0.15, device.strip(device.ng - device.ng % 2) + 0.15
        for sx in spread(x1, x2, STUB, max(1, int((x2 - x1) / 2.6) + 1)):
            core.cuts("m2", sx, yt + UPPER[0], sx + STUB, yt + UPPER[1])
            stubs.append(sx)

    # middle nets down to the lower halves; one stripe in each column, clear of every stub, also joins the pairs
    taken = stubs + [sx for device, base, net in outputs if base == yb for sx in reach[net]]
    joins = []
    for device, below in zip(upper[1:4], lower[1:-1]):
        x1 = max(device.strip(1), below.strip(0)) - 0.15
        x2 = min(device.strip(device.ng - 1 + device.ng % 2), below.strip(below.ng)) + 0.15
        join = next(snap(x1 + k * 0.05) for k in range(int((x2 - x1 - STUB) / 0.05) + 1)
                    if all(abs(x1 + k * 0.05 - other) >= STUB + 0.25 for other in taken))
        joins.append(join)
        stripes = [sx for sx in spread(x1, x2, STUB, max(1, int((x2 - x1) / 2.6))) if abs(sx - join) >= STUB + 0.25]
        for sx in stripes + [join]:
            core.box("m3", sx, yb + UPPER[0], sx + STUB, yt + LOWER[1])
            core.cuts("m2", sx, yb + UPPER[0], sx + STUB, yb + UPPER[1])
            core.cuts("m2", sx, yt + LOWER[0], sx + STUB, yt + LOWER[1])

    # dummies shorted to the supply: upper ones up to a metal1 line, lower ones out to the well ties
    rail = (yt + 4.35, yt + 4.95)
    for device in (upper[0], upper[-1]):
        device.gate([0], above=True)
        core.box("m1", device.x + 0.07, device.y, device.x + 0.83 + 0.28, rail[1])
    for device in (lower[0], lower[-1]):
        device.gate([0])
        core.box("m1", device.x + 0.07, device.y - 0.6, device.x + 1.11, device.y + 4.0)
    core.box("m1", x - 1.8, yb - 0.6, lower[0].x + 1.11, yb - 0.34)
    core.box("m1", lower[-1].x + 0.07, yb - 0.6, x + width + 1.8, yb - 0.34)
    core.box("m1", x - 1.8, rail[0], x + width + 1.8, rail[1])
    return dict(lines=line_y, reach=reach, drops=drops, stubs=stubs, joins=joins, supply=(yt + UPPER[0], rail), yb=yb, yt=yt, top=yt + 4.0)


def pmos_bank(core, x, y):
    width = max(sum(count * 0.88 + 0.3 for _, count in row) + 2 * 1.18 + (len(row) + 1) * 0.5 for row in BANK_TOP)
    lower = row_pair(core, x, y, BANK_TOP[1], width, BANK_LINES[1])
    supply = lower["supply"][1]
    upper = row_pair(core, x, supply[1] + 0.55, BANK_TOP[0], width, BANK_LINES[0])

    # supply: lower stubs onto a metal4 line over the metal1 one, upper stubs up to the rail
    core.box("m4", x - 1.8, supply[0], x + width, supply[1])
    for sx in lower["stubs"]:
        core.box("m3", sx, lower["supply"][0], sx + STUB, supply[1])
        core.cuts("m3", sx, supply[0], sx + STUB, supply[1])
    for sx in upper["stubs"]:
        core.box("m3", sx, upper["supply"][0], sx + STUB, VDD_RAIL[3])

    # well, its ties at both ends, and a supply riser on the left
    bottom, top = lower["yb"] - 1.0, upper["top"] + 1.2
    core.box("nwell", x - 2.3, bottom, x + width + 2.3, top)
    for tx in (x - 1.8, x + width + 0.8):
        core.pcell("ntap1", tx, bottom + 0.5, w="1u", l=f"{snap(top - bottom - 1.0)}u")
    core.pcell("ntap1", x - 0.3, supply[1] - 0.03, w=f"{snap(width + 0.6)}u", l="1u")
    core.stack(x - 1.8, supply[0], x - 0.8, supply[1], "m1", "m4")
    core.box("m3", x - 1.8, supply[0], x - 1.2, VDD_RAIL[3])

    # the pairs' middle nets joined through the supply and the upper pair's lines
    for sx in lower["joins"]:
        core.box("m3", sx, lower["yt"] + LOWER[0], sx + STUB, upper["yb"] + UPPER[1])
        core.cuts("m2", sx, lower["yt"] + LOWER[0], sx + STUB, lower["yt"] + LOWER[1])
        core.cuts("m2", sx, upper["yb"] + UPPER[0], sx + STUB, upper["yb"] + UPPER[1])

    # the upper pair's lines join the lower pair's on the right
    right = x + BANK_RISERS
    for net, ly in upper["lines"].items():
        if net not in lower["lines"]:
            core.box("m4", x - 1.8, ly, max(upper["reach"][net]) + STUB, ly + LINE)
            continue
        core.box("m4", x - 1.8, ly, right + STUB, ly + LINE)
        riser(core, right, lower["lines"][net], ly + LINE)
        right += STUB + 0.5
    for net, ly in lower["lines"].items():
        core.box("m4", x - 1.8, ly, max(right, x + BANK_RISERS + STUB), ly + LINE)
    return dict(lines=lower["lines"], upper_lines=upper["lines"], drops=lower["drops"], supply=supply[1])


# nmos block: the constant-gm array (dummy, four wide cells around the unit, dummy) between the start-up
# devices and the cascode bias, with three metal2 buses across the array (core, wide_drain, nbias)
SPLIT = (0.15, 1.45), (1.85, 3.15), (3.55, 4.85)
NMOS_ROW = [("off", 0.5, 0.13, 1, 0.4), ("clear", 0.5, 0.13, 1, 0.6), ("kick", 1.0, 1.0, 1, 0.6),
            ("sense", 5.0, 0.13, 1, 0.4), ("dummy_left", 5.0, 0.13, 1, 0.4)]
NMOS_ROW += [(name, 5.0, 0.13, 2 if name == "unit" else 4, 0.4) for name in ("wide1", "wide2", "unit", "wide3", "wide4")]
NMOS_ROW += [("dummy_right", 5.0, 0.13, 1, 0.6), ("cascode", 5.0, 0.5, 2, 0.6), ("copy", 5.0, 0.5, 1, 0.6),
             ("level", 5.0, 0.13, 1, 0.0)]


def nmos_block(core, x, y, lines, drops):
    yr = y + RING + RING_CLEAR
    cx, devices = x + RING + RING_CLEAR, {}
    for name, finger, length, ng, gap in NMOS_ROW:
        devices[name] = Fingers(core, "nmos", cx, yr, finger, length, ng)
        cx += devices[name].width + gap
    ring = (x, y, cx + RING_CLEAR + RING, yr + 5.0 + RING_CLEAR + RING)
    core.guard_ring(*ring)
    top = ring[3] - RING
    d = devices
    wide = [d[name] for name in ("wide1", "wide2", "wide3", "wide4")]
    low, middle, high = SPLIT

    def up(device, k, from_y):
        centre = device.strip(k)
        core.box("m1", centre - 0.08, from_y, centre + 0.08, top + 0.1)

    def down(device, k):
        centre = device.strip(k)
        core.box("m1", centre - 0.08, yr - 0.4, centre + 0.08, yr + 0.1)

    # gates
    for cell in wide + [d["unit"]]:
        bar = cell.gate(list(range(cell.ng)))
    core.box("poly", d["wide1"].poly(0)[0], yr - 0.66, d["wide4"].poly(3)[1], yr - 0.18)
    core.box("m1", d["wide1"].poly(0)[0], bar[1], d["wide4"].poly(3)[1], bar[3])
    sense = d["sense"].gate([0])
    kick = d["kick"].gate([0])
    enb = d["off"].gate([0])
    d["clear"].gate([0])
    core.box("poly", d["off"].poly(0)[0], yr - 0.66, d["clear"].poly(0)[1] + 0.085, yr - 0.18)
    core.box("m1", enb[0], enb[1], d["clear"].strip(0) + 0.5, enb[3])
    level = d["level"].gate([0])
    vcas = d["cascode"].gate([0, 1])
    d["copy"].gate([0])
    core.box("poly", d["cascode"].poly(0)[0], yr - 0.66, d["copy"].poly(0)[1], yr - 0.18)
    core.box("m1", vcas[0], vcas[1], d["copy"].strip(1) + 0.08, vcas[3])

    # dummies and sources on the ring
    for name in ("dummy_left", "dummy_right"):
        d[name].gate([0])
        core.box("m1", d[name].x + 0.07, yr - 0.6, d[name].x + 0.74, top + 0.1)
    for k in (0, 2):
        up(d["unit"], k, yr + 5.0)
    for name in ("sense", "level"):
        up(d[name], 0, yr + 5.0)
    for name in ("off", "clear", "kick"):
        up(d[name], 0, yr + d[name].finger)

    # array buses
    for cell in wide:
        cell.vias((0, 2, 4), *low, bus=False)
        cell.vias((1, 3), *middle, bus=False)
    d["unit"].vias((1,), *high)
    down(d["unit"], 1)
    core.box("m2", wide[0].strip(0) - 0.15, yr + low[0], wide[3].strip(4) + 0.15, yr + low[1])
    d["cascode"].vias((0, 2), *middle, bus=False)
    core.box("m2", wide[0].strip(1) - 0.15, yr + middle[0], d["cascode"].strip(2) + 0.15, yr + middle[1])

    # cascode bias: the copy is diode-connected onto the shared vcas bar, the level onto its own
    d["copy"].vias((0,), *low, bus=False)
    d["level"].vias((1,), *low, bus=False)
    core.box("m2", d["copy"].strip(0) - 0.15, yr + low[0], d["level"].strip(1) + 0.15, yr + low[1])
    down(d["copy"], 1)
    centre = d["level"].strip(1)
    core.box("m1", level[0], level[1], centre + 0.08, level[3])
    core.box("m1", centre - 0.08, level[1], centre + 0.08, yr + 0.1)

    # start node on metal2 at mid height: sense drain, clear drain, kick gate
    d["sense"].vias((1,), *middle, bus=False)
    clear = d["clear"].strip(1)
    core.box("m1", clear - 0.08, yr + 0.3, clear + 0.08, yr + middle[1])
    d["clear"].vias((1,), *middle, bus=False)
    kick_x = sum(d["kick"].poly(0)) / 2
    core.box("m2", kick_x - 0.15, kick[1], kick_x + 0.15, yr + middle[1])
    core.cuts("m1", kick_x - 0.15, kick[1], kick_x + 0.15, kick[3])
    core.box("m2", clear - 0.15, yr + middle[0], d["sense"].strip(1) + 0.15, yr + middle[1])
    start = (clear - 0.15, yr + middle[0])

    # nbias from the array bar to the sense gate and the off switch
    left = d["wide1"].poly(0)[0]
    core.cuts("m1", left, bar[1], left + 0.3, bar[3])
    centre = sum(d["sense"].poly(0)) / 2
    core.cuts("m1", centre - 0.15, sense[1], centre + 0.15, sense[3])
    core.box("m2", centre - 0.15, bar[1] - 0.02, left + 0.3, bar[3] + 0.02)

    # outputs up to the bank lines, clear of the bank's own drops
    def free(x1, line):
        while any(abs(x1 - sx) < STUB + 0.35 and low_y < line + LINE for sx, low_y in drops):
            x1 += 0.2
        return x1

    taps = [("nbias", d["unit"].strip(1) - 0.25, yr + high[0]), ("pbias", d["cascode"].strip(1) - 0.25, yr + high[0]),
            ("vcas", d["copy"].strip(1) - 0.25, yr + high[0])]
    d["cascode"].vias((1,), *high, bus=False)
    d["copy"].vias((1,), *high, bus=False)
    centre = d["kick"].strip(1)
    core.box("m1", centre - 0.08, yr + 0.3, centre + 0.08, yr + high[1])
    d["kick"].vias((1,), *high, bus=False)
    centre = d["off"].strip(1)
    core.box("m1", centre - 0.08, yr + 0.3, centre + 0.08, yr + high[1])
    d["off"].vias((1,), *high, bus=False)
    taps += [("pbias", d["kick"].strip(1) - 0.25, yr + high[0]), ("nbias", d["off"].strip(1) - 0.25, yr + high[0])]
    for net, x1, y1 in taps:
        line = lines[net]
        x2 = free(x1, line)
        core.box("m2", x1, y1, x2 + STUB, y1 + 0.5)
        core.box("m3", x2, y1, x2 + STUB, line + LINE)
        core.cuts("m2", x2, y1, x2 + STUB, y1 + 0.5)
        core.cuts("m3", x2, line, x2 + STUB, line + LINE)

    return dict(ring=ring, start=start, enb=enb, core=(wide[0].strip(0), yr + low[0]))


# error amplifier: pmos pair A B B A on a shared tail with the slew mirror and the pbias switch beside it,
# over a ring holding the nmos mirror pair (one diffusion, shared source) and the slew devices
def amplifier(core, x, y, lines):
    yb = y + RING + RING_CLEAR
    ya = yb + 3.8
    ring = (x, y, 105.6, ya + 2.0 + RING_CLEAR + RING)
    core.guard_ring(*ring)
    row_b = x + RING + RING_CLEAR
    switch = Fingers(core, "nmos", row_b, yb, 1.0, 0.13, 1)
    sense = Fingers(core, "nmos", switch.x + switch.width + 0.6, yb, 2.0, 1.0, 2)
    out = Fingers(core, "nmos", sense.x + sense.width + 0.6, yb, 2.0, 1.0, 4)
    left = Fingers(core, "nmos", row_b, ya, 2.0, 1.0, 1)
    pair = Fingers(core, "nmos", left.x + left.width + 0.4, ya, 2.0, 1.0, 2)
    right = Fingers(core, "nmos", pair.x + pair.width + 0.4, ya, 2.0, 1.0, 1)
    py = ring[3] + 2.04
    centre = pair.x + pair.width / 2
    inputs = Fingers(core, "pmos", snap(centre - 1.91), py, 5.0, 0.5, 4)
    dummies = [Fingers(core, "pmos", inputs.x - 1.68, py, 5.0, 0.5, 1), Fingers(core, "pmos", inputs.x + 4.32, py, 5.0, 0.5, 1)]
    diode_p = Fingers(core, "pmos", dummies[1].x + 1.78, py, 4.0, 0.5, 1)
    tail_p = Fingers(core, "pmos", diode_p.x + 1.78, py, 4.0, 0.5, 1)
    off = Fingers(core, "pmos", diode_p.x + 4.44, py, 1.0, 0.13, 1)
    core.box("psd", dummies[0].x - 0.18, py - 0.3, off.x + off.width + 0.18, py + 5.3)
    core.box("nwell", x - 0.24, py - 1.0, off.x + off.width + 1.0, py + 6.6)
    core.pcell("ntap1", x, py, w="1u", l="5u")
    vdd = (py + 5.9, py + 6.3)
    core.box("m1", x, vdd[0], off.x + off.width + 0.5, vdd[1])
    core.box("m1", x + 0.1, py + 4.5, x + 0.9, vdd[1])
    for sx in (x + 0.1, off.x + 0.2):
        core.stack(sx, vdd[0], sx + 0.6, VDD_RAIL[3], "m1", "m3")
    top = ring[3] - RING
    bottom = ring[1] + RING

    # nmos sources and dummies on the ring
    for device, k in ((switch, 0), (sense, 0), (sense, 2), (out, 0), (out, 2), (out, 4)):
        core.box("m1", device.strip(k) - 0.08, bottom - 0.1, device.strip(k) + 0.08, device.y + 0.1)
    core.box("m1", pair.strip(1) - 0.08, ya + 1.9, pair.strip(1) + 0.08, top + 0.1)
    for dummy in (left, right):
        dummy.gate([0])
        core.box("m1", dummy.x + 0.07, ya - 0.6, dummy.x + 1.61, top + 0.1)

    # mirror: diode drain onto the pair bar, down to the sense gate, up to the pmos drains
    bar = pair.gate([0, 1])
    gate = sense.gate([0], above=True)
    gx = sum(sense.poly(0)) / 2
    core.box("m1", gx - 0.08, bar[1], bar[2], bar[3])
    core.box("m1", pair.strip(0) - 0.08, bar[1], pair.strip(0) + 0.08, ya + 0.1)
    core.box("m1", gx - 0.08, gate[1], gx + 0.08, bar[3])
    pair.vias((0,), 0.15, 1.85, bus=False)
    pair.vias((2,), 0.15, 1.85, bus=False)
    mirror_x = pair.strip(0) - 0.25
    inputs.vias((0, 4), *SPLIT[2])
    inputs.vias((1, 3), *SPLIT[0])
    inputs.vias((2,), *SPLIT[1], bus=False)
    core.box("m3", mirror_x, ya + 0.15, mirror_x + STUB, py + SPLIT[2][1])
    core.cuts("m2", mirror_x, ya + 0.15, mirror_x + STUB, ya + 1.85)
    core.cuts("m2", mirror_x, py + SPLIT[2][0], mirror_x + STUB, py + SPLIT[2][1])

    # VG1D up the pair's middle drain and on to the pin
    vx = pair.strip(2) - 0.25
    core.box("m2", inputs.strip(2) - 0.15, py + SPLIT[1][0], vx + STUB, py + SPLIT[1][1])
    core.box("m3", vx, ya + 0.15, vx + STUB, py + 6.8)
    core.cuts("m2", vx, ya + 0.15, vx + STUB, ya + 1.85)
    core.cuts("m2", vx, py + SPLIT[1][0], vx + STUB, py + SPLIT[1][1])
    core.cuts("m3", vx, py + 6.3, vx + STUB, py + 6.8)
    pin = PIN_X["VG1D"]
    core.box("m4", pin, py + 6.3, vx + STUB, py + 6.8)
    core.box("m4", pin, py + 6.3, pin + LINE, HEIGHT - EDGE)

    # pmos gates: replica_x on the outer fingers below, reference on the inner ones above
    for k in (0, 3):
        low = inputs.gate([k])
    core.box("m1", inputs.poly(0)[0], low[1], inputs.poly(3)[1], low[3])
    high = inputs.gate([1, 2], above=True)
    for dummy in dummies:
        dummy.gate([0], above=True)
        core.box("m1", dummy.x + 0.07, py, dummy.x + 1.11, vdd[1])

    # slew mirror on the pmos side, tail drain to the tail line
    slew_p = diode_p.gate([0])
    tail_p.gate([0])
    core.box("poly", diode_p.poly(0)[0], py - 0.66, tail_p.poly(0)[1], py - 0.18)
    core.box("m1", slew_p[0], slew_p[1], tail_p.poly(0)[1], slew_p[3])
    core.box("m1", diode_p.strip(1) - 0.08, slew_p[1], diode_p.strip(1) + 0.08, py + 0.1)
    for device, k in ((diode_p, 0), (tail_p, 0), (off, 1)):
        core.box("m1", device.strip(k) - 0.08, device.y + device.finger - 0.1, device.strip(k) + 0.08, vdd[1])
    tail_x = tail_p.strip(1) - 0.25
    tail_p.vias((1,), *LOWER, bus=False)
    tail_line = lines["tail"]
    core.box("m3", tail_x, tail_line, tail_x + STUB, py + LOWER[1])
    core.cuts("m2", tail_x, py + LOWER[0], tail_x + STUB, py + LOWER[1])
    core.cuts("m3", tail_x, tail_line, tail_x + STUB, tail_line + LINE)
    inner_tail = inputs.strip(2) - 0.25 - 0.6
    core.box("m3", inner_tail, tail_line, inner_tail + STUB, py + SPLIT[0][1])
    core.cuts("m2", inner_tail, py + SPLIT[0][0], inner_tail + STUB, py + SPLIT[0][1])
    core.cuts("m3", inner_tail, tail_line, inner_tail + STUB, tail_line + LINE)
    core.box("m4", inner_tail, tail_line, 108.0, tail_line + LINE)

    # slew_p from the output drains up to the pmos bar
    out.vias((1, 3), 0.15, 0.85)
    px = out.strip(3) - 0.25
    core.box("m3", px, yb + 0.15, px + STUB, slew_p[3])
    core.cuts("m2", px, yb + 0.15, px + STUB, yb + 0.85)
    core.box("m2", px, slew_p[1], px + STUB, slew_p[3])
    core.cuts("m1", px, slew_p[1], px + STUB, slew_p[3])
    core.cuts("m2", px, slew_p[1], px + STUB, slew_p[3])

    # slew_node: sense drain, its own diode gate and the output bar, then down to the bank line
    node = sense.gate([1], above=True)
    out.gate([0, 1, 2, 3], above=True)
    core.box("m1", sense.strip(1) - 0.08, yb + 1.9, sense.strip(1) + 0.08, node[3])
    nx = px + STUB + 0.5
    core.box("m1", sense.strip(1) - 0.08, node[1], nx + STUB, node[3])
    core.box("m2", nx, node[1], nx + STUB, node[3])
    core.cuts("m1", nx, node[1], nx + STUB, node[3])
    slew_line = lines["slew_node"]
    core.box("m3", nx, slew_line, nx + STUB, node[3])
    core.cuts("m2", nx, node[1], nx + STUB, node[3])
    core.cuts("m3", nx, slew_line, nx + STUB, slew_line + LINE)
    core.box("m4", nx, slew_line, 108.0, slew_line + LINE)

    # pbias switch: drain from the bank's pbias line, gate from EN
    off_gate = off.gate([0])
    ox = off.strip(0) - 0.25
    off.vias((0,), 0.1, 0.9, bus=False)
    pbias_line = lines["pbias"]
    core.box("m3", ox, pbias_line, ox + STUB, py + 0.9)
    core.cuts("m2", ox, py + 0.1, ox + STUB, py + 0.9)
    core.cuts("m3", ox, pbias_line, ox + STUB, pbias_line + LINE)
    core.box("m4", ox, pbias_line, 108.0, pbias_line + LINE)
    ex = off_gate[2] + 0.4
    en = PIN_X["EN"]
    core.box("m1", off_gate[0], off_gate[1], ex + STUB, off_gate[3])
    core.cuts("m1", ex, off_gate[1], ex + STUB, off_gate[3])
    core.box("m2", ex, ring[3] + 0.3, ex + STUB, off_gate[3])
    core.box("m2", x - 0.8, ring[3] + 0.3, ex + STUB, ring[3] + 0.8)
    core.box("m3", en, ring[3] + 0.3, x - 0.3, ring[3] + 0.8)
    core.cuts("m2", x - 0.8, ring[3] + 0.3, x - 0.3, ring[3] + 0.8)
    core.cuts("m3", en, ring[3] + 0.3, en + LINE, ring[3] + 0.8)

    # divider switch gate from EN on metal2 across the ring
    sw = switch.gate([0], above=True)
    core.box("m2", en, sw[1], sw[2], sw[3])
    core.cuts("m1", sw[0], sw[1], sw[2], sw[3])
    core.box("m3", en, sw[1], en + LINE, sw[3])
    core.cuts("m2", en, sw[1], en + LINE, sw[3])
    core.cuts("m3", en, sw[1], en + LINE, sw[3])
    switch.vias((1,), 0.1, 0.9, bus=False)

    # replica_x from the channel along the left edge
    rx = x - 1.0
    core.box("m2", rx, low[1], low[2], low[3])
    core.cuts("m1", low[2] - 0.6, low[1], low[2], low[3])
    core.stack(rx, low[1], rx + LINE, low[3], "m2", "m4")
    return dict(ring=ring, reference=high, divider_low=(switch.strip(1), yb + 0.1), replica_x=(rx, rx + LINE, low[1]))


# four legs of three bends between two dummies, contacts up under the amplifier ring. Each stripe's l is set
# so that the model's effective length stays the schematic's 144 um, which leaves the drawn centre line 0.94%
# longer, inside the 1% that LVS allows.
DIVIDER_LEG = dict(w=0.5, l=35.455, b=3)
DIVIDER_PITCH = 3.54
CORE_RESISTOR = dict(w=1, l=56, b=0)
REPLICA_RESISTOR = dict(w=10, l=3.09, b=0)


def resistor(core, x, y, transform, w, l, b, kind="rppd"):
    device = core.layout.create_cell(kind, "SG13_dev", {"model": f"res_{kind}", "w": f"{w}u", "l": f"{l}u", "b": str(b)})
    core.top.insert(db.CellInstArray(device.cell_index(), db.Trans(transform, grid(x), grid(y))))
    heads = db.Region(device.begin_shapes_rec(core.layers["m1"])).transformed(db.Trans(transform, grid(x), grid(y)))
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (p.bbox() for p in heads.each()))


def divider(core, x, y, ring_bottom, reference, divider_low, supply_x):
    legs = [resistor(core, x + k * DIVIDER_PITCH, y, db.Trans.M0, **DIVIDER_LEG, kind="rhigh") for k in range(6)]
    for heads in (legs[0], legs[5]):
        core.box("m1", heads[0][0], heads[0][1], heads[1][2], heads[1][3])
        core.box("m1", heads[0][0], heads[0][1], heads[0][2], ring_bottom + 0.2)

    # chain from the right: VDD, tap1, tap2, reference, divider_low
    for left, right in zip(legs[1:4], legs[2:5]):
        core.box("m1", left[1][0], left[1][1], right[0][2], right[0][3])
    vdd = legs[4][1]
    core.box("m1", vdd[0], vdd[1] - 0.6, vdd[2], vdd[3])
    core.stack(vdd[0], vdd[1] - 0.6, vdd[2], vdd[1], "m1", "m3")
    core.box("m3", vdd[0], vdd[1] - 0.6, supply_x + LINE, vdd[1])

    # reference down under the heads, left to a metal3 lane, up to the pair's inner gates
    tap = legs[1][1]
    lane = x + 0.05
    core.box("m1", tap[0], tap[1] - 0.9, tap[2], tap[3])
    core.cuts("m1", tap[0], tap[1] - 0.9, tap[2], tap[1] - 0.4)
    core.box("m2", lane, tap[1] - 0.9, tap[2], tap[1] - 0.4)
    core.cuts("m2", lane, tap[1] - 0.9, lane + STUB, tap[1] - 0.4)
    core.box("m3", lane, tap[1] - 0.9, lane + STUB, reference[3])
    core.cuts("m2", lane, reference[1], lane + STUB, reference[3])
    core.box("m2", lane, reference[1], reference[2], reference[3])
    core.cuts("m1", reference[0], reference[1], reference[2], reference[3])

    # divider_low up into the ring to the switch drain
    low = legs[1][0]
    sx, sy = divider_low
    core.cuts("m1", low[0], low[1], low[2], low[3])
    core.box("m2", low[0], low[1], low[2], sy + 0.5)
    core.box("m2", sx - 0.15, sy, low[2], sy + 0.5)


# VG2 capacitor: lower left corner and side
VG2_MIM = (136.8, 25.8)

# replica gate filter: one bent leg of the divider's form and a MIM, left of the divider above the power-down
# block. The M1 replica's gate leaves the array on its metal4 riser, passes the channel without a via and jogs
# right of the power-down exits to the filter.
FILTER_RESISTOR_CORNER = (74.0, 82.0)
FILTER_MIM = (70.0, 85.5, 12.0, 36.0)
FILTER_RISER = (80.1, 72.4)


def replica_gate_filter(core, riser):
    x1, x2, low = riser
    rx, ry = FILTER_RISER
    core.box("m4", x1, low, x2, ry + LINE)
    core.box("m4", x1, ry, rx + LINE, ry + LINE)
    core.box("m4", rx, ry, rx + LINE, 83.8)

    # VG1 end of the leg on a metal3 line to the VG1 pin riser, filter end on metal2 to the gate riser
    first, second = resistor(core, *FILTER_RESISTOR_CORNER, db.Trans.R0, **DIVIDER_LEG)
    core.box("m1", first[0], 80.3, first[2], first[3])
    core.stack(first[0], 80.3, first[2], 80.8, "m1", "m3")
    core.box("m3", first[0], 80.3, PIN_X["VG1"] + LINE, 80.8)
    core.cuts("m3", PIN_X["VG1"], 80.3, PIN_X["VG1"] + LINE, 80.8)
    core.box("m1", second[0], 81.1, second[2], second[3])
    core.cuts("m1", second[0], 81.1, second[2], 81.6)
    core.box("m2", second[0], 81.1, rx + LINE, 81.6)
    core.stack(rx, 81.1, rx + LINE, 81.7, "m2", "m4")

    # the MIM's top plate from a stack on the riser, its bottom plate up to the vss ring
    x, y, width, length = FILTER_MIM
    core.pcell("cmim", x, y, model="cap_cmim", w=f"{width}u", l=f"{length}u")
    core.stack(rx - 0.6, 82.0, rx + LINE + 0.6, 83.8, "m4", "tm1")
    core.box("tm1", rx - 0.6, 82.0, rx + LINE + 1.04, y + OVERLAP)
    core.box("m5", x + 1.0, y + length, x + 3.0, HEIGHT - EDGE)


def rails(core, plate):
    # core resistor along the bottom, its core end on the right under the array
    heads = resistor(core, BIAS_REGION[0] + CORE_RESISTOR["l"], 74.0, db.Trans.R90, **CORE_RESISTOR)
    vss, end = heads
    core.box("m1", vss[0], 72.9, vss[2], vss[3])
    core.box("m1", vss[0], 72.9, 86.8, 73.5)
    core.stack(85.6, 72.9, 86.8, 74.1, "m1", "m5")
    core.box("m5", 85.6, VSS_CROSS[3] - 0.5, 86.8, 74.1)
    core.cuts("m1", *end)
    core.box("m2", end[0] - 0.15, end[1], end[2] + 0.15, 76.1)

    # replica source resistor, its ground end up into the mim bottom plate
    heads = resistor(core, 112.0, 78.0, db.Trans.R0, **REPLICA_RESISTOR)
    source, ground = sorted(heads, key=lambda head: head[1])
    core.stack(116.7, source[1], 117.3, source[3], "m1", "m4")
    core.box("m1", 114.0, ground[1], 115.2, ground[3] + 0.9)
    core.stack(114.0, ground[1], 115.2, ground[3] + 0.9, "m1", "m5")
    core.box("m5", 114.0, ground[1], 115.2, plate)
    return [("replica_source", 116.7, 117.3, source[1])], end


def start_pull(core, y, start):
    pull = Fingers(core, "pmos", 108.0, y, 0.3, 20.0, 1)
    core.pcell("ntap1", 108.0, y - 1.8, w="21u", l="1u")
    core.box("nwell", 106.3, y - 2.3, 129.8, y + 1.5)
    core.box("m1", pull.strip(0) - 0.08, y - 1.0, pull.strip(0) + 0.08, y + 0.2)
    core.box("m1", 106.7, y - 1.77, 108.5, y - 0.83)
    core.stack(106.7, y - 1.77, 107.3, y - 0.83, "m1", "m3")
    gate = pull.gate([0], above=True)
    core.box("m1", gate[0], gate[1], 127.4, gate[3])
    core.stack(126.8, gate[1], 127.4, gate[3], "m1", "m4")
    drain = pull.strip(1)
    core.box("m1", drain - 0.105, y + 0.1, drain + 0.105, y + 1.7)
    core.cuts("m1", drain - 0.105, y + 1.1, drain + 0.105, y + 1.7)
    core.box("m2", drain - 0.25, y + 1.1, 129.5, y + 1.7)
    core.stack(129.0, y + 1.1, 129.5, y + 1.7, "m2", "m3")
    core.box("m3", 129.0, y + 1.1, 129.5, start[1] + 0.5)
    core.box("m3", 129.0, start[1], start[0] + STUB, start[1] + 0.5)
    core.cuts("m2", start[0], start[1], start[0] + STUB, start[1] + 0.5)
    return (126.8, 127.4, gate[1]), y - 1.77


def bias(core):
    top = BIAS_REGION[3]
    mim_y = top - 49.5
    bank = pmos_bank(core, 108.5, top - 31.5)
    lines = {**bank["lines"], **bank["upper_lines"]}
    nmos = nmos_block(core, 130.5, top - 41.0, bank["lines"], bank["drops"])
    amp = amplifier(core, 85.0, top - 18.4, lines)
    divider(core, 85.2, top - 19.7, amp["ring"][1], amp["reference"], amp["divider_low"], 106.7)
    taps, core_end = rails(core, mim_y - 0.3)
    enb, low_supply = start_pull(core, top - 43.4, nmos["start"])

    # supply riser on the left of the bank, down to the pull-up and the divider
    core.box("m3", 106.7, low_supply, 107.3, bank["supply"])

    # enb across to the start-up clear and off switches
    x1, x2, low = enb
    core.box("m4", x1, low, x2, nmos["enb"][3])
    core.box("m4", x1, nmos["enb"][1], nmos["enb"][0] + STUB, nmos["enb"][3])
    core.stack(nmos["enb"][0], nmos["enb"][1], nmos["enb"][0] + STUB, nmos["enb"][3], "m1", "m4")

    # core node from the wide sources down to the resistor
    cx, cy = nmos["core"]
    core.box("m3", cx, 75.6, cx + STUB, cy + 1.0)
    core.cuts("m2", cx, cy, cx + STUB, cy + 1.0)
    core.box("m2", cx, 75.6, core_end[2] + 0.15, 76.1)
    core.cuts("m2", cx, 75.6, cx + STUB, 76.1)

    # vss: the nmos ring into the plane over the bank, the amplifier ring up to the top edge
    ring = nmos["ring"]
    core.stack(ring[2] - RING, ring[1] + 1.0, ring[2], ring[3] - 1.0, "m1", "m5")
    ring = amp["ring"]
    core.stack(ring[2] - RING, ring[3] - 1.76, ring[2], ring[3], "m1", "m5")
    core.box("m5", ring[2] - RING, ring[3] - 1.76, ring[2], HEIGHT - EDGE)

    # grounded metal5 plane over the bank, up to the vss ring
    core.box("m5", 110.4, mim_y - 0.6, 163.2, HEIGHT - EDGE)

    # VG2: the mim at the lower right of the plane, its top plate and the bank's line meeting over the channel
    core.pcell("cmim", VG2_MIM[0], mim_y, model="cap_cmim", w=f"{VG2_MIM[1]}u", l=f"{VG2_MIM[1]}u")
    core.stack(156.0, 73.0, 159.6, 75.6, "m3", "tm1")
    core.box("tm1", 156.0, 73.0, 159.6, mim_y + OVERLAP)
    core.box("m3", 156.0, 73.0, 163.42, 75.6)
    core.box("m3", 162.92, 73.0, 163.42, bank["lines"]["VG2"] + LINE)
    taps += [("VG2", 157.5, 158.1, 73.0), ("ENB", x1, x2, low), ("replica_x", *amp["replica_x"])]
    return taps


# gain step: the blocking MIM takes the corner above C3A beside RG2, the free site nearest the M2 gate, which is why
# C3B sits right of C3A. The shunt, switch and bleed share a ring on its right, and the nor sits above it.
STEP_MIM = (164.6, 63.3)
SHUNT_RESISTOR = dict(w=20, l=2.2, b=0)
BLEED_RESISTOR = dict(w=0.5, l=20, b=0)
SWITCH_RING = (210.0, 62.5, 224.0, 86.78)
NOR_CORNER = (168.0, 112.0)


def gain_step(core, rg2_bottom, collector):
    x, y = STEP_MIM
    core.pcell("cmim", x, y, model="cap_cmim", w="44.3u", l="44.3u")
    plate_right = x + 44.3

    # g2 from the rg2 riser up to topmetal1, held off the L1B bridge, and into the top plate across its lower edge
    low = collector[3] + 1.75
    left = rg2_bottom[0]
    core.stack(left, low, left + 2.0, low + 2.0, "m2", "tm1")
    core.box("tm1", left, low, x + 2.4, low + 2.0)
    core.box("tm1", x + 0.2, low, x + 2.4, y + OVERLAP)

    # shunt along the plate's right edge, its plate head on a full-length stack from the bottom plate
    ring = SWITCH_RING
    shunt_x, shunt_y = ring[0] + 2.4 + SHUNT_RESISTOR["l"], ring[1] + RING + 1.22
    plate, node = resistor(core, shunt_x, shunt_y, db.Trans.R90, **SHUNT_RESISTOR)
    inner = ring[0] + RING + 0.32
    core.box("m1", inner, plate[1], plate[2], plate[3])
    core.stack(inner, plate[1], plate[2], plate[3], "m1", "m5")
    core.box("m5", plate_right, plate[1], plate[2], plate[3])

    # switch fingers on the middle of the shunt, drains onto a metal2 plate from the node head
    switch = Fingers(core, "nmos", ring[0] + 4.4 + SHUNT_RESISTOR["l"], shunt_y + 7.5, 5.0, 0.13, 4)
    gate = switch.gate([0, 1, 2, 3], above=True)
    switch.vias((1, 3), 0.1, 4.9)
    core.box("m1", node[0], node[1], node[2] + 0.6, node[3])
    core.cuts("m1", node[0], node[1], node[2] + 0.6, node[3])
    core.box("m2", node[0], node[1], node[2] + 0.6, node[3])
    core.box("m2", node[0], switch.y + 0.1, switch.strip(3) + 0.15, switch.y + 4.9)

    # bleed beside the switch, strapped to the node head over the fingers
    bottom, top = resistor(core, ring[2] - RING - 1.8, shunt_y, db.Trans.R0, kind="rhigh", **BLEED_RESISTOR)
    core.box("m1", node[0], top[3] - 0.7, top[2], top[3])

    # sources and bleed straight down to the ring, and the ring onto the C3A bottom plate
    core.guard_ring(*ring)
    floor = ring[1] + RING - 0.1
    for k in (0, 2, 4):
        core.box("m1", switch.strip(k) - 0.08, floor, switch.strip(k) + 0.08, switch.y + 0.1)
    core.box("m1", bottom[0], floor, bottom[2], bottom[3])
    core.stack(ring[0] + 1.5, ring[1], ring[2], ring[1] + RING, "m1", "m5")
    core.box("m5", ring[0] + 1.5, ring[1] - 1.0, ring[2], ring[1] + RING)

    # nor: nmos pair below the series pmos, GAIN gates contacted on the left, ENB gates on the right
    ox, oy = NOR_CORNER
    ax, ay = ox + 5.0, oy + 2.5
    pull_down = Fingers(core, "nmos", ax, ay, 0.5, 0.13, 2)
    pull_up = Fingers(core, "pmos", ax, ay + 3.5, 2.0, 0.13, 2)
    py = pull_up.y
    gain_low = pull_down.gate([0])
    enable_low = pull_down.gate([1], above=True)
    enable_high = pull_up.gate([1])
    gain_high = pull_up.gate([0], above=True)
    core.pcell("ntap1", ax - 2.6, py, w="1u", l="2u")
    core.box("nwell", ax - 3.0, py - 1.0, ax + 1.92, py + 3.0)
    core.guard_ring(ox, oy, ox + 8.78, oy + 10.78)

    # nor supplies: nmos sources to the ring, pmos source and well tie up to the vdd rail
    core.box("m1", ox + RING - 0.1, ay + 0.1, pull_down.strip(0) + 0.08, ay + 0.4)
    core.box("m1", pull_down.strip(2) - 0.08, oy + RING - 0.1, pull_down.strip(2) + 0.08, ay + 0.1)
    core.box("m1", ax - 2.6, py + 0.8, pull_up.strip(0) + 0.08, py + 1.2)
    core.stack(ax - 2.6, py + 0.3, ax - 2.0, py + 1.9, "m1", "m3")
    core.box("m3", ax - 2.6, py + 0.3, ax - 2.0, VDD_RAIL[3])
    core.stack(ox + 5.5, oy + 10.0, ox + 8.78, oy + 10.78, "m1", "m5")
    core.box("m5", ox + 5.5, oy + 10.0, ox + 8.78, HEIGHT - EDGE)

    # GAIN: both left gates on metal2, up to the pin on metal4
    gx = PIN_X["GAIN"]
    core.cuts("m1", *gain_low)
    core.cuts("m1", *gain_high)
    core.box("m2", gx, gain_low[1], gain_low[2], gain_low[3])
    core.box("m2", gx, gain_high[1], gain_high[2], gain_high[3])
    core.box("m2", gx, gain_low[1], gx + LINE, py + 3.4)
    core.stack(gx, py + 2.8, gx + LINE, py + 3.4, "m2", "m4")
    core.box("m4", gx, py + 2.8, gx + LINE, HEIGHT)

    # ENB: both right gates on metal1, out and down to a riser from the channel's end, which runs under the MIM
    # just clear of the bank's metal4 lines
    ex = ax + 2.0
    core.box("m1", enable_low[0], enable_low[1], enable_low[2], enable_high[3])
    core.box("m1", enable_low[0], ay + 1.7, ex + LINE, ay + 2.3)
    core.stack(ex, ay + 1.7, ex + LINE, ay + 2.3, "m1", "m4")
    riser = 166.5
    core.box("m4", ex, oy - 1.5, ex + LINE, ay + 2.3)
    core.box("m4", riser, oy - 1.5, ex + LINE, oy - 0.9)

    # lowgain: nmos drain up to the pmos drain, then over to the switch gate
    pull_down.vias((1,), 0.1, 0.4, bus=False)
    pull_up.vias((2,), 0.2, 0.5, bus=False)
    core.box("m2", pull_down.strip(1) - 0.15, ay + 0.1, pull_down.strip(1) + 0.15, py + 0.5)
    core.box("m2", pull_down.strip(1) - 0.15, py + 0.2, pull_up.strip(2) + 0.15, py + 0.5)
    lx = switch.x + switch.width + 0.26
    core.box("m2", pull_up.strip(2) - 0.15, py, lx + 0.5, py + 0.5)
    core.box("m2", lx, gate[1], lx + 0.5, py + 0.5)
    core.box("m1", gate[0], gate[1], lx + 0.5, gate[3])
    core.cuts("m1", lx, gate[1], lx + 0.5, gate[3])
    return [("ENB", riser, riser + LINE, oy - 0.9)]


# rfin protection: both diodes lie on their sides in the strip with the PAD combs up, diodevdd ending at the left
# edge of the RFIN pin and diodevss starting at its right edge, so each comb reaches the pin over a short topmetal1
# bar. The PAD stacks stay 0.8 um below the metal5 line at y = 0, which joins the wide grounded plates and so takes
# the wide-metal spacing.
RFIN_X = 77.0
ESD_TOP = -2.92
ESD_DIODES = {"diodevdd_2kv": (37.95, db.Trans.R270), "diodevss_2kv": (79.0, db.Trans.M135)}
ESD_RECOG = (99, 30)
METAL2_PIN = (10, 2)
RING_END = 1.35
PAD_STACK = 4.0
VDD_RISER = (3.6, 11.6)


def microns(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


# the kit's diode with its body's upper left corner at (x, ESD_TOP); its metal2 pins are the supply comb below and
# the PAD comb above
def esd_diode(core, model, x, rotation):
    device = core.layout.create_cell("esd", "SG13_dev", {"model": model})
    body = db.Region(device.begin_shapes_rec(core.layout.layer(*ESD_RECOG))).bbox().transformed(db.Trans(rotation))
    placed = db.Trans(rotation, grid(x) - body.left, grid(ESD_TOP) - body.top)
    core.top.insert(db.CellInstArray(device.cell_index(), placed))
    pins = db.Region(device.begin_shapes_rec(core.layout.layer(*METAL2_PIN))).transformed(placed)
    rail, pad = sorted((microns(polygon.bbox()) for polygon in pins.each()), key=lambda box: box[1])
    return microns(body.moved(placed.disp)), rail, pad


def esd(core):
    up_body, up_rail, up_pad = esd_diode(core, "diodevdd_2kv", *ESD_DIODES["diodevdd_2kv"])
    down_body, down_rail, down_pad = esd_diode(core, "diodevss_2kv", *ESD_DIODES["diodevss_2kv"])

    # PAD combs strapped on metal3 and taken up to topmetal1 only at the end nearest the pin, because a stack along
    # the whole comb held about 8 fF more on RFIN
    for pad in (up_pad, down_pad):
        x = pad[2] - PAD_STACK if pad[2] < RFIN_X else pad[0]
        core.stack(*pad, "m2", "m3")
        core.stack(x, pad[1], x + PAD_STACK, pad[3], "m3", "tm1")
        core.box("tm1", min(x, RFIN_X), pad[1], max(x + PAD_STACK, RFIN_X), pad[3])

    # vdd: a metal3 bus under the diodevdd comb and onto the near end of the diodevss outer ring, fed from the rail
    # by a metal4 riser under the CG1 plates
    ring_end = (down_body[0], down_body[1], down_body[0] + RING_END, down_body[3])
    core.box("m2", *up_rail)
    core.cuts("m2", *up_rail)
    core.box("m3", VDD_RISER[0], up_rail[1], ring_end[2], up_rail[3])
    core.stack(*ring_end, "m1", "m3")
    core.box("m4", VDD_RISER[0], up_rail[1], VDD_RISER[1], VDD_RAIL[3])
    core.cuts("m3", VDD_RISER[0], up_rail[1], VDD_RISER[1], up_rail[3])
    core.box("m4", VDD_RISER[0], VDD_RAIL[1] - 6.0, 62.5, VDD_RAIL[3])
    core.box("m3", 56.0, VDD_RAIL[1], VDD_RAIL[0] + 0.5, VDD_RAIL[3])
    core.cuts("m3", 56.0, VDD_RAIL[1], 62.5, VDD_RAIL[3])

    # vss: the far end of the diodevdd outer ring, above the bus, and the diodevss comb, both down onto the ring
    core.stack(up_body[0], up_rail[3] + 0.6, up_body[0] + RING_END, up_body[3], "m1", "m5")
    core.box("m5", up_body[0], BOTTOM, up_body[0] + RING_END, up_body[3])
    core.stack(*down_rail, "m2", "m5")
    core.box("m5", down_rail[0], BOTTOM, down_rail[2], down_rail[3])

    # the far end of the diodevss outer ring, where the bus on to the damping resistor starts
    far_end = (down_body[2] - RING_END, down_body[1], down_body[2], down_body[3])
    core.stack(*far_end, "m1", "m3")
    return far_end


# output tank damping: the rppd stands in its own ring in the strip, centred under the LD pin, so its LD head rises
# straight into the pin. Its VDD head sits on a metal3 bus from the far end of the diodevss outer ring, which runs
# under the L1A and RFOUT pins.
LD_X = 166.5
DAMPING_RESISTOR = dict(width=1.0, length=6.2)
DAMPING_CORNER = (LD_X - RING - RING_CLEAR - 0.2 - DAMPING_RESISTOR["width"] / 2, BOTTOM + 0.4)
SUPPLY_BUS = (BOTTOM + 2.0, BOTTOM + 4.0)


def damping(core, supply):
    ring, vdd, ld = ringed_resistor(core, DAMPING_CORNER, **DAMPING_RESISTOR)

    # the ring's lower side onto the metal5 vss ring over it
    core.stack(ring[0], ring[1], ring[2], ring[1] + RING, "m1", "m5")

    # vdd
    core.stack(*vdd, "m1", "m3")
    core.box("m3", supply[0], SUPPLY_BUS[0], vdd[2], SUPPLY_BUS[1])

    # LD
    core.cuts("m1", *ld)
    core.stack(LD_X - 0.65, ld[1], LD_X + 0.65, ld[1] + 1.3, "m2", "tm1")


def main():
    core = Core()
    plates = capacitors(core)
    m1 = transistor_array(core, M1_ARRAY)
    m2 = transistor_array(core, M2_ARRAY)
    _, rg1_bottom, rg1_top = ringed_resistor(core, RG1_CORNER, 0.5, 9.6)
    rg2_ring, rg2_bottom, rg2_top = ringed_resistor(core, RG2_CORNER, 1.0, 8.0)
    exits = powerdown(core)
    vss_mesh(core, {"m1": m1["ring"], "m2": m2["ring"], "rg2": rg2_ring})

    def pin(net, x, plate):
        core.box("tm1", x - 2.0, BOTTOM, x + 2.0, plates[plate][1] + OVERLAP)
        core.label(net, "tm1", x, BOTTOM + 1.0)

    # RFIN: source collector onto C1 and down to the edge, with the C1 bottom plate joined to the vss line on
    # either side of the pin
    s = m1["collectors"]["source"]
    core.box("tm1", s[0], plates["C1"][3] - OVERLAP, plates["C1"][2] - 0.6, s[3])
    pin("RFIN", RFIN_X, "C1")
    x, y, width, _ = CAPACITORS["C1"]
    core.box("m5", x, EDGE, RFIN_X - 2.6, y)
    core.box("m5", RFIN_X + 2.6, EDGE, x + width, y)
    supply = esd(core)

    # L1A: drain collector onto C4 and down to the edge, right of diodevss
    d = m1["collectors"]["drain"]
    c4 = plates["C4"]
    core.box("tm1", d[2] - 0.53, c4[3] - 3.3, c4[0] + OVERLAP, d[3])
    pin("L1A", 128.0, "C4")

    # g1: gate strap to both CG1 plates, and the top of RG1
    join = m1["join"]
    cg1 = plates["CG1A"][2] - OVERLAP
    core.box("m2", 62.6, join[0], m1["straps"][0][1], join[1])
    core.stack(62.6, 35.5, 64.6, 37.6, "m2", "tm1")
    core.box("tm1", cg1, 35.5, 64.6, 37.6)
    core.box("tm1", 20.0, plates["CG1A"][3] - OVERLAP, 45.0, plates["CG1B"][1] + OVERLAP)
    core.cuts("m1", *rg1_top)
    core.box("m2", 62.6, rg1_top[1] - 0.17, rg1_top[2], rg1_top[3] + 0.2)
    core.stack(62.6, 85.3, 64.6, 87.4, "m2", "tm1")
    core.box("tm1", cg1, 85.3, 64.6, 87.4)

    # g2: gate strap onto the C4 bottom plate, and the bottom of RG2
    join = m2["join"]
    core.box("m2", 139.4, join[0], m2["straps"][0][1], join[1])
    core.stack(139.4, 38.8, 141.4, 40.8, "m2", "m5")
    core.cuts("m1", *rg2_bottom)
    core.box("m2", rg2_bottom[0], join[0], rg2_bottom[2], rg2_bottom[3])

    # L1B: source collector onto C3A, C3A to C3B, and down to the edge
    s = m2["collectors"]["source"]
    core.box("tm1", s[2], s[1], plates["C3A"][0] + OVERLAP, s[3])
    core.box("tm1", plates["C3A"][2] - OVERLAP, 17.5, plates["C3B"][0] + OVERLAP, 47.5)
    pin("L1B", 202.0, "C3A")

    # LD: drain collector onto C2, C2 to C5, and down to the edge
    d = m2["collectors"]["drain"]
    c2, c5 = plates["C2"], plates["C5"]
    core.box("tm1", d[0], c2[3] - OVERLAP, d[2], d[1])
    core.box("tm1", c2[2] - OVERLAP, c5[3] - 2.8, c5[0] + OVERLAP, c2[1] + OVERLAP)
    pin("LD", LD_X, "C5")
    damping(core, supply)

    # RFOUT: a tab of the C2 bottom plate up to topmetal1 at the edge
    core.box("m5", 145.0, 3.6, 149.0, 7.6)
    core.stack(145.0, 3.6, 149.0, 5.6, "m5", "tm1")
    core.box("tm1", 145.0, BOTTOM, 149.0, 3.6)
    core.label("RFOUT", "tm1", 147.0, BOTTOM + 1.0)

    # bias lines onto the channel
    lines = []
    for net, end in (("VG1", rg1_bottom), ("VG2", rg2_top)):
        centre = (end[0] + end[2]) / 2
        half = max(LINE, end[2] - end[0]) / 2
        core.cuts("m1", *end)
        core.stack(centre - half, end[1], centre + half, end[3], "m2", "m4")
        lines.append((net, centre - LINE / 2, centre + LINE / 2, end[1] if net == "VG1" else end[3]))
    replica_gate_filter(core, m1["lines"].pop("replica_gate"))
    for array in (m1, m2):
        lines += [(net, x1, x2, low) for net, (x1, x2, low) in array["lines"].items()]
    lines += [(net, *exits[net]) for net in ("VG1", "VG2", "ENB")]
    lines.append(("VG1", PIN_X["VG1"], PIN_X["VG1"] + LINE, HEIGHT))
    lines += bias(core)
    lines += gain_step(core, rg2_bottom, m2["collectors"]["source"])
    channel(core, lines)

    # supply rail and the pins at the top edge
    core.box("m3", *VDD_RAIL)
    core.box("m3", PIN_X["VDD"], VDD_RAIL[1], PIN_X["VDD"] + LINE, HEIGHT)
    x1, x2, low = exits["VDD"]
    core.box("m4", x1, low, x2, VDD_RAIL[3])
    core.cuts("m3", x1, VDD_RAIL[1], x2, VDD_RAIL[3])
    x1, x2, low = exits["EN"]
    core.box("m4", x1, low, x2, HEIGHT)
    core.box("m4", PIN_X["VG1D"], HEIGHT - EDGE, PIN_X["VG1D"] + LINE, HEIGHT)

    # labels
    for net in ("EN", "GAIN", "VG1", "VG1D"):
        core.label(net, "m4", PIN_X[net] + LINE / 2, HEIGHT - 0.5)
    core.label("VDD", "m3", PIN_X["VDD"] + LINE / 2, HEIGHT - 0.5)
    core.label("VSS", "m5", 30.0, HEIGHT - 1.5)
    for net in ("replica_source", "replica_x", "VG2", "ENB"):
        core.label(net, "m3", (BIAS_REGION[0] + BIAS_REGION[2]) / 2, CHANNEL[net] + LINE / 2)

    core.top.transform(db.Trans(0, grid(STRIP)))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    core.layout.write(str(OUTPUT), options)
    print(f"{OUTPUT}: {WIDTH} x {HEIGHT + STRIP} um")


if __name__ == "__main__":
    main()
