import math

import numpy as np
import pytest

from hinge_sense import noise
from hinge_sense.waveform import MeasurementError


def test_flat_band():
    frequency = np.linspace(0, 1e6, 1001)
    assert noise.integrate_density(frequency, np.full(1001, 10e-9)) == pytest.approx(1e-16 * 1e6)


def test_single_pole_on_log_grid():
    # white density e behind a pole fp integrates to e^2 * fp * pi / 2
    frequency = np.logspace(0, 11, 11 * 200 + 1)
    pole = 15e6
    density = 20e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    assert noise.integrate_density(frequency, density) == pytest.approx(400e-18 * pole * math.pi / 2, rel=0.01)


def test_complex_density_uses_magnitude():
    frequency = np.linspace(1, 1e3, 100)
    assert noise.integrate_density(frequency, np.full(100, 1j * 1e-6)) == pytest.approx(1e-12 * 999)


def test_ktc_at_105c():
    # the plan's budget: sqrt(kT (C2 + C_X + C_R)) / V_R = 0.12 fF at 105 C
    charge = noise.ktc_charge_rms(105, 2.2e-12)
    assert charge / 0.9 * 1e15 == pytest.approx(0.119, abs=0.002)


def test_terms_add_in_power():
    figures = noise.input_referred_ff((2e-4 * 0.9 / 2.7e-12) ** 2 * 1e-30, 0.0,
                                      2.7e-12, 0.2e-12, 2e-12, 105, 0.9)
    ktc = noise.ktc_charge_rms(105, 2.2e-12) / 0.9 * 1e15
    assert figures["noise_p1_ff"] == pytest.approx(2e-4, rel=1e-6)
    assert figures["noise_ktc_ff"] == pytest.approx(ktc)
    assert figures["noise_ff"] == pytest.approx(math.hypot(2e-4, ktc))


def test_phase_referral_factors():
    # 100 uV rms at sense refers through 2.7 pF, at vout through 0.2 pF
    p1 = noise.input_referred_ff(1e-8, 0.0, 2.7e-12, 0.2e-12, 2e-12, 27, 0.9)["noise_p1_ff"]
    p2 = noise.input_referred_ff(0.0, 1e-8, 2.7e-12, 0.2e-12, 2e-12, 27, 0.9)["noise_p2_ff"]
    assert p1 == pytest.approx(1e-4 * 2.7e-12 / 0.9 * 1e15)
    assert p2 == pytest.approx(1e-4 * 0.2e-12 / 0.9 * 1e15)


def test_bad_spectra_fail():
    with pytest.raises(MeasurementError):
        noise.integrate_density([1, 2, 3], [1e-9, np.nan, 1e-9])
    with pytest.raises(MeasurementError):
        noise.integrate_density([3, 2, 1], [1e-9] * 3)
    with pytest.raises(MeasurementError):
        noise.integrate_density([1, 2], [1e-9])
    with pytest.raises(MeasurementError):
        noise.ktc_charge_rms(-300, 1e-12)
