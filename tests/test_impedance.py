import numpy as np
import pytest

from meas import impedance
from meas.records import MeasurementError


def tank(frequency, inductance, capacitance, resistance):
    """Parallel tank seen from the die: L with its series R against C."""
    omega = 2 * np.pi * frequency
    wire = resistance + 1j * omega * inductance
    return np.abs(1 / (1 / wire + 1j * omega * capacitance))


def sweep():
    return np.logspace(6, 10, 4001)


def test_light_tank_peaks_at_its_resonance_with_its_q():
    # 1 nH and 1 nF: 159.2 MHz, Q = sqrt(L/C)/R = 10 against 0.1 ohm, peak about Q^2 R = 10 ohm
    frequency = sweep()
    z_peak, f_peak, quality, z_clock = impedance.peak(frequency, tank(frequency, 1e-9, 1e-9, 0.1))
    assert f_peak / 1e6 == pytest.approx(159.2, rel=0.01)
    assert quality == pytest.approx(10, rel=0.05)
    assert z_peak == pytest.approx(10.05, rel=0.02)
    assert z_clock == pytest.approx(tank(np.array([500e6]), 1e-9, 1e-9, 0.1)[0], rel=1e-3)


def test_heavier_damping_reads_the_lower_q_in_either_order():
    frequency = sweep()
    light = tank(frequency, 1e-9, 1e-9, 0.1)
    heavy = tank(frequency, 1e-9, 1e-9, 0.5)
    assert impedance.peak(frequency, heavy)[2] < impedance.peak(frequency, light)[2]
    assert impedance.peak(frequency, heavy)[2] == pytest.approx(2.0, rel=0.1)


def test_peak_at_the_end_of_the_sweep_fails():
    frequency = np.logspace(6, 8, 201)
    with pytest.raises(MeasurementError):
        impedance.peak(frequency, tank(frequency, 1e-9, 1e-9, 0.1))


def test_sweep_without_the_clock_frequency_fails():
    frequency = np.logspace(6, 8.5, 201)
    with pytest.raises(MeasurementError, match="clock"):
        impedance.peak(frequency, tank(frequency, 1e-9, 1e-9, 0.1))


def test_record_without_a_pair_fails(tmp_path):
    path = tmp_path / "decap_z.txt"
    frequency = sweep()
    z = tank(frequency, 1e-9, 1e-9, 0.1)
    np.savetxt(path, np.column_stack([frequency, z, z]), header="frequency z_vdda_vssa z_vdds_vsss", comments="")
    with pytest.raises(MeasurementError, match="z_vdda_vsss"):
        impedance.measure(str(path))
