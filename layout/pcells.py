# ============================================================================
# pcells.py  --  one kit PCell into its own GDS file
# ============================================================================

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# The kit's library writes and removes fixed file names in the temporary folder
# as it loads, so layouts built at once in two copies of the tree collided there.
# Each process gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="clevra-pcell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev


def main(argv):
    kind, name, target, *pairs = argv
    parameters = dict(pair.split("=", 1) for pair in pairs)
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(kind, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"pcells: SG13_dev has no PCell {kind}")

    # Static copy under the device's own name, so that the files do not clash
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(target, options)


if __name__ == "__main__":
    main(sys.argv[1:])
