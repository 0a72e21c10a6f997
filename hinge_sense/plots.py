"""Datasheet plots from one run of the inl, settle, noise and wake benches at one corner.

Usage: python3 -m hinge_sense.plots RUN_SPEC_FOLDER CORNER OUT_FOLDER
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import inl, raw  # noqa: E402
from .post import INL_STEPS, printed  # noqa: E402
from .waveform import MeasurementError, crossings, samples  # noqa: E402

THRESHOLD = 0.9
SIZE = (6.0, 3.6)


def folder_of(spec, bench, corner):
    folders = sorted((spec / bench).glob(f"{corner}*"))
    if not folders:
        raise MeasurementError(f"no run of {bench} at {corner} in {spec}")
    return folders[0]


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# TRANSFER AND INL

def transfer(spec, corner, out, caption):
    plot = raw.read_one(folder_of(spec, "inl", corner) / "inl.raw")
    edges, values = samples(plot.scale, plot["v(held)"], plot["v(strobe)"], THRESHOLD)
    levels = np.interp(edges, plot.scale, plot["v(dc)"])
    chosen = inl.steps_from_schedule(levels, INL_STEPS, 0.5)
    levels, values = levels[chosen], values[chosen]
    error, gain, intercept = inl.best_fit_inl(levels, values)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(levels, values, "o", ms=4)
    left.plot(levels, gain * levels + intercept, "-", lw=0.8)
    left.set(xlabel="dC (fF)", ylabel="held output (V)", title="Transfer")
    right.plot(levels, 1e3 * (values - gain * levels - intercept), "o-", ms=4)
    right.axhline(2.25, color="r", lw=0.8, ls="--")
    right.axhline(-2.25, color="r", lw=0.8, ls="--")
    right.set(xlabel="dC (fF)", ylabel="from best-fit line (mV)", title=f"INL {1e3 * error:.2f} mV")
    save(figure, out / "transfer_inl.png", caption)


# SETTLING

def settling_step(spec, corner, out, caption):
    plot = raw.read_one(folder_of(spec, "settle", corner) / "settle_pos.raw")
    time, vout, strobe, request = plot.scale, plot["v(vout)"], plot["v(strobe)"], plot["v(phase_req)"]
    falls = crossings(time, strobe, THRESHOLD, -1)
    starts = crossings(time, request, THRESHOLD, -1)
    start = starts[starts < falls[-2]][-1]
    # settled vout 10 ns before the long phase 2 ends, clear of the next stage's kick
    final = np.interp(falls[-1] - 10e-9, time, vout)
    inside = (time >= start - 20e-9) & (time <= falls[-2] + 20e-9)
    step = final - np.interp(start, time, vout)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(1e9 * (time[inside] - start), vout[inside], lw=0.8)
    left.set(xlabel="time from phase_req falling (ns)", ylabel="vout (V)", title="Phase-2 step, +100 fF")
    error = 100 * np.abs(vout[inside] - final) / abs(step)
    right.semilogy(1e9 * (time[inside] - start), np.maximum(error, 1e-4), lw=0.8)
    right.axhline(0.1, color="r", lw=0.8, ls="--")
    right.axvline(1e9 * (falls[-2] - start), color="0.5", lw=0.8, ls=":")
    right.set(xlabel="time from phase_req falling (ns)", ylabel="error against settled vout (%)",
              title="Settling error", ylim=(1e-4, 200))
    save(figure, out / "settling.png", caption)


# NOISE

def noise_terms(spec, corner, out, caption):
    values = printed(folder_of(spec, "noise", corner) / "post.log")
    names = [("noise_p1_ff", "phase-1 OTA\nheld on sense"), ("noise_p2_ff", "phase-2 OTA\nat vout"),
             ("noise_ktc_ff", "kT/C of C2,\nC_X and C_R"), ("noise_ff", "total")]
    missing = [name for name, _ in names if name not in values]
    if missing:
        raise MeasurementError(f"noise post.log has no {', '.join(missing)}")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar([label for _, label in names], [values[name] for name, _ in names],
             color=["C0", "C0", "C0", "C1"])
    axis.axhline(0.4, color="r", lw=0.8, ls="--")
    axis.set(ylabel="input-referred (fF rms)", title="Noise estimate by contribution, 105 C")
    save(figure, out / "noise_terms.png", caption)


# WAKE-UP

def wake_up(spec, corner, out, caption):
    plot = raw.read_one(folder_of(spec, "wake", corner) / "wake_early.raw")
    time = plot.scale
    edges, values = samples(time, plot["v(held)"], plot["v(strobe)"], THRESHOLD)
    released = crossings(time, plot["v(pd)"], THRESHOLD, -1)
    ready = crossings(time, plot["v(ready)"], THRESHOLD, 1)
    if released.size != 1 or ready.size != 1:
        raise MeasurementError("wake_early: pd must fall once and ready rise once")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    upper.plot(1e6 * time, plot["v(pd)"], lw=0.8, label="pd")
    upper.plot(1e6 * time, plot["v(ready)"], lw=0.8, label="ready")
    upper.set(ylabel="V")
    upper.legend(fontsize=7, loc="center right")
    settled = values[-1]
    lower.plot(1e6 * edges, 100 * (values - settled) / 0.45, "o-", ms=3, lw=0.8)
    lower.axhline(0.1, color="r", lw=0.8, ls="--")
    lower.axhline(-0.1, color="r", lw=0.8, ls="--")
    lower.axvline(1e6 * ready[0], color="0.5", lw=0.8, ls=":")
    lower.set(xlabel="time (us)", ylabel="sample error (% of 0.45 V)", ylim=(-1, 1),
              title="Wake-up, count = 3")
    save(figure, out / "wake.png", caption)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    spec, corner, out = Path(argv[0]), argv[1], Path(argv[2])
    caption = f"signoff sim, {corner}, extracted core; {spec}"
    try:
        for draw in (transfer, settling_step, noise_terms, wake_up):
            draw(spec, corner, out, caption)
    except (MeasurementError, raw.RawFileError, KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
