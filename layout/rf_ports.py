# ============================================================================
# rf_ports.py  --  input, feedback, damping and output networks
# ============================================================================

from drawing import ground
from floorplan import DEVICES, GND_RAIL, HEIGHT, OUTPUT_X, RISE, ROW, WIDTH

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
    y = RISE
    draw.port("RFIN", 0.0, y + 60.0, 9.0, y + 72.0, at=(3.0, y + 66.0))
    draw.stack("m1", "tm2", 0.5, y + 60.5, 8.5, y + 71.5)
    trim = draw.place(parts["in_trim"], 13.0, y + 64.5)
    plate, bottom = trim.pads("tm1")[0], trim.pads("m5")[0]
    draw.rect("tm1", 8.0, plate[1] + 0.15, plate[0] + 1.0, plate[3] - 0.15)
    ground(draw, bottom[0], bottom[0] + 3.0, bottom[1] + 1.0)
    term = draw.place(parts["in_term"], 4.0, y + 40.0)
    low, high = term.pads("m1")
    draw.rect("m1", high[0], high[1], high[2], y + 61.0)
    draw.rect("m1", low[0], GND_RAIL[0], low[2], low[3])

    # first-stage feedback: C1, rppd, f1, cmim, INL
    block = draw.place(parts["fb1_cap"], 10.6, ROW - 20.0)
    plate, bottom = block.pads("tm1")[0], block.pads("m5")[0]
    lead, feed = stage1["stub"], stage1["feed"]
    draw.rect("m5", bottom[2] - 1.0, ROW + feed[0], lead[0] + 6.0, ROW + feed[1])
    draw.stack("m5", "tm1", lead[0] + 0.5, ROW + feed[0], lead[0] + 6.0, ROW + feed[1])
    feedback(draw, parts["fb1_res"], lead[0] + 3.0, stage1["bus"], plate[2] - 2.0)


def damping(draw, parts, stage2):
    """The damper of C2 at the left end of its bus, between the lead M1 and
    the row, and its capacitor below the row, over the bias bypass."""
    resistor = draw.place(parts["damp2_res"], stage2["stub"][1] + 2.1, ROW + 1.0)
    low, high = resistor.pads("m1")
    middle = (low[0] + low[2]) / 2
    draw.rect("m1", high[0], high[1], high[2], ROW + 6.5)
    draw.stack("m1", "tm1", middle - 1.5, ROW + 5.0, middle + 1.5, ROW + 8.0)
    draw.rect("tm1", middle - 1.5, ROW + 5.0, stage2["bus"] + 1.5, ROW + 8.0)
    draw.rect("m1", low[0], ROW - 3.0, low[2], low[3])
    draw.stack("m1", "m3", middle - 1.5, ROW - 4.0, middle + 1.5, ROW - 1.0)
    side = DEVICES["damp2_cap"][1]
    cap = draw.place(parts["damp2_cap"], middle - 3.0, ROW - 42.0 - side)
    plate, bottom = cap.pads("tm1")[0], cap.pads("m5")[0]
    top = plate[3] + 4.0
    draw.rect("m3", middle - 0.5, top - 1.0, middle + 0.5, ROW - 1.0)
    draw.stack("m3", "tm1", middle - 2.0, top - 1.5, middle + 2.0, top + 1.0)
    draw.rect("tm1", middle - 1.5, plate[3] - 3.0, middle + 1.5, top + 1.0)
    ground(draw, bottom[0] + 2.0, bottom[0] + 5.0, bottom[1] + 1.0)
    return cap


def output_network(draw, parts):
    x = OUTPUT_X
    block = draw.place(parts["out_block"], x + 3.6, HEIGHT - 2.6 - DEVICES["out_block"][1])
    plate, bottom = block.pads("tm1")[0], block.pads("m5")[0]
    draw.port("OUTL", x + 8.0, HEIGHT - 14.0, x + 33.0, HEIGHT, at=(x + 20.0, HEIGHT - 3.0))
    draw.cuts("tm1", x + 8.0, HEIGHT - 14.0, x + 33.0, plate[3] - 0.5)

    trim = draw.place(parts["out_trim"], x + 5.0, RISE + 76.0)
    small, small_bottom = trim.pads("tm1")[0], trim.pads("m5")[0]
    draw.rect("tm1", small[0] + 0.2, small[1] + 0.2, small[2] - 0.2, plate[1] + 1.5)
    ground(draw, small_bottom[0], small_bottom[0] + 3.0, small_bottom[1] + 1.0)

    y = RISE
    draw.rect("m5", bottom[2] - 1.0, y + 93.0, WIDTH - 1.0, y + 101.0)
    draw.stack("m1", "tm2", WIDTH - 7.5, y + 93.0, WIDTH - 1.0, y + 101.0)
    draw.port("RFOUT", WIDTH - 8.0, y + 92.0, WIDTH, y + 102.0, at=(WIDTH - 2.0, y + 97.0))
    term = draw.place(parts["out_term"], WIDTH - 5.0, y + 60.0)
    low, high = term.pads("m1")
    draw.rect("m1", high[0], high[1], high[2], y + 93.5)
    draw.rect("m1", low[0], GND_RAIL[0], low[2], low[3])
