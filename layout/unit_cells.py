# ============================================================================
# unit_cells.py  --  unit and reference cells of the arrays
# ============================================================================

import gdstk

from drawing import Sheet
from floorplan import BAR, CAP_GAP, DEVICES, FEED, IREF_BAR, MID_GAP, PITCH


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
