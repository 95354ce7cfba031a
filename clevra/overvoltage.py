# ============================================================================
# overvoltage.py  --  IREF pin voltage above VCC at 1 uA in power-down
# ============================================================================

import sys

import numpy as np

from clevra import fixture
from clevra.waveform import MeasurementError, main, read_table

PINS    = (1, 2, 3)
CURRENT = 1e-6      # A into a pin that the rating allows
START   = 1e-6      # V, the sweep's first point may round off zero


def crossing(over, current, pin):
    """The voltage above VCC at which the pin's current first reaches CURRENT,
    interpolated linearly in the log of the current."""
    if (np.diff(over) <= 0).any():
        raise MeasurementError("the sweep's voltage does not rise at every point")
    if abs(over[0]) > START:
        raise MeasurementError(f"the sweep starts {over[0]:g} V above VCC, not at VCC")
    reached = np.nonzero(current >= CURRENT)[0]
    if len(reached) == 0:
        raise MeasurementError(f"IREF{pin} takes only {current.max() * 1e9:.3g} nA at {over[-1]:g} V above VCC, "
                               f"short of {CURRENT * 1e6:g} uA")
    index = int(reached[0])
    if index == 0:
        return 0.0
    low, high = current[index - 1], current[index]
    if low <= 0:
        return float(over[index])
    fraction = np.log(CURRENT / low) / np.log(high / low)
    return float(over[index - 1] + fraction * (over[index] - over[index - 1]))


def measure(folder):
    table = read_table(folder / "overvoltage.dat")
    over = table.vector("over")
    figures = {}
    for pin in PINS:
        current = table.vector(f"ipin{pin}")
        figures[f"iref{pin}_at_vcc_na"] = current[0] * 1e9
        figures[f"iref{pin}_over_vcc_v"] = crossing(over, current, pin)
    worst = min(PINS, key=lambda pin: figures[f"iref{pin}_over_vcc_v"])
    return figures | {"over_vcc_v": figures[f"iref{worst}_over_vcc_v"], "over_vcc_pin": worst}


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure, currents=False), "clevra.overvoltage"))
