# ============================================================================
# arrays.py  --  emitter bars and the array of stages 1 and 2
# ============================================================================

from bias import bias
from floorplan import (ARM, ARM_REACH, ARRAY_X, ARRAYS, CLEAR, HEIGHT, IREF_BAR, KNEE, LANDING, LEAD, LEAD_SHIFT, LINES,
                       PAD, PIN_DEPTH, PITCH, PORT_LEADS, ROW, STUB, port_row)
from unit_cells import BAR_TOP, COLLECTOR, EMITTER_STRAP, RETURN, SEGMENT, frame, unit_cell

# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def pieces(low, high, gaps):
    """The parts of (low, high) outside every gap."""
    found = [(low, high)]
    for gap_low, gap_high in gaps:
        found = [part for a, b in found for part in ((a, min(b, gap_low)), (max(a, gap_high), b)) if part[1] - part[0] > 0.5]
    return found


def bar(draw, stage, centres, x0, x1, y0, y1, gaps, segment_y, rail_x0=None):
    """Emitter bar on Metal1 and Metal2, from rail_x0 if given, Metal4 to
    TopMetal1 between the base jumpers, TopMetal1 along its length and
    TopMetal2 except at the gaps, where a lead crosses on TopMetal2."""
    draw.stack("m1", "m2", x0 if rail_x0 is None else rail_x0, y0, x1, y1)
    for x in centres:
        draw.stack("m4", "tm1", x + SEGMENT[0], segment_y[0], min(x + SEGMENT[1], x1), segment_y[1])
    draw.rect("tm1", x0, y0, x1, y1)
    for a, b in pieces(x0, x1, gaps):
        draw.stack("tm1", "tm2", a, y0, b, y1)


def array(draw, stage, cells, heights, ports, order=None, x0=None, ended=False, shift=0.0, reach=None, right_only=False):
    """Places one stage's row and draws its bar, straps, rail, buses and leads.
    The base feed is fed at its centre by a TopMetal2 lead over the
    references, and the collector port sits beside that lead. The row's order
    and left edge are the core's own unless given. An ended row has its
    collector port past its right end, after its VD pin, and stage 2's feed
    is fed from its left end through the stub, whose lead runs along the top
    edge to the pin M1 beside C1. A centre-fed lead may be shifted from the
    centre, the arms may end reach left of the port's right end, and with
    right_only only those right of the lead reach the top edge."""
    left, middle, right = ARRAYS[stage] if order is None else order
    kinds = ["unit"] * left + ["reference"] * middle + ["unit"] * right
    x0 = ARRAY_X[stage] if x0 is None else x0
    centres = [x0 + PITCH / 2 + k * PITCH for k in range(len(kinds))]
    x1 = x0 + len(kinds) * PITCH
    centre = (x0 + x1) / 2
    bottom, rail, feed = heights["bottom"], heights["rail"], heights["feed"]
    for kind, x in zip(kinds, centres):
        draw.refer(cells[kind], x, ROW)
    stub = (x0 - 5.5 - STUB, x0 - 5.5)
    end_fed = ended and stage == 2
    lead = stub if end_fed else (centre + shift - LEAD[stage] / 2, centre + shift + LEAD[stage] / 2)
    pad = port_row(stage)[1] if ended else (lead[1] + 3.0, lead[1] + 3.0 + PAD[stage])
    gaps = [] if end_fed else [(lead[0] - CLEAR, lead[1] + CLEAR)]

    # emitter bar and one strap per emitter
    bar(draw, stage, centres, x0 - 0.5, x1 + 0.5, ROW + bottom, ROW + BAR_TOP, gaps, (ROW + bottom, ROW + BAR_TOP))
    for x in centres:
        draw.rect("m2", x + EMITTER_STRAP[0], ROW + BAR_TOP - 0.2, x + EMITTER_STRAP[1], ROW - 0.6)

    # bias rail
    draw.stack("m1", "m2", x0 - 0.5, ROW + rail[0], x1 + 0.5, ROW + rail[1])

    # collector bus and its port
    units = [x for kind, x in zip(kinds, centres) if kind == "unit"]
    bus_end = pad[1] + 0.5 if ended else units[-1] + 1.2
    draw.rect("tm1", units[0] - 1.2, ROW + COLLECTOR, bus_end, HEIGHT)
    draw.stack("tm1", "tm2", pad[0], ROW + COLLECTOR + 2.0, pad[1], HEIGHT)
    draw.port(f"C{stage}", pad[0], HEIGHT - PIN_DEPTH, pad[1], HEIGHT)

    # emitter sheet on TopMetal2, clear of the lead
    # Over the bus it runs in arms, which keeps the collector's load to the
    # emitter return low.
    knee = ROW + KNEE
    boxes = [(a, ROW + bottom, b, knee) for a, b in pieces(x0 - 0.5, x1 + 0.5, gaps)]
    spans = [(a, b) for a, b in pieces(x0 - 0.5, x1 + 0.5, [(g0 - 1.0, g1 + 1.0) for g0, g1 in gaps])] if ended \
        else ((x0 - 0.5, gaps[0][0] - 1.0), (pad[1] + 3.0, x1 + 0.5))
    if reach is not None:
        spans = [(low, min(high, pad[1] - reach)) for low, high in spans]
    if right_only:
        spans = [(low, high) for low, high in spans if low >= lead[1]]
    arms = []
    for low, high in spans:
        if high - low < 4.0:
            continue
        width = min(ARM[0], high - low)
        count = int((high - low - width) // ARM[1]) + 1
        step = (high - low - width) / (count - 1) if count > 1 else 0.0
        arms += [(low + k * step, low + k * step + width) for k in range(count)]
    boxes += [(a, knee - 0.5, b, HEIGHT) for a, b in arms]
    draw.merged("tm2", boxes)
    for a, b in arms:
        draw.port(f"E{stage}", a, HEIGHT - PIN_DEPTH, b, HEIGHT)

    # base feed on TopMetal1 and its lead from the top edge
    # The stub at the left end carries the feedback resistor of stage 2, and
    # in an ended row it is the lead.
    draw.rect("tm1", stub[0] - 1.0, ROW + feed[0], x1 + 0.5, ROW + feed[1])
    if stage == 2:
        draw.rect("tm2", stub[0], ROW + feed[0], stub[1], HEIGHT if end_fed else ROW - 1.0)
        draw.rect("tm1", stub[0], ROW + feed[0], stub[1], ROW + feed[1] + LANDING)
        draw.cuts("tm1", stub[0], ROW + feed[0], stub[1], ROW + feed[1] + LANDING)
    if end_fed:
        pin = port_row(stage - 1)[2]
        draw.rect("tm2", pin[0], HEIGHT - LEAD[stage], stub[1], HEIGHT)
        draw.port(ports[stage], pin[0], HEIGHT - PIN_DEPTH, pin[1], HEIGHT)
    else:
        landing = min(ROW + feed[1] + LANDING, ROW + bottom - 1.7)
        draw.rect("tm2", lead[0], ROW + feed[0], lead[1], HEIGHT)
        draw.rect("tm1", lead[0], ROW + feed[0], lead[1], landing)
        draw.cuts("tm1", lead[0], ROW + feed[0], lead[1], landing)
        draw.port(ports[stage], lead[0], HEIGHT - PIN_DEPTH, lead[1], HEIGHT)

    # bias line from the rail, IREF bar under the references
    vb, iref = LINES[stage]
    draw.stack("m2", "m4", centre + vb[0], ROW + rail[0], centre + vb[1], ROW + rail[1])
    lanes = [x for kind, x in zip(kinds, centres) if kind == "reference"]
    low, high = ROW + rail[0] - IREF_BAR[1], ROW + rail[0] - IREF_BAR[0]
    draw.rect("m3", min(lanes[0] + RETURN[0], centre + iref[0]), low, max(lanes[-1] + RETURN[1], centre + iref[1]), high)
    draw.stack("m3", "m4", centre + iref[0], low, centre + iref[1], high)
    return {"x0": x0, "x1": x1, "centre": centre, "centres": centres, "kinds": kinds, "lead": lead, "stub": stub,
            "pad": pad, "arms": arms, "feed": feed, "rail": rail, "bottom": bottom, "bus": units[0] - 1.2,
            "bus_end": bus_end, "units_end": units[-1] + 1.2, "ended": ended, "end_fed": end_fed, "gaps": gaps,
            "pin": port_row(stage - 1)[2] if end_fed else lead,
            "vb_x": (centre + vb[0], centre + vb[1]), "vb_y": ROW + rail[1],
            "iref_x": (centre + iref[0], centre + iref[1]), "iref_y": high, "iref_bar": (low, high)}


# ----------------------------------------------------------------------------
# Driver stage
# ----------------------------------------------------------------------------

def driver(library, band, stage, parts, ties, bypass=None):
    """Stage 1 or 2: its unit and reference cells, its row and its bias block."""
    heights = frame(stage, parts)
    cells = {kind: unit_cell(library, stage, kind == "reference", parts, heights) for kind in ("unit", "reference")}
    array_ = array(band, stage, cells, heights, PORT_LEADS, ended=True, shift=LEAD_SHIFT[stage],
                   reach=ARM_REACH[stage], right_only=stage == 1)
    return array_, bias(band, stage, parts, ties, array_, bypass)
