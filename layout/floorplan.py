# ============================================================================
# floorplan.py  --  device sizes and floorplan of the core
# ============================================================================

# ----------------------------------------------------------------------------
# Devices, as sized in spice/ (um)
# ----------------------------------------------------------------------------
# The stage 2 bias bypass is drawn as two equal halves in parallel, because
# the cmim PCell stops at 8 pF and MIM.g at 5625 um2 per device.

DEVICES = {
    # cell            PCell   w        l        ng     schematic instance
    "s1_ballast":   ("rppd",  0.50,    3.62,    None),  # X1.Xu*.Xbal, X1.Xr1.Xbal
    "s1_couple":    ("cmim",  2.96,    2.96,    None),  # X1.Xu*.Xcc
    "s1_bypass":    ("cmim",  57.68,   86.00,   None),  # X1.Xcvb1..Xcvb3
    "s1_series":    ("pmos",  130.0,   0.13,    13),    # X1.Xsw
    "s1_loop":      ("rppd",  12.00,   0.50,    None),  # X1.Xrl
    "s1_shunt":     ("nmos",  2.00,    0.13,    1),     # X1.Xsh
    "s2_ballast":   ("rppd",  0.50,    0.70,    None),  # X2.Xu*.Xbal, X2.Xr*.Xbal
    "s2_loss":      ("rsil",  2.00,    1.51,    None),  # X2.Xu*.Xrs
    "s2_couple":    ("cmim",  2.54,    2.54,    None),  # X2.Xu*.Xcc
    "s2_bypass":    ("cmim",  57.70,   57.70,   None),  # X2.Xcvb1, X2.Xcvb2
    "s2_series":    ("pmos",  130.0,   0.13,    13),    # X2.Xsw
    "s2_loop":      ("rppd",  12.00,   0.50,    None),  # X2.Xrl
    "s2_shunt":     ("nmos",  2.00,    0.13,    1),     # X2.Xsh
    "s3_ballast":   ("rppd",  0.50,    3.62,    None),  # X3.Xu*.Xbal, X3.Xr*.Xbal
    "s3_couple":    ("cmim",  1.77,    1.77,    None),  # X3.Xu*.Xcc
    "s3_bypass":    ("cmim",  57.68,   86.00,   None),  # X3.Xcvb1..Xcvb4
    "s3_series":    ("pmos",  252.0,   0.20,    21),    # X3.Xsw, one of three sections
    "s3_loop":      ("rppd",  13.00,   0.50,    None),  # X3.Xrl
    "s3_shunt":     ("nmos",  2.00,    0.13,    1),     # X3.Xsh
    "in_term":      ("rppd",  0.50,    3.62,    None),  # Xrin
    "in_trim":      ("cmim",  2.60,    2.60,    None),  # Xcin
    "fb1_res":      ("rppd",  1.00,    0.75,    None),  # Xrf1
    "fb1_cap":      ("cmim",  25.77,   25.77,   None),  # Xcf1
    "fb2_res":      ("rppd",  0.50,    1.86,    None),  # Xrf2
    "fb3_res":      ("rppd",  1.00,    1.895,   None),  # Xrf3
    "damp2_res":    ("rppd",  2.00,    0.60,    None),  # Xrd2
    "damp2_cap":    ("cmim",  36.46,   36.46,   None),  # Xcd2
    "out_trim":     ("cmim",  3.08,    3.08,    None),  # Xcout
    "out_block":    ("cmim",  33.95,   33.95,   None),  # Xcb3
    "out_term":     ("rppd",  0.50,    3.62,    None),  # Xrout
    "decouple":     ("cmim",  57.68,   57.68,   None),  # Xdc1..Xdc8, Xvd4
    "vd_bypass":    ("cmim",  34.20,   97.30,   None),  # Xvd1, Xvd2
    "vd1_damped":   ("cmim",  22.30,   149.10,  None),  # Xvd3
    "decouple_rf":  ("cmim",  51.59,   51.59,   None),  # Xdh, Xcvo
    "decouple_res": ("rsil",  10.00,   1.00,    None),  # Xdr
    "vd_damper":    ("rsil",  5.00,    1.00,    None),  # Xvdr1, Xvdr2
    "vd1_res":      ("rppd",  10.00,   0.50,    None),  # Xrvd1
    "vd2_res":      ("rppd",  23.00,   0.60,    None),  # Xrvd2
    "drop_res":     ("rppd",  63.00,   1.195,   None),  # Xrdrop
}

# Sections of each series switch, side by side
# Stage 3's 63 fingers at L = 0.2 um are too tall for the band under the drop
# resistor, so its switch is drawn as three equal sections and its row above
# holds one of them.
SECTIONS = {1: 1, 2: 1, 3: 3}

# Array order: units left, references, units right
# Stage 3 is two mirrored rows of this order, so its four references sit at
# the centre of the pair.
ARRAYS = {
    1: (3,  2, 3),
    2: (6,  2, 6),
    3: (9,  2, 9),
}
ROWS = {1: 1, 2: 1, 3: 2}

# ----------------------------------------------------------------------------
# Floorplan (um, core origin at its lower left corner)
# ----------------------------------------------------------------------------
# The RF band runs along the top of the core, with the arrays against its top
# edge. The decoupling block fills the bottom, and the bias pins leave through
# the channel at its left. Between the rows, each driver's collector port
# lies between its VD pin, over that pin's undamped bypass, and the next
# stage's base lead, so that each external coil joins pins side by side.

PITCH     = 6.70    # unit pitch, the kit cell's width
HEIGHT    = 200.0   # RF band height
RISE      = HEIGHT - 128.0      # above the band of the first drawing, for the parts placed from the band's foot
ROW       = HEIGHT - 14.6   # row centre of stages 1 and 2; the collector bus ends at the top edge
ROW3      = HEIGHT - 19.0   # upper row centre of stage 3
BAR       = {1: 8.0, 2: 8.0, 3: 8.0}   # emitter bar width
FEED      = {1: 3.0, 2: 4.0, 3: 6.0}   # TopMetal1 base feed width
LEAD      = {1: 5.0, 2: 8.0, 3: 6.0}   # width of the TopMetal2 leads INL, M1, M2
STUB      = 8.0     # TopMetal2 stub of the stage 2 feedback resistor
LANDING   = 5.0     # TopMetal1 under each lead above its feed, for TopVia2
PAD       = {1: 8.0, 2: 12.0}   # width of the collector ports of stages 1 and 2
CAP_GAP   = 4.3     # emitter bar to the coupling capacitors and base feed
ARM       = (10.0, 26.8)   # width and pitch of the emitter sheet over a collector bus
KNEE      = -2.0    # top of the emitter sheet's full width, from the row centre
CLEAR     = 2.0     # TopMetal1 and TopMetal2 kept from a crossing lead
PIN_DEPTH = 6.0     # pin shape on a lead that ends at the top edge

# emitter arms of the drivers at the top edge
# The tile must reach every E pin, so each arm ends ARM_REACH left of its
# collector port's right end: the outer size of the choke's winding in
# tables/coils.md (41.1 and 29.3 um) and the kit's TopMetal2 minimum space
# beyond it. TLin's route runs along the top edge to INL, so stage 1 has its
# one arm right of INL, and its lead sits LEAD_SHIFT left of the row's
# centre to make room for it.
ARM_REACH  = {1: 43.1, 2: 31.3}
LEAD_SHIFT = {1: -10.0, 2: 0.0}

# ports between the rows (um)
# After each driver row, left to right: its VD pin over the tall bypass
# capacitor, its collector port at the end of the bus, the next stage's base
# lead, which runs along the top edge past the capacitor, and that stage.
SPACE     = 2.0     # between TopMetal2 shapes at the ports
VD_PAD    = 8.0     # width of each VD pin and of its strap to the capacitor
VD_TOP    = 12.5    # capacitor's top below the top edge, under the collector bus
MIM_EDGE  = 0.6     # Metal5 beyond a cap_cmim's plate
VD_CAP    = DEVICES["vd_bypass"][1] + 2 * MIM_EDGE


def row_end(stage):
    return ARRAY_X[stage] + sum(ARRAYS[stage]) * PITCH


def port_row(stage):
    """x of the VD pin, the collector port and the next base lead after a
    driver row, each (x0, x1), and the right edge of the capacitor's Metal5."""
    x = row_end(stage) + 0.5 + SPACE
    vd = (x, x + VD_PAD)
    pad = (vd[1] + SPACE, vd[1] + SPACE + PAD[stage])
    lead = (pad[1] + SPACE, pad[1] + SPACE + LEAD[stage + 1])
    return vd, pad, lead, x - MIM_EDGE + VD_CAP


# stage 3 (um)
MID_GAP   = 2.5     # between the coupling capacitors of the two rows
BUS3      = 8.0     # height of each collector bus
STRAP3    = 5.5     # half width of the collector strap over the references
E3_STRAP  = 14.0    # width of the emitter straps at the array ends and beside C3
E3_SPACE  = 5.0     # centre strap to the C3 strap, TopMetal2's space for a long wide run
TEE       = 3.0     # height of the Metal3 tee that feeds the lower references' lanes

# Left edge of each array. Stage 2's base lead comes down its left end past
# the VD capacitor, and stage 3's crosses its left end strap.
ARRAY_X   = {1: 62.0}
ARRAY_X[2] = port_row(1)[3] + SPACE + STUB + 5.5
ARRAY_X[3] = port_row(2)[3] + SPACE + LEAD[3] + SPACE + E3_STRAP + 1.0

# Bias line (VB) and IREF line from each array down to its bias block, Metal4,
# x from the array centre. Stage 1's IREF line runs left of its bias line,
# because it turns left to a switch under the bypass.
LINES = {
    # stage   bias line       IREF line
    1:      ((2.00, 3.20),  (-3.00, -0.30)),
    2:      ((0.85, 1.95),  (3.35, 6.35)),
    3:      ((0.85, 1.95),  (3.35, 6.35)),
}
IREF_BAR  = (1.4, 2.6)    # Metal3 IREF bar of stages 1 and 2, below the rail

DECAP_X      = 62.0
DECAP_PITCH  = 62.0
DECAP_TOP    = 130.0
COMB_BAR     = 8.0            # TopMetal2 bar of the VCC comb along the bottom edge
COMB_ARM     = 25.0           # width of each comb's TopMetal2 arms
SUPPLY_STRAP = 2.8            # TopMetal1 straps at the supply resistor's ends
RISER        = 4.0            # TopMetal1 from the supply resistor up to the 27 GHz capacitor
BYPASS_ROW   = 130.0          # row of the stage 1 and 3 bias bypasses, above the decoupling block
BAND_Y       = 236.5          # RF band origin above that row

# output choke supply (band)
# The drop resistor lies under the right half of the output stage, over the
# VCC comb arm that feeds it. VO leaves it on TopMetal2 below the lower C3 bus
# and rises beside the stage's end strap to its capacitor and pin at the top
# edge.
DROP         = (ARRAY_X[3] + 78.0, 38.5)  # drop resistor origin
DROP_GAP     = 0.3            # from each end's Metal1 to its via stack
DROP_STACK   = 5.0            # height of the via stack at each end
DROP_ARM     = 5              # decoupling column whose comb arm feeds it
VO_X         = ARRAY_X[3] + sum(ARRAYS[3]) * PITCH + 1.0 + E3_STRAP + 5.0
VO_STRAP     = 27.0           # width of the TopMetal2 strap up to the VO pin, wide for its length
VO_LANE      = 6.0            # height of the TopMetal2 from the resistor to that strap
OUTPUT_X     = VO_X + 50.5
WIDTH        = OUTPUT_X + 52.0
CORE_HEIGHT  = BAND_Y + HEIGHT

# ground rail and power-down line
GND_RAIL  = (0.5, 4.5)    # Metal1 and Metal2 ground rail over a substrate tie, in the band and below
PD_LINE   = (6.0, 7.0)    # Metal4

# base leads of stages 1 to 3
PORT_LEADS = {1: "INL", 2: "M1", 3: "M2"}
