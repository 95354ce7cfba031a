# ============================================================================
# conftest.py  --  ngspice-format writers and synthetic waveforms
# ============================================================================

import os
from pathlib import Path

# One BLAS thread, because the cores are shared with simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

CASES     = Path(__file__).parent / "cases"
FREQUENCY = 27e9
PERIOD    = 1 / FREQUENCY


def case_text(name):
    """A case file without its first line, which says what the file is."""
    return (CASES / name).read_text().split("\n", 1)[1]


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    header, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            fields += [values.real, values.imag]
        else:
            header.append(name)
            fields.append(values)
    row = "% .10e " * len(fields)
    lines = ["".join(f" {name:<17}" for name in header)]
    lines += [row % tuple(values) for values in np.column_stack(fields).tolist()]
    Path(path).write_text("\n".join(lines) + "\n")


def jittered_time(stop, step=1.2e-12, seed=1):
    """A rising time grid with steps between 0.3 and 1 times step, like a simulator's."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(stop / (0.3 * step)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * step], stop)


def tone(time, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)


def pulse(time, rise, fall, edge=100e-12, low=0.0, high=1.2):
    """A trapezoid pulse whose 50 % points are rise and fall, with a 5 % overshoot after each edge."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - fall) / edge + 0.5, 0, 1)

    def ring(moment):
        after = np.clip(time - moment - edge / 2, 0, None)
        return np.where(time > moment + edge / 2, np.exp(-after / 50e-12), 0.0)

    return low + (high - low) * (up - down + 0.05 * (ring(rise) - ring(fall)))


def asserted_until(time, fall, edge=100e-12, low=0.0, high=1.2):
    """A command high from the start of the record that falls once, its 50 % point at fall."""
    return pulse(time, time[0] - 10 * edge, fall, edge, low, high)
