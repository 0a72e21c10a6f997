import shutil

import pytest

from hinge_sense import model_bench
from hinge_sense.waveform import MeasurementError

IDEAL = {"VREF_V": 0.9, "VR_V": 0.9, "C2_FF": 200.0, "VOS_MV": 0.0, "BETA": 0.05, "LOOP_GAIN": 1e9,
         "GAIN_K2": 0.0, "GAIN_K3": 0.0, "TAU_NS": 10.0, "NOISE": 0}
ENDS = ["+steps=3", "+low_ff=-100", "+high_ff=100"]


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def transfer(tmp_path, plusargs=ENDS, **changes):
    pairs = model_bench.run_model({**IDEAL, **changes}, tmp_path, plusargs=plusargs)
    return dict(zip(pairs[:, 0], pairs[:, 1]))


def test_model_of_ideal_readout(tmp_path):
    out = transfer(tmp_path)
    assert out[-100.0] == pytest.approx(0.45, abs=1e-6)
    assert out[0.0] == pytest.approx(0.9, abs=1e-6)
    assert out[100.0] == pytest.approx(1.35, abs=1e-6)


def test_model_gain_follows_c2_and_offset(tmp_path):
    out = transfer(tmp_path, C2_FF=400.0, VOS_MV=-2.0)
    assert out[100.0] - out[-100.0] == pytest.approx(0.45, abs=1e-6)
    assert out[0.0] == pytest.approx(0.898, abs=1e-6)


def test_model_finite_loop_gain(tmp_path):
    out = transfer(tmp_path, LOOP_GAIN=100.0)
    assert out[100.0] - out[-100.0] == pytest.approx(0.9 / 1.01, abs=1e-6)


def test_model_shape_bends_both_ends_alike(tmp_path):
    # A second-order input error pulls both ends the same way: down for a positive k2.
    out = transfer(tmp_path, LOOP_GAIN=100.0, GAIN_K2=0.5)
    bend = 0.5 * (out[100.0] + out[-100.0]) - out[0.0]
    assert bend == pytest.approx(-0.5 * 0.45 ** 2 / 101.0, rel=0.02)


def test_model_without_full_scale_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transfer(tmp_path, plusargs=["+steps=3"])
