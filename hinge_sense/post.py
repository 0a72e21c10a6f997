"""Figures of the benches, from the raw files a run leaves in $SIGNOFF_DIR.

Usage: python3 -m hinge_sense.post {settle,noise,inl,wake}
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import inl, noise, raw, settling, wake
from .waveform import MeasurementError, crossings, samples

BENCH_PARTS = Path(__file__).resolve().parent.parent / "benches" / "lib" / "bench_parts.spice"


def bench_parameter(name, path=BENCH_PARTS):
    """Value of the one line '.param NAME=number' in the bench parts."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"bench parts: {error}") from None
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{path} has {len(found)} lines '.param {name}=', not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: .param {name}={found[0]} is not a number") from None


SENSOR_F = 2e-15 * bench_parameter("sensor_electrode_ff")    # C_X + C_R
SENSE_PARASITIC_F = 1e-15 * bench_parameter("sensor_parasitic_ff")
FULL_SCALE_FF = bench_parameter("full_scale_ff")
INL_STEPS = np.linspace(-FULL_SCALE_FF, FULL_SCALE_FF, 11)
SETTLE_TOLERANCE_PCT = 0.1
MEMORY_HISTORY = 8          # samples of -100 fF before the +100 fF one
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"${name} is not set")
    return value


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is not a folder")
    return folder


def printed(path):
    """Every 'name = number' line of a log, the last one of each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def logged(folder, name):
    """Last 'name = number' line of the run's log."""
    values = printed(folder / "run.log")
    if name not in values:
        raise MeasurementError(f"run.log has no line '{name} = number'")
    return values[name]


def threshold():
    return 0.5 * float(environment("SIGNOFF_VDD"))


def settle_figures(folder):
    """Step errors of both polarities, and the memory figure where the deck ran its memory run."""
    memory_run = logged(folder, "memory_run")
    if memory_run not in (0.0, 1.0):
        raise MeasurementError(f"memory_run = {memory_run:g} in run.log, not 0 or 1")
    plots = {polarity: raw.read_one(folder / f"settle_{polarity}.raw")
             for polarity in ("pos", "neg", "memory")[:2 + int(memory_run)]}
    errors = {}
    for polarity in ("pos", "neg"):
        plot = plots[polarity]
        error, step = settling.step_error_pct(
            plot.scale, plot["v(vout)"], plot["v(held)"], plot["v(strobe)"],
            plot["v(phase_req)"], threshold())
        if (step > 0) != (polarity == "pos"):
            raise MeasurementError(f"settle_{polarity}: step of {step:+.3f} V has the wrong sign")
        errors[f"error_{polarity}_pct"] = error
    figures = {"error_pct": settling.worst(errors.values()), **errors}
    if memory_run:
        runs = [(plot.scale, plot["v(held)"], plot["v(strobe)"]) for plot in (plots["pos"], plots["memory"])]
        memory = settling.memory_v(*runs, threshold(), float(environment("SIGNOFF_VREF")), MEMORY_HISTORY)
        figures["memory_mv"] = 1e3 * memory
    return figures


def noise_figures(folder):
    terms = []
    for phase in ("p1", "p2"):
        plot = raw.read_one(folder / f"noise_{phase}.raw")
        terms.append(noise.integrate_density(plot.scale, plot["onoise_spectrum"]))
    csense_f, c2_f = (1e-15 * logged(folder, name) for name in ("csense_ff", "c2_ff"))

    # A row may set the sensor apart from the bench parts, so C_X comes from the deck's own log.
    electrode_ff = logged(folder, "sensor_electrode_ff")
    if electrode_ff <= 0:
        raise MeasurementError(f"sensor_electrode_ff = {electrode_ff:g} in run.log, not positive")
    return noise.input_referred_ff(terms[0], terms[1], csense_f, c2_f, 2e-15 * electrode_ff,
                                   float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VR")))


def inl_figures(folder):
    plot = raw.read_one(folder / "inl.raw")
    edges, values = samples(plot.scale, plot["v(held)"], plot["v(strobe)"], threshold())
    levels = np.interp(edges, plot.scale, plot["v(dc)"])
    chosen = inl.steps_from_schedule(levels, INL_STEPS, 0.5)
    error, gain, _ = inl.best_fit_inl(levels[chosen], values[chosen])
    if gain <= 0:
        raise MeasurementError(f"gain of {gain:.4g} V/fF: the transfer is inverted")
    return {"inl_mv": 1e3 * error, "gain_mv_per_ff": 1e3 * gain}


def wake_figures(folder):
    reference = float(environment("SIGNOFF_VREF"))
    figures = {}
    for alignment in ("early", "late"):
        plot = raw.read_one(folder / f"wake_{alignment}.raw")
        level = threshold()
        released = crossings(plot.scale, plot["v(pd)"], level, -1)
        if released.size != 1:
            raise MeasurementError(f"wake_{alignment}: pd falls {released.size} times")
        ready = crossings(plot.scale, plot["v(ready)"], level, 1)
        if ready.size != 1:
            raise MeasurementError(f"wake_{alignment}: ready rises {ready.size} times")
        edges, values = samples(plot.scale, plot["v(held)"], plot["v(strobe)"], level)
        settled = values[-1]
        first = wake.first_settled(edges, values, settled, reference, SETTLE_TOLERANCE_PCT)
        _, flagged = wake.flagged_sample(edges, values, ready[0])
        figures[f"wake_{alignment}_us"] = 1e6 * (first - released[0])
        figures[f"ready_error_{alignment}_pct"] = wake.error_pct(flagged, settled, reference)
    figures["wake_us"] = max(figures["wake_early_us"], figures["wake_late_us"])
    figures["ready_error_pct"] = max(figures["ready_error_early_pct"], figures["ready_error_late_pct"])
    return figures


BENCHES = {"settle": settle_figures, "noise": noise_figures, "inl": inl_figures, "wake": wake_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_folder())
    except (MeasurementError, raw.RawFileError, KeyError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
