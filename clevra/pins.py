# ============================================================================
# pins.py  --  core pin table from the drawn GDS
# ============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

import gdstk

from clevra.waveform import MeasurementError

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "clevra_core.toml"
CELL   = "clevra_core"

# The kit's layer map: each metal's drawing layer, with its pin shapes on
# datatype 2 and its labels on texttype 25
METALS   = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
PIN      = 2
TEXT     = 25
BOUNDARY = (189, 4)   # prBoundary

HEADINGS = ("Pin", "Layer", "Centre x (um)", "Centre y (um)", "Width (um)", "Height (um)")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_ports(path=CONFIG, cell=CELL):
    """The port order of the cell in a signoff configuration."""
    try:
        cells = tomllib.loads(path.read_text())["cell"]
        ports = next(entry["ports"] for entry in cells if entry["name"] == cell).split()
    except (FileNotFoundError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path} gives no ports of {cell} ({error!r})") from None
    return ports


def top_cell(path, cell=CELL):
    if not Path(path).is_file():
        raise MeasurementError(f"{path} is missing; make layout writes it")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read as GDS ({error})") from None
    found = [one for one in library.cells if one.name == cell]
    if len(found) != 1:
        raise MeasurementError(f"{path} holds {len(found)} cells named {cell}")
    return found[0]


def box(polygon, what):
    """The corners of a polygon that must be an upright rectangle."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
        raise MeasurementError(f"{what} is not an upright rectangle")
    return x0, y0, x1, y1


def boundary(cell, contained=True):
    """The prBoundary, which must hold the whole cell unless told otherwise."""
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
    if len(shapes) != 1:
        raise MeasurementError(f"{cell.name} holds {len(shapes)} prBoundary shapes (189/4), not one")
    outline = box(shapes[0], "the prBoundary")
    if not contained:
        return outline
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x0 < outline[0] or y0 < outline[1] or x1 > outline[2] or y1 > outline[3]:
        raise MeasurementError(f"{cell.name} reaches ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}), outside its prBoundary")
    return outline


def read_pins(cell):
    """The pin shapes of each label, as (layer, x0, y0, x1, y1), with one label
    in every shape. A port may have several shapes."""
    shapes = {layer: [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, PIN)]
              for layer in METALS}
    claimed = {layer: [0] * len(found) for layer, found in shapes.items()}
    pins = {}
    for label in cell.labels:
        if label.layer not in METALS or label.texttype != TEXT:
            continue
        name, layer = label.text, label.layer
        under = [index for index, polygon in enumerate(shapes[layer]) if polygon.contain(label.origin)]
        if len(under) != 1:
            raise MeasurementError(f"label {name} at {tuple(label.origin)} lies in {len(under)} "
                                   f"{METALS[layer]} pin shapes, not one")
        claimed[layer][under[0]] += 1
        pins.setdefault(name, []).append((METALS[layer], *box(shapes[layer][under[0]], f"a pin shape of {name}")))
    for layer, counts in claimed.items():
        for index, count in enumerate(counts):
            if count != 1:
                (x0, y0), _ = shapes[layer][index].bounding_box()
                raise MeasurementError(f"the {METALS[layer]} pin shape at ({x0:g}, {y0:g}) holds {count} labels")
    return pins


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def pin_rows(pins, ports, outline):
    missing = [port for port in ports if port not in pins]
    extra = sorted(set(pins) - set(ports))
    if missing or extra:
        raise MeasurementError(f"the GDS lacks pins {missing} and has pins {extra} that are no ports")
    rows = []
    for port in ports:
        for layer, x0, y0, x1, y1 in sorted(pins[port], key=lambda shape: (shape[1], shape[2])):
            if x0 < outline[0] or y0 < outline[1] or x1 > outline[2] or y1 > outline[3]:
                raise MeasurementError(f"a pin of {port} reaches outside the prBoundary")
            rows.append((port, layer, f"{(x0 + x1) / 2:.2f}", f"{(y0 + y1) / 2:.2f}", f"{x1 - x0:.2f}",
                         f"{y1 - y0:.2f}"))
    return rows


def pin_block(path, ports):
    # The table writer comes with the bench readers, which the layout script,
    # a user of this reader, does not load.
    from clevra.characteristics import grid

    cell = top_cell(path)
    outline = boundary(cell)
    rows = pin_rows(read_pins(cell), ports, outline)
    size = f"The prBoundary is {outline[2] - outline[0]:.2f} by {outline[3] - outline[1]:.2f} um, " \
           f"with its lower left corner at ({outline[0]:.2f}, {outline[1]:.2f})."
    return f"{size}\n\n{grid(HEADINGS, rows)}"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.pins")
    parser.add_argument("gds", type=Path, help="GDS of clevra_core")
    parser.add_argument("datasheet", type=Path, help="RST datasheet whose core pins block is rewritten")
    parser.add_argument("--run", default="make layout", help="name of the build that drew the GDS")
    options = parser.parse_args(arguments)
    from clevra.characteristics import replace_block

    try:
        body = pin_block(options.gds, read_ports())
        text = replace_block(options.datasheet.read_text(), "core pins", body, options.run,
                             writer="clevra/pins.py")
    except (MeasurementError, OSError) as error:
        print(f"clevra.pins: {error}", file=sys.stderr)
        return 1
    options.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
