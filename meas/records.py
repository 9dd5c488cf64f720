"""Reading ngspice wrdata records (wr_singlescale, wr_vecnames) and the clock edges in them."""

import os
import sys

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give a figure: missing, garbled, too short, or without the expected event."""


def read_record(path, columns, optional=()):
    """Return {name: array} for the named columns of a wrdata file, and those of `optional` that it
    holds; the first column is time."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such record")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasurementError(f"{path}: empty record")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 10:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    names = [name.lower() for name in header]
    record = {"time": data[:, 0]}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise MeasurementError(f"{path}: no column {column} (has {', '.join(header)})")
        record[column] = data[:, names.index(key)]
    for column in optional:
        if column.lower() in names:
            record[column] = data[:, names.index(column.lower())]
    return record


def rising_edges(time, signal, level):
    """Times at which `signal` crosses `level` upwards, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_over(time, signal, start, stop):
    """Time average of a non-uniformly sampled signal over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def clock_edges(record, path):
    """Rising edges of the record's v_clk column and the clock period."""
    edges = rising_edges(record["time"], record["v_clk"], 0.5 * np.max(record["v_clk"]))
    if len(edges) < 3:
        raise MeasurementError(f"{path}: fewer than three clock edges")
    return edges, float(np.median(np.diff(edges)))


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def run_post(measure, default_record, label, argv):
    """Entry point of a bench's post script: measure the record named in argv in SIGNOFF_DIR."""
    name = argv[0] if argv else default_record
    try:
        figures = measure(record_path(name), *argv[1:])
    except MeasurementError as error:
        print(f"{label} measurement failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def record_path(name):
    """Path of a bench record in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)
