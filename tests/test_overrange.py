import numpy as np
import pytest

from hinge_sense import overrange, post
from hinge_sense.waveform import MeasurementError
from rawwrite import write_raw
from waves import VDD, VREF, conversion

GAIN = 4.5e-3       # V/fF
FULL_SCALE = 100.0


def outputs(levels, errors=None, gain=GAIN):
    """Held samples of an ideal readout clipped at the rails, plus errors in volts."""
    levels = np.asarray(levels, dtype=float)
    values = np.clip(VREF + gain * levels, 0.0, VDD)
    return values if errors is None else values + np.asarray(errors, dtype=float)


def bursts(levels, errors=None, gain=GAIN):
    return overrange.bursts(levels, outputs(levels, errors, gain), FULL_SCALE, VREF, 0.1)


# RECOVERY
def test_known_recovery():
    levels = [-100, 100, -100, 300, -100, -100, -100]
    errors = [0, 0, 0, 0, 1e-3, 0.3e-3, 0.1e-3]
    (burst,) = bursts(levels, errors)
    assert burst.first == 3
    assert burst.recovery == 2
    assert burst.reference == pytest.approx(VREF - 0.45)
    assert burst.errors == pytest.approx([1e-3, 0.3e-3, 0.1e-3])


def test_clean_recovery_is_one_sample():
    (burst,) = bursts([-100, -100, 300, -100, -100])
    assert burst.recovery == 1


def test_late_excursion_counts():
    levels = [-100, -100, 300, -100, -100, -100]
    (burst,) = bursts(levels, [0, 0, 0, 0, 0.6e-3, 0])
    assert burst.recovery == 3


@pytest.mark.parametrize("error", [0.6e-3, -0.6e-3])
def test_either_sign_of_error(error):
    (burst,) = bursts([-100, -100, 300, -100, -100], [0, 0, 0, error, 0])
    assert burst.recovery == 2


def test_tolerance_follows_full_scale_output():
    levels = [-100, -100, 300, -100, -100]
    errors = [0, 0, 0, 0.6e-3, 0]
    assert bursts(levels, errors)[0].recovery == 2
    # twice the gain, twice the tolerance
    assert bursts(levels, errors, gain=2 * GAIN)[0].recovery == 1


def test_reference_per_level_and_sign():
    levels = [-100, 100, -100, 300, -100, -100, -300, 100, 100]
    errors = [0, 0, 0, 0, 0, 0, 0, 0.5e-3, 0]
    positive, negative = bursts(levels, errors)
    assert positive.reference == pytest.approx(VREF - 0.45)
    assert negative.reference == pytest.approx(VREF + 0.45)
    assert (positive.recovery, negative.recovery) == (1, 2)


def test_burst_of_several_levels():
    (burst,) = bursts([-100, -100, 120, 150, 200, 300, -100, -100])
    assert burst.levels == pytest.approx([120, 150, 200, 300])


@pytest.mark.parametrize("levels, message", [
    ([-100, -100, -100, -100], "no sample lies beyond"),
    ([-100, -100, 300, -100, 300], "no in-range sample follows"),
    ([-100, -100, 300, 100, -100], "more than one level"),
    ([-100, -100, 300, 100, 100], "no sample at 100 fF"),
    ([0, 0, 300, 0, 0], "too close to zero"),
])
def test_undecidable_schedules_fail(levels, message):
    with pytest.raises(MeasurementError, match=message):
        bursts(levels)


def test_not_recovered_by_the_end_fails():
    with pytest.raises(MeasurementError, match="not back within"):
        bursts([-100, -100, 300, -100, -100], [0, 0, 0, 0, 2e-3])


def test_garbled_samples_fail():
    levels = [-100, -100, 300, -100, -100]
    values = outputs(levels)
    values[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        overrange.bursts(levels, values, FULL_SCALE, VREF, 0.1)
    with pytest.raises(MeasurementError, match="equal lists"):
        overrange.bursts(levels, values[:-1], FULL_SCALE, VREF, 0.1)


# FIGURES
def figures_of(levels, errors=None):
    values = outputs(levels, errors)
    return overrange.figures(levels, values, values + 1e-3, FULL_SCALE, VREF, 0.1)


def test_figures_named_by_sign_and_level():
    result = figures_of([-100, 100, -100, 300, -100, -100, 120, 300, -100, -300, 100, 100])
    assert result["held_pos_120_v"] == pytest.approx(VREF + 0.54)
    assert result["vout_pos_120_v"] == pytest.approx(VREF + 0.541)
    assert result["held_pos_300_v"] == pytest.approx(VDD)
    assert result["held_neg_300_v"] == pytest.approx(0.0)
    assert {"recovery_pos_1_samples", "recovery_pos_2_samples", "recovery_neg_1_samples"} <= set(result)


def test_first_sample_of_a_level_is_reported():
    levels = [-100, -100, 300, -100, 200, 300, -100]
    result = figures_of(levels, [0, 0, -0.2, 0, 0, 0, 0])
    assert result["held_pos_300_v"] == pytest.approx(VDD - 0.2)


@pytest.mark.parametrize("late, expected", [(3, (2, 1)), (7, (1, 2))])
def test_worst_recovery_both_orders(late, expected):
    levels = [-100, -100, 300, -100, -100, 200, 300, -100, -100]
    errors = np.zeros(len(levels))
    errors[late] = 1e-3
    result = figures_of(levels, errors)
    assert (result["recovery_pos_1_samples"], result["recovery_pos_2_samples"]) == expected
    assert result["recovery_samples"] == 2


def test_overrange_changing_sign_fails():
    with pytest.raises(MeasurementError, match="changes sign"):
        figures_of([-100, 100, -100, 300, -300, -100, -100])


def test_repeated_run_length_fails():
    with pytest.raises(MeasurementError, match="two overranges"):
        figures_of([-100, -100, 300, -100, 200, -100])


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        overrange.worst([])


# SCRIPT
LEVELS = [-100, 100, -100, 300, -100, -100, 120, 150, 200, 300, -100, -100,
          -300, 100, 100, -120, -150, -200, -300, 100, 100]


def overrange_wave(levels, errors):
    phases = [(0.6e-6 + k * 1e-6, 1.0e-6 + k * 1e-6) for k in range(len(levels))]
    steps = outputs(levels, errors) - VREF
    time, vout, held, strobe, _ = conversion(phases, steps, 5e-9)
    dc = np.full_like(time, float(levels[0]))
    for k in range(1, len(levels)):
        dc[time >= phases[k][0] - 0.4e-6] = levels[k]
    return {"time": time, "v(vout)": vout, "v(held)": held, "v(strobe)": strobe, "v(dc)": dc}


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    return tmp_path


def script_figures(capsys):
    assert post.main(["overrange"]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_script_known_answer(run, capsys):
    errors = np.zeros(len(LEVELS))
    errors[13] = 0.8e-3
    write_raw(run / "overrange.raw", overrange_wave(LEVELS, errors))
    result = script_figures(capsys)
    assert result["held_pos_150_v"] == pytest.approx(VREF + 0.675, abs=1e-4)
    assert result["held_neg_300_v"] == pytest.approx(0.0, abs=1e-4)
    assert result["recovery_pos_1_samples"] == 1
    assert result["recovery_neg_1_samples"] == 2
    assert result["recovery_samples"] == 2


def test_script_truncated_file_fails(run, capsys):
    write_raw(run / "overrange.raw", overrange_wave(LEVELS, np.zeros(len(LEVELS))))
    data = (run / "overrange.raw").read_bytes()
    (run / "overrange.raw").write_bytes(data[:len(data) // 2])
    assert post.main(["overrange"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_script_garbled_file_fails(run, capsys):
    write_raw(run / "overrange.raw", overrange_wave(LEVELS, np.zeros(len(LEVELS))))
    data = (run / "overrange.raw").read_bytes().replace(b"v(dc)", b"v(dd)", 1)
    (run / "overrange.raw").write_bytes(data)
    assert post.main(["overrange"]) == 1
