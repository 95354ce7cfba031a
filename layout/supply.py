# ============================================================================
# supply.py  --  decoupling, driver filters, VO drop, bypass row
# ============================================================================

from drawing import ground
from floorplan import (ARRAY_X, BAND_Y, BYPASS_ROW, COMB_ARM, COMB_BAR, DECAP_PITCH, DECAP_TOP, DECAP_X, DEVICES, DROP,
                       DROP_ARM, DROP_GAP, DROP_STACK, GND_RAIL, HEIGHT, PIN_DEPTH, SUPPLY_STRAP, VD_TOP,
                       VO_LANE, VO_STRAP, VO_X, WIDTH, port_row)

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
# Supply decoupling
# ----------------------------------------------------------------------------
# Two rows of seven places below the RF band. Column 2 holds the undamped
# 27 GHz capacitor over a place for the VCC damper, and columns 3 to 6 the
# damped VCC capacitors. Columns 0 and 1 are empty, since each driver's
# filter lies in the band beside its VD pin. A TopMetal2 comb joins the top
# plates at the bottom edge. The arm of column 5 carries VCC up to the output
# choke's drop resistor, and those of columns 0 and 4 up to the drivers'
# resistors.

def decoupling(draw, parts):
    def place(column, row):
        return DECAP_X + column * DECAP_PITCH, 6.0 + row * DECAP_PITCH

    plates = {}
    for column in range(2, 7):
        for row in range(2):
            x, y = place(column, row)
            if column == 2 and row == 0:
                continue
            name = "decouple_rf" if column == 2 else "decouple"
            offset = 0.6 + (DEVICES["decouple"][1] - DEVICES[name][1]) / 2
            cap = draw.place(parts[name], x + offset, y + offset)
            plates[column, row] = (cap.pads("tm1")[0], cap.pads("m5")[0])

    # bottom plates: dmp in columns 3 to 6
    columns = (3, 4, 5, 6)
    for column in columns:
        low, high = plates[column, 0][1], plates[column, 1][1]
        middle = (low[0] + low[2]) / 2
        draw.rect("m5", middle - 10.0, low[3] - 1.0, middle + 10.0, high[1] + 1.0)
    for column in columns[:-1]:
        for row in range(2):
            low, high = plates[column, row][1], plates[column + 1, row][1]
            middle = (low[1] + low[3]) / 2
            draw.rect("m5", low[2] - 1.0, middle - 10.0, high[0] + 1.0, middle + 10.0)

    # top plate comb, and the bar on to the stage 1 strap
    # The pin covers the bar under column 2's arm only, because the VCC
    # feed's wiring estimate starts there.
    vias = {}
    comb = {}
    for column in range(2, 7):
        x, _ = place(column, 0)
        middle = x + 29.4
        comb[column] = (middle - COMB_ARM / 2, middle + COMB_ARM / 2)
        draw.rect("tm2", comb[column][0], 0.0, comb[column][1], DECAP_TOP - 2.0)
        for row in range(2):
            if (column, row) in plates:
                plate = plates[column, row][0]
                vias[column, row] = draw.cuts("tm1", comb[column][0], plate[1] + 1.0, comb[column][1], plate[3] - 1.0)
    comb[0] = (VCC_STRAP_X, VCC_STRAP_X + COMB_ARM)
    draw.rect("tm2", comb[0][0], 0.0, comb[6][1], COMB_BAR)
    draw.port("VCC", comb[2][0], 0.0, comb[2][1], COMB_BAR, at=(comb[2][0] + 3.0, 3.0))

    # place under column 2: VCC damper
    x, y = place(2, 0)
    damper = draw.place(parts["decouple_res"], x + 34.0, y + 14.0)
    low, high = damper.pads("m1")
    draw.rect("m1", low[0], GND_RAIL[0], low[0] + 2.0, low[3])
    draw.stack("m1", "m5", high[0], high[1], high[2], high[3] + 0.6)
    draw.rect("m5", high[0], high[1], plates[3, 0][1][0] + 2.0, high[3] + 2.5)

    rf_bottom = plates[2, 1][1]
    ground(draw, x + 30.0, x + 33.0, rf_bottom[1] + 1.0)
    return {"vcc_vias": vias[2, 1], "arms": comb}


# ----------------------------------------------------------------------------
# Driver supply filters in the band
# ----------------------------------------------------------------------------
# Each VD pin lies over the top of a tall undamped capacitor between the
# rows, under the collector bus that passes to its port, so that each driver
# choke's cold end meets its RF ground at the pin. The damped capacitor, its
# rsil and the supply resistor lie beside it, and its TopMetal1 plate meets
# the damped capacitor's on a bridge. A TopMetal2 strap brings VCC from the
# comb up to the resistor: for stage 1 past the bypass row's first column,
# left of the damped capacitor, and for stage 2 on the arm of column 4, under
# its damped capacitor right of the first bypass.

VCC_STRAP_X = 63.0      # left edge of the stage 1 strap, clear of the GND pin (TM2.b)
VD_CUTS  = 8.0          # TopMetal2 over each plate's end, for its TopVia2
VD_GROUND = {1: (0.5, 6.5), 2: (4.0, 28.0)}   # Metal5 strap from each capacitor to the ground rail, from its left edge
VD_GAP   = 1.0          # Metal5 between the two capacitors of a node

# Each filter in the band: the damped capacitor's cell and Metal5 corner (the
# right edge for stage 1, which lies left of its bypass, the left for stage
# 2), the bridge's y span, and the origins of the rsil and the resistor.
FILTERS = {
    # stage   capacitor     Metal5 x  Metal5 top  bridge y         rsil          resistor
    1:      ("vd1_damped",  "right",  159.0,      (92.0, 157.0),   (80.0, 40.0), (64.5, 32.0)),
    2:      ("decouple",    "left",   112.0,      (91.5, 110.0),   (305.0, 40.0), (328.0, 34.0)),
}


def driver_filters(band, core, parts, supply):
    found = {}
    for stage in (1, 2):
        vd = port_row(stage)[0]
        length = DEVICES["vd_bypass"][2]
        cap = band.place(parts["vd_bypass"], vd[0], HEIGHT - VD_TOP - length)
        plate, bottom = cap.pads("tm1")[0], cap.pads("m5")[0]
        pad_cuts = band.cuts("tm1", max(vd[0], plate[0]), plate[3] - VD_CUTS, min(vd[1], plate[2]), plate[3])
        band.rect("tm2", vd[0], plate[3] - VD_CUTS, vd[1], HEIGHT)
        band.port(f"VD{stage}", vd[0], HEIGHT - PIN_DEPTH, vd[1], HEIGHT)
        ground(band, bottom[0] + VD_GROUND[stage][0], bottom[0] + VD_GROUND[stage][1], bottom[1] + 1.0)
        found[stage] = {"plate": plate, "pad_cuts": pad_cuts, "pad": vd, "bottom": bottom}

    # The first capacitor's bottom plate also meets that of the stage 2 bias
    # bypass below it, which is on ground too, because the two straps to the
    # rail could not both be wide there.
    under = found[1]["bottom"]
    band.rect("m5", ARRAY_X[2] - 40.0, 80.0, under[2] - 1.0, under[1] + 1.0)

    for stage, (name, side, top, bridge, rsil, resistor) in FILTERS.items():
        one = found[stage]
        bypass = one["bottom"]

        # damped capacitor beside the bypass, plates bridged on TopMetal1
        device = parts[name]
        rim = device.pads("m5")[0]
        x = bypass[0] - VD_GAP - rim[2] if side == "right" else bypass[2] + VD_GAP - rim[0]
        damped = band.place(device, x, top - rim[3])
        plate, metal5 = damped.pads("tm1")[0], damped.pads("m5")[0]
        near = (plate[2] - 1.0, one["plate"][0] + 1.0) if side == "right" else (one["plate"][2] - 1.0, plate[0] + 1.0)
        band.rect("tm1", near[0], bridge[0], near[1], bridge[1])

        # rsil from the damped capacitor's bottom plate to the ground rail
        damper = band.place(parts["vd_damper"], *rsil)
        low, high = damper.pads("m1")
        band.rect("m1", low[0], GND_RAIL[0], low[0] + 2.0, low[3])
        band.rect("m1", high[0], high[1], high[2], high[3] + 3.0)
        band.stack("m1", "m5", high[0], high[1], high[2], high[3] + 3.0)
        if side == "right":
            band.rect("m5", high[0], high[1], metal5[0] + 2.0, high[3] + 6.0)
        else:
            band.rect("m5", high[0], high[1], high[2], metal5[1] + 2.0)

        # supply resistor: VCC end below, VD end above, each stacked across its width
        placed = band.place(parts[f"vd{stage}_res"], *resistor)
        low, high = placed.pads("m1")
        vcc_y = (low[1] - 4.6, low[1] - 4.6 + SUPPLY_STRAP)
        band.rect("m1", low[0], vcc_y[0], low[2], low[3])
        vcc_cuts = band.stack("m1", "tm2", low[0], vcc_y[0], low[2], vcc_y[1])
        vd_y = (high[3] + 0.5, high[3] + 0.5 + SUPPLY_STRAP)
        band.rect("m1", high[0], high[1], high[2], vd_y[1])
        vd_cuts = band.stack("m1", "tm1", high[0], vd_y[0], high[2], vd_y[1])
        if side == "right":
            band.rect("tm1", high[0], vd_y[0], plate[0] + 2.0, vd_y[1])
        else:
            band.rect("tm1", high[0], vd_y[0], high[2], plate[1] + 2.0)

        # VCC strap from the comb
        arm = supply["arms"][0 if stage == 1 else 4]
        core.rect("tm2", arm[0], DECAP_TOP - 10.0 if stage == 2 else 0.0, arm[1], BAND_Y + vcc_y[1])
        one.update({"damped": plate, "bridge": (near, bridge), "resistor": placed, "vcc_cuts": vcc_cuts,
                    "vd_cuts": vd_cuts, "vcc_y": vcc_y, "vd_y": vd_y, "arm": arm})
    return found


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
