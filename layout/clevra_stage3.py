# ============================================================================
# clevra_stage3.py  --  output stage, 36 units with mirror bias
# ============================================================================
# Its bias bypass lies in the row below the band (supply.py).

from arrays import bar
from bias import bias
from floorplan import (ARRAY_X, ARRAYS, BUS3, CLEAR, DEVICES, E3_SPACE, E3_STRAP, HEIGHT, LEAD, LINES, MID_GAP,
                       PIN_DEPTH, PITCH, ROW3, SPACE, STRAP3, TEE, port_row)
from unit_cells import BAR_TOP, COLLECTOR, EMITTER_STRAP, RETURN, frame, unit_cell

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def array3(draw, cells, heights, parts):
    """Stage 3: two mirrored rows that share one base feed between them. Each
    row has its own emitter bar and collector bus, the upper bus along the top
    edge. A TopMetal2 strap over the references joins the lower bus to the
    upper one at the port C3. Both bars return through the end strap at the
    left end and a centre strap left of C3, each to an E3 pin, and the right
    end strap only joins the two bars. The feed is fed left of the centre
    strap, where a TopMetal2 lead over the feed starts, which leaves the
    array's left end through its end strap, rises past the VD capacitor of
    stage 2 and runs along the top edge to the pin M2 beside C2. The stub
    above the feed point carries only the feedback resistor's tap."""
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
    middle = (strap[0] - E3_SPACE - E3_STRAP, strap[0] - E3_SPACE)
    lead = (middle[0] - SPACE - LEAD[3], middle[0] - SPACE)
    gaps = {upper: [(lead[0] - CLEAR, lead[1] + CLEAR), (strap[0] - CLEAR, strap[1] + CLEAR)],
            lower: [(strap[0] - CLEAR, strap[1] + CLEAR)]}
    ends = ((x0 - 1.0 - E3_STRAP, x0 - 1.0), (x1 + 1.0, x1 + 1.0 + E3_STRAP))

    # emitter bars, straps and rails
    # The bars' Metal1 and Metal2 stop short of the left end strap, so that
    # the units beside it return through their taps as the others do. Tied
    # to it, they sat 0.65 mV below the references, which the centre strap
    # holds through taps alone.
    for row in (upper, lower):
        y0, y1 = flipped(row, bottom, BAR_TOP)
        bar(draw, 3, centres, ends[0][1], ends[1][0], y0, y1, gaps[row], (y0, y1), rail_x0=x0)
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

    # emitter straps at the array ends and beside C3
    # The left end strap leaves a gap in its TopMetal2 where the lead M2
    # crosses. The right one stops at the upper bar, because TLout and Lc3
    # lie over the top edge right of C3, and the centre strap takes the
    # right halves' return to the top edge instead.
    crossing = (feed[0] - SPACE, feed[1] + SPACE)
    foot = flipped(lower, bottom, BAR_TOP)[0]
    top_bar = flipped(upper, bottom, BAR_TOP)[1]
    left, right = ends
    draw.stack("m1", "tm1", left[0], foot, left[1], HEIGHT)
    draw.stack("tm1", "tm2", left[0], foot, left[1], crossing[0])
    draw.stack("tm1", "tm2", left[0], crossing[1], left[1], HEIGHT)
    draw.stack("m1", "tm2", right[0], foot, right[1], top_bar)
    draw.rect("tm2", middle[0], foot, middle[1], HEIGHT)
    for a, b in (left, middle):
        draw.port("E3", a, HEIGHT - PIN_DEPTH, b, HEIGHT)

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
    draw.port("C3", strap[0], HEIGHT - PIN_DEPTH, strap[1], HEIGHT)

    # shared base feed, the stub to the feedback resistor, and the lead to M2
    _, _, pin, capacitor = port_row(2)
    descent = (capacitor + SPACE, capacitor + SPACE + LEAD[3])
    draw.rect("tm1", x0 + 1.0, feed[0], x1 - 1.0, feed[1])
    draw.rect("tm2", lead[0], feed[0], lead[1], HEIGHT - 1.0)
    draw.cuts("tm1", lead[0], feed[0], lead[1], feed[1])
    draw.rect("tm2", descent[0], feed[0], lead[1], feed[1])
    draw.rect("tm2", descent[0], feed[0], descent[1], HEIGHT)
    draw.rect("tm2", pin[0], HEIGHT - LEAD[3], descent[1], HEIGHT)
    draw.port("M2", pin[0], HEIGHT - PIN_DEPTH, pin[1], HEIGHT)

    # output feedback resistor under the lead, its upper end above the bus
    resistor = draw.place(parts["fb3_res"], resistor_x - DEVICES["fb3_res"][1] / 2, upper + 10.6)
    low, high = resistor.pads("m1")
    draw.rect("m1", low[0], upper + 8.6, low[2], low[3])
    bus_end = draw.stack("m1", "tm1", resistor_x - 0.75, upper + 8.6, resistor_x + 0.75, upper + 9.9)
    draw.rect("m1", high[0], high[1], high[2], island[1] + 0.5)
    lead_end = draw.stack("m1", "tm1", *island) | {"tm1": draw.cuts("tm1", *island)}
    return {"x0": x0, "x1": x1, "centre": centre, "centres": centres, "kinds": kinds, "lead": lead, "strap": strap,
            "ends": ends, "middle": middle, "crossing": crossing, "descent": descent, "pin": pin, "feed": feed, "rail": rail,
            "bottom": bottom, "bus": bus[0], "bus_end": bus[1],
            "upper": upper, "lower": lower, "low_bus": low_bus, "gaps": gaps, "tee": tee, "entries": len(lanes),
            "feedback_ends": (bus_end, lead_end), "vb_x": (centre + vb[0], centre + vb[1]), "vb_y": bottom_rail[1],
            "iref_x": (centre + iref[0], centre + iref[1]), "iref_y": lower - COLLECTOR - 0.5, "iref_bar": tee_y}


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

def draw_stage(library, band, parts, ties):
    heights = frame(3, parts)
    cells = {kind: unit_cell(library, 3, kind == "reference", parts, heights) for kind in ("unit", "reference")}
    array_ = array3(band, cells, heights, parts)
    return array_, bias(band, 3, parts, ties, array_)
