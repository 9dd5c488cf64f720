import numpy as np
import pytest

from meas import supply
from meas.records import MeasurementError

PERIOD = 2e-9


def rails(time, **changes):
    record = {"time": time, "v_vdda": 1.2 + 0 * time, "v_vssa": 0 * time, "v_vdds": 1.2 + 0 * time,
              "v_vsss": 0 * time, "v_vsw": 0.3 + 0 * time}
    record.update(changes)
    return record


def pulse(time, at, height, width=50e-12):
    return np.where((time >= at) & (time < at + width), height, 0.0)


# ripple

def test_ripple_of_each_rail_and_pair():
    time = np.arange(0, 20e-9, 1e-12)
    bounce = 0.004 * np.cos(2 * np.pi * 250e6 * time)
    record = rails(time, v_vdds=1.2 - 0.03 * (np.mod(time, PERIOD) < 200e-12) + bounce, v_vsss=bounce)
    figures = supply.ripple(record, 2e-9, 18e-9)
    assert figures["vdds_pp_mv"] == pytest.approx(38, abs=0.1)
    assert figures["vsss_pp_mv"] == pytest.approx(8, abs=0.01)
    assert figures["vdds_vsss_pp_mv"] == pytest.approx(30, abs=0.01)
    assert figures["vdda_pp_mv"] == 0
    assert figures["vdda_vssa_pp_mv"] == 0
    assert figures["vdda_vsss_pp_mv"] == pytest.approx(8, abs=0.01)
    assert figures["vsw_pp_mv"] == 0
    assert figures["vsw_vsss_pp_mv"] == pytest.approx(8, abs=0.01)


def test_ripple_reads_a_dip_and_a_peak_in_either_order():
    time = np.arange(0, 20e-9, 1e-12)
    first = rails(time, v_vdda=1.2 + pulse(time, 5e-9, 0.010) - pulse(time, 12e-9, 0.025))
    second = rails(time, v_vdda=1.2 - pulse(time, 5e-9, 0.025) + pulse(time, 12e-9, 0.010))
    assert supply.ripple(first, 1e-9, 19e-9)["vdda_pp_mv"] == pytest.approx(35)
    assert supply.ripple(second, 1e-9, 19e-9)["vdda_pp_mv"] == pytest.approx(35)


def test_ripple_ignores_what_lies_outside_the_window():
    time = np.arange(0, 20e-9, 1e-12)
    record = rails(time, v_vssa=pulse(time, 0.5e-9, 0.2) + pulse(time, 10e-9, 0.005))
    assert supply.ripple(record, 2e-9, 19e-9)["vssa_pp_mv"] == pytest.approx(5)


def test_ripple_without_a_rail_fails():
    time = np.arange(0, 20e-9, 1e-12)
    record = rails(time)
    del record["v_vsss"]
    with pytest.raises(MeasurementError, match="v_vsss"):
        supply.ripple(record, 2e-9, 18e-9)


def test_ripple_window_past_the_record_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasurementError):
        supply.ripple(rails(time), 2e-9, 25e-9)


# charge a period

def test_charge_of_a_pulse_train():
    time = np.arange(0, 21e-9, 1e-12)
    edges = np.arange(1e-9, 20e-9, PERIOD)
    # 1 mA steady and a 20 mA triangle of 200 ps base after each edge: 2 pC and 2 pC a period
    phase = np.mod(time - 1e-9, PERIOD)
    triangle = 20e-3 * np.clip(1 - np.abs(phase - 100e-12) / 100e-12, 0, None) * (time >= 1e-9)
    total, burst = supply.charge_per_period(time, 1e-3 + triangle, edges)
    assert len(total) == len(edges) - 1
    assert total * 1e12 == pytest.approx(4.0, rel=1e-3)
    # the part above the period's mean of 2 mA, a triangle 19 mA high and 190 ps wide
    assert burst * 1e12 == pytest.approx(1.805, rel=1e-3)


def test_charge_with_too_few_edges_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        supply.charge_per_period(time, 0 * time, [1e-9])


def test_charge_with_edges_past_the_record_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        supply.charge_per_period(time, 0 * time, [1e-9, 3e-9, 5.5e-9])
