# ============================================================================
# touchstone.py  --  Touchstone files of every corner from a sign-off run
# ============================================================================

import argparse
import sys
from pathlib import Path

from clevra.plots import CORNERS, SOURCE, corner_folder, read_corners, read_sparam, run_command

PROGRAM = "clevra.touchstone"

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def comments(root, corner):
    return "\n".join([f"Clevra S-parameters at {corner}, {SOURCE}, z0 = 50 ohm",
                      f"From the sparam run in {corner_folder(root, 'sparam', corner)}"])


def write_files(networks, root, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner, network in networks.items():
        network.comments = comments(root, corner)
        network.write_touchstone(filename=f"clevra_{corner}", dir=folder, form="ri", skrf_comment=False)
        paths.append(folder / f"clevra_{corner}.s2p")
    return paths


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Touchstone files from a sign-off run.")
    parser.add_argument("root", type=Path, help="run folder that holds spec/")
    parser.add_argument("out", type=Path, help="folder for the .s2p files")
    options = parser.parse_args(arguments)

    # Every corner is read before any file is written.
    return run_command(PROGRAM, lambda: read_corners(options.root, "sparam", read_sparam, CORNERS),
                       lambda networks: write_files(networks, options.root, options.out))


if __name__ == "__main__":
    sys.exit(main())
