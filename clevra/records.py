# ============================================================================
# records.py  --  long model records from the fitted parameters
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from clevra import model
from clevra.plots import CORNERS
from clevra.wakeup import enable_edge
from clevra.waveform import MeasurementError, available_power, dbm, fundamental, load_power

BELOW      = 20.0      # dB under the 1-dB input
BEYOND     = 3.0       # dB over it
STEP_DB    = 0.5
STEP_TIME  = 1.6e-9    # s, 43 cycles
AFTER      = 60e-9     # s of wake-up record after the enable
TONE       = 0.02      # V open-circuit, -30 dBm available

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SWEEP = """Clevra model record: AM-AM and AM-PM at 27 GHz
.include {header}
.include {cells}
{model}
.include {fixture}
Vsup   vsup   0  {{vdd}}
Vpdin  pdin   0  0
Venv   env    0  pwl({envelope})
Bgen   gen    0  V = v(env)*sin(6.283185307*27e9*time)
Rgen   gen    rfin   50
Rload  rfout  0      50
.control
save v(gen) v(rfout)
tran 1p {stop}
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src = v(gen)
let out = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata run.dat src out
.endc
.end
"""

WAKE = """Clevra model record: wake-up envelope
.include {header}
.include {cells}
{model}
.include {fixture}
Vsup   vsup   0  {{vdd}}
Vpdin  pdin   0  pwl(0 {{vdd}} 0.95n {{vdd}} 1.05n 0)
Bgen   gen    0  V = {tone}*sin(6.283185307*27e9*time)
Rgen   gen    rfin   50
Rload  rfout  0      50
.control
save v(gen) v(rfout) v(pdin)
tran 1p {stop}
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src = v(gen)
let out = v(rfout)
let cmd = v(pdin)
set wr_singlescale
set wr_vecnames
wrdata run.dat cmd src out
.endc
.end
"""


def staircase(levels):
    amplitudes = np.sqrt(8 * 50 * 10 ** (np.asarray(levels) / 10) * 1e-3)
    points = [(0.0, amplitudes[0])]
    for index, (before, after) in enumerate(zip(amplitudes[:-1], amplitudes[1:]), 1):
        edge = index * STEP_TIME
        points += [(edge - 50e-12, before), (edge, after)]
    points.append((len(levels) * STEP_TIME, amplitudes[-1]))
    return " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points), len(levels) * STEP_TIME


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    model.spiceinit(folder, [model.OSDI])
    (folder / "run.sp").write_text(text)
    return model.simulate(folder, "model record")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def sweep(folder, header, parameters, pin1db):
    levels = np.arange(pin1db - BELOW, pin1db + BEYOND + 1e-9, STEP_DB)
    envelope, stop = staircase(levels)
    text = SWEEP.format(header=header, cells=model.kit_root() / model.STDCELLS, model=model.model_text(parameters),
                        fixture=model.FIXTURE, envelope=envelope, stop=f"{stop:.6e}")
    table = run_deck(folder, text)
    time, source, output = table.require_scale("time"), table.vector("src"), table.vector("out")
    steps = model.find_steps(time, source)
    if len(steps) != len(levels):
        raise MeasurementError(f"the sweep holds {len(steps)} steps, not {len(levels)}")
    rows = []
    for start, cycles in steps:
        source_phasor = fundamental(time, source, start, cycles)
        output_phasor = fundamental(time, output, start, cycles)
        pin, pout = dbm(available_power(abs(source_phasor))), dbm(load_power(abs(output_phasor)))
        rows.append((pin, pout, pout - pin, float(np.degrees(np.angle(output_phasor / source_phasor)))))
    return np.array(rows)


def wake(folder, header, parameters):
    text = WAKE.format(header=header, cells=model.kit_root() / model.STDCELLS, model=model.model_text(parameters),
                       fixture=model.FIXTURE, tone=TONE, stop=f"{1e-9 + AFTER:.6e}")
    table = run_deck(folder, text)
    time, source, output = table.require_scale("time"), table.vector("src"), table.vector("out")
    enable = enable_edge(time, table.vector("cmd"), "the PD command")
    settled = time[-1] - 27 / 27e9
    reference = abs(fundamental(time, output, settled, 27)) / abs(fundamental(time, source, settled, 27))
    moments, ratio = model.envelope(time, source, output, enable, time[-1], reference)
    return np.column_stack([(moments - enable) * 1e9, 20 * np.log10(np.maximum(ratio, 1e-6))])


def corner_record(run_root, corner, out):
    folder = (run_root / "spec" / "model" / corner).resolve()
    try:
        summary = json.loads((folder / "fit.json").read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{folder / 'fit.json'} is missing") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{folder / 'fit.json'} cannot be read ({error})") from None
    header = folder / "header.spice"
    if not header.is_file():
        raise MeasurementError(f"{header} is missing")
    parameters = summary["parameters"]
    pin1db = summary["figures"]["pin1db_dbm"]

    amam = sweep(out / "runs" / f"{corner}_sweep", header, parameters, pin1db)
    envelope = wake(out / "runs" / f"{corner}_wake", header, parameters)
    note = f"# Verilog-A model clevra_pa.va, parameters fitted at {corner} in {folder}"
    np.savetxt(out / f"{corner}_amam.csv", amam, fmt="%.4f", delimiter=",", comments="",
               header=f"{note}\npin_dbm,pout_dbm,gain_db,phase_deg")
    np.savetxt(out / f"{corner}_wakeup.csv", envelope, fmt="%.4f", delimiter=",", comments="",
               header=f"{note}\ntime_after_enable_ns,gain_relative_db")
    return amam, envelope


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(records, run_root, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=100)
    for corner, (amam, envelope) in records.items():
        line, = left.plot(amam[:, 0], amam[:, 2], label=corner)
        steps = np.genfromtxt(run_root / "spec" / "model" / corner / "steps.csv", delimiter=",", names=True)
        left.plot(steps["pin_dbm"], steps["gain_transistor_db"], "o", markersize=3, color=line.get_color())
        right.plot(envelope[:, 0], envelope[:, 1], label=corner)
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("gain at 27 GHz (dB)")
    left.set_title("AM-AM: model (lines), extracted core (points)", fontsize=9)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("time after the PD command falls (ns)")
    right.set_ylabel("gain relative to settled (dB)")
    right.set_ylim(-10, 1)
    right.axhline(-1, color="grey", linewidth=0.8, linestyle="--")
    right.set_title("wake-up envelope, model", fontsize=9)
    right.grid(True, alpha=0.3)
    figure.suptitle(f"Clevra Verilog-A model, parameters fitted in the {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.records")
    parser.add_argument("run_root", type=Path, help="folder that holds spec/ of a signoff run")
    parser.add_argument("out", type=Path, help="folder for the records")
    parser.add_argument("--plot", type=Path, help="PNG of the AM-AM and wake-up records")
    parser.add_argument("--run", default="signoff run", help="name of the run, for the plot")
    options = parser.parse_args(arguments)
    try:
        if not model.OSDI.is_file():
            raise MeasurementError(f"{model.OSDI} is missing; make model compiles it")
        options.out.mkdir(parents=True, exist_ok=True)
        records = {corner: corner_record(options.run_root, corner, options.out) for corner in CORNERS}
        if options.plot:
            plot(records, options.run_root, options.run, options.plot)
    except (MeasurementError, KeyError) as error:
        print(f"clevra.records: {error}", file=sys.stderr)
        return 1
    for corner, (amam, envelope) in records.items():
        print(f"{corner}: {len(amam)} drive steps from {amam[0, 0]:.1f} to {amam[-1, 0]:.1f} dBm, "
              f"AM-PM {np.abs(amam[:, 3] - amam[0, 3]).max():.3f} degrees at most, "
              f"wake-up record {envelope[-1, 0]:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
