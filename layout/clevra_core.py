# ============================================================================
# clevra_core.py  --  layout of the Clevra core, drawn with gdstk
# ============================================================================

import math
import os
import re
import subprocess
import sys

import gdstk
import numpy
import scipy.sparse
import scipy.sparse.linalg

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD  = os.path.join(ROOT, "build", "layout")
KIT    = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYTHON = os.environ.get("PYTHON_EXE", "python3")

# ----------------------------------------------------------------------------
# Devices, as sized in spice/ (um)
# ----------------------------------------------------------------------------
# The stage 2 bias bypass is drawn as two equal halves in parallel, because
# the cmim PCell stops at 8 pF and MIM.g at 5625 um2 per device.

DEVICES = {
    # cell            PCell   w        l        ng     schematic instance
    "s1_ballast":   ("rppd",  0.50,    3.62,    None),  # X1.Xu*.Xbal, X1.Xr1.Xbal
    "s1_couple":    ("cmim",  2.96,    2.96,    None),  # X1.Xu*.Xcc
    "s1_bypass":    ("cmim",  57.68,   86.00,   None),  # X1.Xcvb1..Xcvb3
    "s1_series":    ("pmos",  90.0,    0.13,    9),     # X1.Xsw
    "s1_shunt":     ("nmos",  2.00,    0.13,    1),     # X1.Xsh
    "s2_ballast":   ("rppd",  0.50,    0.70,    None),  # X2.Xu*.Xbal, X2.Xr*.Xbal
    "s2_loss":      ("rsil",  2.00,    1.51,    None),  # X2.Xu*.Xrs
    "s2_couple":    ("cmim",  2.54,    2.54,    None),  # X2.Xu*.Xcc
    "s2_bypass":    ("cmim",  57.70,   57.70,   None),  # X2.Xcvb1, X2.Xcvb2
    "s2_series":    ("pmos",  90.0,    0.13,    9),     # X2.Xsw
    "s2_shunt":     ("nmos",  2.00,    0.13,    1),     # X2.Xsh
    "s3_ballast":   ("rppd",  0.50,    3.62,    None),  # X3.Xu*.Xbal, X3.Xr*.Xbal
    "s3_couple":    ("cmim",  1.77,    1.77,    None),  # X3.Xu*.Xcc
    "s3_bypass":    ("cmim",  57.68,   86.00,   None),  # X3.Xcvb1..Xcvb4
    "s3_series":    ("pmos",  170.0,   0.13,    17),    # X3.Xsw
    "s3_shunt":     ("nmos",  2.00,    0.13,    1),     # X3.Xsh
    "in_term":      ("rppd",  0.50,    3.62,    None),  # Xrin
    "in_trim":      ("cmim",  2.60,    2.60,    None),  # Xcin
    "fb1_res":      ("rppd",  1.00,    0.75,    None),  # Xrf1
    "fb1_cap":      ("cmim",  25.77,   25.77,   None),  # Xcf1
    "fb2_res":      ("rppd",  0.50,    1.86,    None),  # Xrf2
    "fb3_res":      ("rppd",  1.00,    1.895,   None),  # Xrf3
    "damp2_res":    ("rppd",  2.00,    0.60,    None),  # Xrd2
    "damp2_cap":    ("cmim",  36.46,   36.46,   None),  # Xcd2
    "out_trim":     ("cmim",  3.08,    3.08,    None),  # Xcout
    "out_block":    ("cmim",  33.95,   33.95,   None),  # Xcb3
    "out_term":     ("rppd",  0.50,    3.62,    None),  # Xrout
    "decouple":     ("cmim",  57.68,   57.68,   None),  # Xdc1..Xdc8, Xvd1..Xvd4
    "decouple_rf":  ("cmim",  51.59,   51.59,   None),  # Xdh, Xcvo
    "decouple_res": ("rsil",  10.00,   1.00,    None),  # Xdr, Xvdr
    "supply_res":   ("rppd",  31.00,   1.22,    None),  # Xrvd
    "drop_res":     ("rppd",  63.00,   1.195,   None),  # Xrdrop
}

NPN_CELL = "npn13G2"
NPN_GDS  = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# Array order: units left, references, units right
# Stage 3 is two mirrored rows of this order, so its four references sit at
# the centre of the pair.
ARRAYS = {
    1: (3,  2, 3),
    2: (6,  2, 6),
    3: (9,  2, 9),
}
ROWS = {1: 1, 2: 1, 3: 2}

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

LAYER = {
    "activ": (1, 0),   "poly": (5, 0),   "cont": (6, 0),   "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),     "m2": (10, 0),    "m3": (30, 0),
    "m4": (50, 0),     "m5": (67, 0),    "tm1": (126, 0),  "tm2": (134, 0),
    "v1": (19, 0),     "v2": (29, 0),    "v3": (49, 0),    "v4": (66, 0),
    "tv1": (125, 0),   "tv2": (133, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# via between a metal and the next: cut, space, lower and upper enclosure
VIA = {
    "m1":  ("v1",  0.19, 0.29, 0.05, 0.05),
    "m2":  ("v2",  0.19, 0.29, 0.05, 0.05),
    "m3":  ("v3",  0.19, 0.29, 0.05, 0.05),
    "m4":  ("v4",  0.19, 0.29, 0.05, 0.05),
    "m5":  ("tv1", 0.42, 0.42, 0.10, 0.42),
    "tm1": ("tv2", 0.90, 1.06, 0.50, 0.50),
}

# Typical sheet resistance (ohm/sq), via resistance (ohm/cut) and thickness
# (um) from the kit's sg13g2_typ.itf. The slow corner adds 10 %.
SHEET  = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
CUT    = {"m1": 9.0,   "m2": 9.0,   "m3": 9.0,   "m4": 9.0,   "m5": 2.2,   "tm1": 1.1}
THICK  = {"m1": 0.42,  "m2": 0.49,  "m3": 0.49,  "m4": 0.49,  "m5": 0.49,  "tm1": 2.00,  "tm2": 3.00}
SLOW   = 1.10
I_UNIT = 0.70e-3  # A per unit at slow_hot

GRID = 0.005

# ----------------------------------------------------------------------------
# Floorplan (um, core origin at its lower left corner)
# ----------------------------------------------------------------------------
# The RF band runs along the top of the core, with the arrays against its top
# edge. The decoupling block fills the bottom, and the bias pins leave through
# the channel at its left.

PITCH     = 6.70    # unit pitch, the kit cell's width
HEIGHT    = 128.0   # RF band height
ROW       = HEIGHT - 14.6   # row centre of stages 1 and 2; the collector bus ends at the top edge
ROW3      = HEIGHT - 19.0   # upper row centre of stage 3
BAR       = {1: 8.0, 2: 8.0, 3: 8.0}   # emitter bar width
FEED      = {1: 3.0, 2: 4.0, 3: 6.0}   # TopMetal1 base feed width
ARRAY_X   = {1: 62.0, 2: 136.0, 3: 260.0}   # left edge of each array
LEAD      = {1: 5.0, 2: 8.0, 3: 6.0}   # width of the TopMetal2 leads INL, M1, M2
STUB      = 8.0     # TopMetal2 stub of the stage 2 feedback resistor
LANDING   = 5.0     # TopMetal1 under each lead above its feed, for TopVia2
PAD       = {1: 8.0, 2: 12.0}   # width of the collector ports of stages 1 and 2
CAP_GAP   = 4.3     # emitter bar to the coupling capacitors and base feed
ARM       = (10.0, 26.8)   # width and pitch of the emitter sheet over a collector bus
KNEE      = -2.0    # top of the emitter sheet's full width, from the row centre
CLEAR     = 2.0     # TopMetal1 and TopMetal2 kept from a crossing lead

# stage 3 (um)
MID_GAP   = 2.5     # between the coupling capacitors of the two rows
BUS3      = 8.0     # height of each collector bus
STRAP3    = 5.5     # half width of the collector strap over the references
E3_STRAP  = 14.0    # width of the emitter straps at the array ends
TEE       = 3.0     # height of the Metal3 tee that feeds the lower references' lanes

# Bias line (VB) and IREF line from each array down to its bias block, Metal4,
# x from the array centre. Stage 1's IREF line runs left of its bias line,
# because it turns left to a switch under the bypass.
LINES = {
    # stage   bias line       IREF line
    1:      ((2.00, 3.20),  (-3.00, -0.30)),
    2:      ((0.85, 1.95),  (3.35, 6.35)),
    3:      ((0.85, 1.95),  (3.35, 6.35)),
}
IREF_BAR  = (1.4, 2.6)    # Metal3 IREF bar of stages 1 and 2, below the rail

DECAP_X      = 62.0
DECAP_PITCH  = 62.0
DECAP_TOP    = 130.0
COMB_BAR     = 8.0            # TopMetal2 bar of the VD and VCC combs along the bottom edge
COMB_ARM     = 25.0           # width of each comb's TopMetal2 arms
SUPPLY_STRAP = 2.8            # TopMetal1 straps at the supply resistor's ends
RISER        = 4.0            # TopMetal1 from the supply resistor up to the 27 GHz capacitor
BYPASS_ROW   = 130.0          # row of the stage 1 and 3 bias bypasses, above the decoupling block
BAND_Y       = 236.5          # RF band origin above that row

# output choke supply (band)
# The drop resistor lies under the right half of the output stage, over the
# VCC comb arm that feeds it. VO leaves it on TopMetal2 below the lower C3 bus
# and rises beside the stage's end strap to its capacitor and pin at the top
# edge.
DROP         = (338.0, 38.5)  # drop resistor origin
DROP_GAP     = 0.3            # from each end's Metal1 to its via stack
DROP_STACK   = 5.0            # height of the via stack at each end
DROP_ARM     = 5              # decoupling column whose comb arm feeds it
VO_X         = ARRAY_X[3] + sum(ARRAYS[3]) * PITCH + 1.0 + E3_STRAP + 5.0
VO_STRAP     = 12.0           # width of the TopMetal2 strap up to the VO pin
VO_LANE      = 6.0            # height of the TopMetal2 from the resistor to that strap
OUTPUT_X     = VO_X + 50.5
WIDTH        = OUTPUT_X + 52.0
CORE_HEIGHT  = BAND_Y + HEIGHT


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Sheet:
    """Shapes of one cell, in um, raised by dy."""

    def __init__(self, cell, dy=0.0):
        self.cell = cell
        self.dy = dy

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        y0, y1 = y0 + self.dy, y1 + self.dy
        corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(*corners, layer=number, datatype=datatype))

    def cuts(self, metal, x0, y0, x1, y1):
        via, size, space, lower, upper = VIA[metal]
        margin = max(lower, upper)
        count = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * margin
            count.append(max(0, int((room + space) // (size + space) + 1e-9)))
        if 0 in count:
            raise ValueError(f"no {via} fits in ({x0}, {y0}, {x1}, {y1})")
        pitch = size + space
        left = snap((x0 + x1) / 2 - (count[0] * pitch - space) / 2)
        bottom = snap((y0 + y1) / 2 - (count[1] * pitch - space) / 2)
        for i in range(count[0]):
            for j in range(count[1]):
                x, y = round(left + i * pitch, 4), round(bottom + j * pitch, 4)
                self.rect(via, x, y, x + size, y + size)
        return count[0] * count[1]

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals low to high on one box, with every via between. Returns the cuts of each via."""
        metals = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in metals:
            self.rect(metal, x0, y0, x1, y1)
        return {metal: self.cuts(metal, x0, y0, x1, y1) for metal in metals[:-1]}

    def label(self, layer, text, x, y):
        number, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y + self.dy)), layer=number, texttype=25))

    def place(self, device, x, y, turned=False):
        """A device at (x, y), turned by 90 degrees counter-clockwise if asked."""
        rotation = math.pi / 2 if turned else 0.0
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y + self.dy)), rotation=rotation))
        return device.moved(snap(x), snap(y), turned)

    def refer(self, cell, x, y, mirrored=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y + self.dy)), x_reflection=mirrored))

    def merged(self, layer, boxes):
        """The union of boxes (x0, y0, x1, y1) on one layer."""
        number, datatype = LAYER[layer]
        shapes = [gdstk.rectangle((snap(x0), snap(y0 + self.dy)), (snap(x1), snap(y1 + self.dy))) for x0, y0, x1, y1 in boxes]
        for polygon in gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype):
            self.cell.add(polygon)


class Device:
    """A kit cell and the boxes of its terminals, in its own frame."""

    def __init__(self, cell, boxes=None):
        self.cell = cell
        self.boxes = boxes if boxes is not None else {}

    def pads(self, layer):
        """Bounding boxes of one layer's shapes, bottom first. The PCells draw
        some shapes twice, so equal boxes count once."""
        if layer not in self.boxes:
            number, datatype = LAYER[layer]
            found = {tuple(numpy.round(polygon.bounding_box(), 4).flatten()) for polygon in
                     self.cell.get_polygons(layer=number, datatype=datatype)}
            self.boxes[layer] = sorted(found, key=lambda box: (box[1], box[0]))
        return self.boxes[layer]

    def moved(self, x, y, turned=False):
        placed = Device(self.cell)
        for layer in LAYER:
            boxes = self.pads(layer)
            if turned:
                boxes = [(-y1, x0, -y0, x1) for x0, y0, x1, y1 in boxes]
            placed.boxes[layer] = [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in boxes]
        return placed


def make_pcell(kind, name, parameters):
    """A kit PCell, made in its own klayout process into build/layout/NAME.gds."""
    target = os.path.join(BUILD, f"{name}.gds")
    subprocess.run([PYTHON, os.path.join(ROOT, "layout", "pcells.py"), kind, name, target, *parameters], check=True)
    found = gdstk.read_gds(target)
    return next(cell for cell in found.cells if cell.name == name), found.cells


# ----------------------------------------------------------------------------
# Unit and reference cells
# ----------------------------------------------------------------------------
# Heights are from the row centre (the npn13G2 origin). The kit cell has its
# collector on Metal1 at the top, its base on Metal1 at the bottom and its
# emitter on a Metal2 pad at the centre. Stage 3 puts its bias rail between
# the ballasts and the coupling capacitors, so that the rail stays clear of
# the base feed that the two rows share.

BAR_TOP       = -4.40                                    # top of the emitter bar
COLLECTOR     = 4.60                                     # bottom of the collector bus
JUMP          = (-2.45, -1.55)                           # base jumper lane, Metal3 over the bar
TAP           = (-0.95, 1.20)                            # emitter tap lane, Metal2 to Metal4
RETURN        = (1.55, 2.45)                             # reference collector lane, Metal3 past the rail
LINK          = (COLLECTOR, 5.5)                         # reference collector's Metal1 link to its lane
BASE_PAD      = (-1.66, -1.02)                           # base jumper's stack over the kit cell's base
EMITTER_STRAP = (-0.9, 1.3)                              # Metal2 strap from the emitter pad down to the bar
SEGMENT       = (JUMP[1] + 0.6, PITCH + JUMP[0] - 0.6)   # Metal4 and Metal5 of the bar
STACK         = (-0.7, COLLECTOR, 0.7, COLLECTOR + 3.0)  # collector stack up to the bus, narrow for its load


def frame(stage, parts):
    """Heights of one stage's base network, the same for units and references."""
    bottom = BAR_TOP - BAR[stage]
    landing = (bottom - 1.75, bottom - 1.10)
    ballast = parts[f"s{stage}_ballast"]
    ballast_y = landing[1] - 0.1 - ballast.pads("m1")[-1][3]
    lowest = ballast_y + ballast.pads("m1")[0][1]
    side = DEVICES[f"s{stage}_couple"][1]
    found = {"bottom": bottom, "landing": landing, "ballast_y": ballast_y}
    if stage == 2:
        loss = parts["s2_loss"]
        loss_y = landing[1] - 0.1 - loss.pads("m1")[-1][3]
        mid = loss.pads("m1")[0]
        found["loss_y"] = loss_y
        found["mid"] = (mid[0] - 1.0, loss_y + mid[1] - 0.8, mid[2] - 1.0, loss_y + mid[3])
        cap_y = found["mid"][1] + 0.5 - 0.6 - side
    elif stage == 1:
        cap_y = bottom - CAP_GAP - side
    if stage == 3:
        found["rail"] = (lowest - 1.6, lowest - 0.6)
        cap_y = found["rail"][0] - 0.8 - side
    else:
        rail_top = min(lowest, cap_y - 0.6) - 1.0
        found["rail"] = (rail_top - 1.0, rail_top)
    found["cap_y"] = cap_y

    # The reference lanes cross the rail unconnected, to the IREF bar below it
    # or, in stage 3, to the lanes of the mirrored row.
    found["lane"] = cap_y - MID_GAP / 2 - 0.1 if stage == 3 else found["rail"][0] - IREF_BAR[1]
    found["mim_top"] = cap_y + side
    found["feed"] = (found["mim_top"] - 0.065 - FEED[stage], found["mim_top"] - 0.065)
    return found


def unit_cell(library, stage, reference, parts, heights):
    cell = library.new_cell(f"stage{stage}_{'reference' if reference else 'unit'}")
    draw = Sheet(cell)
    bottom, landing, rail = heights["bottom"], heights["landing"], heights["rail"]
    cell.add(gdstk.Reference(parts["npn"].cell, (0, 0)))

    # collector
    # Both straps cover the kit cell's whole collector strip, because a narrow
    # one leaves the unit's current running along the strip's 0.24 um.
    strip = parts["npn"].pads("m1")[-1]
    if reference:
        draw.rect("m1", strip[0], strip[1], strip[2], LINK[1])
        draw.rect("m1", strip[0], LINK[0], RETURN[1], LINK[1])
        draw.stack("m1", "m3", RETURN[0], LINK[0], RETURN[1], LINK[1])
        draw.rect("m3", RETURN[0], heights["lane"], RETURN[1], LINK[1])
    else:
        draw.rect("m1", strip[0], strip[1], strip[2], COLLECTOR + 0.2)
        draw.stack("m1", "tm1", *STACK)

    # base jumper over the emitter bar
    draw.rect("m1", JUMP[0], -1.26, -0.975, -1.02)
    draw.stack("m1", "m3", JUMP[0], BASE_PAD[0], JUMP[1], BASE_PAD[1])
    draw.rect("m3", JUMP[0] + 0.2, landing[0], JUMP[1] - 0.2, -1.02)
    top = "m5" if stage != 2 and not reference else "m3"
    draw.stack("m1", top, JUMP[0], landing[0], JUMP[1], landing[1])

    # emitter tap up to the Metal4 strip over the bar
    draw.stack("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP)

    # ballast to the bias rail
    ballast = draw.place(parts[f"s{stage}_ballast"], -2.25, heights["ballast_y"])
    lower = ballast.pads("m1")[0]
    draw.rect("m1", lower[0], rail[1] - 0.2, lower[2], lower[3])
    if reference:
        return cell

    # series loss and coupling capacitor
    side = DEVICES[f"s{stage}_couple"][1]
    if stage == 2:
        loss = draw.place(parts["s2_loss"], -1.0, heights["loss_y"])
        upper = loss.pads("m1")[-1]
        draw.rect("m1", JUMP[1] - 0.1, upper[1], upper[0] + 0.1, upper[3])
        draw.stack("m1", "m5", *heights["mid"])
    else:
        draw.rect("m5", JUMP[0], heights["cap_y"] + side + 0.1, -0.9, landing[1])
    draw.place(parts[f"s{stage}_couple"], -0.4, heights["cap_y"])
    return cell


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def pieces(low, high, gaps):
    """The parts of (low, high) outside every gap."""
    found = [(low, high)]
    for gap_low, gap_high in gaps:
        found = [part for a, b in found for part in ((a, min(b, gap_low)), (max(a, gap_high), b)) if part[1] - part[0] > 0.5]
    return found


def bar(draw, stage, centres, x0, x1, y0, y1, gaps, segment_y):
    """Emitter bar on Metal1 and Metal2, Metal4 to TopMetal1 between the base
    jumpers, TopMetal1 along its length and TopMetal2 except at the gaps,
    where a lead crosses on TopMetal2."""
    draw.stack("m1", "m2", x0, y0, x1, y1)
    for x in centres:
        draw.stack("m4", "tm1", x + SEGMENT[0], segment_y[0], min(x + SEGMENT[1], x1), segment_y[1])
    draw.rect("tm1", x0, y0, x1, y1)
    for a, b in pieces(x0, x1, gaps):
        draw.stack("tm1", "tm2", a, y0, b, y1)


def array(draw, stage, cells, heights, ports):
    """Places one stage's row and draws its bar, straps, rail, buses and leads.
    The base feed is fed at its centre by a TopMetal2 lead over the
    references, and the collector port sits beside that lead."""
    left, middle, right = ARRAYS[stage]
    kinds = ["unit"] * left + ["reference"] * middle + ["unit"] * right
    x0 = ARRAY_X[stage]
    centres = [x0 + PITCH / 2 + k * PITCH for k in range(len(kinds))]
    x1 = x0 + len(kinds) * PITCH
    centre = (x0 + x1) / 2
    bottom, rail, feed = heights["bottom"], heights["rail"], heights["feed"]
    for kind, x in zip(kinds, centres):
        draw.refer(cells[kind], x, ROW)
    lead = (centre - LEAD[stage] / 2, centre + LEAD[stage] / 2)
    pad = (lead[1] + 3.0, lead[1] + 3.0 + PAD[stage])
    gap = (lead[0] - CLEAR, lead[1] + CLEAR)

    # emitter bar and one strap per emitter
    bar(draw, stage, centres, x0 - 0.5, x1 + 0.5, ROW + bottom, ROW + BAR_TOP, [gap], (ROW + bottom, ROW + BAR_TOP))
    for x in centres:
        draw.rect("m2", x + EMITTER_STRAP[0], ROW + BAR_TOP - 0.2, x + EMITTER_STRAP[1], ROW - 0.6)

    # bias rail
    draw.stack("m1", "m2", x0 - 0.5, ROW + rail[0], x1 + 0.5, ROW + rail[1])

    # collector bus and its port
    units = [x for kind, x in zip(kinds, centres) if kind == "unit"]
    draw.rect("tm1", units[0] - 1.2, ROW + COLLECTOR, units[-1] + 1.2, HEIGHT)
    draw.stack("tm1", "tm2", pad[0], ROW + COLLECTOR + 2.0, pad[1], HEIGHT)
    draw.label("tm2", f"C{stage}", (pad[0] + pad[1]) / 2, HEIGHT - 3.0)

    # emitter sheet on TopMetal2, clear of the lead
    # Over the bus it runs in arms, which keeps the collector's load to the
    # emitter return low.
    knee = ROW + KNEE
    boxes = [(a, ROW + bottom, b, knee) for a, b in pieces(x0 - 0.5, x1 + 0.5, [gap])]
    arms = []
    for low, high in ((x0 - 0.5, gap[0] - 1.0), (pad[1] + 3.0, x1 + 0.5)):
        if high - low < 4.0:
            continue
        width = min(ARM[0], high - low)
        count = int((high - low - width) // ARM[1]) + 1
        step = (high - low - width) / (count - 1) if count > 1 else 0.0
        arms += [(low + k * step, low + k * step + width) for k in range(count)]
    boxes += [(a, knee - 0.5, b, HEIGHT) for a, b in arms]
    draw.merged("tm2", boxes)
    draw.label("tm2", f"E{stage}", (arms[0][0] + arms[0][1]) / 2, HEIGHT - 3.0)

    # base feed on TopMetal1 and its lead from the top edge
    # The stub at the left end carries only the feedback resistor of stage 2.
    stub = (x0 - 5.5 - STUB, x0 - 5.5)
    draw.rect("tm1", stub[0] - 1.0, ROW + feed[0], x1 + 0.5, ROW + feed[1])
    if stage == 2:
        draw.rect("tm2", stub[0], ROW + feed[0], stub[1], ROW - 1.0)
        draw.rect("tm1", stub[0], ROW + feed[0], stub[1], ROW + feed[1] + LANDING)
        draw.cuts("tm1", stub[0], ROW + feed[0], stub[1], ROW + feed[1] + LANDING)
    landing = min(ROW + feed[1] + LANDING, ROW + bottom - 1.7)
    draw.rect("tm2", lead[0], ROW + feed[0], lead[1], HEIGHT)
    draw.rect("tm1", lead[0], ROW + feed[0], lead[1], landing)
    draw.cuts("tm1", lead[0], ROW + feed[0], lead[1], landing)
    draw.label("tm2", ports[stage], centre, HEIGHT - 3.0)

    # bias line from the rail, IREF bar under the references
    vb, iref = LINES[stage]
    draw.stack("m2", "m4", centre + vb[0], ROW + rail[0], centre + vb[1], ROW + rail[1])
    lanes = [x for kind, x in zip(kinds, centres) if kind == "reference"]
    low, high = ROW + rail[0] - IREF_BAR[1], ROW + rail[0] - IREF_BAR[0]
    draw.rect("m3", min(lanes[0] + RETURN[0], centre + iref[0]), low, max(lanes[-1] + RETURN[1], centre + iref[1]), high)
    draw.stack("m3", "m4", centre + iref[0], low, centre + iref[1], high)
    return {"x0": x0, "x1": x1, "centre": centre, "centres": centres, "kinds": kinds, "lead": lead, "stub": stub,
            "pad": pad, "arms": arms, "feed": feed, "rail": rail, "bottom": bottom, "bus": units[0] - 1.2,
            "bus_end": units[-1] + 1.2, "vb_x": (centre + vb[0], centre + vb[1]), "vb_y": ROW + rail[1],
            "iref_x": (centre + iref[0], centre + iref[1]), "iref_y": high, "iref_bar": (low, high)}


def array3(draw, cells, heights, parts):
    """Stage 3: two mirrored rows that share one base feed between them. Each
    row has its own emitter bar and collector bus, the upper bus along the top
    edge. A TopMetal2 strap over the references joins the lower bus to the
    upper one at the port C3, and the lead M2 comes up beside it."""
    left, middle, right = ARRAYS[3]
    kinds = ["unit"] * left + ["reference"] * middle + ["unit"] * right
    x0 = ARRAY_X[3]
    centres = [x0 + PITCH / 2 + k * PITCH for k in range(len(kinds))]
    x1 = x0 + len(kinds) * PITCH
    centre = (x0 + x1) / 2
    bottom, rail, cap_y = heights["bottom"], heights["rail"], heights["cap_y"]
    side = DEVICES["s3_couple"][1]
    upper = ROW3
    lower = ROW3 + 2 * cap_y - MID_GAP
    feed = (upper + cap_y - MID_GAP - side + 0.065, upper + cap_y + side - 0.065)

    def flipped(row, y0, y1):
        return (row - y1, row - y0) if row == lower else (row + y0, row + y1)

    for row in (upper, lower):
        for kind, x in zip(kinds, centres):
            draw.refer(cells[kind], x, row, mirrored=row == lower)
    strap = (centre - STRAP3, centre + STRAP3)
    lead = (strap[0] - 5.0 - LEAD[3], strap[0] - 5.0)
    gaps = {upper: [(lead[0] - CLEAR, strap[1] + CLEAR)], lower: [(strap[0] - CLEAR, strap[1] + CLEAR)]}
    ends = ((x0 - 1.0 - E3_STRAP, x0 - 1.0), (x1 + 1.0, x1 + 1.0 + E3_STRAP))

    # emitter bars, straps and rails
    for row in (upper, lower):
        y0, y1 = flipped(row, bottom, BAR_TOP)
        bar(draw, 3, centres, ends[0][1], ends[1][0], y0, y1, gaps[row], (y0, y1))
        for x in centres:
            strap_y = flipped(row, BAR_TOP - 0.2, -0.6)
            draw.rect("m2", x + EMITTER_STRAP[0], strap_y[0], x + EMITTER_STRAP[1], strap_y[1])
        rail_y = flipped(row, *rail)
        draw.stack("m1", "m2", x0 - 0.5, rail_y[0], x1 + 0.5, rail_y[1])

    # rails joined under the strap, bias line down from the lower rail
    # The bias line passes through the lower row between the references'
    # Metal4, where the bars have none.
    top_rail, bottom_rail = flipped(upper, *rail), flipped(lower, *rail)
    draw.stack("m2", "m3", centre - 0.6, top_rail[0], centre + 0.6, top_rail[1])
    draw.stack("m2", "m3", centre - 0.6, bottom_rail[0], centre + 0.6, bottom_rail[1])
    draw.rect("m3", centre - 0.6, bottom_rail[0], centre + 0.6, top_rail[1])
    vb, iref = LINES[3]
    draw.stack("m2", "m4", centre + vb[0], bottom_rail[0], centre + vb[1], bottom_rail[1])

    # IREF entry, a tee under the lower references
    # IREF3 splits between their lanes, because one lane could not carry the
    # current of the other three references.
    lanes = [x for kind, x in zip(kinds, centres) if kind == "reference"]
    tee_y = flipped(lower, COLLECTOR, COLLECTOR + TEE)
    tee = (lanes[0] + RETURN[0], tee_y[0], lanes[-1] + RETURN[1], tee_y[1])
    draw.rect("m3", *tee)
    draw.stack("m3", "m4", centre + iref[0], tee_y[0], centre + iref[1], tee_y[1])

    # emitter straps at the array ends, up to the pins E3 on the top edge
    for a, b in ends:
        draw.stack("m1", "tm2", a, flipped(lower, bottom, BAR_TOP)[0], b, HEIGHT)
    draw.label("tm2", "E3", (ends[0][0] + ends[0][1]) / 2, HEIGHT - 3.0)

    # collector buses, the strap between them and the port
    units = [x for kind, x in zip(kinds, centres) if kind == "unit"]
    bus = (units[0] - 1.2, units[-1] + 1.2)
    resistor_x = lead[0] + 1.1
    island = (resistor_x - 1.0, upper + 15.0, resistor_x + 1.0, upper + 17.0)
    top_bus = (upper + COLLECTOR, upper + COLLECTOR + BUS3)
    low_bus = (lower - COLLECTOR - BUS3, lower - COLLECTOR)
    for y0, y1 in (top_bus, low_bus):
        draw.rect("tm1", bus[0], y0, bus[1], y1)
        draw.cuts("tm1", strap[0], y0, strap[1], y1)
    draw.rect("tm2", strap[0], low_bus[0], strap[1], HEIGHT)
    draw.label("tm2", "C3", centre, HEIGHT - 3.0)

    # shared base feed and its lead
    draw.rect("tm1", x0 + 1.0, feed[0], x1 - 1.0, feed[1])
    draw.rect("tm2", lead[0], feed[0], lead[1], HEIGHT)
    draw.cuts("tm1", lead[0], feed[0], lead[1], feed[1])
    draw.label("tm2", "M2", (lead[0] + lead[1]) / 2, HEIGHT - 3.0)

    # output feedback resistor under the lead, its upper end above the bus
    resistor = draw.place(parts["fb3_res"], resistor_x - DEVICES["fb3_res"][1] / 2, upper + 10.6)
    low, high = resistor.pads("m1")
    draw.rect("m1", low[0], upper + 8.6, low[2], low[3])
    bus_end = draw.stack("m1", "tm1", resistor_x - 0.75, upper + 8.6, resistor_x + 0.75, upper + 9.9)
    draw.rect("m1", high[0], high[1], high[2], island[1] + 0.5)
    lead_end = draw.stack("m1", "tm1", *island) | {"tm1": draw.cuts("tm1", *island)}
    return {"x0": x0, "x1": x1, "centre": centre, "centres": centres, "kinds": kinds, "lead": lead, "strap": strap,
            "ends": ends, "feed": feed, "rail": rail, "bottom": bottom, "bus": bus[0], "bus_end": bus[1],
            "upper": upper, "lower": lower, "low_bus": low_bus, "gaps": gaps, "tee": tee, "entries": len(lanes),
            "feedback_ends": (bus_end, lead_end), "vb_x": (centre + vb[0], centre + vb[1]), "vb_y": bottom_rail[1],
            "iref_x": (centre + iref[0], centre + iref[1]), "iref_y": lower - COLLECTOR - 0.5, "iref_bar": tee_y}


# ----------------------------------------------------------------------------
# Bias blocks: series and shunt switches, bypass capacitor
# ----------------------------------------------------------------------------

GND_RAIL  = (0.5, 4.5)    # Metal1 and Metal2 ground rail over a substrate tie, in the band and below
PD_LINE   = (6.0, 7.0)    # Metal4
VCC_LINE  = (8.5, 9.5)    # Metal4
WELL_Y    = 11.5          # NWell tie under each series switch
SOURCE    = (13.0, 14.6)  # Metal2 and Metal3 source bus under each series switch
SERIES_Y  = 15.2          # series switch, turned so that its fingers run along x
SWITCH_Y  = 14.0          # shunt switch
COLUMN    = (2.0, 4.5)    # width and pitch of the Metal2 and Metal3 straps across the fingers
BIAS_UP   = 1.6           # Metal3 bias line centre over the series switch
BYPASS_Y  = 24.0          # bias bypass tap, under the capacitors
TURN_UP   = 2.4           # stage 1's IREF line turns this far above its bias line

BIAS = {
    # stage   switch x   bypass origins                    pin x
    1:      (28.0,     [],                              34.0),
    2:      (183.0,    [(94.6, 28.1), (156.6, 28.1)],    191.0),
    3:      (329.0,    [],                              337.0),
}

# Bypasses of stages 1 and 3 in the row below the band: the decoupling
# columns that each takes, the x of its tap from the bias line, and the x of
# its bottom plates' strap up to the band's ground rail. The bypass of a loop
# whose switch matches the pin's impedance sets no pole of the loop, so it can
# sit this far from its switch.
ROW_BYPASS = {
    # stage   columns              tap x    ground strap x
    1:      ((0, 1, 2),           24.6,    112.0),
    3:      ((3, 4, 5, 6),        478.5,   262.0),
}

# Bias pins on the bottom edge of the core: pad x and, for a pin that crosses
# to the channel, the core height and width of its Metal4 track
PINS = {
    # pin      pad x   track y   track width
    "PD":     (10.0,  None,     None),
    "IREF1":  (34.0,  None,     None),
    "IREF2":  (46.0,  BAND_Y - 5.0,   1.5),
    "IREF3":  (22.0,  BAND_Y - 9.5,   2.5),
}


def pin(draw, name, x, low="m3"):
    """A TopMetal2 pin on the bottom edge, stacked down to a lower metal."""
    draw.rect("tm2", x - 5.0, 0.0, x + 5.0, 5.0)
    cuts = draw.stack(low, "tm2", x - 4.0, 0.5, x + 4.0, 4.5)
    draw.label("tm2", name, x, 2.5)
    return cuts


def bottom_pin(core, name, band_x, band_y):
    """Metal3 from a point of the band to the pin, through the channel on a
    Metal4 track where the pad lies elsewhere. Returns the cuts of the pin's
    stack and of the track's ends."""
    pad_x, track, width = PINS[name]
    top = BAND_Y + band_y
    ends = {}
    if track is not None:
        core.rect("m3", band_x - 1.0, track, band_x + 1.0, top)
        ends = core.stack("m3", "m4", band_x - 1.0, track, band_x + 1.0, track + width)
        core.rect("m4", pad_x - 1.0, track, band_x + 1.0, track + width)
        core.stack("m3", "m4", pad_x - 1.0, track, pad_x + 1.0, track + width)
        top = track + width
    core.rect("m3", pad_x - 1.0, 0.5, pad_x + 1.0, top)
    return pin(core, name, pad_x), ends


def ground(draw, x0, x1, top):
    """A Metal5 strap from a capacitor's bottom plate down to the ground rail."""
    draw.rect("m5", x0, GND_RAIL[0], x1, top)
    draw.stack("m2", "m5", x0, GND_RAIL[0], x1, GND_RAIL[1])


def bias(draw, stage, parts, ties, array_):
    switch_x, bypasses, pin_x = BIAS[stage]
    _, width, _, fingers = DEVICES[f"s{stage}_series"]
    series = draw.place(parts[f"s{stage}_series"], switch_x + width / fingers, SERIES_Y, turned=True)
    strips, gates = series.pads("m1"), series.pads("poly")
    left, right, top = strips[0][0], strips[0][2], strips[-1][3] + 0.07
    bias_y = top + BIAS_UP

    # source and drain straps across the fingers
    # Even strips go down to the source bus and odd ones up to the bias line.
    middles = [(strip[1] + strip[3]) / 2 for strip in strips]
    for middle in middles:
        draw.rect("m1", left, middle - 0.15, right, middle + 0.15)
    count = int((right - left - COLUMN[0]) // COLUMN[1]) + 1
    start = (left + right - (count - 1) * COLUMN[1] - COLUMN[0]) / 2
    crossings = []
    for column in range(count):
        x0 = start + column * COLUMN[1]
        x1 = x0 + COLUMN[0]
        own = middles[column % 2::2]
        for middle in own:
            crossings.append(draw.cuts("m1", x0, middle - 0.15, x1, middle + 0.15))
        y0, y1 = (SOURCE[0], own[-1] + 0.15) if column % 2 == 0 else (own[0] - 0.15, bias_y + 1.0)
        draw.rect("m2", x0, y0, x1, y1)
        draw.rect("m3", x0, y0, x1, y1)
        draw.cuts("m2", x0, max(y0, SOURCE[1] + 0.25), x1, y1)
    draw.stack("m2", "m3", left, SOURCE[0], right, SOURCE[1])

    # gates joined by a poly bar at the right end
    # A 0.13 um gate is narrower than a contact, so the bar and its Metal1
    # run past the outer contacts.
    middles = [(gate[1] + gate[3]) / 2 for gate in gates]
    reach = (min(gates[0][1], middles[0] - 0.15), max(gates[-1][3], middles[-1] + 0.15))
    draw.rect("poly", right + 0.10, reach[0], right + 0.60, reach[1])
    for middle in middles:
        draw.rect("cont", right + 0.27, middle - 0.08, right + 0.43, middle + 0.08)
    stub = (right + 1.4, right + 2.0)
    draw.rect("m1", right + 0.22, reach[0], right + 0.48, reach[1])
    draw.rect("m1", right + 0.22, SWITCH_Y + 2.6, stub[1] + 0.4, SWITCH_Y + 3.3)
    draw.stack("m1", "m3", stub[0], SWITCH_Y + 2.6, stub[1] + 0.4, SWITCH_Y + 3.3)
    draw.rect("m3", stub[0], PD_LINE[0], stub[1], SWITCH_Y + 3.3)
    draw.stack("m3", "m4", stub[0], PD_LINE[0], stub[1], PD_LINE[1])

    # NWell tie to VCC
    tie = draw.place(ties[stage], switch_x, WELL_Y)
    strip = tie.pads("m1")[0]
    draw.rect("nwell", left - 0.31, WELL_Y - 0.24, right + 0.31, top + 0.31)
    draw.stack("m1", "m4", strip[0] + 1.0, strip[1], strip[0] + 3.0, strip[3])
    draw.rect("m4", strip[0] + 1.0, VCC_LINE[0], strip[0] + 3.0, strip[3])

    # shunt switch, its substrate tie and its gate
    x = right + 4.0
    draw.place(parts[f"s{stage}_shunt"], x, SWITCH_Y)
    draw.rect("poly", x + 0.255, SWITCH_Y + 2.10, x + 0.555, SWITCH_Y + 2.60)
    draw.rect("cont", x + 0.325, SWITCH_Y + 2.27, x + 0.485, SWITCH_Y + 2.43)
    draw.rect("m1", x + 0.275, SWITCH_Y + 2.22, x + 0.535, SWITCH_Y + 2.75)
    draw.stack("m1", "m3", x - 0.2, SWITCH_Y + 2.6, x + 0.8, SWITCH_Y + 3.3)
    draw.rect("m3", stub[0], SWITCH_Y + 2.6, x + 0.8, SWITCH_Y + 3.3)
    draw.rect("m1", x + 0.58, SWITCH_Y + 0.3, x + 1.9, SWITCH_Y + 1.7)
    draw.stack("m1", "m3", x + 1.1, SWITCH_Y + 0.3, x + 1.9, SWITCH_Y + 1.7)
    draw.rect("m3", x + 1.1, SWITCH_Y + 0.3, x + 1.9, bias_y + 0.5)
    substrate = draw.place(ties["shunt"], x - 0.5, SWITCH_Y - 2.6)
    contact = substrate.pads("m1")[0]
    draw.rect("m1", x + 0.07, contact[1], x + 0.23, SWITCH_Y + 0.5)
    draw.stack("m1", "m2", *contact)
    draw.rect("m2", contact[0], GND_RAIL[0], contact[2], contact[3])

    # bias line: rail, series drain straps, shunt drain, bypass
    vb_x, iref_x = array_["vb_x"], array_["iref_x"]
    taps = [(vb_x[0] + vb_x[1]) / 2, left + 1.0, right - 1.0, x + 1.5]
    draw.rect("m4", vb_x[0], bias_y - 1.0, vb_x[1], array_["vb_y"])
    draw.stack("m3", "m4", vb_x[0], bias_y - 1.0, vb_x[1], bias_y + 1.0)
    for origin in bypasses:
        cap = draw.place(parts[f"s{stage}_bypass"], *origin)
        plate, metal5 = cap.pads("tm1")[0], cap.pads("m5")[0]
        if origin is not bypasses[0]:
            first = placed[0]
            draw.rect("tm1", first[0][2] - 1.0, plate[1] + 20.0, plate[0] + 1.0, plate[1] + 30.0)
            draw.rect("m5", first[1][2] - 1.0, metal5[1] + 20.0, metal5[0] + 1.0, metal5[1] + 30.0)
            continue
        placed = [(plate, metal5)]
        sx = plate[0] + 4.0
        draw.stack("m3", "tm1", sx, BYPASS_Y - 0.5, sx + 2.6, BYPASS_Y + 2.2)
        draw.rect("tm1", sx, BYPASS_Y - 0.5, sx + 2.6, plate[1] + 1.5)
        draw.rect("m3", sx, min(bias_y, BYPASS_Y) - 0.5, sx + 2.6, max(bias_y, BYPASS_Y) + 0.5)
        taps.append(sx + 1.3)
        ground(draw, metal5[0] + 0.5, metal5[0] + 3.5, metal5[1] + 1.0)
    if stage in ROW_BYPASS:
        sx = ROW_BYPASS[stage][1]
        draw.stack("m3", "tm1", sx, BYPASS_Y - 0.5, sx + 2.6, BYPASS_Y + 2.2)
        draw.rect("tm1", sx, row_top(parts, stage) - BAND_Y, sx + 2.6, BYPASS_Y + 2.2)
        draw.rect("m3", sx, min(bias_y, BYPASS_Y) - 0.5, sx + 2.6, max(bias_y, BYPASS_Y) + 0.5)
        taps.append(sx + 1.3)
    draw.rect("m3", min(taps) - 1.0, bias_y - 1.0, max(taps) + 1.0, bias_y + 1.0)

    # IREF line from the references' collectors down to the source bus
    drop = iref_x
    if iref_x[0] < left or iref_x[1] > right:
        turn = bias_y + TURN_UP
        drop = (pin_x - 2.0, pin_x + 1.0)
        draw.rect("m4", iref_x[0], turn, iref_x[1], array_["iref_y"])
        draw.rect("m4", drop[0], turn, iref_x[1], turn + 2.0)
        draw.rect("m4", drop[0], SOURCE[0], drop[1], turn + 2.0)
    else:
        draw.rect("m4", iref_x[0], SOURCE[0], iref_x[1], array_["iref_y"])
    draw.stack("m3", "m4", drop[0], SOURCE[0], drop[1], SOURCE[1])

    # reference current pin, through the channel to the bottom edge
    draw.rect("m3", pin_x - 1.0, 0.0, pin_x + 1.0, SOURCE[1])
    # finger strips, for the current densities
    contacts = [sum(contact_count(box) for box in series.pads("cont") if a[1] <= (box[1] + box[3]) / 2 <= a[3])
                for a in strips]
    fingers = {"columns": count, "crossing": min(crossings), "contacts": min(contacts),
               "strip": min(max(b[3] - b[1], 0.3) for b in strips)}
    return {"series": (left, right), "shunt": x, "pin": pin_x, "stub": stub[1] + 0.4, "tie": strip[0] + 3.0,
            "line": bias_y, "fingers": fingers, "drop": drop}


# ----------------------------------------------------------------------------
# Bias bypass row
# ----------------------------------------------------------------------------
# The row sits on the decoupling block's columns. TopMetal1 joins each
# stage's top plates along their upper edge, where its tap from the band
# lands, and Metal5 joins the bottom plates and rises to the band's ground
# rail.

ROW_BAR = 6.0                 # height of the TopMetal1 bar over the top plates


def row_place(column):
    return DECAP_X + column * DECAP_PITCH + 0.6, BYPASS_ROW + 0.6


def row_top(parts, stage):
    """Top of the TopMetal1 bar over a stage's bypasses, in core coordinates."""
    plate = parts[f"s{stage}_bypass"].moved(*row_place(0)).pads("tm1")[0]
    return plate[3] + ROW_BAR


def bypass_row(core, band, parts):
    for stage, (columns, tap, strap) in ROW_BYPASS.items():
        caps = [core.place(parts[f"s{stage}_bypass"], *row_place(column)) for column in columns]
        plates = [cap.pads("tm1")[0] for cap in caps]
        bottoms = [cap.pads("m5")[0] for cap in caps]
        top = row_top(parts, stage)
        left, right = min(plates[0][0], tap), max(plates[-1][2], tap + 2.6)
        core.rect("tm1", left, top - ROW_BAR - 1.0, right, top)
        for low, high in zip(bottoms, bottoms[1:]):
            middle = (low[1] + low[3]) / 2
            core.rect("m5", low[2] - 1.0, middle - 10.0, high[0] + 1.0, middle + 10.0)
        bottom = next(box for box in bottoms if box[0] <= strap and strap + 3.0 <= box[2])
        band.rect("m5", strap, bottom[3] - 1.0 - BAND_Y, strap + 3.0, GND_RAIL[1])
        band.stack("m2", "m5", strap, GND_RAIL[0], strap + 3.0, GND_RAIL[1])


# ----------------------------------------------------------------------------
# Supply decoupling and the driver supply filter
# ----------------------------------------------------------------------------
# Two rows of seven places below the RF band. Columns 0 and 1 hold the VD
# filter, column 2 the undamped 27 GHz capacitor over a place for the supply
# resistor and the two dampers, and columns 3 to 6 the damped VCC capacitors.
# TopMetal2 combs join the top plates at the bottom edge. The arm of column 2
# carries VCC up to the band, and that of column 5 up to the output choke's
# drop resistor.

def decoupling(draw, parts):
    def place(column, row):
        return DECAP_X + column * DECAP_PITCH, 6.0 + row * DECAP_PITCH

    plates = {}
    for column in range(7):
        for row in range(2):
            x, y = place(column, row)
            if column == 2 and row == 0:
                continue
            name = "decouple_rf" if column == 2 else "decouple"
            offset = 0.6 + (DEVICES["decouple"][1] - DEVICES[name][1]) / 2
            cap = draw.place(parts[name], x + offset, y + offset)
            plates[column, row] = (cap.pads("tm1")[0], cap.pads("m5")[0])

    # bottom plates: ground in column 0, vdm in column 1, dmp in columns 3 to 6
    # Column 0 is undamped, so that the driver chokes see a low impedance at
    # 27 GHz behind the VD resistor.
    for columns in ((0,), (1,), (3, 4, 5, 6)):
        for column in columns:
            low, high = plates[column, 0][1], plates[column, 1][1]
            middle = (low[0] + low[2]) / 2
            draw.rect("m5", middle - 10.0, low[3] - 1.0, middle + 10.0, high[1] + 1.0)
        for column in columns[:-1]:
            for row in range(2):
                low, high = plates[column, row][1], plates[column + 1, row][1]
                middle = (low[1] + low[3]) / 2
                draw.rect("m5", low[2] - 1.0, middle - 10.0, high[0] + 1.0, middle + 10.0)

    # top plate combs
    vias = {}
    comb = {}
    for name, columns in (("VD", (0, 1)), ("VCC", (2, 3, 4, 5, 6))):
        arms = []
        for column in columns:
            x, _ = place(column, 0)
            middle = x + 29.4
            arms.append((middle - COMB_ARM / 2, middle + COMB_ARM / 2))
            comb[column] = arms[-1]
            draw.rect("tm2", arms[-1][0], 0.0, arms[-1][1], DECAP_TOP - 2.0)
            for row in range(2):
                if (column, row) in plates:
                    plate = plates[column, row][0]
                    vias[column, row] = draw.cuts("tm1", arms[-1][0], plate[1] + 1.0, arms[-1][1], plate[3] - 1.0)
        draw.rect("tm2", arms[0][0], 0.0, arms[-1][1], COMB_BAR)
        draw.label("tm2", name, arms[0][0] + 3.0, 3.0)

    # place under column 2: supply resistor, VD and VCC dampers
    # The supply resistor is as wide as its contacts need for both drivers'
    # current, and each end has a stack across its whole width.
    x, y = place(2, 0)
    supply = draw.place(parts["supply_res"], x - 2.0, y + 24.0)
    low, high = supply.pads("m1")
    draw.rect("m1", low[0], y + 20.0, low[2], low[3])
    vd_end = draw.stack("m1", "tm1", low[0], y + 20.0, low[2], y + 20.0 + SUPPLY_STRAP)
    draw.rect("tm1", plates[1, 0][0][2] - 2.0, y + 20.0, low[2], y + 20.0 + SUPPLY_STRAP)
    top = high[3] + 0.8
    draw.rect("m1", high[0], high[1], high[2], top + SUPPLY_STRAP)
    vcc_end = draw.stack("m1", "tm1", high[0], top, high[2], top + SUPPLY_STRAP)
    draw.rect("tm1", high[0], top, x + 54.0, top + SUPPLY_STRAP)

    for offset, plate, reach in ((10.0, plates[1, 0][1], "left"), (34.0, plates[3, 0][1], "right")):
        damper = draw.place(parts["decouple_res"], x + offset, y + 14.0)
        low, high = damper.pads("m1")
        draw.rect("m1", low[0], GND_RAIL[0], low[0] + 2.0, low[3])
        draw.stack("m1", "m5", high[0], high[1], high[2], high[3] + 0.6)
        if reach == "left":
            draw.rect("m5", plate[2] - 2.0, high[1], high[2], high[3] + 2.5)
        else:
            draw.rect("m5", high[0], high[1], plate[0] + 2.0, high[3] + 2.5)

    undamped = plates[0, 0][1]
    ground(draw, undamped[2] - 12.0, undamped[2] - 2.0, undamped[1] + 2.0)

    rf_plate, rf_bottom = plates[2, 1]
    ground(draw, x + 30.0, x + 33.0, rf_bottom[1] + 1.0)
    draw.rect("tm1", x + 54.0 - RISER, top, x + 54.0, rf_plate[1] + 2.0)

    # VCC up to the band's Metal4 line, clear of the damping capacitor's ground
    middle = x + 29.4
    draw.rect("tm2", middle - 12.5, DECAP_TOP - 10.0, middle, BAND_Y + VCC_LINE[1] + 1.1)
    draw.stack("m4", "tm2", middle - 12.5, BAND_Y + VCC_LINE[0] - 0.9, middle, BAND_Y + VCC_LINE[1] + 1.1)
    return {"resistor": supply, "ends": (vd_end, vcc_end), "vd_vias": vias[1, 0], "vcc_vias": vias[2, 1], "arms": comb}


# ----------------------------------------------------------------------------
# Input, feedback, collector damping and output
# ----------------------------------------------------------------------------

def feedback(draw, device, x, inner, outer):
    """A feedback resistor under a lead: its upper end to a collector bus on
    TopMetal1 at x = inner, its lower end stacked to outer (a metal name) or
    strapped on TopMetal1 to x = outer."""
    resistor = draw.place(device, x, ROW + 1.0)
    low, high = resistor.pads("m1")
    middle = (low[0] + low[2]) / 2
    draw.rect("m1", high[0], high[1], high[2], ROW + 6.5)
    draw.stack("m1", "tm1", middle - 1.5, ROW + 5.0, middle + 1.5, ROW + 8.0)
    draw.rect("tm1", min(middle - 1.5, inner), ROW + 5.0, max(middle + 1.5, inner), ROW + 8.0)
    draw.rect("m1", low[0], ROW - 3.0, low[2], low[3])
    if isinstance(outer, str):
        draw.stack("m1", outer, middle - 1.5, ROW - 4.0, middle + 1.5, ROW - 1.0)
    else:
        draw.stack("m1", "tm1", middle - 1.5, ROW - 4.0, middle + 1.5, ROW - 1.0)
        draw.rect("tm1", min(middle - 1.5, outer), ROW - 4.0, max(middle + 1.5, outer), ROW - 1.0)
    return middle


def input_network(draw, parts, stage1):
    # RFIN pin, termination and shunt trim
    draw.rect("tm2", 0.0, 60.0, 9.0, 72.0)
    draw.stack("m1", "tm2", 0.5, 60.5, 8.5, 71.5)
    draw.label("tm2", "RFIN", 3.0, 66.0)
    trim = draw.place(parts["in_trim"], 13.0, 64.5)
    plate, bottom = trim.pads("tm1")[0], trim.pads("m5")[0]
    draw.rect("tm1", 8.0, plate[1] + 0.15, plate[0] + 1.0, plate[3] - 0.15)
    ground(draw, bottom[0], bottom[0] + 3.0, bottom[1] + 1.0)
    term = draw.place(parts["in_term"], 4.0, 40.0)
    low, high = term.pads("m1")
    draw.rect("m1", high[0], high[1], high[2], 61.0)
    draw.rect("m1", low[0], GND_RAIL[0], low[2], low[3])

    # first-stage feedback: C1, rppd, f1, cmim, INL
    block = draw.place(parts["fb1_cap"], 10.6, ROW - 20.0)
    plate, bottom = block.pads("tm1")[0], block.pads("m5")[0]
    lead, feed = stage1["stub"], stage1["feed"]
    draw.rect("m5", bottom[2] - 1.0, ROW + feed[0], lead[0] + 6.0, ROW + feed[1])
    draw.stack("m5", "tm1", lead[0] + 0.5, ROW + feed[0], lead[0] + 6.0, ROW + feed[1])
    feedback(draw, parts["fb1_res"], lead[0] + 3.0, stage1["bus"], plate[2] - 2.0)


def damping(draw, parts, stage2):
    resistor = draw.place(parts["damp2_res"], stage2["x1"] + 3.5, ROW + 1.0)
    low, high = resistor.pads("m1")
    middle = (low[0] + low[2]) / 2
    draw.rect("m1", high[0], high[1], high[2], ROW + 6.5)
    draw.stack("m1", "tm1", middle - 1.5, ROW + 5.0, middle + 1.5, ROW + 8.0)
    draw.rect("tm1", stage2["bus_end"] - 1.5, ROW + 5.0, middle + 1.5, ROW + 8.0)
    draw.rect("m1", low[0], ROW - 3.0, low[2], low[3])
    draw.stack("m1", "m3", middle - 1.5, ROW - 4.0, middle + 1.5, ROW - 1.0)
    cap = draw.place(parts["damp2_cap"], 221.0, 26.0)
    plate, bottom = cap.pads("tm1")[0], cap.pads("m5")[0]
    draw.rect("m3", middle - 0.5, 85.0, middle + 0.5, ROW - 1.0)
    draw.rect("m3", middle - 0.5, 85.0, plate[0] + 5.0, 86.0)
    draw.stack("m3", "tm1", plate[0] + 1.0, 84.5, plate[0] + 5.0, 87.0)
    draw.rect("tm1", plate[0] + 1.5, plate[3] - 3.0, plate[0] + 4.5, 87.0)
    ground(draw, bottom[0], bottom[0] + 3.0, bottom[1] + 1.0)


def output_network(draw, parts):
    x = OUTPUT_X
    block = draw.place(parts["out_block"], x + 3.6, HEIGHT - 2.6 - DEVICES["out_block"][1])
    plate, bottom = block.pads("tm1")[0], block.pads("m5")[0]
    draw.rect("tm2", x + 8.0, HEIGHT - 14.0, x + 33.0, HEIGHT)
    draw.cuts("tm1", x + 8.0, HEIGHT - 14.0, x + 33.0, plate[3] - 0.5)
    draw.label("tm2", "OUTL", x + 20.0, HEIGHT - 3.0)

    trim = draw.place(parts["out_trim"], x + 5.0, 76.0)
    small, small_bottom = trim.pads("tm1")[0], trim.pads("m5")[0]
    draw.rect("tm1", small[0] + 0.2, small[1] + 0.2, small[2] - 0.2, plate[1] + 1.5)
    ground(draw, small_bottom[0], small_bottom[0] + 3.0, small_bottom[1] + 1.0)

    draw.rect("m5", bottom[2] - 1.0, 93.0, WIDTH - 1.0, 101.0)
    draw.stack("m1", "tm2", WIDTH - 7.5, 93.0, WIDTH - 1.0, 101.0)
    draw.rect("tm2", WIDTH - 8.0, 92.0, WIDTH, 102.0)
    draw.label("tm2", "RFOUT", WIDTH - 2.0, 97.0)
    term = draw.place(parts["out_term"], WIDTH - 5.0, 60.0)
    low, high = term.pads("m1")
    draw.rect("m1", high[0], high[1], high[2], 93.5)
    draw.rect("m1", low[0], GND_RAIL[0], low[2], low[3])


# ----------------------------------------------------------------------------
# Output choke supply: drop resistor, VO pin and its capacitor
# ----------------------------------------------------------------------------

def choke_supply(band, core, parts, supply):
    x, y = DROP
    resistor = band.place(parts["drop_res"], x, y)
    low, high = resistor.pads("m1")
    vcc_y = (low[1] - DROP_GAP - DROP_STACK, low[1] - DROP_GAP)
    vo_y = (high[3] + DROP_GAP, high[3] + DROP_GAP + DROP_STACK)

    # end stacks across the whole width
    # The VCC end stops at TopMetal1 outside the arm's landing, because
    # TopMetal2 at both ends would run 63 um at 2.7 um apart (TM2.bR).
    band.rect("m1", low[0], vcc_y[0], low[2], low[3])
    band.rect("m1", high[0], high[1], high[2], vo_y[1])
    vcc_end = band.stack("m1", "tm1", low[0], vcc_y[0], low[2], vcc_y[1])
    vo_end = band.stack("m1", "tm2", high[0], vo_y[0], high[2], vo_y[1])

    # VCC comb arm up to the resistor
    arm = supply["arms"][DROP_ARM]
    core.rect("tm2", arm[0], DECAP_TOP - 10.0, arm[1], BAND_Y + vcc_y[1])
    vcc_end["tm1"] = band.cuts("tm1", arm[0], vcc_y[0], low[2], vcc_y[1])

    # VO strap and pin
    lane = (vo_y[0], vo_y[0] + VO_LANE)
    band.rect("tm2", high[0], lane[0], VO_X + VO_STRAP, lane[1])
    band.rect("tm2", VO_X, lane[0], VO_X + VO_STRAP, HEIGHT)
    band.label("tm2", "VO", VO_X + VO_STRAP / 2, HEIGHT - 3.0)

    # RF ground of the choke under the pin
    side = DEVICES["decouple_rf"][1]
    cap = band.place(parts["decouple_rf"], VO_X + 0.5, HEIGHT - 2.6 - side)
    plate, bottom = cap.pads("tm1")[0], cap.pads("m5")[0]
    band.cuts("tm1", max(VO_X, plate[0]), plate[1], VO_X + VO_STRAP, plate[3])
    ground(band, bottom[0] + 2.0, bottom[0] + 26.0, bottom[1] + 1.0)
    return {"resistor": resistor, "ends": (vcc_end, vo_end), "arm": arm, "vcc_y": vcc_y, "lane": lane}


# ----------------------------------------------------------------------------
# Wiring estimates
# ----------------------------------------------------------------------------
# Extraction gives capacitance only, so the series R and L of the longer paths
# are estimated here from the drawn lengths and widths and carried in
# spice/clevra_pa.sp. Each segment counts f squared times its R and L, where f
# is the share of the stage's current that it carries, since the units behave
# as equal current sources. A segment that feeds its devices evenly along its
# length counts a third of that. A centre-fed bus is so two halves, each a
# sixth of a half's R and L.

MU0 = 4e-7 * math.pi


def grover(length, width, thickness):
    """Partial self-inductance (H) of a straight rectangular bar, lengths in um.
    Grover's bar formula holds for a bar longer than wide. A sheet wider than
    long is taken as a flat strip instead: the mutual inductance of two
    filaments, averaged over every pair across the width."""
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    if l >= wt:
        return MU0 / (2 * math.pi) * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l))
    gaps = (numpy.arange(4000) + 0.5) / 4000 * wt
    mutual = MU0 / (2 * math.pi) * (l * numpy.arcsinh(l / gaps) - numpy.sqrt(l * l + gaps * gaps) + gaps)
    return float(2 / wt ** 2 * numpy.sum((wt - gaps) * mutual) * wt / 4000)


def sheet(metal, length, width, slow=False):
    return SHEET[metal] * (SLOW if slow else 1.0) * length / width


def parallel(metals, length, width, slow=False):
    """Sheet resistance of stacked metals in parallel."""
    return 1.0 / sum(1.0 / sheet(metal, length, width, slow) for metal in metals)


def stack_ohm(cuts, slow=False):
    return sum(CUT[metal] / count for metal, count in cuts.items()) * (SLOW if slow else 1.0)


def via_count(low, high, x0, y0, x1, y1):
    metals = METALS[METALS.index(low):METALS.index(high)]
    counted = {}
    for metal in metals:
        via, size, space, lower, upper = VIA[metal]
        margin, pitch = max(lower, upper), size + space
        counts = [int((high_ - low_ - 2 * margin + space) // pitch + 1e-9) for low_, high_ in ((x0, x1), (y0, y1))]
        counted[metal] = counts[0] * counts[1]
    return counted


def centre_fed(metal, width, feed_x, x0, x1, shares=1.0):
    """R and L of a bus from x0 to x1 fed at feed_x, its devices spread evenly."""
    r = l = 0.0
    for half in (feed_x - x0, x1 - feed_x):
        share = shares * half / (x1 - x0)
        r += share ** 2 * sheet(metal, half, width) / 3
        l += share ** 2 * grover(half, width, THICK[metal]) / 3
    return r, l


def paths(stages):
    """(name, length, width, R ohm, L H, note) of each estimated path, at typical."""
    found = []
    for stage in (1, 2):
        array_ = stages[stage]
        units = array_["kinds"].count("unit")
        count = len(array_["kinds"])
        width = array_["x1"] - array_["x0"] + 1.0 - (LEAD[stage] + 2 * CLEAR)
        bottom = array_["bottom"]
        taps = via_count("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP)
        along = {metal: cuts * count for metal, cuts in via_count("m4", "tm1", SEGMENT[0], bottom, SEGMENT[1], BAR_TOP).items()}
        along |= via_count("tm1", "tm2", array_["x0"] - 0.5, bottom, array_["x1"] + 0.5, BAR_TOP)
        strap = sheet("m2", BAR_TOP - 0.2 - (-0.6), 2.2) / count
        knee = KNEE - (bottom + BAR_TOP) / 2
        upper = HEIGHT - (ROW + KNEE)
        arms = [b - a for a, b in array_["arms"]]
        r = strap + stack_ohm(taps) / count + stack_ohm(along) + sheet("tm2", knee, width) \
            + 1.0 / sum(1.0 / sheet("tm2", upper, arm) for arm in arms)
        l = grover(knee, width, THICK["tm2"]) + 1.0 / sum(1.0 / grover(upper, arm, THICK["tm2"]) for arm in arms)
        found.append((f"E{stage} return, bar to pin", knee + upper, width, r, l,
                      f"{count} taps, TopMetal2 sheet, {len(arms)} arm{'s' if len(arms) > 1 else ''} over the bus"))

        pad = array_["pad"]
        stack = via_count("m1", "tm1", *STACK)
        cuts = via_count("tm1", "tm2", pad[0], 0.0, pad[1], HEIGHT - ROW - COLLECTOR - 2.0)
        r, l = centre_fed("tm1", HEIGHT - ROW - COLLECTOR, (pad[0] + pad[1]) / 2, array_["bus"], array_["bus_end"])
        found.append((f"C{stage} collector bus, fed beside the lead", array_["bus_end"] - array_["bus"], 10.0,
                      r + stack_ohm(stack) / units + stack_ohm(cuts), l, "TopMetal1, port beside the centre"))

        feed = array_["feed"]
        feed_width = feed[1] - feed[0]
        lead = HEIGHT - (ROW + (feed[0] + feed[1]) / 2)
        cuts = via_count("tm1", "tm2", array_["lead"][0], 0.0, array_["lead"][1], min(feed[1] + LANDING, bottom - 1.7) - feed[0])
        r, l = centre_fed("tm1", feed_width, array_["centre"], array_["x0"], array_["x1"])
        r += sheet("tm2", lead, LEAD[stage]) + stack_ohm(cuts)
        l += grover(lead, LEAD[stage], THICK["tm2"])
        found.append((f"{PORT_LEADS[stage]} base feed, centre fed", lead + (array_["x1"] - array_["x0"]) / 2, feed_width,
                      r, l, "TopMetal2 lead over the references, TopMetal1 feed"))
    found += paths3(stages[3])
    return found


def paths3(array_):
    """Stage 3: emitter straps and bars, the two collector buses and the strap
    between them, and the base lead and shared feed."""
    found = []
    units = array_["kinds"].count("unit")
    count = 2 * len(array_["kinds"])
    x0, x1, upper, lower = array_["x0"], array_["x1"], array_["upper"], array_["lower"]
    bottom = array_["bottom"]
    top_bar = upper + (bottom + BAR_TOP) / 2
    low_bar = lower - (bottom + BAR_TOP) / 2
    strap_width = E3_STRAP
    stack = parallel(["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"], 1.0, 1.0)
    half = (x1 - x0) / 2 + 1.0 + E3_STRAP / 2
    bar_sheet = parallel(["m1", "m2", "tm1", "tm2"], 1.0, 1.0)
    taps = stack_ohm(via_count("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP)) / count
    emitter = sheet("m2", BAR_TOP - 0.2 - (-0.6), 2.2) / count
    rise, link = HEIGHT - top_bar, top_bar - low_bar
    r = emitter + taps + 2 * 0.5 ** 2 * stack * rise / strap_width + 2 * 0.25 ** 2 * stack * link / strap_width \
        + 4 * 0.25 ** 2 * bar_sheet * half / BAR[3] / 3
    l = 2 * 0.5 ** 2 * grover(rise, strap_width, THICK["tm2"]) + 2 * 0.25 ** 2 * grover(link, strap_width, THICK["tm2"]) \
        + 4 * 0.25 ** 2 * grover(half, BAR[3], THICK["tm1"] + THICK["tm2"]) / 3
    found.append(("E3 return, bars and end straps", rise + half, strap_width, r, l,
                  f"{count} taps, two bars, straps at both ends to the pins"))

    strap = array_["strap"]
    length = upper + COLLECTOR - array_["low_bus"][1] + BUS3 + (HEIGHT - upper - COLLECTOR - BUS3)
    cells = via_count("m1", "tm1", *STACK)
    joint = via_count("tm1", "tm2", strap[0], 0.0, strap[1], BUS3)
    r_bus, l_bus = centre_fed("tm1", BUS3, array_["centre"], array_["bus"], array_["bus_end"], 0.5)
    r = 2 * r_bus + 0.25 * (sheet("tm2", length, strap[1] - strap[0]) + stack_ohm(joint)) + stack_ohm(cells) / (2 * units)
    l = 2 * l_bus + 0.25 * grover(length, strap[1] - strap[0], THICK["tm2"])
    found.append(("C3 collector buses, centre fed", length, strap[1] - strap[0], r, l,
                  "TopMetal1 buses, TopMetal2 strap over the references"))

    feed = array_["feed"]
    lead_x = (array_["lead"][0] + array_["lead"][1]) / 2
    lead = HEIGHT - (feed[0] + feed[1]) / 2
    width = array_["lead"][1] - array_["lead"][0]
    cuts = via_count("tm1", "tm2", array_["lead"][0], 0.0, array_["lead"][1], feed[1] - feed[0])
    r, l = centre_fed("tm1", feed[1] - feed[0], lead_x, x0 + 1.0, x1 - 1.0)
    r += sheet("tm2", lead, width) + stack_ohm(cuts)
    l += grover(lead, width, THICK["tm2"])
    found.append(("M2 base feed, centre fed", lead + (x1 - x0) / 2, feed[1] - feed[0], r, l,
                  "TopMetal2 lead beside the strap, shared TopMetal1 feed"))
    return found


def lines(stages, blocks, drawn):
    """(name, length, width, R ohm) of the bias lines, the power-down line, the
    well supply and the output choke's supply path."""
    found = []
    for stage, array_ in stages.items():
        block = blocks[stage]
        vb_x, iref_x, drop = array_["vb_x"], array_["iref_x"], block["drop"]
        down = array_["vb_y"] - (block["line"] - 1.0)
        across = abs(sum(vb_x) / 2 - sum(block["series"]) / 2)
        r = sheet("m4", down, vb_x[1] - vb_x[0]) + sheet("m3", across, 2.0)
        found.append((f"VB{stage} line, rail to switches", down + across, vb_x[1] - vb_x[0], r))
        down = array_["iref_y"] - SOURCE[0]
        across = abs(sum(iref_x) / 2 - sum(drop) / 2)
        r = sheet("m4", down, min(iref_x[1] - iref_x[0], drop[1] - drop[0])) + sheet("m4", across, 2.0)
        found.append((f"IREF{stage} line, pin to references", down + across, iref_x[1] - iref_x[0], r))
    reach = max(block["stub"] for block in blocks.values()) - PINS["PD"][0] + BAND_Y
    found.append(("PD line, Metal4 and Metal3", reach, 1.0, sheet("m4", reach, 1.0)))
    reach = max(block["tie"] for block in blocks.values()) - BIAS[1][0]
    found.append(("VCC line to the NWell ties, Metal4", reach, 1.0, sheet("m4", reach, 1.0)))

    # from the VCC label on column 2's arm along the comb bar and up the arm,
    # and from the resistor's VO end to the pin
    choke = drawn["choke"]
    arm, lane = choke["arm"], choke["lane"]
    along = (arm[0] + arm[1]) / 2 - (drawn["supply"]["arms"][2][0] + 3.0)
    rise = BAND_Y + choke["vcc_y"][0] - COMB_BAR / 2
    found.append(("VCC feed, pin to the drop resistor", along + rise, COMB_BAR,
                  sheet("tm2", along, COMB_BAR) + sheet("tm2", rise, COMB_ARM)))
    drop = choke["resistor"].pads("m1")[-1]
    across = VO_X + VO_STRAP / 2 - (drop[0] + drop[2]) / 2
    up = HEIGHT - (lane[0] + lane[1]) / 2
    found.append(("VO strap, drop resistor to the pin", across + up, VO_STRAP,
                  sheet("tm2", across, lane[1] - lane[0]) + sheet("tm2", up, VO_STRAP)))
    return found


def bar_offsets(array_):
    """Emitter voltage of each stage 3 unit above the mean of the references
    (V), at slow_hot: a ladder of the Metal1 and Metal2 bar and the TopMetal1
    and TopMetal2 over it (TopMetal1 alone where a lead crosses), joined at
    each tap, for both rows. The ends of the
    bars meet the end straps; the lower bar reaches them through the straps'
    link past the upper row."""
    kinds, centres = array_["kinds"], array_["centres"]
    count = len(kinds)
    bottom = array_["bottom"]
    lower_rail = 1.0 / (1.0 / SHEET["m1"] + 1.0 / SHEET["m2"]) * SLOW * PITCH / BAR[3]
    upper_rail = 1.0 / (1.0 / SHEET["tm1"] + 1.0 / SHEET["tm2"]) * SLOW * PITCH / BAR[3]
    crossed_rail = SHEET["tm1"] * SLOW * PITCH / BAR[3]
    tap = stack_ohm(via_count("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP), slow=True) \
        + stack_ohm(via_count("m4", "tm1", SEGMENT[0], bottom, SEGMENT[1], BAR_TOP), slow=True)
    end = (PITCH / 2 + 1.0 + E3_STRAP / 2) / PITCH
    link = parallel(["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"], array_["upper"] - array_["lower"], E3_STRAP, slow=True)

    # nodes per row: lower rail k, upper rail k; then the two link nodes of the lower row
    size = 4 * count + 2
    matrix = scipy.sparse.lil_matrix((size, size))

    def join(a, b, ohm):
        g = 1.0 / ohm
        matrix[a, a] += g
        if b is not None:
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g

    links = (4 * count, 4 * count + 1)
    for row, row_ in enumerate((array_["upper"], array_["lower"])):
        base = 2 * count * row
        open_ = [any(x + SEGMENT[0] < b + 1.7 and x + SEGMENT[1] > a - 1.7 for a, b in array_["gaps"][row_]) for x in centres]
        for k in range(count):
            join(base + k, base + count + k, tap)
            if k + 1 < count:
                join(base + k, base + k + 1, lower_rail)
                join(base + count + k, base + count + k + 1, crossed_rail if open_[k] or open_[k + 1] else upper_rail)
        for k, side in ((0, 0), (count - 1, 1)):
            target = links[side] if row == 1 else None
            join(base + k, target, lower_rail * end)
            join(base + count + k, target, upper_rail * end)
    for node in links:
        join(node, None, link)
    current = numpy.zeros(size)
    for row in range(2):
        current[2 * count * row:2 * count * row + count] = I_UNIT
    volts = scipy.sparse.linalg.spsolve(matrix.tocsr(), current)
    found = [(row, k, kind, volts[2 * count * row + k]) for row in range(2) for k, kind in enumerate(kinds)]
    references = numpy.mean([v for _, _, kind, v in found if kind == "reference"])
    return [(row, k, kind, v - references) for row, k, kind, v in found]


# The output stage's supply path carries only its own current, so
# clevra_pa carries the two as one series resistance at VO.
SIMULATED_LINES = ("VCC feed, pin to the drop resistor", "VO strap, drop resistor to the pin")


def report(stages, blocks, drawn):
    print("clevra_core wiring estimates, typical sheet and via resistance, Grover inductance")
    print(f"{'path':38s} {'length um':>10s} {'width um':>9s} {'R mohm':>8s} {'L pH':>7s}  note")
    for name, length, width, r, l, note in paths(stages):
        print(f"{name:38s} {length:10.1f} {width:9.1f} {1e3 * r:8.1f} {1e12 * l:7.2f}  {note}")
    print()
    print("bias and supply lines, direct current only")
    print(f"{'line':38s} {'length um':>10s} {'width um':>9s} {'R mohm':>8s}  in spice/clevra_pa.sp")
    for name, length, width, r in lines(stages, blocks, drawn):
        carried = "rvo" if name in SIMULATED_LINES else "no"
        print(f"{name:38s} {length:10.1f} {width:9.1f} {1e3 * r:8.1f}  {carried}")
    offsets = bar_offsets(stages[3])
    print()
    print("stage 3 emitter offsets from the drawn bars at slow_hot, 0.70 mA a unit, metals +10 %")
    for row, name in ((0, "upper"), (1, "lower")):
        print(f"  {name} " + " ".join(f"{1e3 * v:+.3f}" for r, _, kind, v in offsets if r == row and kind == "unit"))
    worst = max(offsets, key=lambda item: abs(item[3]) if item[2] == "unit" else 0)
    row = "upper" if worst[0] == 0 else "lower"
    print(f"worst unit offset {1e3 * worst[3]:+.3f} mV ({row} row, unit {worst[1] + 1} of {len(stages[3]['kinds'])}), limit 0.5 mV")


# ----------------------------------------------------------------------------
# Current densities
# ----------------------------------------------------------------------------
# DRC and LVS do not check electromigration, so every drawn path that carries
# direct current is listed with its worst current against the kit's limit.
# The mirrors hold the base voltage, so each stage's DC current rises under
# drive. The worst current is taken at the datasheet's input rating and at
# the fast corners' 1-dB input, whichever is higher.

def deck_value(text, pattern, what, deck="spice/clevra_pa.sp"):
    found = re.search(pattern, text, re.MULTILINE)
    if found is None:
        sys.exit(f"clevra_core: {deck} has no {what}")
    return float(found.group(1))


# The IREF pins carry what the tile's mirrors of benches/references.sp deliver.
with open(os.path.join(ROOT, "benches", "references.sp")) as references:
    REFERENCES_DECK = references.read()
IREF  = {stage: 1e-3 * deck_value(REFERENCES_DECK, rf"^\.param\s+iref{stage}\s*=\s*([0-9.]+)m\s*$",
                                  f"iref{stage} in mA", "benches/references.sp")
         for stage in (1, 2, 3)}   # A into each IREF pin
BETA  = 200                                  # lowest current gain of the corners, at slow_hot

# Each stage's choke current (A), at the input rating's crossing and at the
# fast corners' 1-dB input. Typed in from compress on the extracted core in
# the signoff run of commit 57d7f53: fast_cold, which has the most gain and
# sets the crossing, there, and the higher of fast_hot and fast_cold at their
# 1-dB inputs. The crossing lies above the stated rating, so these currents
# are the larger. The output choke carries the output stage's collector
# current less that of Xrf3, so the output collector paths are read low by
# Xrf3's current, at most 0.6 mA (1.5 %).
RATED_INPUT = -9.31                          # dBm, set by C3 at fast_cold
DRIVEN = {
    # stage   crossing      1-dB input
    1:       (5.169e-3,     5.341e-3),
    2:       (13.031e-3,    12.575e-3),
    3:       (40.381e-3,    36.370e-3),
}

UNITS      = {stage: ROWS[stage] * (left + right) for stage, (left, _, right) in ARRAYS.items()}
REFERENCES = {stage: ROWS[stage] * middle for stage, (_, middle, _) in ARRAYS.items()}
QUIESCENT  = {stage: IREF[stage] * UNITS[stage] / REFERENCES[stage] for stage in ARRAYS}
STAGE      = {stage: max(DRIVEN[stage]) for stage in ARRAYS}
UNIT       = {stage: STAGE[stage] / UNITS[stage] for stage in ARRAYS}
BASE       = {stage: UNIT[stage] / BETA for stage in ARRAYS}
REFERENCE  = {stage: IREF[stage] / REFERENCES[stage] for stage in ARRAYS}
RETURNS    = {stage: STAGE[stage] + IREF[stage] for stage in ARRAYS}   # E pins: collectors, references and bases
BASES      = {stage: (STAGE[stage] + IREF[stage]) / BETA for stage in ARRAYS}   # bias line, switch and rail
DRIVERS    = STAGE[1] + STAGE[2]
SUPPLY     = DRIVERS + STAGE[3]                                        # VCC pin

# Kit limits at 11 years and 105 C (A). A line up to its metal's narrow width
# has one limit, a wider line a limit per um of width. Cuts are keyed like
# VIA, by the metal below.
WIRE_LIMIT = {
    # metal   narrow width   narrow limit   per um
    "m1":    (0.36,         0.36e-3,       1.0e-3),
    "m2":    (0.30,         0.60e-3,       2.0e-3),
    "m3":    (0.30,         0.60e-3,       2.0e-3),
    "m4":    (0.30,         0.60e-3,       2.0e-3),
    "m5":    (0.30,         0.60e-3,       2.0e-3),
    "tm1":   (0.0,          0.0,           15.0e-3),
    "tm2":   (0.0,          0.0,           16.0e-3),
}
CUT_LIMIT  = {"cont": 0.3e-3, "m1": 0.4e-3, "m2": 0.4e-3, "m3": 0.4e-3, "m4": 0.4e-3, "m5": 1.4e-3, "tm1": 10.0e-3}
RPPD_LIMIT = 1.2e-3          # A per um of rppd width
CONTACT    = (0.16, 0.18)    # contact size and space

METAL_NAME = {"m1": "M1", "m2": "M2", "m3": "M3", "m4": "M4", "m5": "M5", "tm1": "TM1", "tm2": "TM2"}
CUT_NAME   = {"cont": "Cont", "m1": "V1", "m2": "V2", "m3": "V3", "m4": "V4", "m5": "TV1", "tm1": "TV2"}

# Kit resistors at the fast corners, from the kit's models: sheet resistance
# (ohm/sq), width added (um) and resistance of each end (ohm um)
RESISTOR = {
    # kind    sheet    added   end
    "rppd":  (234.0,   0.012,  35.0),
}

# Supply of each collector port: its choke and the parameters of its wiring
# estimates in spice/clevra_pa.sp, and the core's own drop resistor. The
# feedback resistors join two collectors' DC levels (M1 and M2 sit at those
# of C1 and C2).
PA_DECK  = os.path.join(ROOT, "spice", "clevra_pa.sp")
CHOKES   = {1: ("Xlc1", (), None), 2: ("Xlc2", ("rc2",), None), 3: ("Xlc3", ("rc3", "rvo"), "drop_res")}
FEEDBACK = {"fb2_res": (2, 1), "fb3_res": (3, 2)}


def resistance(kind, width, length):
    sheet_ohm, added, end = RESISTOR[kind]
    return sheet_ohm * length / (width + added) + 2 * end / width


def feedback_currents():
    """DC current (A) of each feedback resistor: the difference of its two
    collectors' drops below their supplies, over its resistance at the fast
    corners. The drop of VD below VCC is left out, which overstates the
    current of the output stage's resistor."""
    with open(PA_DECK) as deck:
        text = deck.read()
    drops = {}
    for stage, (choke, wiring, drop) in CHOKES.items():
        ohm = deck_value(text, rf"^{choke}\s.*\bclevra_coil\b.*\brdc=([0-9.]+)", f"winding of {choke}")
        for name in wiring:
            ohm += deck_value(text, rf"^\.param\b.*\b{name}\s*=\s*([0-9.]+)", f"parameter {name}")
        if drop:
            ohm += resistance(*DEVICES[drop][:3])
        drops[stage] = ohm * STAGE[stage]
    return {name: abs(drops[a] - drops[b]) / resistance(*DEVICES[name][:3]) for name, (a, b) in FEEDBACK.items()}


def contact_count(box):
    """Contacts in a contact box: a bar counts the contacts that fit along it."""
    size, space = CONTACT
    return int((max(box[2] - box[0], box[3] - box[1]) + space) / (size + space) + 1e-9)


def line_limit(metal, width):
    narrow, fixed, density = WIRE_LIMIT[metal]
    return fixed if width <= narrow else density * width


def wire(path, current, metals, width):
    """A line of one metal, or of stacked metals that share its current by
    their sheet conductance."""
    metals = (metals,) if isinstance(metals, str) else tuple(metals)
    conductance = {metal: 1.0 / SHEET[metal] for metal in metals}
    total = sum(conductance.values())
    limit = min(line_limit(metal, width) * total / conductance[metal] for metal in metals)
    names = [METAL_NAME[metal] for metal in metals]
    layer = f"{names[0]}..{names[-1]}" if len(names) > 3 else "+".join(names)
    return path, current, layer, f"{width:.2f} um", limit


def cuts(path, current, counts):
    """A via stack, {metal below: cuts}, judged at its weakest level."""
    level = min(counts, key=lambda metal: CUT_LIMIT[metal] * counts[metal])
    size = f"{counts[level]} cut" + ("s" if counts[level] != 1 else "")
    return path, current, CUT_NAME[level], size, CUT_LIMIT[level] * counts[level]


def contacts(path, current, device):
    """The contacts of a kit resistor's end, or of a kit cell's collector,
    whichever of its contact rows has fewer."""
    boxes = device.pads("cont")
    middle = (boxes[0][1] + boxes[-1][3]) / 2
    rows = [[box for box in boxes if (box[1] + box[3] < 2 * middle) == low] for low in (True, False)]
    return cuts(path, current, {"cont": min(sum(contact_count(box) for box in row) for row in rows if row)})


def body(path, current, width):
    return path, current, "rppd", f"{width:.2f} um", RPPD_LIMIT * width


def weakest(*stacks):
    return {metal: min(stack[metal] for stack in stacks) for metal in stacks[0]}


def densities(stages, blocks, drawn):
    """(path, current A, layer, width or cuts, limit A) of every drawn DC path."""
    parts = drawn["parts"]
    npn = parts["npn"]
    base_strip, collector_strip = npn.pads("m1")[0], npn.pads("m1")[-1]
    feedback = feedback_currents()
    vd = DRIVERS + feedback["fb3_res"]
    rows = []

    # units, references and bias rails
    for stage in ARRAYS:
        array_, block = stages[stage], blocks[stage]
        bottom, rail = array_["bottom"], array_["rail"]
        unit, emitter, base = UNIT[stage], UNIT[stage] + BASE[stage], BASE[stage]
        # a lane that the bias line enters carries its share of IREF
        lane = max(REFERENCE[stage], IREF[stage] / array_.get("entries", math.inf))
        label = f"S{stage}"
        rows += [
            cuts(f"{label} unit collector contacts, kit cell", unit, {"cont": contact_count(npn.pads("cont")[-1])}),
            wire(f"{label} unit collector strap", unit, "m1", collector_strip[2] - collector_strip[0]),
            cuts(f"{label} unit collector stack", unit, via_count("m1", "tm1", *STACK)),
            cuts(f"{label} unit emitter, kit cell", emitter, {"m1": len(npn.pads("v1"))}),
            wire(f"{label} unit emitter strap", emitter, "m2", EMITTER_STRAP[1] - EMITTER_STRAP[0]),
            cuts(f"{label} unit emitter tap", emitter, via_count("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP)
                 | via_count("m4", "tm1", SEGMENT[0], bottom, SEGMENT[1], BAR_TOP)),
            contacts(f"{label} unit ballast, each end", base, parts[f"s{stage}_ballast"]),
            wire(f"{label} unit base jumper", base, "m3", JUMP[1] - JUMP[0] - 0.4),
            cuts(f"{label} unit base jumper stack", base, via_count("m1", "m3", JUMP[0], BASE_PAD[0], JUMP[1], BASE_PAD[1])),
            wire(f"{label} unit base link, kit cell strip", base, "m1", base_strip[3] - base_strip[1]),
            wire(f"{label} reference collector strap", REFERENCE[stage], "m1", collector_strip[2] - collector_strip[0]),
            wire(f"{label} reference collector link", REFERENCE[stage], "m1", LINK[1] - LINK[0]),
            cuts(f"{label} reference link stack", REFERENCE[stage], via_count("m1", "m3", RETURN[0], LINK[0], RETURN[1], LINK[1])),
            wire(f"{label} reference lane", lane, "m3", RETURN[1] - RETURN[0]),
            wire(f"{label} bias rail", BASES[stage] / ROWS[stage], ("m1", "m2"), rail[1] - rail[0]),
        ]
        vb_x, iref_x, (low, high) = array_["vb_x"], array_["iref_x"], array_["iref_bar"]
        vb_stack = via_count("m2", "m4", vb_x[0], rail[0], vb_x[1], rail[1])
        iref_stack = via_count("m3", "m4", iref_x[0], low, iref_x[1], high)
        if stage == 3:
            tee = array_["tee"]
            rows += [
                wire("S3 IREF tee under the references", IREF[3], "m3", tee[3] - tee[1]),
                wire("S3 lanes between the rows", REFERENCE[3], "m3", RETURN[1] - RETURN[0]),
                wire("S3 rail joint between the rows", BASES[3] / 2, "m3", 1.2),
                cuts("S3 rail joint stacks", BASES[3] / 2, via_count("m2", "m3", -0.6, rail[0], 0.6, rail[1])),
                cuts("S3 IREF line to the tee", IREF[3], iref_stack),
            ]
        else:
            rows += [
                wire(f"{label} IREF bar under the references", IREF[stage], "m3", high - low),
                cuts(f"{label} IREF line to the bar", IREF[stage], iref_stack),
            ]

        # bias and IREF lines, power-down switch
        # The series switch closes the references' diode connection, so its
        # strips, straps and bias line carry base current only.
        fingers, count = block["fingers"], DEVICES[f"s{stage}_series"][3]
        strip = 2 * BASES[stage] / count
        drop = block["drop"]
        rows += [
            cuts(f"{label} bias line to rail", BASES[stage], vb_stack),
            wire(f"{label} bias line", BASES[stage], "m4", vb_x[1] - vb_x[0]),
            wire(f"{label} bias line over the switches", BASES[stage], "m3", 2.0),
            wire(f"{label} IREF line", IREF[stage], "m4", min(iref_x[1] - iref_x[0], drop[1] - drop[0], 2.0)),
            cuts(f"{label} IREF line to the source bus", IREF[stage],
                 via_count("m3", "m4", drop[0], SOURCE[0], drop[1], SOURCE[1])),
            wire(f"{label} series switch source bus", IREF[stage], ("m2", "m3"), SOURCE[1] - SOURCE[0]),
            wire(f"{label} series switch straps", BASES[stage] / max(1, fingers["columns"] // 2), ("m2", "m3"), COLUMN[0]),
            cuts(f"{label} series switch strap to strip", strip, {"m1": fingers["crossing"]}),
            wire(f"{label} series switch strip", strip, "m1", fingers["strip"]),
            cuts(f"{label} series switch contacts, each strip", strip, {"cont": fingers["contacts"]}),
        ]

        # IREF pin and its path through the channel
        pin_cuts, track_ends = drawn["pins"][f"IREF{stage}"]
        _, track, width = PINS[f"IREF{stage}"]
        rows += [
            cuts(f"IREF{stage} pin stack", IREF[stage], pin_cuts),
            wire(f"IREF{stage} pin lane", IREF[stage], "m3", 2.0),
            wire(f"IREF{stage} entry to the switch", IREF[stage], "m3", 2.0),
        ]
        if track is not None:
            rows += [
                wire(f"IREF{stage} track", IREF[stage], "m4", width),
                cuts(f"IREF{stage} track ends", IREF[stage], track_ends),
            ]

    # collector buses and ports
    for stage in (1, 2):
        array_ = stages[stage]
        pad = array_["pad"]
        current = STAGE[stage] + (feedback["fb2_res"] if stage == 2 else 0.0)
        rows += [
            wire(f"C{stage} collector bus", current, "tm1", HEIGHT - ROW - COLLECTOR),
            cuts(f"C{stage} bus to port", current, via_count("tm1", "tm2", pad[0], ROW + COLLECTOR + 2.0, pad[1], HEIGHT)),
            wire(f"C{stage} port", current, "tm2", PAD[stage]),
        ]
    strap = stages[3]["strap"]
    rows += [
        wire("C3 collector bus, each row", STAGE[3] / 2, "tm1", BUS3),
        cuts("C3 bus to strap, each row", STAGE[3] / 2, via_count("tm1", "tm2", strap[0], 0.0, strap[1], BUS3)),
        wire("C3 strap and port", STAGE[3], "tm2", strap[1] - strap[0]),
    ]

    # emitter bars, sheets and straps up to the E pins
    for stage in (1, 2):
        array_ = stages[stage]
        bottom, lead = array_["bottom"], array_["lead"]
        gap = (lead[0] - CLEAR, lead[1] + CLEAR)
        sheet = sum(via_count("tm1", "tm2", a, bottom, b, BAR_TOP)["tm1"]
                    for a, b in pieces(array_["x0"] - 0.5, array_["x1"] + 0.5, [gap]))
        rows += [
            wire(f"E{stage} bar under the lead", RETURNS[stage], ("m1", "m2", "tm1"), BAR[stage]),
            cuts(f"E{stage} bar to sheet", RETURNS[stage], {"tm1": sheet}),
            wire(f"E{stage} sheet arm to the pin", RETURNS[stage], "tm2", min(b - a for a, b in array_["arms"])),
        ]
    rows += [
        wire("E3 bar under a lead, each row", RETURNS[3] / 2, ("m1", "m2", "tm1"), BAR[3]),
        wire("E3 end strap and pin", RETURNS[3], METALS, E3_STRAP),
    ]

    # base feeds and feedback resistors
    bus_end, lead_end = stages[3]["feedback_ends"]
    fb2, fb3 = feedback["fb2_res"], feedback["fb3_res"]
    rows += [
        wire("INL base feed, no DC", 0.0, "tm1", FEED[1]),
        wire("M1 base feed and stub", fb2, "tm1", FEED[2]),
        contacts("Xrf2 feedback resistor, each end", fb2, parts["fb2_res"]),
        body("Xrf2 feedback resistor", fb2, DEVICES["fb2_res"][1]),
        wire("M2 base lead", fb3, "tm2", LEAD[3]),
        cuts("Xrf3 stack to the M2 lead", fb3, lead_end),
        contacts("Xrf3 feedback resistor, each end", fb3, parts["fb3_res"]),
        body("Xrf3 feedback resistor", fb3, DEVICES["fb3_res"][1]),
        wire("Xrf3 straps", fb3, "m1", parts["fb3_res"].pads("m1")[0][2] - parts["fb3_res"].pads("m1")[0][0]),
        cuts("Xrf3 stack to the C3 bus", fb3, bus_end),
    ]

    # supply: VCC pin, VD resistor and the VD pin
    supply = drawn["supply"]
    resistor = supply["resistor"].pads("m1")[0]
    rows += [
        wire("VCC pin, comb bar", SUPPLY, "tm2", COMB_BAR),
        wire("VCC comb arm", vd, "tm2", COMB_ARM),
        cuts("VCC arm to the 27 GHz capacitor", vd, {"tm1": supply["vcc_vias"]}),
        wire("VCC riser to the VD resistor", vd, "tm1", RISER),
        wire("VD resistor TopMetal1 straps", vd, "tm1", SUPPLY_STRAP),
        cuts("VD resistor end stacks", vd, weakest(*supply["ends"])),
        wire("VD resistor Metal1 straps", vd, "m1", resistor[2] - resistor[0]),
        contacts("VD resistor Xrvd, each end", vd, parts["supply_res"]),
        body("VD resistor Xrvd", vd, DEVICES["supply_res"][1]),
        cuts("VD filter capacitor to its arm", vd, {"tm1": supply["vd_vias"]}),
        wire("VD comb bar and pin", vd, "tm2", COMB_BAR),
    ]

    # output choke supply: VCC comb arm, drop resistor Xrdrop, VO strap and pin
    choke = drawn["choke"]
    drop = choke["resistor"].pads("m1")[0]
    vcc_y, lane = choke["vcc_y"], choke["lane"]
    rows += [
        wire("VCC comb arm to the drop resistor", STAGE[3], "tm2", choke["arm"][1] - choke["arm"][0]),
        wire("Xrdrop VCC strap", STAGE[3], "tm1", vcc_y[1] - vcc_y[0]),
        cuts("Xrdrop end stacks", STAGE[3], weakest(*choke["ends"])),
        wire("Xrdrop Metal1 straps", STAGE[3], "m1", drop[2] - drop[0]),
        contacts("Xrdrop drop resistor, each end", STAGE[3], parts["drop_res"]),
        body("Xrdrop drop resistor", STAGE[3], DEVICES["drop_res"][1]),
        wire("VO strap from the drop resistor", STAGE[3], "tm2", lane[1] - lane[0]),
        wire("VO strap and pin", STAGE[3], "tm2", VO_STRAP),
    ]

    # lines that carry no DC in operation
    rows += [
        wire("PD line, gate current only", 0.0, "m4", PD_LINE[1] - PD_LINE[0]),
        wire("VCC line to the well ties, no DC", 0.0, "m4", VCC_LINE[1] - VCC_LINE[0]),
        wire("GND rail, no DC", 0.0, ("m1", "m2"), GND_RAIL[1] - GND_RAIL[0]),
    ]
    return rows


def density_report(rows):
    """Prints the table and returns the paths above their limits."""
    print(f"clevra_core current densities at the input rating's crossing of {RATED_INPUT:.2f} dBm or the fast corners' "
          "1-dB input, kit limits at 11 years and 105 C")
    print("stage currents " + ", ".join(f"{1e3 * STAGE[stage]:.2f}" for stage in ARRAYS)
          + " mA (" + ", ".join(f"{STAGE[stage] / QUIESCENT[stage]:.2f}" for stage in ARRAYS)
          + " times quiescent), IREF "
          + ", ".join(f"{1e3 * IREF[stage]:.2f}" for stage in ARRAYS) + f" mA, VCC {1e3 * SUPPLY:.2f} mA")
    print(f"{'path':42s} {'current mA':>10s}  {'layer':9s} {'width/cuts':>10s} {'limit mA':>9s} {'ratio':>6s}")
    ratios = {}
    for path, current, layer, size, limit in rows:
        ratios[path] = current / limit if limit > 0 else math.inf
        print(f"{path:42s} {1e3 * current:10.3f}  {layer:9s} {size:>10s} {1e3 * limit:9.3f} {ratios[path]:6.3f}")
    worst = max(ratios, key=ratios.get)
    print(f"worst ratio {ratios[worst]:.3f} ({worst}), limit 1")
    return [path for path, ratio in ratios.items() if ratio > 1.0]


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

PORT_LEADS = {1: "INL", 2: "M1", 3: "M2"}


def build():
    os.makedirs(BUILD, exist_ok=True)
    library = gdstk.Library("clevra_core", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(NPN_GDS)
    npn = next(cell for cell in kit.cells if cell.name == NPN_CELL)
    for cell in [npn, *npn.dependencies(True)]:
        library.add(cell)
    parts = {"npn": Device(npn)}

    # kit PCells
    def made(kind, name, parameters):
        cell, cells = make_pcell(kind, name, parameters)
        for one in cells:
            library.add(one)
        return Device(cell)

    for name, (kind, width, length, fingers) in DEVICES.items():
        parameters = [f"w={width}u", f"l={length}u"] + ([f"ng={fingers}"] if fingers else [])
        parts[name] = made(kind, name, parameters)
    ties = {"shunt": made("ptap1", "shunt_tie", ["w=2u", "l=1u"]),
            "rail": made("ptap1", "rail_tie", [f"w={WIDTH - 2.0:.2f}u", "l=3u"])}
    for stage in ARRAYS:
        _, width, _, fingers = DEVICES[f"s{stage}_series"]
        ties[stage] = made("ntap1", f"s{stage}_well_tie", [f"w={width / fingers:.2f}u", "l=1u"])

    top = library.new_cell("clevra_core")
    band = Sheet(top, BAND_Y)
    core = Sheet(top)

    # arrays
    stages = {}
    for stage in ARRAYS:
        heights = frame(stage, parts)
        cells = {kind: unit_cell(library, stage, kind == "reference", parts, heights) for kind in ("unit", "reference")}
        if stage == 3:
            stages[stage] = array3(band, cells, heights, parts)
        else:
            stages[stage] = array(band, stage, cells, heights, PORT_LEADS)

    # bias blocks
    blocks = {stage: bias(band, stage, parts, ties, found) for stage, found in stages.items()}

    # networks beside the arrays
    input_network(band, parts, stages[1])
    feedback(band, parts["fb2_res"], stages[2]["stub"][0] + 3.75, stages[2]["bus"] + 0.5, "tm2")
    damping(band, parts, stages[2])
    output_network(band, parts)
    supply = decoupling(core, parts)
    bypass_row(core, band, parts)
    choke = choke_supply(band, core, parts, supply)

    # ground rails with their substrate ties, joined in the channel
    for draw in (band, core):
        draw.place(ties["rail"], 1.0, 1.0)
        draw.stack("m1", "m2", 0.5, GND_RAIL[0], WIDTH - 0.5, GND_RAIL[1])
    core.stack("m1", "m2", 0.5, GND_RAIL[1], 4.0, BAND_Y + GND_RAIL[0])
    core.rect("tm2", 53.0, 0.0, 61.0, 5.0)
    core.stack("m2", "tm2", 53.5, GND_RAIL[0], 60.5, GND_RAIL[1])
    core.label("tm2", "GND", 57.0, 2.5)

    # power-down and supply lines, bias pins
    pd_x = PINS["PD"][0]
    band.rect("m4", pd_x - 1.0, PD_LINE[0], max(block["stub"] for block in blocks.values()), PD_LINE[1])
    band.stack("m3", "m4", pd_x - 1.0, PD_LINE[0], pd_x + 1.0, PD_LINE[1])
    band.rect("m4", BIAS[1][0], VCC_LINE[0], max(block["tie"] for block in blocks.values()), VCC_LINE[1])
    pins = {"PD": bottom_pin(core, "PD", pd_x, PD_LINE[1])}
    for stage, block in blocks.items():
        pins[f"IREF{stage}"] = bottom_pin(core, f"IREF{stage}", block["pin"], 1.0)

    library.write_gds(os.path.join(BUILD, "clevra_core.gds"))
    return stages, blocks, {"parts": parts, "supply": supply, "choke": choke, "pins": pins}


if __name__ == "__main__":
    stages, blocks, drawn = build()
    report(stages, blocks, drawn)
    print()
    over = density_report(densities(stages, blocks, drawn))
    if over:
        sys.exit("clevra_core: above the kit's current density: " + ", ".join(over))
