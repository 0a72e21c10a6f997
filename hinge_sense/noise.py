"""Input-referred noise estimate from .noise spectra plus kT/C."""

import numpy as np

from .waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def integrate_density(frequency, density):
    """Mean-square value of a noise density in V/sqrt(Hz), trapezoids over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        density = np.abs(density)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise spectrum needs equal frequency and density arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise spectrum holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasurementError("noise frequencies must rise")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def ktc_charge_rms(temperature_c, capacitance):
    """rms charge of kT/C sampled on a capacitance, in coulombs."""
    kelvin = temperature_c + 273.15
    if kelvin <= 0 or capacitance <= 0:
        raise MeasurementError("kT/C needs a positive temperature and capacitance")
    return float(np.sqrt(BOLTZMANN * kelvin * capacitance))


def input_referred_ff(phase1_v2, phase2_v2, csense_f, c2_f, sensor_f, temperature_c, drive_v):
    """Terms and total of the input-referred noise, in fF rms.

    phase-1 noise held on sense refers through all of the sense capacitance,
    phase-2 noise at vout through C2, kT/C through C2 and the sensor."""
    if drive_v <= 0:
        raise MeasurementError("drive voltage must be positive")
    phase1 = np.sqrt(phase1_v2) * csense_f / drive_v
    phase2 = np.sqrt(phase2_v2) * c2_f / drive_v
    ktc = ktc_charge_rms(temperature_c, c2_f + sensor_f) / drive_v
    total = np.sqrt(phase1 ** 2 + phase2 ** 2 + ktc ** 2)
    return {name: float(value * 1e15) for name, value in
            (("noise_ff", total), ("noise_p1_ff", phase1), ("noise_p2_ff", phase2), ("noise_ktc_ff", ktc))}
