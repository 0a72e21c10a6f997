import numpy as np
import pytest

from hinge_sense import raw


def rc_answer(time):
    return np.where(time > 1.001e-6, 1 - np.exp(-(time - 1.001e-6) / 1e-6), 0.0)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_rc_step(rc_raw, name):
    plot = raw.read_one(rc_raw / name)
    assert plot.variables[0] == "time"
    time, out = plot.scale, plot["v(out)"]
    assert time[-1] == pytest.approx(6e-6)
    late = time > 1.2e-6
    assert np.max(np.abs(out[late] - rc_answer(time[late]))) < 5e-3
    assert plot["V(IN)"][-1] == pytest.approx(1.0)


def test_binary_and_ascii_agree(rc_raw):
    binary = raw.read_one(rc_raw / "rc_binary.raw")
    ascii_plot = raw.read_one(rc_raw / "rc_ascii.raw")
    assert np.allclose(binary["v(out)"], ascii_plot["v(out)"], atol=1e-9)


def test_complex_ac(rc_raw):
    plot = raw.read_one(rc_raw / "rc_ac.raw")
    frequency = plot.scale
    assert np.isrealobj(frequency)
    pole = 1 / (2 * np.pi * 1e-6)
    expected = 1 / np.abs(1 + 1j * frequency / pole)
    assert np.allclose(np.abs(plot["v(out)"]), expected, rtol=1e-3)


def test_truncated_file_fails(rc_raw, tmp_path):
    data = (rc_raw / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read(cut)


def test_truncated_ascii_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_ascii.raw").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:len(text) // 2]) + "\n")
    with pytest.raises(raw.RawFileError):
        raw.read(cut)


def test_garbled_header_fails(rc_raw, tmp_path):
    data = (rc_raw / "rc_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No Points?", 1))
    with pytest.raises(raw.RawFileError):
        raw.read(garbled)


def test_garbled_value_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_ascii.raw").read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.splitlines()
    lines[5] = "\tnot-a-number"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(raw.RawFileError, match="garbled"):
        raw.read(garbled)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="missing"):
        raw.read(tmp_path / "none.raw")


def test_missing_vector_fails(rc_raw):
    plot = raw.read_one(rc_raw / "rc_binary.raw")
    with pytest.raises(KeyError):
        plot["v(vout)"]


def test_garbled_variable_count_fails(rc_raw, tmp_path):
    data = (rc_raw / "rc_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: x3", 1))
    with pytest.raises(raw.RawFileError, match="variable count"):
        raw.read(garbled)
