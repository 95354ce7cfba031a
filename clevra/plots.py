# ============================================================================
# plots.py  --  datasheet plots from a sign-off run
# ============================================================================

import argparse
import sys
import warnings
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from clevra import compress, sparam, wakeup
from clevra.waveform import FREQUENCY, MeasurementError, db10, db20, fail, read_table

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
SOURCE  = "extracted core"
PROGRAM = "clevra.plots"

WIDTH   = 6.4       # inch
HEIGHT  = 4.0       # inch
DPI     = 100
CAPTION = 16        # pixel
FLOOR   = 1e-30     # power ratio, for a cycle with no output at all
DEEPEST = -60       # dB, foot of the full wake-up view
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:cyan", "tab:red", "tab:orange")))


def spec_folder(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise MeasurementError(f"{root} holds no spec folder, so it is not a sign-off run")
    return spec


def corner_folder(root, bench, corner):
    folder = spec_folder(root) / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing")
    return folder


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_sparam(folder):
    sparam.check_operating_point(folder / "run.log")
    return sparam.read_network(folder / "sparam.dat")


def read_compression(folder):
    table = read_table(folder / "compress.dat")
    time = table.require_scale("time")
    signals = {name: table.vector(name) for name in compress.VECTORS}
    steps = [compress.measure_step(time, signals, start, cycles)
             for start, cycles in compress.find_steps(time, signals["src"])]
    point = compress.compression_point(steps)

    pin = np.array([step["pin_dbm"] for step in steps])
    pout = np.array([step["pout_dbm"] for step in steps])
    return {"pin": pin, "pout": pout, "gain": pout - pin, "point": point}


def read_wakeup(folder):
    # The bench's own measurement runs first, so that only a record it accepts is drawn.
    figures = wakeup.measure(folder)

    reference = read_table(folder / "reference.dat")
    settled = wakeup.settled_gain(reference.require_scale("time"), reference.vector("src"), reference.vector("out"))
    table = read_table(folder / "wakeup.dat")
    time = table.require_scale("time")
    pdin, source, output = (table.vector(name) for name in ("pdin", "src", "out"))
    enable = wakeup.enable_edge(time, pdin)

    # Per-cycle gain from the enable, as wakeup.wake_time forms it
    ratio = wakeup.cycle_gain(time, source, output, enable, settled)
    return {"time":    (np.arange(len(ratio)) + 0.5) / FREQUENCY,
            "gain":    db10(np.maximum(ratio, FLOOR)),
            "wake":    figures["t_wake_ns"] * 1e-9,
            "settled": figures["gain_settled_db"]}


def read_corners(root, bench, reader, corners=CORNERS):
    """Every corner's data, or MeasurementError naming each corner that could not be read."""
    spec_folder(root)
    found, problems = {}, []
    for corner in corners:
        try:
            found[corner] = reader(corner_folder(root, bench, corner))
        except MeasurementError as error:
            problems.append(f"{bench} at {corner}: {error}")
        except Exception as error:
            problems.append(f"{bench} at {corner}: crashed with {type(error).__name__}: {error}")
    if problems:
        raise MeasurementError("\n".join(problems))
    return found


def read_run(root):
    """All plot data, read before any file is written, so that a bad input leaves no partial set."""
    spec_folder(root)
    data, problems = {}, []
    for name, bench, reader, corners in (("sparam",      "sparam",   read_sparam,      CORNERS),
                                         ("compression", "compress", read_compression, CORNERS),
                                         ("wakeup",      "wakeup",   read_wakeup,      ("typical",))):
        try:
            data[name] = read_corners(root, bench, reader, corners)
        except MeasurementError as error:
            problems += str(error).splitlines()
    if problems:
        raise MeasurementError("\n".join(problems))
    return data


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(title, label, rows=1, columns=1, height=HEIGHT, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), dpi=DPI, layout="constrained",
                                squeeze=False, **options)
    figure.suptitle(title, fontsize=11)

    # Caption in a strip kept clear of the axes
    strip = CAPTION / (height * DPI)
    figure.get_layout_engine().set(rect=(0, strip, 1, 1 - strip))
    figure.text(0.01, 0.3 * strip, f"{label}, {SOURCE}", fontsize=7, color="dimgray", ha="left", va="bottom")
    for axis in axes.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes.flatten()


def shade_band(axis):
    low, high = (edge / 1e9 for edge in sparam.BAND)
    axis.axvspan(low, high, color="tab:green", alpha=0.12, linewidth=0, label=f"{low:g} to {high:g} GHz")


def corner_legend(axis, **options):
    axis.legend(fontsize=7, framealpha=0.9, **options)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_sparam(networks, label, path):
    figure, axes = new_figure("Clevra S-parameters", label, rows=3, height=6.4, sharex=True)
    for axis, (row, column), name in zip(axes, ((1, 0), (0, 0), (1, 1)), ("S21", "S11", "S22")):
        shade_band(axis)
        for corner, network in networks.items():
            axis.plot(network.f / 1e9, db20(np.abs(network.s[:, row, column])), color=COLOURS[corner],
                      linewidth=1.0, label=corner)
        axis.set_ylabel(f"|{name}| (dB)", fontsize=9)
    axes[0].set_xlim(sparam.SWEEP[0] / 1e9, sparam.SWEEP[1] / 1e9)
    axes[-1].set_xlabel("Frequency (GHz)", fontsize=9)
    corner_legend(axes[0], loc="lower right", ncols=2)
    return save(figure, path)


def plot_mu(networks, label, path):
    figure, (axis,) = new_figure("Clevra stability factor mu", label)
    shade_band(axis)
    axis.axhline(1.0, color="gray", linestyle="--", linewidth=0.8)
    for corner, network in networks.items():
        axis.plot(network.f / 1e9, sparam.stability_mu(network), color=COLOURS[corner], linewidth=1.0,
                  label=corner)
    axis.set_xlim(sparam.SWEEP[0] / 1e9, sparam.SWEEP[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)", fontsize=9)
    axis.set_ylabel("mu", fontsize=9)
    corner_legend(axis)
    return save(figure, path)


def plot_compression(sweeps, label, path):
    figure, (power, gain) = new_figure("Clevra output power and gain at 27 GHz", label, columns=2, sharex=True)
    for corner, sweep in sweeps.items():
        point = sweep["point"]
        colour = COLOURS[corner]
        power.plot(sweep["pin"], sweep["pout"], color=colour, linewidth=1.0, marker=".", markersize=3,
                   label=corner)
        gain.plot(sweep["pin"], sweep["gain"], color=colour, linewidth=1.0, marker=".", markersize=3,
                  label=corner)

        # 1-dB point as compress measures it
        power.plot(point["pin1db_dbm"], point["op1db_dbm"], color=colour, marker="o", fillstyle="none")
        gain.plot(point["pin1db_dbm"], point["gain_ss_db"] - compress.COMPRESSION, color=colour, marker="o",
                  fillstyle="none")
    for axis in (power, gain):
        axis.set_xlabel("Available input power (dBm)", fontsize=9)
    power.set_ylabel("Output power (dBm)", fontsize=9)
    gain.set_ylabel("Gain (dB)", fontsize=9)
    corner_legend(power, loc="lower right")
    gain.text(0.03, 0.04, "circles: 1-dB point", transform=gain.transAxes, fontsize=7, color="dimgray")
    return save(figure, path)


def plot_wakeup(records, label, path):
    record = records["typical"]
    figure, (full, zoom) = new_figure("Clevra wake-up at typical, gain relative to settled", label, rows=2, sharex=True,
                                      height_ratios=(3, 2))
    time, wake, band = record["time"] * 1e9, record["wake"] * 1e9, wakeup.GAIN_BAND
    for axis in (full, zoom):
        axis.axhspan(-band, band, color="tab:green", alpha=0.12, linewidth=0)
        axis.plot(time, record["gain"], color=COLOURS["typical"], linewidth=1.0,
                  label=f"typical, settled gain {record['settled']:.2f} dB")
        axis.axvline(wake, color="gray", linestyle="--", linewidth=0.8)
    zoom.text(wake, 0.92, f" wake-up {wake:.2f} ns", transform=zoom.get_xaxis_transform(), fontsize=7, va="top")

    # A powered-down cycle can lie near -100 dB, so the full view stops at DEEPEST.
    full.set_ylim(DEEPEST, 5)
    zoom.set_ylim(-3 * band, 3 * band)
    full.set_xlim(0, time[-1])
    full.set_ylabel("Gain (dB)", fontsize=9)
    zoom.set_ylabel("Gain (dB)", fontsize=9)
    zoom.set_xlabel("Time after the enable (ns)", fontsize=9)
    corner_legend(full, loc="lower right")
    return save(figure, path)


def write_plots(data, label, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [plot_sparam(data["sparam"], label, folder / "clevra_sparam.png"),
            plot_mu(data["sparam"], label, folder / "clevra_mu.png"),
            plot_compression(data["compression"], label, folder / "clevra_compression.png"),
            plot_wakeup(data["wakeup"], label, folder / "clevra_wakeup.png")]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run_command(program, read, write):
    """Read everything, with numerical warnings as errors, then write; 1 on any failure."""
    try:
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            data = read()
    except MeasurementError as error:
        for line in str(error).splitlines():
            fail(program, line)
        return 1
    except Exception as error:
        return fail(program, f"crashed with {type(error).__name__}: {error}")

    for path in write(data):
        print(path)
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Datasheet plots from a sign-off run.")
    parser.add_argument("root", type=Path, help="run folder that holds spec/")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", help="name of the run, printed in every plot")
    options = parser.parse_args(arguments)
    label = options.run or f"run in {options.root}"

    return run_command(PROGRAM, lambda: read_run(options.root), lambda data: write_plots(data, label, options.out))


if __name__ == "__main__":
    sys.exit(main())
