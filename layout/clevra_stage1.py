# ============================================================================
# clevra_stage1.py  --  first driver, 6 units with mirror bias
# ============================================================================
# Its bias bypass lies in the row below the band (supply.py).

from arrays import driver


def draw_stage(library, band, parts, ties):
    return driver(library, band, 1, parts, ties)
