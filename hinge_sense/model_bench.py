"""Model bench: block runs give the readout model its parameters, then the model predicts vout as
strobe falls over the inl bench's steps, and its largest difference from the transistors is printed.

Usage: python3 -m hinge_sense.model_bench
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import inl, noise, raw, settling
from .model_fit import (edge_delays, effective_time_constant, largest_difference, open_loop_shape,
                        read_transfer, time_constant)
from .post import FULL_SCALE_FF, INL_STEPS, SENSOR_F, environment, logged, run_folder, threshold
from .waveform import MeasurementError, crossings, samples

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL_SOURCES = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
                 ROOT / "rtl/hs_sequencer.sv", ROOT / "model/hs_readout.sv",
                 ROOT / "model/transfer_tb.sv"]
TOP_LEVEL = ROOT / "build/hinge_sense_wired.spice"
BENCH_PARTS = ROOT / "benches/lib/bench_parts.spice"
# The OTA's shape is fitted over the output's moves, a little beyond full scale.
SHAPE_SPAN_V = 0.5
# The next stage's switch has already kicked vout by up to 1.3 mV at strobe's mid-swing crossing,
# so vout is read as strobe begins to fall, 2 ns before that crossing; the offset bench does the same.
BEFORE_STROBE_S = 2e-9
MODEL_PARAMETERS = ("VREF_V", "VR_V", "C2_FF", "VOS_MV", "BETA", "LOOP_GAIN", "GAIN_K2", "GAIN_K3",
                    "TAU_NS", "P2_DELAY_NS", "STROBE_DELAY_NS", "TEMP_C", "SENSOR_FF", "CSENSE_FF",
                    "NOISE_P1_UV", "NOISE_P2_UV")


# DECKS
# The project's own decks run here as signoff would run them, with the header and the cells
# of this run in place of their own includes.

def top_level_subcircuit():
    """The wired top level and its phase wiring, without the includes of the blocks, which come
    from the run's cells."""
    text = TOP_LEVEL.read_text()
    if re.search(r"^\.subckt hinge_sense\b.*?^\.ends hinge_sense\b", text, re.S | re.M | re.I) is None:
        raise MeasurementError(f"{TOP_LEVEL} has no subcircuit hinge_sense")
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def compose(deck, folder, parameters=None):
    """The deck with the run's header and cells, and the given .param lines set anew."""
    lines = deck.read_text().splitlines()
    for name, value in (parameters or {}).items():
        found = [i for i, line in enumerate(lines) if re.match(rf"\.param\s+{name}\s*=", line, re.I)]
        if len(found) != 1:
            raise MeasurementError(f"{deck.name} has {len(found)} lines '.param {name}=', not one")
        lines[found[0]] = f".param {name}={value}"
    composed = [lines[0],
                f".include {environment('SIGNOFF_HEADER')}",
                f".include {environment('SIGNOFF_NETLIST')}",
                f".include {folder / 'top.spice'}",
                f".include {BENCH_PARTS}"]
    composed += [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join(composed) + "\n"


def simulate(name, folder, parameters=None):
    """Runs benches/NAME.sp in its own folder, with its log as run.log."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / "top.spice").write_text(top_level_subcircuit())
    deck = work / f"{name}.sp"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", work, parameters))
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name} (exit {result.returncode}), see {work}/run.log")
    return work


# PARAMETERS

def step_parameters(work):
    """Both time constants of the long phase 2, and the phase delays."""
    level = threshold()
    main_taus = []
    effective_taus = []
    delays = []
    for polarity in ("pos", "neg"):
        plot = raw.read_one(work / f"settle_{polarity}.raw")
        time, vout, held = plot.scale, plot["v(vout)"], plot["v(held)"]
        strobe, request = plot["v(strobe)"], plot["v(phase_req)"]
        edges, _ = samples(time, held, strobe, level)
        if edges.size < 2:
            raise MeasurementError(f"settle_{polarity}: fewer than two samples")
        long_start = crossings(time, request, level, -1)
        long_start = long_start[long_start < edges[-1]][-1]

        # The next stage's switch kicks vout as strobe falls, so the step ends 10 ns before.
        tau, step = time_constant(time, vout, long_start, edges[-1] - 10e-9)
        if (step > 0) != (polarity == "pos"):
            raise MeasurementError(f"settle_{polarity}: step of {step:+.3f} V has the wrong sign")
        closing, opening, high = edge_delays(time, request, strobe, level, long_start)
        error_pct, _ = settling.step_error_pct(time, vout, held, strobe, request, level)

        main_taus.append(tau)
        effective_taus.append(effective_time_constant(high, error_pct))
        delays.append((closing, opening))
    return max(main_taus), max(effective_taus), np.mean(delays, axis=0)


def noise_parameters(work):
    squares = []
    for phase in ("p1", "p2"):
        plot = raw.read_one(work / f"noise_{phase}.raw")
        squares.append(noise.integrate_density(plot.scale, plot["onoise_spectrum"]))
    return math.sqrt(squares[0]), math.sqrt(squares[1]), logged(work, "csense_ff")


def shape_parameters(work, zero_v):
    """Open-loop gain and shape of the OTA from its DC sweep about the output at dC = 0."""
    plot = raw.read_one(work / "open_loop.raw")
    reference = float(environment("SIGNOFF_VREF"))
    return open_loop_shape(plot["v(vout)"], reference - plot["v(sense)"], zero_v, SHAPE_SPAN_V)


def transistor_sweep(work):
    """vout as strobe begins to fall, and the next stage's held sample, at each step of the inl run."""
    plot = raw.read_one(work / "inl.raw")
    level = threshold()
    edges, held = samples(plot.scale, plot["v(held)"], plot["v(strobe)"], level)
    _, vout = samples(plot.scale, plot["v(vout)"], plot["v(strobe)"], level, delay=-BEFORE_STROBE_S)
    levels = np.interp(edges, plot.scale, plot["v(dc)"])
    chosen = inl.steps_from_schedule(levels, INL_STEPS, 0.5)
    return vout[: edges.size][chosen], held[chosen]


# MODEL

def run_model(parameters, folder, name="transfer", plusargs=()):
    """Compiles the model with its parameters and runs its transfer testbench."""
    binary = folder / f"{name}.vvp"
    output = folder / f"{name}.txt"
    overrides = [f"-Ptransfer_tb.{key}={value}" for key, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "transfer_tb",
                       "-o", str(binary), *overrides, *map(str, MODEL_SOURCES)]
    with open(folder / f"{name}.log", "w") as log:
        for command in (compile_command, ["vvp", "-n", str(binary), f"+out={output}", *plusargs]):
            log.write(" ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise MeasurementError(f"{command[0]} failed (exit {result.returncode}), see {folder}/{name}.log")
    return read_transfer(output)


def simulate_all(folder):
    """The block runs and the transistor sweep at once, one ngspice each."""
    runs = {"settle": {"memory_run": 0, "history": 1}, "offset": {"supply_change": 0}, "noise": None,
            "loop": None, "open_loop": None, "inl": None}
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(simulate, name, folder, parameters) for name, parameters in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def model_parameters(works):
    """The model's parameters, each from a block run other than the inl sweep."""
    drive = float(environment("SIGNOFF_VR"))
    reference = float(environment("SIGNOFF_VREF"))
    temperature = float(environment("SIGNOFF_TEMP"))

    main_tau, tau, (p2_delay, strobe_delay) = step_parameters(works["settle"])
    vos_mv = logged(works["offset"], "vout_offset_mv")
    open_loop_gain, gain_k2, gain_k3 = shape_parameters(works["open_loop"], reference + 1e-3 * vos_mv)
    noise_p1, noise_p2, csense_ff = noise_parameters(works["noise"])

    return {
        "VREF_V": reference, "VR_V": drive, "C2_FF": logged(works["noise"], "c2_ff"), "VOS_MV": vos_mv,
        "BETA": logged(works["loop"], "beta2"), "LOOP_GAIN": 10 ** (logged(works["loop"], "loop2_db") / 20),
        "GAIN_K2": gain_k2, "GAIN_K3": gain_k3, "A0_OPEN_DB": 20 * math.log10(open_loop_gain),
        "TAU_NS": 1e9 * tau, "TAU_MAIN_NS": 1e9 * main_tau, "P2_DELAY_NS": 1e9 * p2_delay,
        "STROBE_DELAY_NS": 1e9 * strobe_delay, "TEMP_C": temperature, "SENSOR_FF": 1e15 * SENSOR_F,
        "CSENSE_FF": csense_ff, "NOISE_P1_UV": 1e6 * noise_p1, "NOISE_P2_UV": 1e6 * noise_p2,
    }


def sweep_arguments(steps=INL_STEPS.size):
    return [f"+steps={steps}", f"+low_ff={-FULL_SCALE_FF}", f"+high_ff={FULL_SCALE_FF}"]


def figures(folder):
    works = simulate_all(folder)
    parameters = model_parameters(works)
    vout, held = transistor_sweep(works["inl"])

    # The transistors make no noise in a transient, so the model is compared without it.
    model_only = {name: parameters[name] for name in MODEL_PARAMETERS}
    pairs = run_model({**model_only, "NOISE": 0}, folder, plusargs=sweep_arguments())
    chosen = inl.steps_from_schedule(pairs[:, 0], INL_STEPS, 0.5)
    model = pairs[chosen, 1]
    error, where = largest_difference(INL_STEPS, model, vout)

    estimate = noise.input_referred_ff(
        (1e-6 * parameters["NOISE_P1_UV"]) ** 2, (1e-6 * parameters["NOISE_P2_UV"]) ** 2,
        1e-15 * parameters["CSENSE_FF"], 1e-15 * parameters["C2_FF"], SENSOR_F,
        parameters["TEMP_C"], parameters["VR_V"])
    return {
        "error_mv": 1e3 * error,
        "error_at_ff": where,
        "span_v": model[-1] - model[0],
        "span_transistors_v": vout[-1] - vout[0],
        "sampler_low_mv": 1e3 * (held[0] - vout[0]),
        "sampler_high_mv": 1e3 * (held[-1] - vout[-1]),
        "noise_ff": estimate["noise_ff"],
        **{name.lower(): value for name, value in parameters.items()},
    }


def main():
    try:
        values = figures(run_folder())
    except (MeasurementError, raw.RawFileError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
