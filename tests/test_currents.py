import numpy as np
import pytest

from hinge_sense import currents, pins
from hinge_sense.waveform import MeasurementError
from conftest import CASES, ROOT

TIME = np.arange(0, 2001) * 1e-9


def pulse(base, height, start, width):
    """base everywhere, height from start for width, on a 0.1 ns grid with straight edges."""
    time = np.arange(0, 2000001) * 1e-12
    level = np.where((time >= start) & (time < start + width), height, base)
    return time, level


def test_mean_and_charge_of_a_ramp():
    current = 1e-3 * TIME / TIME[-1]
    assert currents.charge(TIME, current, 0, 2e-6) == pytest.approx(1e-9)
    assert currents.mean(TIME, current, 1e-6, 2e-6) == pytest.approx(0.75e-3)
    assert currents.mean(TIME, current, 0.5e-6 + 0.3e-9, 1.5e-6) == pytest.approx(0.5e-3, rel=1e-3)


def test_peak_and_ten_ns_mean_of_a_pulse():
    time, current = pulse(1e-3, 10e-3, 500e-9, 5e-9)
    assert currents.peak(time, current, 100e-9, 1900e-9) == pytest.approx(10e-3)
    assert currents.peak_average(time, current, 100e-9, 1900e-9, 10e-9) == pytest.approx(5.5e-3, rel=1e-3)
    assert currents.peak_average(time, current, 100e-9, 1900e-9, 2.5e-9) == pytest.approx(10e-3, rel=1e-3)


def test_pulse_outside_the_window_is_not_counted():
    time, current = pulse(1e-3, 10e-3, 500e-9, 5e-9)
    assert currents.peak(time, current, 600e-9, 1900e-9) == pytest.approx(1e-3)
    assert currents.peak_average(time, current, 600e-9, 1900e-9, 10e-9) == pytest.approx(1e-3)


def test_windows_that_do_not_fit_fail():
    with pytest.raises(MeasurementError):
        currents.mean(TIME, TIME, 1e-6, 3e-6)
    with pytest.raises(MeasurementError):
        currents.charge(TIME, TIME, 1e-6, 1e-6)
    with pytest.raises(MeasurementError):
        currents.peak_average(TIME, TIME, 1e-6, 1.005e-6, 10e-9)
    with pytest.raises(MeasurementError):
        currents.mean(TIME, np.full(TIME.size, np.nan), 0, 1e-6)


def gate(vin, threshold, gain, inverting):
    out = 0.9 + 0.9 * np.tanh(gain * (vin - threshold))
    return 1.8 - out if inverting else out


def test_levels_of_inverting_and_buffering_cells():
    vin = np.linspace(0, 1.8, 1801)
    # tanh reaches 80% of its half swing at atanh(0.8) / gain
    offset = np.arctanh(0.8) / 20
    for inverting in (True, False):
        vil, vih = currents.input_levels(vin, gate(vin, 0.8, 20, inverting))
        assert vil == pytest.approx(0.8 - offset, abs=1e-4)
        assert vih == pytest.approx(0.8 + offset, abs=1e-4)


def test_flat_or_garbled_output_fails():
    vin = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasurementError, match="swings"):
        currents.input_levels(vin, np.full(vin.size, 0.9))
    with pytest.raises(MeasurementError):
        currents.input_levels(vin, np.full(vin.size, np.nan))
    with pytest.raises(MeasurementError):
        currents.input_levels(vin[:1], vin[:1])


def test_capacitance_and_its_sign():
    frequency = np.array([1e6])
    source = np.array([-2j * np.pi * 1e6 * 10e-15 + 1e-12])
    assert currents.capacitance(frequency, source) == pytest.approx(10e-15)
    with pytest.raises(MeasurementError, match="capacitance"):
        currents.capacitance(frequency, -source)
    with pytest.raises(MeasurementError):
        currents.capacitance(frequency, source.real)


def test_receivers_of_the_sequencer_ports():
    netlist = CASES / "pins_sequencer.spice"
    assert pins.receivers(netlist, "clk") == {"sky130_fd_sc_hd__clkbuf_2"}
    assert pins.receivers(netlist, "count2") == {"sky130_fd_sc_hd__clkdlybuf4s25_1"}
    assert pins.receivers(netlist, "net10") == {"sky130_fd_sc_hd__nand2_1"}
    assert pins.receivers(netlist, "count0") == {"sky130_fd_sc_hd__clkdlybuf4s25_1"}
    pins.check_sequencer(netlist)


def test_other_cell_at_a_port_fails(tmp_path):
    netlist = tmp_path / "seq.spice"
    text = (CASES / "pins_sequencer.spice").read_text()
    netlist.write_text(text.replace("pd vss vss vdd vdd net10 sky130_fd_sc_hd__clkdlybuf4s50_1",
                                    "pd vss vss vdd vdd net10 sky130_fd_sc_hd__buf_1"))
    with pytest.raises(MeasurementError, match="pd feeds"):
        pins.check_sequencer(netlist)
    with pytest.raises(MeasurementError, match="missing"):
        pins.check_sequencer(tmp_path / "none.spice")


def test_pins_bench_places_the_cells_it_is_judged_by():
    deck = ROOT / "benches" / "pins.sp"
    cells = {cell for _, cell in pins.instances(deck)}
    expected = set().union(*pins.SEQUENCER_CELLS.values())
    assert expected <= cells
    text = deck.read_text()
    for outputs in pins.FIRST_CELL_OUTPUTS.values():
        for output in outputs:
            assert output in text
