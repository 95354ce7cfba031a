# ============================================================================
# estimates.py  --  wiring estimates and current densities of the core
# ============================================================================

import math
import os
import re
import sys

import numpy
import scipy.sparse
import scipy.sparse.linalg

from arrays import pieces
from bias import COLUMN, PIN_LANDING, PINS, SOURCE
from supply import VD_CUTS
from drawing import METALS, ROOT, VIA, contact_count
from floorplan import (ARRAYS, BAND_Y, BAR, BUS3, CLEAR, COMB_ARM, COMB_BAR, DEVICES, E3_STRAP, FEED, GND_RAIL,
                       HEIGHT, KNEE, LANDING, LEAD, PAD, PD_LINE, PIN_DEPTH, PITCH, PORT_LEADS, ROW, ROWS, SECTIONS,
                       SUPPLY_STRAP, VD_PAD, VO_STRAP, VO_X)
from unit_cells import BAR_TOP, BASE_PAD, COLLECTOR, EMITTER_STRAP, JUMP, LINK, RETURN, SEGMENT, STACK, TAP

sys.path.insert(0, ROOT)

from clevra.fixture import reference_law  # noqa: E402

# ----------------------------------------------------------------------------
# Metals and vias
# ----------------------------------------------------------------------------
# Typical sheet resistance (ohm/sq), via resistance (ohm/cut) and thickness
# (um) from the kit's sg13g2_typ.itf. The slow corner adds 10 %.
SHEET  = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
CUT    = {"m1": 9.0,   "m2": 9.0,   "m3": 9.0,   "m4": 9.0,   "m5": 2.2,   "tm1": 1.1}
THICK  = {"m1": 0.42,  "m2": 0.49,  "m3": 0.49,  "m4": 0.49,  "m5": 0.49,  "tm1": 2.00,  "tm2": 3.00}
SLOW   = 1.10
I_UNIT = 0.848e-3  # A per unit, sparam at slow_hot on the extracted core, PTAT references (ic3 30.51 mA in 36)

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
    """R and L of a bus from x0 to x1 fed at feed_x, its devices spread evenly.
    A feed beyond an end reaches it on the bus's own metal and width, which
    carries the whole current."""
    r = l = 0.0
    for half in (feed_x - x0, x1 - feed_x):
        half = min(half, x1 - x0)
        if half <= 0.0:
            continue
        share = shares * half / (x1 - x0)
        r += share ** 2 * sheet(metal, half, width) / 3
        l += share ** 2 * grover(half, width, THICK[metal]) / 3
    outside = max(x0 - feed_x, feed_x - x1)
    if outside > 0.0:
        r += shares ** 2 * sheet(metal, outside, width)
        l += shares ** 2 * grover(outside, width, THICK[metal])
    return r, l


def paths(stages):
    """(name, length, width, R ohm, L H, note) of each estimated path, at typical."""
    found = []
    for stage in (1, 2):
        found += driver_paths(stage, stages[stage])
    found += paths3(stages[3])
    return found


def driver_paths(stage, array_):
    """Stage 1 or 2: the emitter return, collector bus and base feed of one row."""
    found = []
    units = array_["kinds"].count("unit")
    count = len(array_["kinds"])
    width = array_["x1"] - array_["x0"] + 1.0 - sum(b - a for a, b in array_.get("gaps", [(0.0, LEAD[stage] + 2 * CLEAR)]))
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
    ended = array_.get("ended", False)
    bus_end = array_["units_end"] if ended else array_["bus_end"]
    stack = via_count("m1", "tm1", *STACK)
    cuts = via_count("tm1", "tm2", pad[0], 0.0, pad[1], HEIGHT - ROW - COLLECTOR - 2.0)
    r, l = centre_fed("tm1", HEIGHT - ROW - COLLECTOR, (pad[0] + pad[1]) / 2, array_["bus"], bus_end)
    name, note = (f"C{stage} collector bus, fed past its end", "TopMetal1, port past the VD pin") if ended else \
        (f"C{stage} collector bus, fed beside the lead", "TopMetal1, port beside the centre")
    found.append((name, max(bus_end, (pad[0] + pad[1]) / 2) - array_["bus"], 10.0,
                  r + stack_ohm(stack) / units + stack_ohm(cuts), l, note))

    feed = array_["feed"]
    feed_width = feed[1] - feed[0]
    lead_x = (array_["lead"][0] + array_["lead"][1]) / 2
    lead = HEIGHT - (ROW + (feed[0] + feed[1]) / 2)
    r, l = centre_fed("tm1", feed_width, lead_x, array_["x0"], array_["x1"])
    if array_.get("end_fed", False):
        stub = array_["stub"]
        cuts = via_count("tm1", "tm2", stub[0], 0.0, stub[1], LANDING + feed_width)
        lead -= LEAD[stage] / 2
        run = lead_x - (array_["pin"][0] + array_["pin"][1]) / 2
        r += sheet("tm2", lead, LEAD[stage]) + sheet("tm2", run, LEAD[stage]) + stack_ohm(cuts)
        l += grover(lead, LEAD[stage], THICK["tm2"]) + grover(run, LEAD[stage], THICK["tm2"])
        found.append((f"{PORT_LEADS[stage]} base feed, fed at its left end", run + lead + array_["x1"] - lead_x,
                      feed_width, r, l, "TopMetal2 lead along the top edge and down the stub, TopMetal1 feed"))
        return found
    cuts = via_count("tm1", "tm2", array_["lead"][0], 0.0, array_["lead"][1], min(feed[1] + LANDING, bottom - 1.7) - feed[0])
    r += sheet("tm2", lead, LEAD[stage]) + stack_ohm(cuts)
    l += grover(lead, LEAD[stage], THICK["tm2"])
    found.append((f"{PORT_LEADS[stage]} base feed, centre fed", lead + (array_["x1"] - array_["x0"]) / 2, feed_width,
                  r, l, "TopMetal2 lead over the references, TopMetal1 feed"))
    return found


def return_arms(array_):
    """Each arm of a driver's emitter return from the sheet's knee up to its
    pin, as (share of the current, strips) in the frame of the top edge (along
    it, out from it), the arms sharing as their inductances do."""
    knee = ROW + KNEE - HEIGHT
    arms = [(a, b, 1.0 / grover(-knee, b - a, THICK["tm2"])) for a, b in array_["arms"]]
    total = sum(inverse for _, _, inverse in arms)
    return [(inverse / total, [(((a + b) / 2, knee), ((a + b) / 2, 0.0), b - a)]) for a, b, inverse in arms]


def paths3(array_):
    """Stage 3: emitter straps and bars, the two collector buses and the strap
    between them, and the base lead and shared feed."""
    found = [return3(array_)]
    units = array_["kinds"].count("unit")
    x0, x1, upper = array_["x0"], array_["x1"], array_["upper"]
    strap = array_["strap"]
    length = upper + COLLECTOR - array_["low_bus"][1] + BUS3 + (HEIGHT - upper - COLLECTOR - BUS3)
    cells = via_count("m1", "tm1", *STACK)
    joint = via_count("tm1", "tm2", strap[0], 0.0, strap[1], BUS3)
    r_bus, l_bus = centre_fed("tm1", BUS3, array_["centre"], array_["bus"], array_["bus_end"], 0.5)
    r = 2 * r_bus + 0.25 * (sheet("tm2", length, strap[1] - strap[0]) + stack_ohm(joint)) + stack_ohm(cells) / (2 * units)
    l = 2 * l_bus + 0.25 * grover(length, strap[1] - strap[0], THICK["tm2"])
    found.append(("C3 collector buses, centre fed", length, strap[1] - strap[0], r, l,
                  "TopMetal1 buses, TopMetal2 strap over the references"))

    if "descent" not in array_:
        found.append(centre_lead3(array_))
        return found
    name, _, feed_width, r, l, _ = centre_lead3(array_, lead=0.0)
    feed = array_["feed"]
    lead_x = (array_["lead"][0] + array_["lead"][1]) / 2
    descent, pin = array_["descent"], array_["pin"]
    down_x = (descent[0] + descent[1]) / 2
    run = down_x - (pin[0] + pin[1]) / 2
    down = HEIGHT - LEAD[3] / 2 - (feed[0] + feed[1]) / 2
    along = lead_x - down_x
    r += sheet("tm2", run, LEAD[3]) + sheet("tm2", down, LEAD[3]) + sheet("tm2", along, feed_width)
    l += grover(run, LEAD[3], THICK["tm2"]) + grover(down, LEAD[3], THICK["tm2"]) + grover(along, feed_width, THICK["tm2"])
    found.append(("M2 base feed, centre fed from the left", run + down + along + (x1 - x0) / 2, feed_width, r, l,
                  "TopMetal2 lead along the top edge, down past the VD capacitor and over the feed"))
    return found


# The output stage returns through two pins: the left end strap, which
# takes its share of the left halves of both rows, and the centre strap left
# of C3, which takes the rest of the left halves and the whole right halves
# past the C3 crossing. The right end strap only joins the rows, and carries
# nothing while they share alike. Any split of the left halves gives an upper
# bound on the inductance, so the least over SPLITS points is taken.
SPLITS = 200


def return3(array_):
    """The E3 return from the bars to its two pins, each row's share f of the
    stage's current counted f squared times its path, with the split of the
    left halves that gives the least inductance."""
    units = len(array_["kinds"])
    count = 2 * units
    x0, x1, upper, lower = array_["x0"], array_["x1"], array_["upper"], array_["lower"]
    bottom = array_["bottom"]
    top_bar = upper + (bottom + BAR_TOP) / 2
    low_bar = lower - (bottom + BAR_TOP) / 2
    rise, link = HEIGHT - top_bar, top_bar - low_bar
    end = (array_["ends"][0][0] + array_["ends"][0][1]) / 2
    middle = (array_["middle"][0] + array_["middle"][1]) / 2
    crossing = array_["gaps"][lower][0]
    gap = array_["crossing"][1] - array_["crossing"][0]
    stack = parallel(["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"], 1.0, 1.0)
    crossed = parallel(["m1", "m2", "m3", "m4", "m5", "tm1"], 1.0, 1.0)
    bar_sheet = parallel(["m1", "m2", "tm1", "tm2"], 1.0, 1.0)
    crossed_bar = parallel(["m1", "m2", "tm1"], 1.0, 1.0)
    bar_thick = THICK["tm1"] + THICK["tm2"]

    def bar_l(length):
        return grover(length, BAR[3], bar_thick) / 3 if length > 0.0 else 0.0

    def strap_l(share_rise, share_link):
        return share_rise ** 2 * grover(rise, E3_STRAP, THICK["tm2"]) + share_link ** 2 * grover(link, E3_STRAP, THICK["tm2"])

    # each row's share of units left of the split, left of the centre strap and right of it
    right = 0.5 * (x1 - middle) / (x1 - x0)
    best = None
    for k in range(SPLITS + 1):
        split = x0 + (middle - x0) * k / SPLITS
        outer, inner = 0.5 * (split - x0) / (x1 - x0), 0.5 * (middle - split) / (x1 - x0)
        l = 2 * (outer ** 2 * bar_l(split - end) + inner ** 2 * bar_l(middle - split) + right ** 2 * bar_l(x1 - middle)) \
            + strap_l(2 * outer, outer) + strap_l(2 * (inner + right), inner + right)
        if best is None or l < best[0]:
            best = l, split, outer, inner
    l, split, outer, inner = best
    centre = inner + right

    emitter = sheet("m2", BAR_TOP - 0.2 - (-0.6), 2.2) / count
    taps = stack_ohm(via_count("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP)) / count
    bars = 2 * (outer ** 2 * (split - end) + inner ** 2 * (middle - split) + right ** 2 * (x1 - middle)) \
        * bar_sheet / BAR[3] / 3 + 2 * right ** 2 * (crossed_bar - bar_sheet) * (crossing[1] - crossing[0]) / BAR[3]
    straps = ((2 * outer) ** 2 * stack * rise + outer ** 2 * (stack * (link - gap) + crossed * gap)) / E3_STRAP \
        + ((2 * centre) ** 2 * rise + centre ** 2 * link) * SHEET["tm2"] / E3_STRAP
    return ("E3 return, end and centre straps", rise + x1 - middle, E3_STRAP, emitter + taps + bars + straps,
            l, f"{count} taps, two bars, {2 * centre:.2f} of the current up the centre strap")


def centre_lead3(array_, lead=None):
    """The shared feed of stage 3 fed at the lead beside the strap, with that
    lead's TopMetal2 up to the top edge unless lead is given."""
    x0, x1, feed = array_["x0"], array_["x1"], array_["feed"]
    lead_x = (array_["lead"][0] + array_["lead"][1]) / 2
    lead = HEIGHT - (feed[0] + feed[1]) / 2 if lead is None else lead
    width = array_["lead"][1] - array_["lead"][0]
    cuts = via_count("tm1", "tm2", array_["lead"][0], 0.0, array_["lead"][1], feed[1] - feed[0])
    r, l = centre_fed("tm1", feed[1] - feed[0], lead_x, x0 + 1.0, x1 - 1.0)
    r += sheet("tm2", lead, width) + stack_ohm(cuts)
    l += grover(lead, width, THICK["tm2"]) if lead > 0.0 else 0.0
    return ("M2 base feed, centre fed", lead + (x1 - x0) / 2, feed[1] - feed[0], r, l,
            "TopMetal2 lead beside the strap, shared TopMetal1 feed")


def vd_paths(drawn):
    """(name, length, width, R ohm, L H, note) of each VD pin's strap down to
    its bypass, which carries only its choke's current."""
    found = []
    for stage, cap in drawn["vd"].items():
        plate = cap["plate"]
        length = HEIGHT - PIN_DEPTH / 2 - (plate[3] - VD_CUTS / 2)
        r = sheet("tm2", length, VD_PAD) + stack_ohm({"tm1": cap["pad_cuts"]})
        found.append((f"VD{stage} pin to its bypass", length, VD_PAD, r, grover(length, VD_PAD, THICK["tm2"]),
                      "TopMetal2 over the collector bus to the capacitor's top"))
    return found


def vcc_straps(drawn):
    """(name, length, width, R ohm, L H, place) of the TopMetal2 strap from the
    VCC pin along the comb bar and up to each driver's supply resistor. Each
    is in series with its resistor and in no deck."""
    found = []
    start = drawn["supply"]["arms"][2][0] + 3.0
    for stage, one in drawn["vd"].items():
        arm, vcc_y = one["arm"], one["vcc_y"]
        along = abs((arm[0] + arm[1]) / 2 - start)
        rise = BAND_Y + (vcc_y[0] + vcc_y[1]) / 2 - COMB_BAR / 2
        width = arm[1] - arm[0]
        r = sheet("tm2", along, COMB_BAR) + sheet("tm2", rise, width)
        l = grover(along, COMB_BAR, THICK["tm2"]) + grover(rise, width, THICK["tm2"])
        found.append((f"VCC strap to Xrvd{stage}", along + rise, width, r, l,
                      f"VCC pin along the comb bar and up to Xrvd{stage}'s VCC end"))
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
        down = array_["iref_y"] - PIN_LANDING[0]
        across = abs(sum(iref_x) / 2 - sum(drop) / 2)
        r = sheet("m4", down, min(iref_x[1] - iref_x[0], drop[1] - drop[0])) + sheet("m4", across, 2.0)
        found.append((f"IREF{stage} line, pin to references", down + across, iref_x[1] - iref_x[0], r))
    reach = max(block["stub"] for block in blocks.values()) - PINS["PD"][0] + BAND_Y
    found.append(("PD line, Metal4 and Metal3", reach, 1.0, sheet("m4", reach, 1.0)))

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
    each tap, for both rows. The ends of the bars meet the end straps, the
    left one on TopMetal1 and TopMetal2 only, and the lower bar reaches each
    through its link past the upper row. The left end strap and the centre
    strap rise to the E3 pins; the right end strap only joins the bars."""
    kinds, centres = array_["kinds"], array_["centres"]
    count = len(kinds)
    bottom = array_["bottom"]
    lower_rail = 1.0 / (1.0 / SHEET["m1"] + 1.0 / SHEET["m2"]) * SLOW * PITCH / BAR[3]
    upper_rail = 1.0 / (1.0 / SHEET["tm1"] + 1.0 / SHEET["tm2"]) * SLOW * PITCH / BAR[3]
    crossed_rail = SHEET["tm1"] * SLOW * PITCH / BAR[3]
    tap = stack_ohm(via_count("m2", "m4", TAP[0], bottom, TAP[1], BAR_TOP), slow=True) \
        + stack_ohm(via_count("m4", "tm1", SEGMENT[0], bottom, SEGMENT[1], BAR_TOP), slow=True)
    end = (PITCH / 2 + 1.0 + E3_STRAP / 2) / PITCH
    metals = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
    span = array_["upper"] - array_["lower"]
    rise = HEIGHT - (array_["upper"] + (bottom + BAR_TOP) / 2)
    link = parallel(metals, span, E3_STRAP, slow=True)
    middle = (array_["middle"][0] + array_["middle"][1]) / 2
    landing = min(range(count), key=lambda k: abs(centres[k] - middle))

    # nodes per row: lower rail k, upper rail k; then each strap at the upper and lower bar
    size = 4 * count + 6
    left, right, centre = (4 * count, 4 * count + 1), (4 * count + 2, 4 * count + 3), (4 * count + 4, 4 * count + 5)
    matrix = scipy.sparse.lil_matrix((size, size))

    def join(a, b, ohm):
        g = 1.0 / ohm
        matrix[a, a] += g
        if b is not None:
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g

    for row, row_ in enumerate((array_["upper"], array_["lower"])):
        base = 2 * count * row
        open_ = [any(x + SEGMENT[0] < b + 1.7 and x + SEGMENT[1] > a - 1.7 for a, b in array_["gaps"][row_]) for x in centres]
        for k in range(count):
            join(base + k, base + count + k, tap)
            if k + 1 < count:
                join(base + k, base + k + 1, lower_rail)
                join(base + count + k, base + count + k + 1, crossed_rail if open_[k] or open_[k + 1] else upper_rail)
        join(base + count - 1, right[row], lower_rail * end)
        for k, strap in ((0, left), (count - 1, right)):
            join(base + count + k, strap[row], upper_rail * end)
        join(base + count + landing, centre[row], 1e-6)
    for strap in (left, right):
        join(strap[1], strap[0], link)
    join(left[0], None, parallel(metals, rise, E3_STRAP, slow=True))
    join(centre[1], centre[0], sheet("tm2", span, E3_STRAP, slow=True))
    join(centre[0], None, sheet("tm2", rise, E3_STRAP, slow=True))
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
    """Prints the estimates and returns the carried paths and supply lines."""
    found = paths(stages) + vd_paths(drawn)
    print("clevra_core wiring estimates, typical sheet and via resistance, Grover inductance")
    print(f"{'path':38s} {'length um':>10s} {'width um':>9s} {'R mohm':>8s} {'L pH':>7s}  note")
    for name, length, width, r, l, note in found:
        print(f"{name:38s} {length:10.1f} {width:9.1f} {1e3 * r:8.1f} {1e12 * l:7.2f}  {note}")
    print()
    print("VCC straps to the driver supply resistors, in series with each resistor and in no deck")
    print(f"{'strap':42s} {'length um':>10s} {'width um':>9s} {'R mohm':>8s} {'L pH':>7s}  path")
    for name, length, width, r, l, place in vcc_straps(drawn):
        print(f"{name:42s} {length:10.1f} {width:9.1f} {1e3 * r:8.1f} {1e12 * l:7.2f}  {place}")
    print()
    print("bias and supply lines, direct current only")
    print(f"{'line':38s} {'length um':>10s} {'width um':>9s} {'R mohm':>8s}  in spice/clevra_pa.sp")
    for name, length, width, r in lines(stages, blocks, drawn):
        carried = "rvo" if name in SIMULATED_LINES else "no"
        print(f"{name:38s} {length:10.1f} {width:9.1f} {1e3 * r:8.1f}  {carried}")
    offsets = bar_offsets(stages[3])
    print()
    print(f"stage 3 emitter offsets from the drawn bars at slow_hot, {1e3 * I_UNIT:.3f} mA a unit, metals +10 %")
    for row, name in ((0, "upper"), (1, "lower")):
        print(f"  {name} " + " ".join(f"{1e3 * v:+.3f}" for r, _, kind, v in offsets if r == row and kind == "unit"))
    worst = max(offsets, key=lambda item: abs(item[3]) if item[2] == "unit" else 0)
    row = "upper" if worst[0] == 0 else "lower"
    print(f"worst unit offset {1e3 * worst[3]:+.3f} mV ({row} row, unit {worst[1] + 1} of {len(stages[3]['kinds'])}), limit 0.5 mV")
    return found, lines(stages, blocks, drawn)


# ----------------------------------------------------------------------------
# Current densities
# ----------------------------------------------------------------------------
# DRC and LVS do not check electromigration, so every drawn path that carries
# direct current is listed with its worst current against the kit's limit.
# The mirrors hold the base voltage, so each stage's DC current rises under
# drive. The worst current is taken at the datasheet's input rating and at
# the fast corners' 1-dB input, whichever is higher.

def deck_text(text, pattern, what, deck="spice/clevra_pa.sp"):
    found = re.search(pattern, text, re.MULTILINE)
    if found is None:
        sys.exit(f"clevra_core: {deck} has no {what}")
    return found.group(1)


def deck_value(text, pattern, what, deck="spice/clevra_pa.sp"):
    return float(deck_text(text, pattern, what, deck))


# The IREF pins carry what the tile's mirrors of benches/references.sp deliver.
# A pin whose current differs between the macros is written
# {combined ? clevra_pc's : clevra_pa's}.
with open(os.path.join(ROOT, "benches", "references.sp")) as references:
    REFERENCES_DECK = references.read()


def reference_current(pin, combined=False):
    """Current (A) that the tile's mirror delivers into the pin irefN."""
    text = deck_text(REFERENCES_DECK, rf"^\.param\s+{pin}\s*=\s*(\S.*?)\s*$", pin, "benches/references.sp")
    choice = re.fullmatch(r"\{combined\s*\?\s*([0-9.]+)m\s*:\s*([0-9.]+)m\}", text)
    plain = re.fullmatch(r"([0-9.]+)m", text)
    if choice is None and plain is None:
        sys.exit(f"clevra_core: benches/references.sp gives {pin} as {text}, not in mA")
    return 1e-3 * float(choice.group(1 if combined else 2) if choice else plain.group(1))


# The tile's references rise in proportion to absolute temperature, so each
# pin carries most at 85 C.
HOTTEST = 85.0                               # C
IREF  = {stage: reference_current(f"iref{stage}") * reference_law(HOTTEST) for stage in (1, 2, 3)}   # A into each IREF pin
BETA  = 200                                  # lowest current gain of the corners, at slow_hot

# Each stage's choke current (A), at the input rating's crossing and at the
# fast corners' 1-dB input, the largest over the nominal runs and the 8 seeds
# of both fast corners. Typed in from signoff sim compress --samples 8 at
# both fast corners on the extracted core of commit f649374, whose decks are
# the sign-off's: the crossings of fast_cold, which has the most gain and
# sets the rating (seeds 1, 3 and 5 for stages 1 to 3), and the 1-dB inputs
# of fast_hot, whose currents there are the larger (seeds 1, 3 and 5). Both
# lie above the stated rating of -10.0 dBm, so these currents are the
# larger. fast_hot's own crossings lie 5 dB and more above the rating, where
# no rated drive reaches. The output choke carries the output stage's
# collector current less that of Xrf3, so the output collector paths are
# read low by Xrf3's current, at most 0.6 mA (1.5 %).
RATED_INPUT = -10.0                          # dBm, set by the burst restart at fast_cold
DRIVEN = {
    # stage   crossing      1-dB input
    1:       (5.246e-3,     6.964e-3),
    2:       (14.233e-3,    16.334e-3),
    3:       (38.132e-3,    41.191e-3),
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
CHOKES   = {1: ("Xlc1", ("rc1", "rlc1", "rvd1"), None), 2: ("Xlc2", ("rc2", "rlc2", "rvd2"), None),
            3: ("Xlc3", ("rc3", "rlc3", "rvo"), "drop_res")}
FEEDBACK = {"fb2_res": (2, 1), "fb3_res": (3, 2)}
VD_RESISTORS = {1: "vd1_res", 2: "vd2_res"}


def resistance(kind, width, length):
    sheet_ohm, added, end = RESISTOR[kind]
    return sheet_ohm * length / (width + added) + 2 * end / width


def feedback_currents():
    """DC current (A) of each feedback resistor: the difference of its two
    collectors' drops below VCC, over its resistance at the fast corners. The
    drivers' VD resistors drop unequal voltages under drive, so each
    difference is taken with and without their drops and the larger kept.
    Without them Xrf3's current is overstated, and with them Xrf2's is the
    larger."""
    with open(PA_DECK) as deck:
        text = deck.read()
    drops, filtered = {}, {}
    for stage, (choke, wiring, drop) in CHOKES.items():
        ohm = deck_value(text, rf"^{choke}\s.*\bclevra_coil(?:_coupled)?\b.*\brdc=([0-9.]+)", f"winding of {choke}")
        for name in wiring:
            ohm += deck_value(text, rf"^\.param\b.*\b{name}\s*=\s*([0-9.]+)", f"parameter {name}")
        if drop:
            ohm += resistance(*DEVICES[drop][:3])
        drops[stage] = ohm * STAGE[stage]
        filtered[stage] = drops[stage]
        if stage in VD_RESISTORS:
            filtered[stage] += resistance(*DEVICES[VD_RESISTORS[stage]][:3]) * STAGE[stage]
    return {name: max(abs(drops[a] - drops[b]), abs(filtered[a] - filtered[b])) / resistance(*DEVICES[name][:3])
            for name, (a, b) in FEEDBACK.items()}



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


def unit_rows(label, unit, emitter, npn):
    """The paths of one unit of the kit cell that carry its collector and emitter currents."""
    collector_strip = npn.pads("m1")[-1]
    return [
        cuts(f"{label} unit collector contacts, kit cell", unit, {"cont": contact_count(npn.pads("cont")[-1])}),
        wire(f"{label} unit collector strap", unit, "m1", collector_strip[2] - collector_strip[0]),
        cuts(f"{label} unit collector stack", unit, via_count("m1", "tm1", *STACK)),
        cuts(f"{label} unit emitter, kit cell", emitter, {"m1": len(npn.pads("v1"))}),
        wire(f"{label} unit emitter strap", emitter, "m2", EMITTER_STRAP[1] - EMITTER_STRAP[0]),
    ]


def densities(stages, blocks, drawn):
    """(path, current A, layer, width or cuts, limit A) of every drawn DC path."""
    parts = drawn["parts"]
    npn = parts["npn"]
    base_strip, collector_strip = npn.pads("m1")[0], npn.pads("m1")[-1]
    feedback = feedback_currents()
    rows = []

    # units, references and bias rails
    for stage in ARRAYS:
        array_, block = stages[stage], blocks[stage]
        bottom, rail = array_["bottom"], array_["rail"]
        unit, emitter, base = UNIT[stage], UNIT[stage] + BASE[stage], BASE[stage]
        # a lane that the bias line enters carries its share of IREF
        lane = max(REFERENCE[stage], IREF[stage] / array_.get("entries", math.inf))
        label = f"S{stage}"
        rows += unit_rows(label, unit, emitter, npn) + [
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
        fingers, count = block["fingers"], DEVICES[f"s{stage}_series"][3] * SECTIONS[stage]
        strip = 2 * BASES[stage] / count
        drop = block["drop"]
        rows += [
            cuts(f"{label} bias line to rail", BASES[stage], vb_stack),
            wire(f"{label} bias line", BASES[stage], "m4", vb_x[1] - vb_x[0]),
            wire(f"{label} bias line over the switches", BASES[stage], "m3", 2.0),
            wire(f"{label} IREF line", IREF[stage], "m4", min(iref_x[1] - iref_x[0], drop[1] - drop[0], 2.0)),
            cuts(f"{label} IREF line to the pin's lane", IREF[stage], block["landing"]),
            cuts(f"{label} loop resistor, pin end", BASES[stage], block["loop"]["ends"][0]),
            contacts(f"{label} loop resistor contacts", BASES[stage], block["loop"]["device"]),
            cuts(f"{label} loop resistor, bus end", BASES[stage], block["loop"]["ends"][1]),
            body(f"{label} loop resistor", BASES[stage], DEVICES[f"s{stage}_loop"][1]),
            wire(f"{label} loop resistor strap", BASES[stage], "m3", COLUMN[0]),
            wire(f"{label} series switch source bus", IREF[stage], ("m2", "m3"), SOURCE[1] - SOURCE[0]),
            wire(f"{label} series switch straps", BASES[stage] / (max(1, fingers["columns"] // 2) * fingers["sections"]),
                 ("m2", "m3"), COLUMN[0]),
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
        wire("E3 centre strap and pin", RETURNS[3], "tm2", E3_STRAP),
        wire("E3 left end strap at the M2 crossing", RETURNS[3] / 2, METALS[:-1], E3_STRAP),
    ]

    # base feeds and feedback resistors
    bus_end, lead_end = stages[3]["feedback_ends"]
    fb2, fb3 = feedback["fb2_res"], feedback["fb3_res"]
    rows += [
        wire("INL base feed, no DC", 0.0, "tm1", FEED[1]),
        wire("M1 base feed and stub", fb2, "tm1", FEED[2]),
        contacts("Xrf2 feedback resistor, each end", fb2, parts["fb2_res"]),
        body("Xrf2 feedback resistor", fb2, DEVICES["fb2_res"][1]),
        wire("M1 lead along the top edge and the stub", fb2, "tm2", LEAD[2]),
        wire("M2 base lead", fb3, "tm2", LEAD[3]),
        wire("M2 lead over the feed", fb3, "tm2", stages[3]["feed"][1] - stages[3]["feed"][0]),
        cuts("Xrf3 stack to the M2 lead", fb3, lead_end),
        contacts("Xrf3 feedback resistor, each end", fb3, parts["fb3_res"]),
        body("Xrf3 feedback resistor", fb3, DEVICES["fb3_res"][1]),
        wire("Xrf3 straps", fb3, "m1", parts["fb3_res"].pads("m1")[0][2] - parts["fb3_res"].pads("m1")[0][0]),
        cuts("Xrf3 stack to the C3 bus", fb3, bus_end),
    ]

    # driver supplies: VCC strap, resistor, damped capacitor's plate, bridge and VD pin
    # Each choke carries its stage's current, and the second also that of
    # Xrf3, which reaches VD2 through C2. Xrf2's joins C1 and C2 and is taken
    # on both.
    rows.append(wire("VCC pin, comb bar", SUPPLY, "tm2", COMB_BAR))
    chokes = {1: STAGE[1] + feedback["fb2_res"], 2: STAGE[2] + feedback["fb2_res"] + feedback["fb3_res"]}
    for stage, one in drawn["vd"].items():
        current, resistor = chokes[stage], one["resistor"].pads("m1")[0]
        plate, (near, bridge) = one["plate"], one["bridge"]
        damped = one["damped"]
        lane = damped[2] - damped[0] if stage == 1 else min(damped[2] - damped[0], damped[3] - damped[1])
        rows += [
            wire(f"VCC strap to Xrvd{stage}", current, "tm2", one["arm"][1] - one["arm"][0]),
            cuts(f"Xrvd{stage} VCC end stack", current, one["vcc_cuts"]),
            wire(f"Xrvd{stage} Metal1 straps", current, "m1", resistor[2] - resistor[0]),
            contacts(f"VD{stage} resistor Xrvd{stage}, each end", current, parts[f"vd{stage}_res"]),
            body(f"VD{stage} resistor Xrvd{stage}", current, DEVICES[f"vd{stage}_res"][1]),
            cuts(f"Xrvd{stage} VD end stack", current, one["vd_cuts"]),
            wire(f"Xrvd{stage} TopMetal1 strap to the plate", current, "tm1",
                 SUPPLY_STRAP if stage == 1 else resistor[2] - resistor[0]),
            wire(f"VD{stage} damped capacitor's plate", current, "tm1", lane),
            wire(f"VD{stage} bridge to the bypass", current, "tm1", bridge[1] - bridge[0]),
            wire(f"VD{stage} capacitor's plate, bridge to pin", current, "tm1", plate[2] - plate[0]),
            cuts(f"VD{stage} plate to its pin", current, {"tm1": one["pad_cuts"]}),
            wire(f"VD{stage} pin strap", current, "tm2", VD_PAD),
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
        wire("GND rail, no DC", 0.0, ("m1", "m2"), GND_RAIL[1] - GND_RAIL[0]),
    ]
    return rows


def density_report(rows):
    """Prints the table and returns the paths above their limits."""
    print(f"clevra_core current densities at the crossings above the input rating of {RATED_INPUT:.1f} dBm or the "
          "fast corners' 1-dB input, kit limits at 11 years and 105 C")
    print("stage currents " + ", ".join(f"{1e3 * STAGE[stage]:.2f}" for stage in ARRAYS)
          + " mA (" + ", ".join(f"{STAGE[stage] / QUIESCENT[stage]:.2f}" for stage in ARRAYS)
          + " times quiescent), IREF "
          + ", ".join(f"{1e3 * IREF[stage]:.2f}" for stage in ARRAYS) + f" mA, VCC {1e3 * SUPPLY:.2f} mA")
    return density_table(rows)


def density_table(rows):
    """Prints each path's ratio and the worst, and returns the paths above their limits."""
    print(f"{'path':42s} {'current mA':>10s}  {'layer':9s} {'width/cuts':>10s} {'limit mA':>9s} {'ratio':>6s}")
    ratios = {}
    for path, current, layer, size, limit in rows:
        ratios[path] = current / limit if limit > 0 else math.inf
        print(f"{path:42s} {1e3 * current:10.3f}  {layer:9s} {size:>10s} {1e3 * limit:9.3f} {ratios[path]:6.3f}")
    worst = max(ratios, key=ratios.get)
    print(f"worst ratio {ratios[worst]:.3f} ({worst}), limit 1")
    return [path for path, ratio in ratios.items() if ratio > 1.0]
