# ============================================================================
# clevra_core.py  --  layout of the Clevra core, drawn with gdstk
# ============================================================================

import os
import sys

import gdstk

import clevra_stage1
import clevra_stage2
import clevra_stage3
from bias import bias_lines
from drawing import BUILD, NPN_CELL, NPN_GDS, Device, Sheet, make_pcell
from estimates import densities, density_report, report
from floorplan import ARRAYS, BAND_Y, CORE_HEIGHT, DEVICES, WIDTH
from rf_ports import damping, feedback, input_network, output_network
from supply import bypass_row, choke_supply, decoupling, ground_rails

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
    damping(band, parts, stages[2])
    output_network(band, parts)
    supply = decoupling(core, parts)
    bypass_row(core, band, parts)
    choke = choke_supply(band, core, parts, supply)

    # ground rails, power-down and supply lines, bias pins
    ground_rails(band, core, ties["rail"])
    pins = bias_lines(band, core, blocks)

    # outline
    core.rect("boundary", 0.0, 0.0, WIDTH, CORE_HEIGHT)

    library.write_gds(os.path.join(BUILD, "clevra_core.gds"))
    return stages, blocks, {"parts": parts, "supply": supply, "choke": choke, "pins": pins}


if __name__ == "__main__":
    stages, blocks, drawn = build()
    report(stages, blocks, drawn)
    print()
    over = density_report(densities(stages, blocks, drawn))
    if over:
        sys.exit("clevra_core: above the kit's current density: " + ", ".join(over))
