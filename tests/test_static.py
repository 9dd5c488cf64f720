import numpy as np
import pytest

from meas import static
from meas.records import MeasurementError

UNIT = 3.90625e-6


def ideal_cells():
    return np.array([16 * UNIT] * 63 + [UNIT * w for w in (1, 2, 4, 8)])


def test_ideal_cells_give_a_straight_line():
    figures = static.figures_of(ideal_cells())
    assert figures["inl_lsb"] < 1e-9
    assert figures["dnl_lsb"] < 1e-9
    assert figures["unit_sigma_pct"] < 1e-9
    assert figures["sum_ma"] == pytest.approx(1023 * UNIT * 1e3)


def test_decoding_turns_on_the_first_m_unary_cells_and_the_binary_bits():
    cells = np.arange(1, 68, dtype=float)
    levels = static.code_levels(cells)
    assert levels[0] == 0
    assert levels[16] == 1
    assert levels[5] == cells[63] + cells[65]
    assert levels[1023] == cells.sum()
    assert levels[512] == cells[:32].sum()


def test_a_unary_cell_half_an_lsb_high_sets_the_dnl_at_its_code():
    cells = ideal_cells()
    cells[31] += 0.5 * UNIT
    inl, dnl = static.inl_dnl(static.code_levels(cells))
    # 511 to 512 turns the 15 binary LSB off and the 16.5 LSB cell on; the end-point line takes the
    # extra half LSB as gain
    assert dnl[511] == pytest.approx(1.5 / (1 + 0.5 / 1023) - 1, abs=1e-6)
    assert static.figures_of(cells)["dnl_lsb"] == pytest.approx(dnl[511], abs=1e-9)


def two_inl_bumps(first, second):
    """Ideal cells with an INL bump of first LSB at unary cell 10 and of second LSB at cell 40."""
    cells = ideal_cells()
    cells[10] += first * UNIT
    cells[11] -= first * UNIT
    cells[40] += second * UNIT
    cells[41] -= second * UNIT
    return cells


def test_largest_inl_magnitude_in_either_order():
    for first, second in ((0.4, -0.9), (-0.9, 0.4)):
        assert static.figures_of(two_inl_bumps(first, second))["inl_lsb"] == pytest.approx(0.9, abs=0.01)


def test_binary_cells_four_percent_low_leave_dnl_at_the_major_carries():
    cells = ideal_cells()
    cells[63:] *= 0.96
    figures = static.figures_of(cells)
    # at 15 to 16 the binary cells give 14.4 LSB and one unary cell takes over with 16
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.02)
    assert figures["binary8_error_pct"] == pytest.approx(-4.0, abs=0.01)


def test_unit_sigma_is_four_times_the_unary_spread():
    cells = ideal_cells()
    cells[:63] *= 1 + 0.003 * np.resize([1, -1], 63)
    assert static.unit_sigma_pct(cells) == pytest.approx(1.2, rel=0.02)


def test_a_cell_without_current_fails():
    cells = ideal_cells()
    cells[5] = 0
    with pytest.raises(MeasurementError):
        static.figures_of(cells)


def test_a_short_or_garbled_cell_file_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{k} 6.25e-5\n" for k in range(60)))
    with pytest.raises(MeasurementError):
        static.read_cells(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{k} 6.25e-5\n" for k in range(66)) + "66 six\n")
    with pytest.raises(MeasurementError):
        static.read_cells(str(garbled))


def test_systematic_figures_of_a_known_gradient():
    # unary cells alternately 0.1 % high and low: 0.1 % RMS, and the binary cells exact
    cells = ideal_cells()
    cells[:63] *= 1 + 0.001 * np.array([(-1) ** k for k in range(63)])
    figures = static.systematic_of(cells)
    mean = np.mean(cells[:63])
    assert figures["unary_spread_pct"] == pytest.approx(np.sqrt(np.mean((cells[:63] / mean - 1) ** 2)) * 100)
    assert figures["unary_spread_pct"] == pytest.approx(0.1, abs=0.002)
    # the running sum of +-0.016 LSB steps stays within one step of the end-point line
    assert figures["sys_inl_lsb"] < 0.02


def test_systematic_inl_of_a_linear_gradient():
    # a linear gradient of +-0.5 % across the thermometer order bows the transfer by a known amount:
    # with cell k at 16 (1 + g (k - 31) / 31) LSB the INL at the middle is -16 g 31 32 / (2 31) LSB
    g = 0.005
    cells = ideal_cells()
    cells[:63] *= 1 + g * (np.arange(63) - 31) / 31
    figures = static.systematic_of(cells)
    assert figures["sys_inl_lsb"] == pytest.approx(16 * g * 32 / 2, rel=0.02)
    assert figures["unary_spread_pct"] == pytest.approx(np.std(cells[:63]) / np.mean(cells[:63]) * 100)


def test_systematic_inl_takes_the_larger_magnitude_in_either_order():
    for first, second in ((0.05, -0.12), (-0.12, 0.05)):
        assert static.systematic_of(two_inl_bumps(first, second))["sys_inl_lsb"] == pytest.approx(0.12, abs=0.002)


def test_systematic_figures_refuse_a_garbled_record():
    cells = ideal_cells()
    with pytest.raises(MeasurementError):
        static.systematic_of(cells[:60])
    cells[5] = np.nan
    with pytest.raises(MeasurementError):
        static.systematic_of(cells)
    cells[5] = 0.0
    with pytest.raises(MeasurementError):
        static.systematic_of(cells)
