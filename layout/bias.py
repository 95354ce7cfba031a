# ============================================================================
# bias.py  --  bias blocks: power-down switches and bias pins
# ============================================================================

from drawing import contact_count
from floorplan import ARRAY_X, BAND_Y, DEVICES, GND_RAIL, PD_LINE, SECTIONS
from supply import ROW_BYPASS, row_top

# ----------------------------------------------------------------------------
# Bias blocks: series and shunt switches, bypass tap
# ----------------------------------------------------------------------------

LOOP_Y      = 5.6           # loop resistor under each series switch, between the ground rail and the lines
LOOP_END    = 0.6           # height of the stack on each end of the loop resistor
PIN_LANDING = (10.0, 11.0)  # IREF line's Metal4 to Metal3 landing, between the VCC line and the well tie
WELL_Y      = 11.5          # NWell tie under each series switch
SOURCE      = (13.0, 14.6)  # Metal2 and Metal3 source bus under each series switch
SERIES_Y    = 15.2          # series switch, turned so that its fingers run along x
SECTION     = 14.0          # pitch of a series switch's sections, so that the well ties keep NBL.b's 1.5 um
SWITCH_Y    = 14.0          # shunt switch
COLUMN      = (2.0, 4.5)    # width and pitch of the Metal2 and Metal3 straps across the fingers
BIAS_UP     = 1.6           # Metal3 bias line centre over the series switch
BYPASS_Y    = 24.0          # bias bypass tap, under the capacitors
TURN_UP     = -1.0          # stage 1's IREF line turns on Metal4 over its bias line

# The strap joins the loop resistor's far end to the source bus, and the well
# tie's strap sits clear of the IREF line, which passes the tie on Metal4.
BIAS = {
    # stage   switch x             pin x                strap x (from switch x)   tie x (from switch x)
    1:      (28.0,               34.0,                0.1,                      7.5),
    2:      (ARRAY_X[2] + 47.0,  ARRAY_X[2] + 55.0,   0.2,                      6.8),
    3:      (ARRAY_X[3] + 69.0,  ARRAY_X[3] + 77.0,   -1.1,                     4.8),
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
    draw.port(name, x - 5.0, 0.0, x + 5.0, 5.0)
    cuts = draw.stack(low, "tm2", x - 4.0, 0.5, x + 4.0, 4.5)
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


def bias(draw, stage, parts, ties, array_, bypass=None):
    """One stage's bias block under its array. A stage whose bypass lies in
    the band passes the function that draws it, which returns its taps."""
    switch_x, pin_x, strap_x, tie_x = BIAS[stage]
    _, width, _, fingers = DEVICES[f"s{stage}_series"]
    sections = [draw.place(parts[f"s{stage}_series"], switch_x + index * SECTION + width / fingers, SERIES_Y,
                           turned=True) for index in range(SECTIONS[stage])]
    strips = sections[0].pads("m1")
    left, first, top = strips[0][0], strips[0][2], strips[-1][3] + 0.07
    right = sections[-1].pads("m1")[0][2]
    bias_y = top + BIAS_UP

    # source and drain straps across each section's fingers
    # Even strips go down to the source bus and odd ones up to the bias line.
    crossings, bars = [], []
    for series in sections:
        strips, gates = series.pads("m1"), series.pads("poly")
        start_x, end_x = strips[0][0], strips[0][2]
        middles = [(strip[1] + strip[3]) / 2 for strip in strips]
        for middle in middles:
            draw.rect("m1", start_x, middle - 0.15, end_x, middle + 0.15)
        count = int((end_x - start_x - COLUMN[0]) // COLUMN[1]) + 1
        start = (start_x + end_x - (count - 1) * COLUMN[1] - COLUMN[0]) / 2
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

        # gates joined by a poly bar at the section's right end
        # A 0.13 um gate is narrower than a contact, so the bar and its Metal1
        # run past the outer contacts.
        middles = [(gate[1] + gate[3]) / 2 for gate in gates]
        reach = (min(gates[0][1], middles[0] - 0.15), max(gates[-1][3], middles[-1] + 0.15))
        if len(sections) > 1:
            reach = (reach[0], top + 0.5)
        draw.rect("poly", end_x + 0.10, reach[0], end_x + 0.60, max(gates[-1][3], middles[-1] + 0.15))
        for middle in middles:
            draw.rect("cont", end_x + 0.27, middle - 0.08, end_x + 0.43, middle + 0.08)
        draw.rect("m1", end_x + 0.22, reach[0], end_x + 0.48, reach[1])
        bars.append(end_x)
    draw.stack("m2", "m3", left, SOURCE[0], right, SOURCE[1])

    # sections' gate bars joined above the fingers
    if len(sections) > 1:
        draw.rect("m1", bars[0] + 0.22, top + 0.2, bars[-1] + 0.48, top + 0.5)

    # power-down stub
    stub = (right + 1.4, right + 2.0)
    draw.rect("m1", right + 0.22, SWITCH_Y + 2.6, stub[1] + 0.4, SWITCH_Y + 3.3)
    draw.stack("m1", "m3", stub[0], SWITCH_Y + 2.6, stub[1] + 0.4, SWITCH_Y + 3.3)
    draw.rect("m3", stub[0], PD_LINE[0], stub[1], SWITCH_Y + 3.3)
    draw.stack("m3", "m4", stub[0], PD_LINE[0], stub[1], PD_LINE[1])

    # NWell ties to the source bus, one under each section
    # The well follows the pin side rather than VCC, so that the switch's
    # threshold does not rise with VCC less the pin voltage, which at fast_hot
    # is three times that at slow_cold and raised the loop there.
    tied = [draw.place(ties[stage], switch_x + index * SECTION, WELL_Y) for index in range(len(sections))]
    strip, last = tied[0].pads("m1")[0], tied[-1].pads("m1")[0]
    draw.rect("m1", strip[0], strip[1], last[2], strip[3])
    draw.rect("nwell", left - 0.31, WELL_Y - 0.24, right + 0.31, top + 0.31)
    tie_x = switch_x + tie_x
    draw.stack("m1", "m2", tie_x, strip[1], tie_x + 2.0, strip[3])
    draw.rect("m2", tie_x, strip[1], tie_x + 2.0, SOURCE[1])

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
    if bypass is not None:
        taps += bypass(draw, parts, bias_y)
    if stage in ROW_BYPASS:
        sx = ROW_BYPASS[stage][1]
        draw.stack("m3", "tm1", sx, BYPASS_Y - 0.5, sx + 2.6, BYPASS_Y + 2.2)
        draw.rect("tm1", sx, row_top(parts, stage) - BAND_Y, sx + 2.6, BYPASS_Y + 2.2)
        draw.rect("m3", sx, min(bias_y, BYPASS_Y) - 0.5, sx + 2.6, max(bias_y, BYPASS_Y) + 0.5)
        taps.append(sx + 1.3)
    draw.rect("m3", min(taps) - 1.0, bias_y - 1.0, max(taps) + 1.0, bias_y + 1.0)

    # IREF line from the references' collectors down past the source bus
    drop = iref_x
    if iref_x[0] < left or iref_x[1] > right:
        turn = bias_y + TURN_UP
        drop = (pin_x - 2.0, pin_x + 1.0)
        draw.rect("m4", iref_x[0], turn, iref_x[1], array_["iref_y"])
        draw.rect("m4", drop[0], turn, iref_x[1], turn + 2.0)
        draw.rect("m4", drop[0], PIN_LANDING[0], drop[1], turn + 2.0)
    else:
        draw.rect("m4", iref_x[0], PIN_LANDING[0], iref_x[1], array_["iref_y"])
    landing = draw.stack("m3", "m4", drop[0], PIN_LANDING[0], drop[1], PIN_LANDING[1])
    draw.rect("m3", min(drop[0], pin_x - 1.0), PIN_LANDING[0], max(drop[1], pin_x + 1.0), PIN_LANDING[1])

    # reference current pin, through the channel to the bottom edge
    draw.rect("m3", pin_x - 1.0, 0.0, pin_x + 1.0, PIN_LANDING[1])

    # loop resistor from the pin's lane to the source bus
    loop_width = DEVICES[f"s{stage}_loop"][1]
    loop = draw.place(parts[f"s{stage}_loop"], first + 1.0 - loop_width, LOOP_Y)
    # each end's stack extends its Metal1 outward, away from the body
    near, far = loop.pads("m1")
    pin_end = draw.stack("m1", "m3", pin_x - 1.0, near[3] - LOOP_END, pin_x + 1.0, near[3])
    strap = (switch_x + strap_x, switch_x + strap_x + COLUMN[0])
    bus_end = draw.stack("m1", "m3", strap[0], far[1], strap[1], far[1] + LOOP_END)
    draw.rect("m3", strap[0], far[1], strap[1], SOURCE[1])
    # finger strips, for the current densities
    strips = sections[0].pads("m1")
    contacts = [sum(contact_count(box) for box in sections[0].pads("cont") if a[1] <= (box[1] + box[3]) / 2 <= a[3])
                for a in strips]
    fingers = {"columns": count, "sections": len(sections), "crossing": min(crossings), "contacts": min(contacts),
               "strip": min(max(b[3] - b[1], 0.3) for b in strips)}
    return {"series": (left, right), "shunt": x, "pin": pin_x, "stub": stub[1] + 0.4,
            "line": bias_y, "fingers": fingers, "drop": drop, "landing": landing,
            "loop": {"device": loop, "ends": (pin_end, bus_end)}}


def bias_lines(band, core, blocks):
    """The power-down line along the bias blocks, and the bias pins.
    Returns the cuts of each pin's stack and of its track's ends."""
    pd_x = PINS["PD"][0]
    band.rect("m4", pd_x - 1.0, PD_LINE[0], max(block["stub"] for block in blocks.values()), PD_LINE[1])
    band.stack("m3", "m4", pd_x - 1.0, PD_LINE[0], pd_x + 1.0, PD_LINE[1])
    pins = {"PD": bottom_pin(core, "PD", pd_x, PD_LINE[1])}
    for stage, block in blocks.items():
        pins[f"IREF{stage}"] = bottom_pin(core, f"IREF{stage}", block["pin"], 1.0)
    return pins
