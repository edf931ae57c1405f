#!/usr/bin/env python3
"""Generates build/layout/tia.gds, the tia cell on the kit's PCells, and its picture docs/tia_layout.png."""
import math
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
if "PDK_ROOT" not in os.environ:
    raise SystemExit("PDK_ROOT must name the folder that holds ihp-sg13g2")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

# DEVICES
# name: (pcell, total W or cap w um, L or cap l um, fingers drawn, units, nets)
# MOS nets are D G S B, resistors PLUS MINUS, caps TOP BOTTOM. The schematic (cells/*.sp) is the reference;
# LVS merges the units of a device. Where the drawn finger count differs from the schematic's ng, W and L agree.
DEVICES = {
    # OTA
    "A.MT": ("pmos", 240, 0.5, 120, 4, ("TAIL", "VBP", "VDD", "VDD")),
    "A.M1P": ("pmos", 378, 0.5, 42, 2, ("D1P", "INP", "TAIL", "TAIL")),
    "A.M1N": ("pmos", 378, 0.5, 42, 2, ("D1N", "INN", "TAIL", "TAIL")),
    "A.M3P": ("nmos", 64, 1, 16, 2, ("D1P", "XM", "VSS", "VSS")),
    "A.M3N": ("nmos", 64, 1, 16, 2, ("D1N", "XM", "VSS", "VSS")),
    "A.M5P": ("nmos", 160, 1, 40, 4, ("OUTP", "D1P", "VSS", "VSS")),
    "A.M5N": ("nmos", 160, 1, 40, 4, ("OUTN", "D1N", "VSS", "VSS")),
    "A.M6P": ("nmos", 36, 0.5, 18, 2, ("OUTP", "CMC", "VSS", "VSS")),
    "A.M6N": ("nmos", 36, 0.5, 18, 2, ("OUTN", "CMC", "VSS", "VSS")),
    "A.M7P": ("pmos", 416, 0.5, 208, 8, ("OUTP", "VBP", "VDD", "VDD")),
    "A.M7N": ("pmos", 416, 0.5, 208, 8, ("OUTN", "VBP", "VDD", "VDD")),
    "A.R1P": ("rhigh", 1, 28, 0, 1, ("D1P", "XM")),
    "A.R1N": ("rhigh", 1, 28, 0, 1, ("D1N", "XM")),
    "A.RZP": ("rppd", 2, 5.25, 0, 1, ("ZP", "OUTP")),
    "A.RZN": ("rppd", 2, 5.25, 0, 1, ("ZN", "OUTN")),
    "A.CVB": ("cmim", 36, 36, 0, 1, ("VBP", "VDD")),
    "A.CCP": ("cmim", 41, 41, 0, 1, ("D1P", "ZP")),
    "A.CCN": ("cmim", 41, 41, 0, 1, ("D1N", "ZN")),
    # CMFB (56 fingers of 2 um where the schematic has 28 of 4 um, so that ABBA holds)
    "C.MT": ("pmos", 128, 0.5, 64, 2, ("CT", "VBP", "VDD", "VDD")),
    "C.M1": ("pmos", 112, 0.25, 56, 2, ("DS", "SMID", "CT", "CT")),
    "C.M2": ("pmos", 112, 0.25, 56, 2, ("CMC", "VCM", "CT", "CT")),
    "C.M3": ("nmos", 1.25, 0.5, 1, 1, ("DS", "DS", "VSS", "VSS")),
    "C.M4": ("nmos", 1.25, 0.5, 1, 1, ("CMC", "CMC", "VSS", "VSS")),
    "C.M5": ("nmos", 14, 0.5, 14, 2, ("DS", "VBN", "VSS", "VSS")),
    "C.M6": ("nmos", 14, 0.5, 14, 2, ("CMC", "VBN", "VSS", "VSS")),
    "C.RSP": ("rppd", 1, 90, 0, 1, ("SNSP", "SMID")),
    "C.RSN": ("rppd", 1, 90, 0, 1, ("SNSN", "SMID")),
    "C.CSP": ("cmim", 14, 14, 0, 1, ("SNSP", "SMID")),
    "C.CSN": ("cmim", 14, 14, 0, 1, ("SNSN", "SMID")),
    "C.CV": ("cmim", 26, 26, 0, 1, ("VCM", "VSS")),
    # G0 COMPLEMENT
    "MGP": ("pmos", 1, 0.13, 1, 1, ("G0B", "G0", "VDD", "VDD")),
    "MGN": ("nmos", 0.5, 0.13, 1, 1, ("G0B", "G0", "VSS", "VSS")),
    # INPUT CAPS, four units each
    "CIP": ("cmim", 40.75, 40.75, 0, 4, ("INP", "VSS")),
    "CIN": ("cmim", 40.75, 40.75, 0, 4, ("INN", "VSS")),
    # FEEDBACK
    "RAP": ("rppd", 1, 7.5, 0, 1, ("INP", "SNSN")),
    "RB1P": ("rppd", 1, 7.5, 0, 1, ("INP", "RBP1")),
    "RB2P": ("rppd", 1, 7.5, 0, 1, ("INP", "RBP1")),
    "RB3P": ("rppd", 1, 7.5, 0, 1, ("RBP2", "SNSN")),
    "RB4P": ("rppd", 1, 7.5, 0, 1, ("RBP2", "SNSN")),
    "RAN": ("rppd", 1, 7.5, 0, 1, ("INN", "SNSP")),
    "RB1N": ("rppd", 1, 7.5, 0, 1, ("INN", "RBN1")),
    "RB2N": ("rppd", 1, 7.5, 0, 1, ("INN", "RBN1")),
    "RB3N": ("rppd", 1, 7.5, 0, 1, ("RBN2", "SNSP")),
    "RB4N": ("rppd", 1, 7.5, 0, 1, ("RBN2", "SNSP")),
    "SRP": ("nmos", 80, 0.13, 40, 2, ("RBP1", "G0B", "RBP2", "VSS")),
    "SRN": ("nmos", 80, 0.13, 40, 2, ("RBN1", "G0B", "RBN2", "VSS")),
    "SCP": ("nmos", 40, 0.13, 20, 2, ("INP", "G0B", "CBP", "VSS")),
    "SCN": ("nmos", 40, 0.13, 20, 2, ("INN", "G0B", "CBN", "VSS")),
    # keepers: five straight units in series (cells/tia.sp draws the same units)
    "RKP1": ("rhigh", 0.5, 72.5, 0, 1, ("INP", "RKP1")),
    "RKP2": ("rhigh", 0.5, 72.5, 0, 1, ("RKP1", "RKP2")),
    "RKP3": ("rhigh", 0.5, 72.5, 0, 1, ("RKP2", "RKP3")),
    "RKP4": ("rhigh", 0.5, 72.5, 0, 1, ("RKP3", "RKP4")),
    "RKP5": ("rhigh", 0.5, 72.5, 0, 1, ("RKP4", "CBP")),
    "RKN1": ("rhigh", 0.5, 72.5, 0, 1, ("INN", "RKN1")),
    "RKN2": ("rhigh", 0.5, 72.5, 0, 1, ("RKN1", "RKN2")),
    "RKN3": ("rhigh", 0.5, 72.5, 0, 1, ("RKN2", "RKN3")),
    "RKN4": ("rhigh", 0.5, 72.5, 0, 1, ("RKN3", "RKN4")),
    "RKN5": ("rhigh", 0.5, 72.5, 0, 1, ("RKN4", "CBN")),
    # feedback caps split in two 46.8 x 23.4 units each (cells/tia.sp draws the same units)
    "CAP": ("cmim", 46.8, 23.4, 0, 2, ("INP", "SNSN")),
    "CBP": ("cmim", 46.8, 23.4, 0, 2, ("CBP", "SNSN")),
    "CAN": ("cmim", 46.8, 23.4, 0, 2, ("INN", "SNSP")),
    "CBN": ("cmim", 46.8, 23.4, 0, 2, ("CBN", "SNSP")),
}

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SNSP", "SNSN", "G0", "VBP", "VBN", "VCM"]

# DUMMIES: (pcell, finger W, L, fingers, rail); every terminal on the rail
DUMMY = {
    "dn13": ("nmos", 2, 0.13, 2, "VSS"),
    "dn50": ("nmos", 1, 0.5, 2, "VSS"),
    "dn100": ("nmos", 4, 1, 2, "VSS"),
    "dp50": ("pmos", 2, 0.5, 2, "VDD"),
    "dpt": ("pmos", 9, 0.5, 2, "TAIL"),
    "dpc": ("pmos", 2, 0.25, 2, "CT"),
    "dr": ("rppd", 1, 7.5, 0, "VSS"),
}

# FLOORPLAN, bottom to top: (row kind, [groups]); a group is (ring net, [unit names in order])
# Each name takes the next unit of that device; names in DUMMY draw a dummy.
ROWS = [
    ("mos", [("VSS", ["dn13", "SRP", "SRN", "SRN", "SRP", "SCP", "SCN", "SCN", "SCP", "MGN", "dn13"])]),
    ("mos", [("VSS", ["dn100", "A.M5P", "A.M5N", "A.M5P", "A.M5N", "A.M3P", "A.M3N",
                      "A.M3N", "A.M3P", "A.M5N", "A.M5P", "A.M5N", "A.M5P", "dn100",
                      "dn50", "A.M6P", "A.M6N", "A.M6N", "A.M6P", "C.M3", "C.M4",
                      "C.M5", "C.M6", "C.M6", "C.M5", "dn50"])]),
    ("res", [("VSS", ["dr", "RAP", "RAN", "RB1P", "RB1N", "RB2P", "RB2N", "RB3P", "RB3N", "RB4P", "RB4N", "dr",
                      "A.RZP", "A.RZN", "A.R1P", "A.R1N"])]),
    ("hres", [("VSS", ["RKP1", "RKN1", "RKP2", "RKN2", "RKP3", "RKN3", "RKP4", "RKN4", "RKP5", "RKN5",
                       "C.RSP", "C.RSN"])]),
    ("mos", [("TAIL", ["dpt", "A.M1P", "A.M1N", "A.M1N", "A.M1P", "dpt"]),
             ("CT", ["dpc", "C.M1", "C.M2", "C.M2", "C.M1", "dpc"])]),
    ("mos", [("VDD", ["dp50", "A.M7P", "A.M7N", "A.M7P", "A.M7N", "A.M7P", "A.M7N", "A.M7P", "A.M7N", "dp50"])]),
    ("mos", [("VDD", ["dp50", "A.M7N", "A.M7P", "A.M7N", "A.M7P", "A.M7N", "A.M7P", "A.M7N", "A.M7P", "dp50"])]),
    ("mos", [("VDD", ["dp50", "A.MT", "A.MT", "C.MT", "C.MT", "A.MT", "A.MT", "dp50", "MGP"])]),
    ("cap", [(None, ["A.CCP", "A.CCN", "A.CVB", "C.CV", "C.CSP", "C.CSN"])]),
    ("cap", [(None, ["CAP", "CBP", "CAN", "CBN"])]),
    ("cap", [(None, ["CBN", "CAN", "CBP", "CAP"])]),
    ("cap", [(None, ["CIP", "CIN", "CIN", "CIP"])]),
    ("cap", [(None, ["CIN", "CIP", "CIP", "CIN"])]),
]

# LAYERS (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NSD, METAL1 = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0)
PSD, NWELL, VIA1, METAL2, VIA2 = (14, 0), (31, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, MIM = (125, 0), (126, 0), (36, 0)
METAL4_TEXT = (50, 25)

GRID = 0.005
GAP_MOS = 1.4          # between transistor units
GAP_RES = 1.6          # between resistor units
GAP_CAP = 3.0          # between MIM units: TopMetal1 space 1.64
RING_MARGIN = 1.2      # ring inside edge to the nearest unit shape
TRACK_PITCH = 0.8
SOURCE_GAP = 0.6       # drain columns to the source strap below them
STUB_W = 0.3


def snap(value):
    return round(value / GRID) * GRID


# PCELLS
def pcell_key(pcell, params):
    return pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")


def generate_pcells(wanted):
    """One GDS a PCell variant, each in a fresh klayout Layout."""
    kit = KIT / "libs.tech" / "klayout"
    sys.path.append(str(kit / "python"))
    sys.path.append(str(kit / "python" / "pycell4klayout-api" / "source" / "python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    folder = BUILD / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    files = {}
    for key, (pcell, params) in sorted(wanted.items()):
        path = folder / f"{key}.gds"
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(key)
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"PCell {pcell} {params} was not generated")
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)
        layout.write(str(path))
        files[key] = path
    return files


def fmt(value):
    return f"{value:g}u"


def mos_params(pcell, finger_w, length, fingers):
    return {"w": fmt(snap(finger_w * fingers)), "l": fmt(length), "ng": fingers}


# UNITS
class Unit:
    def __init__(self, name, pcell, params, nets, dummy=False):
        self.name, self.pcell, self.params, self.nets, self.dummy = name, pcell, params, nets, dummy
        self.key = pcell_key(pcell, params)


def expand_units():
    """The unit list of every row, and the PCell variants they need."""
    used = {name: 0 for name in DEVICES}
    rows = []
    for kind, groups in ROWS:
        row = []
        for ring, names in groups:
            units = []
            for name in names:
                if name in DUMMY:
                    pcell, finger_w, length, fingers, rail = DUMMY[name]
                    if pcell in ("nmos", "pmos"):
                        params = mos_params(pcell, finger_w, length, fingers)
                        nets = (rail, rail, rail, rail)
                    else:
                        params = {"w": fmt(finger_w), "l": fmt(length), "b": 0}
                        nets = (rail, rail)
                    units.append(Unit(name, pcell, params, nets, dummy=True))
                    continue
                pcell, width, length, fingers, count, nets = DEVICES[name]
                used[name] += 1
                if pcell in ("nmos", "pmos"):
                    params = mos_params(pcell, width / fingers, length, fingers // count)
                elif pcell == "cmim":
                    params = {"w": fmt(width), "l": fmt(length)}
                else:
                    params = {"w": fmt(width), "l": fmt(length), "b": fingers}
                units.append(Unit(name, pcell, params, nets))
            row.append((ring, units))
        rows.append((kind, row))
    for name, (pcell, width, length, fingers, count, nets) in DEVICES.items():
        if used[name] != count:
            raise SystemExit(f"{name}: the floorplan places {used[name]} units, the table has {count}")
        if pcell in ("nmos", "pmos") and fingers % count:
            raise SystemExit(f"{name}: {fingers} fingers do not split into {count} units")
    return rows


# DRAWING HELPERS
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.square(METAL1, x, y, 0.29)
        self.square(METAL2, x, y, 0.29)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.square(METAL2, x, y, 0.29)
        self.square(METAL3, x, y, 0.29)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)
        self.square(METAL3, x, y, 0.29)
        self.square(METAL4, x, y, 0.29)

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.19)
        self.square(METAL4, x, y, 0.29)
        self.square(METAL5, x, y, 0.29)


def layer_boxes(cell, layer):
    """Bounding boxes on a layer; the pmos PCell draws some shapes twice."""
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add(tuple(snap(v) for v in (x0, y0, x1, y1)))
    return sorted(boxes)


def bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


# Pins are (net, x, y, layer, direction): the stub runs from (x, y) up or down to the net's track.
def place_mos(draw, unit, cell, x0):
    """Places a transistor with its active's lower left at (x0, 0); draws its straps; returns pins and extent."""
    columns = sorted(layer_boxes(cell, METAL1))
    gates = sorted(layer_boxes(cell, GATPOLY))
    active = max(layer_boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    width, height = active[2] - active[0], active[3] - active[1]
    draw.cell.add(gdstk.Reference(cell, (x0, 0)))
    drain, gate, source, _ = unit.nets
    pins = []

    # GATE STRAP
    gate_left = x0 + gates[0][0] - 0.5
    gate_right = x0 + gates[-1][2] + 0.15
    top = height + 0.18
    draw.rect(GATPOLY, gate_left, top, gate_right, top + 0.4)
    for g in gates:
        draw.square(CONT, x0 + (g[0] + g[2]) / 2, top + 0.2, 0.16)
    draw.rect(METAL1, gate_left, top + 0.07, gate_right, top + 0.33)
    gate_pins = [gate_left + 0.2 + 4.8 * k for k in range(int((gate_right - gate_left - 0.2) // 4.8) + 1)]

    # SOURCE STRAP
    sources, drains = columns[0::2], columns[1::2]
    for c in sources:
        draw.rect(METAL1, x0 + c[0], -SOURCE_GAP, x0 + c[2], 0)
    draw.rect(METAL1, x0 + columns[0][0], -SOURCE_GAP - 0.4, x0 + columns[-1][2], -SOURCE_GAP)
    for k in range(int((width - 0.3) // 2.4) + 1):
        pins.append((source, x0 + 0.15 + 2.4 * k, -SOURCE_GAP - 0.2, "M1", "down"))

    # DRAIN STRAP
    middle = height / 2
    for c in drains:
        xc = x0 + (c[0] + c[2]) / 2
        draw.square(VIA1, xc, middle, 0.19)
        draw.rect(METAL1, xc - 0.105, middle - 0.145, xc + 0.105, middle + 0.145)
    right = x0 + width + 0.4
    draw.rect(METAL2, x0 - 0.4, middle - 0.145, right, middle + 0.145)
    drain_pins = [right - 0.15]
    x = gate_pins[0] + 2.4
    while x < right - 0.75:
        drain_pins.append(x)
        x += 4.8
    gate_pins = gate_pins[:1] + [x for x in gate_pins[1:] if min(abs(x - d) for d in drain_pins) > 0.7]
    for x in gate_pins:
        pins.append((gate, x, top + 0.2, "M1", "up"))
    for x in drain_pins:
        # the stub climbs from the strap past the gate strap
        pins.append((drain, x, middle, "M2", "up"))
    extent = (gate_left, -1.0, right, top + 0.4)
    return pins, extent


def place_resistor(draw, unit, cell, x0, rotate=False, y0=0.0):
    """A vertical resistor with its body's lower left at (x0, y0), or turned to lie along x."""
    pads = sorted(layer_boxes(cell, (8, 2)), key=lambda b: (b[1], b[0]))
    box = bbox(cell)
    if not rotate:
        draw.cell.add(gdstk.Reference(cell, (x0, y0)))
        bottom, top = pads[0], pads[-1]
        pins = [(unit.nets[1], x0 + (bottom[0] + bottom[2]) / 2, y0 + (bottom[1] + bottom[3]) / 2, "M1", "down"),
                (unit.nets[0], x0 + (top[0] + top[2]) / 2, y0 + (top[1] + top[3]) / 2, "M1", "up")]
        return pins, (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3])
    # turned by -90 degrees: (x, y) -> (y, -x), moved so that the body starts at x0 and its top lies at y0
    draw.cell.add(gdstk.Reference(cell, (x0 - box[1], y0 + box[2]), rotation=-math.pi / 2))

    def turn(x, y):
        return x0 - box[1] + y, y0 + box[2] - x

    pins = []
    for pad, net in ((pads[0], unit.nets[1]), (pads[-1], unit.nets[0])):
        pins.append((net, *turn((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2), "M1", "up"))
    return pins, (x0, y0, x0 + box[3] - box[1], y0 + box[2] - box[0])


def place_cap(draw, unit, cell, x0, y0):
    """A MIM unit with its MIM's lower left at (x0, y0): top plate out on TopMetal1 above, bottom plate on Metal5 below."""
    mim = layer_boxes(cell, MIM)[0]
    plate = layer_boxes(cell, METAL5)[0]
    draw.cell.add(gdstk.Reference(cell, (x0 - mim[0], y0 - mim[1])))
    top_net, bottom_net = unit.nets
    width = mim[2] - mim[0]
    height = mim[3] - mim[1]
    plate_top = y0 + plate[3] - mim[1]
    plate_bottom = y0 + plate[1] - mim[1]
    pins = []
    # TOP PLATE: TopMetal1 tab up to a Metal5 island past the bottom plate
    xt = x0 + 2.0
    island = plate_top + 0.6 + 0.5
    draw.rect(TOPMETAL1, xt - 1.0, y0 + height - 2.0, xt + 1.0, island + 1.0)
    draw.rect(METAL5, xt - 0.5, island - 0.5, xt + 0.5, island + 0.5)
    draw.square(TOPVIA1, xt, island, 0.42)
    draw.via4(xt, island)
    pins.append((top_net, xt, island, "M4", "up"))
    # BOTTOM PLATE: Metal5 tab down
    xb = x0 + width - 2.0
    draw.rect(METAL5, xb - 0.5, plate_bottom - 1.0, xb + 0.5, plate_bottom + 0.1)
    draw.via4(xb, plate_bottom - 0.5)
    pins.append((bottom_net, xb, plate_bottom - 0.5, "M4", "down"))
    extent = (x0 + plate[0] - mim[0], plate_bottom - 1.0, x0 + plate[2] - mim[0], island + 1.0)
    return pins, extent


def ring(draw, net, extent, well):
    """Tap ring around extent; an ntap ring in its own NWell for a PMOS group. Returns its pins."""
    x0, y0, x1, y1 = extent
    x0, y0, x1, y1 = x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN
    w = 0.6
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for a, b, c, d in sides:
        draw.rect(ACTIV, a, b, c, d)
        if (c - a) > (d - b):
            draw.rect(METAL1, a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        else:
            draw.rect(METAL1, a + 0.05, b - w + 0.05, c - 0.05, d + w - 0.05)
        if not well:
            draw.rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        horizontal = (c - a) > (d - b)
        length = (c - a) if horizontal else (d - b)
        count = int((length - 0.4) // 0.5)
        for k in range(count):
            t = 0.3 + k * 0.5
            if horizontal:
                draw.square(CONT, a + t, (b + d) / 2, 0.16)
            else:
                draw.square(CONT, (a + c) / 2, b + t, 0.16)
    if well:
        draw.rect(NWELL, x0 - w - 0.5, y0 - w - 0.5, x1 + w + 0.5, y1 + w + 0.5)
    pins = [(net, x0 - w / 2, y0 - w / 2, "M1", "down"), (net, x1 + w / 2, y0 - w / 2, "M1", "down")]
    return pins, (x0 - w - (0.5 if well else 0.1), y0 - w - 0.5, x1 + w + 0.5, y1 + w + 0.5)


def build():
    rows = expand_units()
    wanted = {}
    for _, groups in rows:
        for _, units in groups:
            for unit in units:
                wanted[unit.key] = (unit.pcell, unit.params)
    files = generate_pcells(wanted)

    cells = {}
    for key, path in files.items():
        source = gdstk.read_gds(str(path))
        cell = next(c for c in source.cells if c.name == key)
        cell.flatten()
        for sub in list(cell.references):
            cell.remove(sub)
        cells[key] = cell

    top = gdstk.Cell("tia")

    # ROWS, each drawn at y = 0 in a cell of its own, then stacked with its channels
    row_cells = []
    for index, (kind, groups) in enumerate(rows):
        row = gdstk.Cell(f"row{index}")
        draw = Drawing(row)
        pins = []
        x = 0.0
        extents = []
        for ring_net, units in groups:
            group_extent = None
            if kind == "hres":
                y, start, ends = 0.0, x, []
                for unit in units:
                    # each one 2 um further right, so that the stubs of the ones below pass its pads;
                    # a longer one starts past the ends of the shorter ones' stubs
                    p, e = place_resistor(draw, unit, cells[unit.key], start, rotate=True, y0=y)
                    if ends and e[2] < max(ends) + 1.0 and e[2] > min(ends) - 1.0:
                        draw.cell.remove(draw.cell.references[-1])
                        start = max(ends) - (e[2] - e[0]) + 2.0
                        p, e = place_resistor(draw, unit, cells[unit.key], start, rotate=True, y0=y)
                    ends.append(e[2])
                    start += 2.0
                    y = e[3] + 1.5
                    pins += p
                    group_extent = merge(group_extent, e)
            else:
                for unit in units:
                    cell = cells[unit.key]
                    if unit.pcell in ("nmos", "pmos"):
                        p, e = place_mos(draw, unit, cell, x)
                        x = e[2] + GAP_MOS + 0.5
                    elif unit.pcell == "cmim":
                        p, e = place_cap(draw, unit, cell, x, 0.0)
                        x = e[2] + GAP_CAP
                    else:
                        p, e = place_resistor(draw, unit, cell, x)
                        x = e[2] + GAP_RES
                    pins += p
                    group_extent = merge(group_extent, e)
            if ring_net:
                p, e = ring(draw, ring_net, group_extent, well=units[0].pcell == "pmos")
                pins += p
                group_extent = e
            extents.append(group_extent)
            x = group_extent[2] + 3.0 + (RING_MARGIN + 1.1 if ring_net else 0.0)
        extent = extents[0]
        for e in extents[1:]:
            extent = merge(extent, e)
        row_cells.append((row, draw, pins, extent))

    # CHANNELS AND TRUNKS
    nets = sorted({pin[0] for _, _, pins, _ in row_cells for pin in pins},
                  key=lambda n: (n not in ("VSS", "VDD"), n))
    right = max(e[2] for _, _, _, e in row_cells) + 4.0
    trunk_x, x = {}, right
    for net in nets:
        half = 1.0 if net in ("VSS", "VDD") else 0.3
        trunk_x[net] = (x + half, half)
        x += 2 * half + 0.8

    draw = Drawing(top)
    y = 0.0
    tracks = {net: [] for net in nets}  # (y, x_left)

    def channel(up_pins, down_pins, y):
        """Tracks for the up pins of the row below (lower half) and the down pins of the row above."""
        lower = sorted({p[0] for p in up_pins}, key=nets.index)
        upper = sorted({p[0] for p in down_pins}, key=nets.index)
        y += 1.0
        placed = {}
        for group, key in ((lower, "lo"), (upper, "hi")):
            for net in group:
                half = 0.4 if net in ("VSS", "VDD") else 0.15
                y += half
                placed[(net, key)] = (y, half)
                y += half + TRACK_PITCH - 0.3
            y += 0.6
        return placed, y + 0.4

    previous_up = []
    for index, (row, row_draw, pins, extent) in enumerate(row_cells):
        down = [p for p in pins if p[4] == "down"]
        up = [p for p in pins if p[4] == "up"]
        check_pins(up, f"row {index} up")
        check_pins(down, f"row {index} down")
        placed, y_row_bottom = channel(previous_up, down, y)
        offset = y_row_bottom - extent[1] + 1.0
        top.add(gdstk.Reference(row, (0, offset)))
        connect(draw, previous_up, placed, "lo", 0.0, tracks)
        connect(draw, down, placed, "hi", offset, tracks)
        y = offset + extent[3] + 1.0
        previous_up = [(n, px, py + offset, layer, d) for n, px, py, layer, d in up]
    placed, y = channel(previous_up, [], y)
    connect(draw, previous_up, placed, "lo", 0.0, tracks)

    for net, spans in tracks.items():
        if not spans:
            continue
        xt, half = trunk_x[net]
        ys = [s[0] for s in spans]
        draw.rect(METAL4, xt - half, min(ys) - 0.5, xt + half, max(ys) + 0.5)
        lefts = {}
        for yt, xl, h in spans:
            lefts[(yt, h)] = min(xl, lefts.get((yt, h), xl))
        for (yt, h), xl in lefts.items():
            draw.rect(METAL3, xl - 0.15, yt - h, xt + half, yt + h)
            draw.via3(xt, yt)
            if half > 0.5:
                draw.via3(xt - 0.5, yt)
                draw.via3(xt + 0.5, yt)
        if net in PORTS:
            top.add(gdstk.Label(net, (xt, (min(ys) + max(ys)) / 2), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
    missing = [p for p in PORTS if p not in tracks or not tracks[p]]
    if missing:
        raise SystemExit(f"ports with no wire: {missing}")

    top_flat = top.copy("tia")
    top_flat.flatten()
    out = gdstk.Library("tia_lib")
    out.add(top_flat)
    BUILD.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(BUILD / "tia.gds"))
    (x0, y0), (x1, y1) = top_flat.bounding_box()
    print(f"tia: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(DEVICES)} devices, written to {BUILD / 'tia.gds'}")
    return top_flat


def merge(a, b):
    if a is None:
        return b
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def check_pins(pins, where):
    xs = sorted(p[1] for p in pins)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.6 - 1e-6:
            raise SystemExit(f"{where}: stubs at {a:.3f} and {b:.3f} are too close")


def connect(draw, pins, placed, key, offset, tracks):
    for net, x, y, layer, direction in pins:
        y = y + offset
        yt, half = placed[(net, key)]
        stub = METAL4 if layer == "M4" else METAL2
        if layer == "M1":
            draw.via1(x, y)
        draw.rect(stub, x - STUB_W / 2, min(y, yt) - 0.15, x + STUB_W / 2, max(y, yt) + 0.15)
        if stub == METAL2:
            draw.via2(x, yt)
        else:
            draw.via3(x, yt)
        tracks[net].append((yt, x, half))


def picture(path):
    """docs/tia_layout.png, drawn by the klayout module from the GDS."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(BUILD / "tia.gds"))
    view.load_layer_props(str(KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 900, 1200)


if __name__ == "__main__":
    build()
    if "--no-picture" not in sys.argv:
        picture(ROOT / "docs" / "tia_layout.png")
