"""Static transfer of the DAC from its 67 cell currents: unit sigma, INL and DNL (endpoint line)."""

import sys

import numpy as np

from meas.records import MeasurementError, print_figures, run_post

UNARY = 63
BINARY_WEIGHTS = (1, 2, 4, 8)
CODES = 1024


def code_levels(cells):
    """Output current of every code: unary cells 0 to m-1 on for m = code >> 4, binary cell i for bit i."""
    cells = np.asarray(cells, dtype=float)
    if cells.shape != (UNARY + len(BINARY_WEIGHTS),):
        raise MeasurementError(f"{len(cells)} cell currents, not {UNARY + len(BINARY_WEIGHTS)}")
    unary_sum = np.concatenate([[0.0], np.cumsum(cells[:UNARY])])
    codes = np.arange(CODES)
    levels = unary_sum[codes >> 4]
    for bit in range(len(BINARY_WEIGHTS)):
        levels = levels + ((codes >> bit) & 1) * cells[UNARY + bit]
    return levels


def inl_dnl(levels):
    """INL and DNL in LSB of the line through codes 0 and 1023."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasurementError(f"the transfer does not rise from code 0 to {len(levels) - 1}")
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def unit_sigma_pct(cells):
    """Relative sigma of one LSB unit from the spread of the 16-unit cells, in %."""
    unary = np.asarray(cells[:UNARY], dtype=float)
    return float(np.std(unary, ddof=1) / np.mean(unary) * np.sqrt(16) * 100)


def figures_of(cells):
    cells = np.asarray(cells, dtype=float)
    if np.any(cells <= 0):
        raise MeasurementError("a cell carries no current to its output")
    inl, dnl = inl_dnl(code_levels(cells))
    unit = np.mean(cells[:UNARY]) / 16
    figures = {
        "unit_sigma_pct": unit_sigma_pct(cells),
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "unary_ua": float(np.mean(cells[:UNARY]) * 1e6),
        "sum_ma": float(np.sum(cells) * 1e3),
    }
    for bit, weight in enumerate(BINARY_WEIGHTS):
        figures[f"binary{weight}_error_pct"] = float((cells[UNARY + bit] / (weight * unit) - 1) * 100)
    return figures


def systematic_of(cells):
    """Figures of cell currents simulated without mismatch, whose differences the layout alone sets:
    the RMS spread of the unary cells about their mean in % of it, and the largest INL magnitude in
    LSB of the end-point line."""
    cells = np.asarray(cells, dtype=float)
    if np.any(~np.isfinite(cells)) or np.any(cells <= 0):
        raise MeasurementError("a cell carries no current to its output")
    unary = cells[:UNARY]
    inl, _ = inl_dnl(code_levels(cells))
    return {"unary_spread_pct": float(np.std(unary) / np.mean(unary) * 100),
            "sys_inl_lsb": float(np.max(np.abs(inl)))}


def read_cells(path):
    """Cell currents in A from a file of 'index current' lines, one for each of the 67 cells."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.shape != (UNARY + len(BINARY_WEIGHTS), 2) or not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise MeasurementError(f"{path}: not 67 numbered cell currents")
    return rows[:, 1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run_post(lambda path: figures_of(read_cells(path)), "cell_currents.txt", "static", argv)


if __name__ == "__main__":
    sys.exit(main())
