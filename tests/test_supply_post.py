import numpy as np
import pytest

from conftest import CASES
from hinge_sense import pins, post
from rawwrite import write_raw

VDD = 1.8
FS = post.FULL_SCALE_FF


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "SEQUENCER_NETLIST", CASES / "pins_sequencer.spice")
    return tmp_path


def figures(capsys, bench):
    assert post.main([bench]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def spikes(time, base, height, width=5e-9):
    """base, with height added for width in the middle of each microsecond."""
    return base + height * (((time - 0.5e-6) % 1e-6) < width)


def write_supply(folder, ready_at=3e-6, held=(FS, 0.0, -FS)):
    time = np.arange(0, 12001) * 1e-9
    windows = list(post.HELD.values())
    dc = np.where(time < windows[0][0], FS * np.sign(np.sin(np.pi * time / 1e-6) + 1e-9), 0.0)
    vref = np.zeros_like(time)
    for (start, stop), level, charge in zip(windows, held, (-100e-15, 10e-15, 110e-15)):
        inside = (time >= start - 0.2e-6) & (time <= stop)
        dc[inside] = level
        vref[inside] = -charge / 1e-6
    write_raw(folder / "supply_run.raw", {
        "time": time,
        "i(vdd)": -spikes(time, 0.75e-3, 1e-3),
        "i(vibias)": np.full_like(time, -10e-6),
        "i(v.xh.vvr)": np.full_like(time, -2e-6),
        "i(v.xh.vvref)": vref,
        "v(ready)": np.where(time > ready_at, VDD, 0.0),
        "v(dc)": dc})
    time = np.arange(0, 6001) * 1e-9
    running = time < 3e-6
    write_raw(folder / "supply_pd.raw", {
        "time": time,
        "i(vdd)": -np.where(running, spikes(time, 0.2e-6, 300e-6, 2e-9), 1.5e-9),
        "i(vibias)": np.full_like(time, -4e-12),
        "v(ready)": np.zeros_like(time)})


def test_supply_figures(run, capsys):
    write_supply(run)
    result = figures(capsys, "supply")
    assert result["ivdd_ua"] == pytest.approx(755, rel=1e-3)
    assert result["ivdd_peak_ma"] == pytest.approx(1.75)
    assert result["ivdd_peak10_ma"] == pytest.approx(1.25, rel=1e-3)
    assert result["iibias_ua"] == pytest.approx(10)
    for name in ("pos", "zero", "neg"):
        assert result[f"qvr_{name}_fc"] == pytest.approx(2000, rel=1e-3)
    assert result["qvref_pos_fc"] == pytest.approx(-100, rel=1e-2)
    assert result["qvref_zero_fc"] == pytest.approx(10, rel=1e-2)
    assert result["qvref_neg_fc"] == pytest.approx(110, rel=1e-2)
    assert result["ivr_ua"] == pytest.approx(2.0, rel=1e-3)
    assert result["ivref_ua"] == pytest.approx(0.11, rel=1e-2)
    assert result["ipd_ua"] == pytest.approx(0.2 + 300 * 2e-3, rel=1e-2)
    assert result["ipd_peak_ua"] == pytest.approx(300.2)
    assert result["ipd_peak10_ua"] == pytest.approx(0.2 + 300 * 0.2, rel=1e-2)
    assert result["istop_na"] == pytest.approx(1.5)
    assert result["ipd_ibias_pa"] == pytest.approx(4)


def test_late_ready_fails(run, capsys):
    write_supply(run, ready_at=5.5e-6)
    assert post.main(["supply"]) == 1
    assert "ready" in capsys.readouterr().err


def test_swapped_held_dc_fails(run, capsys):
    write_supply(run, held=(-FS, 0.0, FS))
    assert post.main(["supply"]) == 1
    assert "dC" in capsys.readouterr().err


def write_sweep(folder, thresholds):
    vin = np.linspace(0, VDD, 1801)
    vectors = {"v(v-sweep)": vin, "v(in)": vin}
    for output in sorted({o for outputs in pins.FIRST_CELL_OUTPUTS.values() for o in outputs}):
        level = thresholds.get(output, 0.8)
        vectors[output] = 0.9 - 0.9 * np.tanh(40 * (vin - level))
    write_raw(folder / "pins_dc.raw", vectors, plotname="DC transfer characteristic")


def test_pins_take_the_widest_of_the_first_cells(run, capsys):
    write_sweep(run, {"v(xbias_pd.pdb)": 0.7, "v(xota_pd.pdb)": 0.95})
    result = figures(capsys, "pins")
    spread = np.arctanh(0.8) / 40
    assert result["vil_pd_v"] == pytest.approx(0.7 - spread, abs=1e-3)
    assert result["vih_pd_v"] == pytest.approx(0.95 + spread, abs=1e-3)
    assert result["vil_clk_v"] == pytest.approx(0.8 - spread, abs=1e-3)
    assert len(result) == 2 * len(pins.FIRST_CELL_OUTPUTS)


def test_pins_fail_without_the_flow_netlist(run, capsys, monkeypatch):
    write_sweep(run, {})
    monkeypatch.setattr(post, "SEQUENCER_NETLIST", run / "missing.spice")
    assert post.main(["pins"]) == 1


def test_pin_capacitance_is_the_larger_state(run, capsys):
    frequency = np.array([1e6])
    for pin in pins.FIRST_CELL_OUTPUTS:
        for state, farad in (("low", 10e-15), ("high", 12e-15)):
            current = -2j * np.pi * frequency * farad
            write_raw(run / f"pins_ac_{state}_{pin}.raw", {"frequency": frequency, f"i(v{pin})": current},
                      plotname="AC Analysis", complex_values=True)
    result = figures(capsys, "pin_cap")
    assert result["cin_pd_ff"] == pytest.approx(12)
    assert len(result) == len(pins.FIRST_CELL_OUTPUTS)
