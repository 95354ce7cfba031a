# ============================================================================
# clevra_stage2.py  --  second driver, 12 units with mirror bias
# ============================================================================

from arrays import driver
from bias import BYPASS_Y
from drawing import ground
from floorplan import ARRAY_X

# ----------------------------------------------------------------------------
# Bias bypass
# ----------------------------------------------------------------------------
# The two halves lie in the band above the series switch. The second joins
# the first on TopMetal1 and Metal5, and the first takes the tap from the
# bias line.

BYPASSES = [(ARRAY_X[2] - 41.4, 28.1), (ARRAY_X[2] + 20.6, 28.1)]   # origins in the band


def bypass(draw, parts, bias_y):
    """Places the bypass and returns the x of its tap on the bias line."""
    taps = []
    for origin in BYPASSES:
        cap = draw.place(parts["s2_bypass"], *origin)
        plate, metal5 = cap.pads("tm1")[0], cap.pads("m5")[0]
        if origin is not BYPASSES[0]:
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
    return taps


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

def draw_stage(library, band, parts, ties):
    return driver(library, band, 2, parts, ties, bypass)
