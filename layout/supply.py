# ============================================================================
# supply.py  --  supply block: decoupling, VD filter, VO drop, bypass row
# ============================================================================

from drawing import ground
from floorplan import (ARRAY_X, BAND_Y, BYPASS_ROW, COMB_ARM, COMB_BAR, DECAP_PITCH, DECAP_TOP, DECAP_X, DEVICES, DROP,
                       DROP_ARM, DROP_GAP, DROP_STACK, GND_RAIL, HEIGHT, PIN_DEPTH, RISER, SUPPLY_STRAP, VCC_LINE,
                       VD_PAD, VD_TOP, VO_LANE, VO_STRAP, VO_X, WIDTH, port_row)

# ----------------------------------------------------------------------------
# Bias bypass row
# ----------------------------------------------------------------------------
# The row sits on the decoupling block's columns. TopMetal1 joins each
# stage's top plates along their upper edge, where its tap from the band
# lands, and Metal5 joins the bottom plates and rises to the band's ground
# rail.

# Bypasses of stages 1 and 3 in the row below the band: the decoupling
# columns that each takes, the x of its tap from the bias line, and the x of
# its bottom plates' strap up to the band's ground rail. The bypass of a loop
# whose switch matches the pin's impedance sets no pole of the loop, so it can
# sit this far from its switch.
ROW_BYPASS = {
    # stage   columns              tap x    ground strap x
    1:      ((0, 1, 2),           24.6,    112.0),
    3:      ((3, 4, 5, 6),        ARRAY_X[3] + 218.5, 262.0),
}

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
# Two rows of seven places below the RF band. Column 1 holds the damped VD
# capacitors, column 2 the undamped 27 GHz capacitor over a place for the
# supply resistor and the two dampers, and columns 3 to 6 the damped VCC
# capacitors; column 0 is empty, since the undamped VD capacitors lie in the
# band under the VD pins. TopMetal2 combs join the top plates at the bottom
# edge. The arm of column 1 carries VD up to the band, that of column 2 VCC,
# and that of column 5 VCC up to the output choke's drop resistor.

def decoupling(draw, parts):
    def place(column, row):
        return DECAP_X + column * DECAP_PITCH, 6.0 + row * DECAP_PITCH

    plates = {}
    for column in range(7):
        for row in range(2):
            x, y = place(column, row)
            if column == 0 or (column == 2 and row == 0):
                continue
            name = "decouple_rf" if column == 2 else "decouple"
            offset = 0.6 + (DEVICES["decouple"][1] - DEVICES[name][1]) / 2
            cap = draw.place(parts[name], x + offset, y + offset)
            plates[column, row] = (cap.pads("tm1")[0], cap.pads("m5")[0])

    # bottom plates: vdm in column 1, dmp in columns 3 to 6
    for columns in ((1,), (3, 4, 5, 6)):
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
    for name, columns in (("VD", (1,)), ("VCC", (2, 3, 4, 5, 6))):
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

        # The pin covers the bar under the first arm only, because the VCC
        # feed's wiring estimate starts there. VD's pins are on the top edge.
        if name == "VCC":
            draw.port(name, arms[0][0], 0.0, arms[0][1], COMB_BAR, at=(arms[0][0] + 3.0, 3.0))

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

    rf_plate, rf_bottom = plates[2, 1]
    ground(draw, x + 30.0, x + 33.0, rf_bottom[1] + 1.0)
    draw.rect("tm1", x + 54.0 - RISER, top, x + 54.0, rf_plate[1] + 2.0)

    # VCC up to the band's Metal4 line, clear of the damping capacitor's ground
    middle = x + 29.4
    draw.rect("tm2", middle - 12.5, DECAP_TOP - 10.0, middle, BAND_Y + VCC_LINE[1] + 1.1)
    draw.stack("m4", "tm2", middle - 12.5, BAND_Y + VCC_LINE[0] - 0.9, middle, BAND_Y + VCC_LINE[1] + 1.1)
    return {"resistor": supply, "ends": (vd_end, vcc_end), "vd_vias": vias[1, 0], "vcc_vias": vias[2, 1], "arms": comb}


# ----------------------------------------------------------------------------
# Driver supply in the band: VD pins over their undamped capacitors
# ----------------------------------------------------------------------------
# Each VD pin lies over the top of a tall capacitor between the rows, under
# the collector bus that passes to its port, so that each driver choke's cold
# end meets its RF ground at the pin. VD rises to the first capacitor's foot
# on the arm of column 1, and a strap below the rows joins the second.

VD_STRAP = 8.0          # height of the TopMetal2 strap between the two capacitors' feet
VD_CUTS  = 8.0          # TopMetal2 over each plate's end, for its TopVia2
VD_GROUND = {1: (0.5, 6.5), 2: (4.0, 28.0)}   # Metal5 strap from each capacitor to the ground rail, from its left edge


def vd_bypasses(band, core, parts, supply):
    found = []
    for stage in (1, 2):
        vd = port_row(stage)[0]
        length = DEVICES["vd_bypass"][2]
        cap = band.place(parts["vd_bypass"], vd[0], HEIGHT - VD_TOP - length)
        plate, bottom = cap.pads("tm1")[0], cap.pads("m5")[0]
        pad_cuts = band.cuts("tm1", max(vd[0], plate[0]), plate[3] - VD_CUTS, min(vd[1], plate[2]), plate[3])
        band.rect("tm2", vd[0], plate[3] - VD_CUTS, vd[1], HEIGHT)
        band.port("VD", vd[0], HEIGHT - PIN_DEPTH, vd[1], HEIGHT)
        ground(band, bottom[0] + VD_GROUND[stage][0], bottom[0] + VD_GROUND[stage][1], bottom[1] + 1.0)
        found.append({"plate": plate, "pad_cuts": pad_cuts, "pad": vd, "bottom": bottom})

    # The first capacitor's bottom plate also meets that of the stage 2 bias
    # bypass below it, which is on ground too, because the two straps to the
    # rail could not both be wide there.
    under = found[0]["bottom"]
    band.rect("m5", ARRAY_X[2] - 40.0, 80.0, under[2] - 1.0, under[1] + 1.0)

    # VD from the comb's arm to the first capacitor's foot, and the strap to the second
    arm = supply["arms"][1]
    first, second = found[0]["plate"], found[1]["plate"]
    foot = (first[1], first[1] + VD_STRAP)
    core.rect("tm2", arm[0], DECAP_TOP - 10.0, arm[1], BAND_Y + foot[1])
    band.rect("tm2", first[0], foot[0], second[2], foot[1])
    foot_cuts = [band.cuts("tm1", plate[0], foot[0], plate[2], foot[1]) for plate in (first, second)]
    return {"caps": found, "arm": arm, "foot": foot, "foot_cuts": foot_cuts}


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
    vcc_end["tm1"] = band.cuts("tm1", max(arm[0], low[0]), vcc_y[0], min(arm[1], low[2]), vcc_y[1])

    # VO strap and pin
    lane = (vo_y[0], vo_y[0] + VO_LANE)
    band.rect("tm2", high[0], lane[0], VO_X + VO_STRAP, lane[1])
    band.rect("tm2", VO_X, lane[0], VO_X + VO_STRAP, HEIGHT)
    band.port("VO", VO_X, HEIGHT - PIN_DEPTH, VO_X + VO_STRAP, HEIGHT)

    # RF ground of the choke under the pin
    side = DEVICES["decouple_rf"][1]
    cap = band.place(parts["decouple_rf"], VO_X + 0.5, HEIGHT - 2.6 - side)
    plate, bottom = cap.pads("tm1")[0], cap.pads("m5")[0]
    band.cuts("tm1", max(VO_X, plate[0]), plate[1], VO_X + VO_STRAP, plate[3])
    ground(band, bottom[0] + 2.0, bottom[0] + 26.0, bottom[1] + 1.0)
    return {"resistor": resistor, "ends": (vcc_end, vo_end), "arm": arm, "vcc_y": vcc_y, "lane": lane}


# ----------------------------------------------------------------------------
# Ground rails
# ----------------------------------------------------------------------------

def ground_rails(band, core, tie):
    """Ground rails with their substrate ties along the bottom of the band and
    of the core, joined in the channel, and the GND pin."""
    for draw in (band, core):
        draw.place(tie, 1.0, 1.0)
        draw.stack("m1", "m2", 0.5, GND_RAIL[0], WIDTH - 0.5, GND_RAIL[1])
    core.stack("m1", "m2", 0.5, GND_RAIL[1], 4.0, BAND_Y + GND_RAIL[0])
    core.port("GND", 53.0, 0.0, 61.0, 5.0)
    core.stack("m2", "tm2", 53.5, GND_RAIL[0], 60.5, GND_RAIL[1])
