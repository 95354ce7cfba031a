# ============================================================================
# clevra_core.py  --  layout of the Clevra core, drawn with gdstk
# ============================================================================

import os
import sys
from decimal import ROUND_HALF_UP, Decimal

import gdstk

import clevra_stage1
import clevra_stage2
import clevra_stage3
from bias import bias_lines
from drawing import BUILD, NPN_CELL, NPN_GDS, ROOT, Device, Sheet, make_pcell
from estimates import SIMULATED_LINES, densities, density_report, report, return_arms
from floorplan import ARRAYS, BAND_Y, CORE_HEIGHT, DEVICES, WIDTH
from rf_ports import damping, feedback, input_network, output_network
from routes import (LINES, MeasurementError, drawn_mutuals, drawn_routes, drawn_tile_pins, mutual_report, pin_links,
                    pin_report, route_names, route_report)
from supply import bypass_row, choke_supply, decoupling, driver_filters, ground_rails

GDS     = os.path.join(BUILD, "clevra_core.gds")
PA_DECK = os.path.join(ROOT, "spice", "clevra_pa.sp")
CARRIED_TITLE = "carried in spice/clevra_pa.sp"

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def build():
    os.makedirs(BUILD, exist_ok=True)
    library = gdstk.Library("clevra_core", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(NPN_GDS)
    npn = next(cell for cell in kit.cells if cell.name == NPN_CELL)
    for cell in [npn, *npn.dependencies(True)]:
        library.add(cell)
    parts = {"npn": Device(npn)}

    # kit PCells
    def made(kind, name, parameters):
        cell, cells = make_pcell(kind, name, parameters)
        for one in cells:
            library.add(one)
        return Device(cell)

    for name, (kind, width, length, fingers) in DEVICES.items():
        parameters = [f"w={width}u", f"l={length}u"] + ([f"ng={fingers}"] if fingers else [])
        parts[name] = made(kind, name, parameters)
    ties = {"shunt": made("ptap1", "shunt_tie", ["w=2u", "l=1u"]),
            "rail": made("ptap1", "rail_tie", [f"w={WIDTH - 2.0:.2f}u", "l=3u"])}
    for stage in ARRAYS:
        _, width, _, fingers = DEVICES[f"s{stage}_series"]
        ties[stage] = made("ntap1", f"s{stage}_well_tie", [f"w={width / fingers:.2f}u", "l=1u"])

    top = library.new_cell("clevra_core")
    band = Sheet(top, BAND_Y)
    core = Sheet(top)

    # stages, each with its bias block
    stages, blocks = {}, {}
    for stage, layout in ((1, clevra_stage1), (2, clevra_stage2), (3, clevra_stage3)):
        stages[stage], blocks[stage] = layout.draw_stage(library, band, parts, ties)

    # networks beside the arrays
    input_network(band, parts, stages[1])
    feedback(band, parts["fb2_res"], stages[2]["stub"][0] + 3.75, stages[2]["bus"] + 0.5, "tm2")
    damper = damping(band, parts, stages[2])
    output_network(band, parts)
    supply = decoupling(core, parts)
    vd = driver_filters(band, core, parts, supply)
    bypass_row(core, band, parts)
    choke = choke_supply(band, core, parts, supply)

    # ground rails, power-down and supply lines, bias pins
    ground_rails(band, core, ties["rail"])
    pins = bias_lines(band, core, blocks)

    # outline
    core.rect("boundary", 0.0, 0.0, WIDTH, CORE_HEIGHT)

    library.write_gds(GDS)
    return stages, blocks, {"parts": parts, "supply": supply, "choke": choke, "pins": pins, "vd": vd, "damper": damper}


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Series paths that spice/clevra_pa.sp carries at the core's ports: the start
# of the printed name, its parameters and whether the E pin's link is added.
CARRIED = [
    # path              parameters     link
    ("E1 return",       "le1 re1",     True),
    ("C1 collector",    "lc1 rc1",     False),
    ("INL base",        "linl rinl",   False),
    ("E2 return",       "le2 re2",     True),
    ("C2 collector",    "lc2 rc2",     False),
    ("M1 base",         "lm1 rm1",     False),
    ("E3 return",       "le3 re3",     True),
    ("C3 collector",    "lc3 rc3",     False),
    ("M2 base",         "lm2 rm2",     False),
    ("VD1 pin",         "lvd1 rvd1",   False),
    ("VD2 pin",         "lvd2 rvd2",   False),
]


def written(value, scale, printed, kept):
    """A value as the deck writes it: rounded half up from the figure that the
    table prints, so that a printed 119.5 mohm is written 0.120."""
    figure = Decimal(f"{value * scale:.{printed}f}") / Decimal(scale)
    return str(figure.quantize(Decimal(1).scaleb(-kept), rounding=ROUND_HALF_UP))


def carried_values(found, supply_lines, parts_routes, links, coupled):
    """The .param values of spice/clevra_pa.sp's series wiring, as written there."""
    values = {}
    for start, names, link in CARRIED:
        matched = [path for path in found if path[0].startswith(start)]
        if len(matched) != 1:
            sys.exit(f"clevra_core: {len(matched)} printed paths start with {start!r}, not one")
        _, _, _, r, l, _ = matched[0]
        if link:
            pin = start.split()[0]
            if pin not in links:
                sys.exit(f"clevra_core: no link of {pin}")
            l, r = l + links[pin][2], r + links[pin][3]
        inductor, resistor = names.split()
        values[inductor], values[resistor] = written(l * 1e12, 1, 2, 1) + "p", written(r, 1000, 1, 3)
    values["rvo"] = written(sum(line[3] for line in supply_lines if line[0] in SIMULATED_LINES), 1000, 1, 3)
    for part, _, _, _, length, route_l, route_r, _ in parts_routes:
        if length is None or part in LINES:
            continue
        inductor, resistor = route_names(part)
        values[inductor], values[resistor] = written(route_l * 1e12, 1, 2, 1) + "p", written(route_r, 1000, 1, 3)
    for name, _, link_mutual, return_mutual, _ in coupled:
        values[f"m{name.lower()}"] = written((link_mutual + return_mutual) * 1e12, 1, 2, 1) + "p"
    return values


def main():
    stages, blocks, drawn = build()
    found, supply_lines = report(stages, blocks, drawn)
    print()
    try:
        parts = drawn_routes(GDS, PA_DECK)
        pins = drawn_tile_pins(GDS)
        coupled = drawn_mutuals(GDS, {"E1": return_arms(stages[1])})
    except MeasurementError as error:
        sys.exit(f"clevra_core: {error}")
    short = route_report(parts, "external coils and lines against the least route between their pins outside the "
                                "core, TopMetal2 at the part's width, Grover inductance")
    print()
    covered = pin_report(pins, "pins that the tile joins, at the minimum space from every element's pins, route and "
                               "winding, and each E pin's link on TopMetal2 to the tile's ground")
    print()
    carried = carried_values(found, supply_lines, parts, pin_links(pins), coupled)
    inductances = {part[0]: part[2] for part in parts}
    inductances |= {name: float(carried[f"l{name.lower()}"][:-1]) * 1e-12 for name, *_ in coupled}
    mutual_report(coupled, inductances)
    print()
    print(CARRIED_TITLE)
    for name, value in carried.items():
        print(f"  .param {name} = {value}")
    print()
    over = density_report(densities(stages, blocks, drawn))
    if short:
        sys.exit("clevra_core: smaller than the route between its pins: " + ", ".join(short))
    if covered:
        sys.exit("clevra_core: pins that the tile cannot reach: " + ", ".join(covered))
    if over:
        sys.exit("clevra_core: above the kit's current density: " + ", ".join(over))


if __name__ == "__main__":
    main()
