"""Records too long for CI, run on the readout model with parameters from the model bench.

Usage: python3 -m hinge_sense.records {linearity,noise}
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import inl, spectrum
from .model_bench import MODEL_PARAMETERS, run_model, sweep_arguments
from .post import printed
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hinge_sense.toml"
LIMITS = ROOT / "signoff/hinge_sense.limits.toml"
BUILD = ROOT / "build" / "records"

LINEARITY_STEPS = 201
NOISE_SAMPLES = 1 << 20
NOISE_SEGMENT = 1 << 16
NOISE_TEMP_C = 105
BAND_HZ = 100.0
SAMPLE_RATE = 1e6
FULL_SCALE_V = 0.45


# LOCKED LIMITS AND CORNERS

def locked():
    data = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    return [corner["name"] for corner in data["corner"]], rows


# MODEL PARAMETERS

def bench_figures(corners, out, at=None):
    """Runs the model bench at each corner through signoff and reads what it printed."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "--out", str(out),
               "-j", str(len(corners))]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and not (out / "spec").is_dir():
        raise MeasurementError(f"signoff sim failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for corner in corners:
        folders = [folder for folder in (out / "spec" / "model").glob(f"{corner}*")
                   if re.fullmatch(rf"{corner}(_temp_[0-9.]+)?", folder.name)]
        if len(folders) != 1:
            raise MeasurementError(f"no single run folder of the model bench at {corner}")
        values = printed(folders[0] / "command.log")
        missing = [name for name in MODEL_PARAMETERS if name.lower() not in values]
        if missing or "error_mv" not in values:
            raise MeasurementError(f"model bench at {corner} printed no {', '.join(missing) or 'error_mv'}")
        figures[corner] = values
    return figures


def parameters_of(values):
    return {name: values[name.lower()] for name in MODEL_PARAMETERS}


# PROVENANCE

def provenance(document):
    def output(words):
        return subprocess.run(words, cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    changed = [line for line in output(["git", "status", "--porcelain"]).splitlines()
               if not line.endswith(document)]
    state = "a clean tree" if not changed else f"a dirty tree ({len(changed)} paths changed or untracked)"
    return f"commit {output(['git', 'rev-parse', '--short', 'HEAD'])}, {state}, on {output(['date', '-u', '+%F'])}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


# LINEARITY

def linearity():
    corners, rows = locked()
    limit = rows["inl"]["max"]
    agreement = rows["model_agreement"]["max"]
    figures = bench_figures(corners, BUILD / "linearity")
    lines = []
    for corner in corners:
        folder = BUILD / "linearity" / corner
        folder.mkdir(parents=True, exist_ok=True)
        pairs = run_model({**parameters_of(figures[corner]), "NOISE": 0}, folder, "linearity",
                          sweep_arguments(LINEARITY_STEPS))
        if pairs.shape[0] != LINEARITY_STEPS:
            raise MeasurementError(f"{corner}: the model gave {pairs.shape[0]} of {LINEARITY_STEPS} steps")
        error, gain, _ = inl.best_fit_inl(pairs[:, 0], pairs[:, 1])
        values = figures[corner]
        lines.append((corner, f"{values['c2_ff']:.2f}", f"{values['loop_gain']:.0f}", f"{1e3 * gain:.4f}",
                      f"{1e3 * error:.3f}", "met" if 1e3 * error <= limit else "missed",
                      f"{values['error_mv']:.3f}", "met" if values["error_mv"] <= agreement else "missed"))
    return "\n".join([
        "# Model linearity record",
        "",
        f"Written by `make linearity` (`python3 -m hinge_sense.records linearity`) from {provenance('doc/linearity.md')}.",
        "The model bench ran at every locked corner through `signoff sim` on the extracted core, and",
        f"the readout model then ran {LINEARITY_STEPS} steps of dC from -100 to +100 fF under the sequencer's",
        "RTL, without its noise. These are figures of the model, not of the transistors.",
        "",
        "The model's only term that is not linear is the OTA's finite gain, which falls with the output's",
        "move: its open-loop DC sweep gives the shape, and the loop bench the phase-2 loop gain at vref.",
        "This record shows that term's share of the INL, of vout as strobe falls, and nothing of the",
        "next stage's own charge, which the inl row's held samples include.",
        "",
        table(["Corner", "C2 (fF)", "Loop gain (V/V)", "Gain (mV/fF)", f"Model INL, {LINEARITY_STEPS} steps (mV)",
               f"Against {limit} mV", "Model against transistors, 11 steps (mV)", f"Against {agreement} mV"],
              lines),
        "",
    ])


# NOISE

def noise_record():
    corners, rows = locked()
    limit = rows["noise"]["max"]
    figures = bench_figures(corners, BUILD / "noise", at=f"temp={NOISE_TEMP_C}")
    lines = []
    for corner in corners:
        folder = BUILD / "noise" / corner
        folder.mkdir(parents=True, exist_ok=True)
        values = figures[corner]
        pairs = run_model({**parameters_of(values), "NOISE": 1, "SEED": 1}, folder, "noise",
                          ["+steps=1", "+low_ff=0", "+high_ff=0", f"+per_step={NOISE_SAMPLES}"])
        if pairs.shape[0] != NOISE_SAMPLES:
            raise MeasurementError(f"{corner}: the model gave {pairs.shape[0]} of {NOISE_SAMPLES} samples")
        to_ff = values["c2_ff"] / values["vr_v"]
        record_ff = to_ff * spectrum.rms(pairs[:, 1])
        band_v = spectrum.band_rms(pairs[:, 1], SAMPLE_RATE, BAND_HZ, NOISE_SEGMENT)
        range_db = spectrum.dynamic_range_db(FULL_SCALE_V, band_v)
        lines.append((corner, f"{values['noise_ff']:.4f}", f"{record_ff:.4f}",
                      f"{100 * (record_ff / values['noise_ff'] - 1):+.1f}",
                      "met" if record_ff <= limit else "missed",
                      f"{1e6 * band_v:.2f}", f"{range_db:.1f}"))
    return "\n".join([
        "# Model noise record",
        "",
        f"Written by `make noise-record` (`python3 -m hinge_sense.records noise`) from {provenance('doc/noise_record.md')}.",
        f"The model bench ran at every locked corner at {NOISE_TEMP_C} C through `signoff sim` on the extracted",
        f"core, and the readout model then took {NOISE_SAMPLES} samples at dC = 0 and 1 MS/s under the",
        "sequencer's RTL, with its noise drawn from seed 1. The estimate is the noise row's: .noise of the",
        "phase-1 and phase-2 loops plus kT/C of C2, C_X and C_R, from the same bench run. The record's",
        "rms is referred to the input through the model's C2. These are figures of the model.",
        "",
        f"The band noise is integrated from averaged Hann spectra of {NOISE_SEGMENT}-sample segments",
        f"(15.3 Hz bins) up to {BAND_HZ:.0f} Hz, and the dynamic range sets it against a full-scale sine of",
        f"{FULL_SCALE_V} V peak.",
        "",
        table(["Corner", "Estimate (fF rms)", "Record (fF rms)", "Record against estimate (%)",
               f"Record against {limit} fF", f"Noise in {BAND_HZ:.0f} Hz (uV rms)",
               f"Dynamic range in {BAND_HZ:.0f} Hz (dB)"], lines),
        "",
    ])


RECORDS = {"linearity": (linearity, "doc/linearity.md"), "noise": (noise_record, "doc/noise_record.md")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in RECORDS:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    make, document = RECORDS[argv[0]]
    try:
        text = make()
    except (MeasurementError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (ROOT / document).write_text(text)
    print(f"records: wrote {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
