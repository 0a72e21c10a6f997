import math

import numpy as np
import pytest

from hinge_sense import post
from rawwrite import write_raw
from waves import VDD, VREF, conversion, square

LONG = [(0.6e-6 + k * 1e-6, 1.0e-6 + k * 1e-6) for k in range(9)] + [(9.6e-6, 13.6e-6)]


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_VR", "0.9")
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    return tmp_path


def figures(capsys, bench):
    assert post.main([bench]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def write_settle(folder, name, step, tau, phases=LONG):
    time, vout, held, strobe, phase_req = conversion(phases, step, tau)
    write_raw(folder / name, {"time": time, "v(vout)": vout, "v(held)": held,
                              "v(strobe)": strobe, "v(phase_req)": phase_req})


def write_log(folder, memory_run=1):
    (folder / "run.log").write_text(f"ngspice output\nmemory_run = {memory_run}\n")


def write_memory(folder, memory, tau=40e-9):
    write_settle(folder, "settle_memory.raw", [-0.45] * 8 + [0.45 + memory], tau, LONG[:9])


@pytest.mark.parametrize("taus", [(80e-9, 40e-9), (40e-9, 80e-9)])
def test_settle_takes_worst_polarity(run, capsys, taus):
    write_settle(run, "settle_pos.raw", 0.45, taus[0])
    write_settle(run, "settle_neg.raw", -0.45, taus[1])
    write_memory(run, 0.0)
    write_log(run)
    result = figures(capsys, "settle")
    assert result["error_pct"] == pytest.approx(100 * math.exp(-5), rel=0.02)


@pytest.mark.parametrize("memory", [0.15e-3, -0.05e-3])
def test_settle_memory(run, capsys, memory):
    write_settle(run, "settle_pos.raw", 0.45, 40e-9)
    write_settle(run, "settle_neg.raw", -0.45, 40e-9)
    write_memory(run, memory)
    write_log(run)
    result = figures(capsys, "settle")
    assert result["memory_mv"] == pytest.approx(1e3 * memory, rel=0.02)


def test_settle_missing_memory_fails(run, capsys):
    write_settle(run, "settle_pos.raw", 0.45, 40e-9)
    write_settle(run, "settle_neg.raw", -0.45, 40e-9)
    write_log(run)
    assert post.main(["settle"]) == 1
    assert "settle_memory.raw" in capsys.readouterr().err


def test_settle_without_memory_run(run, capsys):
    write_settle(run, "settle_pos.raw", 0.45, 40e-9)
    write_settle(run, "settle_neg.raw", -0.45, 40e-9)
    write_log(run, 0)
    result = figures(capsys, "settle")
    assert "memory_mv" not in result and result["error_pct"] > 0


@pytest.mark.parametrize("log", [None, "memory_run = 2\n", "memory_run = yes\n"])
def test_settle_memory_run_unread_fails(run, capsys, log):
    write_settle(run, "settle_pos.raw", 0.45, 40e-9)
    write_settle(run, "settle_neg.raw", -0.45, 40e-9)
    write_memory(run, 0.0)
    if log is not None:
        (run / "run.log").write_text(log)
    assert post.main(["settle"]) == 1


def test_settle_swapped_sign_fails(run, capsys):
    write_settle(run, "settle_pos.raw", -0.45, 40e-9)
    write_settle(run, "settle_neg.raw", 0.45, 40e-9)
    write_memory(run, 0.0)
    write_log(run)
    assert post.main(["settle"]) == 1
    assert "wrong sign" in capsys.readouterr().err


def test_settle_missing_file_fails(run, capsys):
    write_settle(run, "settle_pos.raw", 0.45, 40e-9)
    assert post.main(["settle"]) == 1


def test_settle_truncated_file_fails(run, capsys):
    write_settle(run, "settle_pos.raw", 0.45, 40e-9)
    write_settle(run, "settle_neg.raw", -0.45, 40e-9)
    write_memory(run, 0.0)
    write_log(run)
    data = (run / "settle_neg.raw").read_bytes()
    (run / "settle_neg.raw").write_bytes(data[:len(data) // 2])
    assert post.main(["settle"]) == 1
    assert "truncated" in capsys.readouterr().err


def inl_wave(gain_per_ff, bow_v):
    levels = np.linspace(-100, 100, 11)
    phases = [(0.6e-6 + k * 1e-6, 1.0e-6 + k * 1e-6) for k in range(11)]
    x = levels / 100
    steps = gain_per_ff * levels + bow_v * x ** 2
    time, vout, held, strobe, phase_req = conversion(phases, steps, 5e-9)
    dc = np.full_like(time, levels[0])
    for k in range(1, 11):
        dc[time >= phases[k][0] - 0.3e-6] = levels[k]
    return {"time": time, "v(held)": held, "v(strobe)": strobe, "v(dc)": dc}


def test_inl_known_bow(run, capsys):
    write_raw(run / "inl.raw", inl_wave(4.5e-3, 2e-3))
    result = figures(capsys, "inl")
    x = np.linspace(-1, 1, 11)
    assert result["inl_mv"] == pytest.approx(2.0 * (1 - np.mean(x ** 2)), rel=1e-3)
    assert result["gain_mv_per_ff"] == pytest.approx(4.5, rel=1e-3)


def test_inl_swapped_sign_of_dc_fails(run, capsys):
    write_raw(run / "inl.raw", inl_wave(-4.5e-3, 0.0))
    assert post.main(["inl"]) == 1
    assert "inverted" in capsys.readouterr().err


def test_inl_garbled_file_fails(run, capsys):
    write_raw(run / "inl.raw", inl_wave(4.5e-3, 0.0))
    data = (run / "inl.raw").read_bytes().replace(b"Variables:", b"Varia bles", 1)
    (run / "inl.raw").write_bytes(data)
    assert post.main(["inl"]) == 1


def wake_wave(pd_fall, ready_rise, errors):
    """Samples at 1 us spacing after pd falls, each errors[k] of FS short of 1.35 V."""
    phases = [(pd_fall + 0.6e-6 + k * 1e-6, pd_fall + 1.0e-6 + k * 1e-6) for k in range(len(errors))]
    steps = 0.45 * (1 - np.asarray(errors))
    time, vout, held, strobe, phase_req = conversion(phases, steps, 2e-9)
    pd = VDD - square(time, [pd_fall], [time[-1] + 1])
    ready = square(time, [ready_rise], [time[-1] + 1])
    return {"time": time, "v(held)": held, "v(strobe)": strobe, "v(pd)": pd, "v(ready)": ready}


SLOW = [0.3, 0.05, 0.01, 0.004, 0.0005, 0, 0, 0]
FAST = [0.3, 0.0008, 0.0004, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_wake_takes_worst_alignment(run, capsys, order):
    write_raw(run / "wake_early.raw", wake_wave(0.2e-6, 2.5e-6, order[0]))
    write_raw(run / "wake_late.raw", wake_wave(0.2e-6, 2.5e-6, order[1]))
    result = figures(capsys, "wake")
    assert result["wake_us"] == pytest.approx(5.0, abs=0.01)
    # READY at 2.5 us flags the sample ending at 3.2 us: 1% short in SLOW
    assert result["ready_error_pct"] == pytest.approx(1.0, rel=0.01)


def test_wake_without_ready_fails(run, capsys):
    wave = wake_wave(0.2e-6, 2.5e-6, FAST)
    wave["v(ready)"] = np.zeros_like(wave["time"])
    write_raw(run / "wake_early.raw", wave)
    write_raw(run / "wake_late.raw", wave)
    assert post.main(["wake"]) == 1
    assert "ready rises 0 times" in capsys.readouterr().err


def write_noise(folder, p1_density, p2_density, log):
    frequency = np.logspace(1, 10, 181)
    for name, density in (("noise_p1.raw", p1_density), ("noise_p2.raw", p2_density)):
        write_raw(folder / name, {"frequency": frequency, "onoise_spectrum": np.full(181, density)},
                  plotname="Noise Spectral Density Curves")
    (folder / "run.log").write_text(log)


NOISE_LOG = "c2_ff = 2.000000e+02\ncsense_ff = 2.700000e+03\nsensor_electrode_ff = {electrode}\n"


def test_noise_known_white_spectra(run, capsys):
    band = 1e10 - 10
    write_noise(run, 1e-9, 2e-9, NOISE_LOG.format(electrode=1000))
    result = figures(capsys, "noise")
    assert result["noise_p1_ff"] == pytest.approx(1e-9 * math.sqrt(band) * 2.7e-12 / 0.9 * 1e15, rel=1e-3)
    assert result["noise_p2_ff"] == pytest.approx(2e-9 * math.sqrt(band) * 0.2e-12 / 0.9 * 1e15, rel=1e-3)
    assert result["noise_ktc_ff"] == pytest.approx(0.119, abs=0.002)


def test_noise_ktc_follows_the_simulated_sensor(run, capsys):
    # kT/C on C2 + C_X + C_R at 105 C: 1.2 pF with 0.5 pF electrodes, against 2.2 pF
    write_noise(run, 1e-9, 2e-9, NOISE_LOG.format(electrode=500))
    result = figures(capsys, "noise")
    assert result["noise_ktc_ff"] == pytest.approx(0.119 * math.sqrt(1.2 / 2.2), abs=0.002)


def test_noise_missing_capacitance_fails(run, capsys):
    write_noise(run, 1e-9, 2e-9, "c2_ff = 2.000000e+02\n")
    assert post.main(["noise"]) == 1
    assert "csense_ff" in capsys.readouterr().err


@pytest.mark.parametrize("log", ["c2_ff = 2.000000e+02\ncsense_ff = 2.700000e+03\n", NOISE_LOG.format(electrode=-500)])
def test_noise_sensor_unread_fails(run, capsys, log):
    write_noise(run, 1e-9, 2e-9, log)
    assert post.main(["noise"]) == 1
    assert "sensor_electrode_ff" in capsys.readouterr().err


def test_unknown_bench_is_refused(run):
    assert post.main(["nokit"]) == 2


# BENCH PARAMETERS

def test_bench_parameter_is_read(tmp_path):
    parts = tmp_path / "parts.spice"
    parts.write_text("* parts\n.param sensor_electrode_ff=1000\n.param full_scale_ff = 120\n")
    assert post.bench_parameter("sensor_electrode_ff", parts) == 1000.0
    assert post.bench_parameter("full_scale_ff", parts) == 120.0


def test_bench_sensor_of_the_project():
    assert post.SENSOR_F == pytest.approx(2e-12)
    assert post.FULL_SCALE_FF == pytest.approx(100.0)
    assert post.INL_STEPS[0] == -post.FULL_SCALE_FF and post.INL_STEPS[-1] == post.FULL_SCALE_FF


@pytest.mark.parametrize("text", ["", ".param full_scale_ff=100\n.param full_scale_ff=120\n",
                                  ".param full_scale_ff={2*50}\n", "* .param full_scale_ff=100\n"])
def test_bench_parameter_missing_twice_or_garbled_fails(tmp_path, text):
    parts = tmp_path / "parts.spice"
    parts.write_text(text)
    with pytest.raises(post.MeasurementError):
        post.bench_parameter("full_scale_ff", parts)


def test_bench_parameter_of_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasurementError):
        post.bench_parameter("full_scale_ff", tmp_path / "none.spice")
