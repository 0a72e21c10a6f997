"""Figures of the benches, from the raw files a run leaves in $SIGNOFF_DIR.

Usage: python3 -m hinge_sense.post {settle,noise,inl,wake,supply,pins,pin_cap,overrange}
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import currents, inl, noise, overrange, pins, raw, settling, wake
from .waveform import MeasurementError, crossings, samples, value_at

ROOT = Path(__file__).resolve().parent.parent
BENCH_PARTS = ROOT / "benches" / "lib" / "bench_parts.spice"
SEQUENCER_NETLIST = ROOT / "build" / "hs_sequencer.spice"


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


# SUPPLY BENCH WINDOWS
OPERATION = (5e-6, 7e-6)                    # full scale alternating, after ready
HELD = {"pos": (7e-6, 8e-6), "zero": (9e-6, 10e-6), "neg": (11e-6, 12e-6)}
HELD_DC = {"pos": 1.0, "zero": 0.0, "neg": -1.0}
CLOCK_RUNNING = (1e-6, 3e-6)
CLOCK_STOPPED = (4e-6, 6e-6)
PEAK_WIDTH = 10e-9


def drawn_figures(prefix, scale, time, current, window):
    """Mean, instantaneous peak and largest 10 ns mean of a drawn current, in the given unit."""
    return {f"{prefix}": scale * currents.mean(time, current, *window),
            f"{prefix}_peak": scale * currents.peak(time, current, *window),
            f"{prefix}_peak10": scale * currents.peak_average(time, current, *window, PEAK_WIDTH)}


def supply_figures(folder):
    run = raw.read_one(folder / "supply_run.raw")
    time = run.scale
    level = threshold()
    ready = crossings(time, run["v(ready)"], level, 1)
    if ready.size != 1 or ready[0] > OPERATION[0]:
        raise MeasurementError(f"ready rises {ready.size} times, first at {ready[:1]} s, not once before 5 us")
    for name, (start, stop) in HELD.items():
        dc = run["v(dc)"][(time >= start) & (time <= stop)]
        expected = HELD_DC[name] * FULL_SCALE_FF
        if dc.size == 0 or np.abs(dc - expected).max() > 1e-3 * FULL_SCALE_FF:
            raise MeasurementError(f"dC is not {expected:g} fF over {start:g} to {stop:g} s")

    figures = {}
    drawn = {"ivdd": -run["i(vdd)"], "iibias": -run["i(vibias)"]}
    operation = drawn_figures("ivdd", 1e3, time, drawn["ivdd"], OPERATION)
    figures["ivdd_ua"] = 1e3 * operation["ivdd"]
    figures["ivdd_peak_ma"] = operation["ivdd_peak"]
    figures["ivdd_peak10_ma"] = operation["ivdd_peak10"]
    figures["iibias_ua"] = 1e6 * currents.mean(time, drawn["iibias"], *OPERATION)

    for pin, vector in (("vr", "i(v.xh.vvr)"), ("vref", "i(v.xh.vvref)")):
        means = []
        for name, window in HELD.items():
            charge = -currents.charge(time, run[vector], *window)
            figures[f"q{pin}_{name}_fc"] = 1e15 * charge
            means.append(charge / (window[1] - window[0]))
        figures[f"i{pin}_ua"] = 1e6 * max(means, key=abs)

    down = raw.read_one(folder / "supply_pd.raw")
    if np.max(down["v(ready)"]) > level:
        raise MeasurementError("ready rises in power-down")
    time, ivdd = down.scale, -down["i(vdd)"]
    running = drawn_figures("ipd", 1e6, time, ivdd, CLOCK_RUNNING)
    stopped = drawn_figures("istop", 1e9, time, ivdd, CLOCK_STOPPED)
    figures.update({f"{name}_ua": value for name, value in running.items()})
    figures.update({f"{name}_na": value for name, value in stopped.items()})
    figures["ipd_ibias_pa"] = -1e12 * currents.mean(time, down["i(vibias)"], *CLOCK_RUNNING)
    return figures


def pins_figures(folder):
    pins.check_sequencer(SEQUENCER_NETLIST)
    sweep = raw.read_one(folder / "pins_dc.raw")
    figures = {}
    for pin, outputs in pins.FIRST_CELL_OUTPUTS.items():
        levels = [currents.input_levels(sweep["v(in)"], sweep[output]) for output in outputs]
        figures[f"vil_{pin}_v"] = min(low for low, _ in levels)
        figures[f"vih_{pin}_v"] = max(high for _, high in levels)
    return figures


def pin_cap_figures(folder):
    figures = {}
    for pin in pins.FIRST_CELL_OUTPUTS:
        values = []
        for state in ("low", "high"):
            plot = raw.read_one(folder / f"pins_ac_{state}_{pin}.raw")
            values.extend(currents.capacitance(plot.scale, plot[f"i(v{pin})"]))
        figures[f"cin_{pin}_ff"] = 1e15 * max(values)
    return figures


def overrange_figures(folder):
    plot = raw.read_one(folder / "overrange.raw")
    edges, values = samples(plot.scale, plot["v(held)"], plot["v(strobe)"], threshold())
    levels = value_at(plot.scale, plot["v(dc)"], edges)
    tracked = value_at(plot.scale, plot["v(vout)"], edges)
    return overrange.figures(levels, values, tracked, FULL_SCALE_FF, float(environment("SIGNOFF_VREF")),
                             SETTLE_TOLERANCE_PCT)


BENCHES = {"settle": settle_figures, "noise": noise_figures, "inl": inl_figures, "wake": wake_figures,
           "supply": supply_figures, "pins": pins_figures, "pin_cap": pin_cap_figures,
           "overrange": overrange_figures}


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
