"""Runner of the real-number model: parameter files, Icarus runs, the model's SFDR and linearity yield."""

import math
import os
import subprocess

import numpy as np

from meas import patterns, spectrum, static
from meas.records import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "dac_model.sv")

CELLS = static.UNARY + len(static.BINARY_WEIGHTS)
FLIP_WEIGHTS = (1, 2, 4, 8, 16)
FLIP_TABLES = ("delay_up", "delay_down", "charge_up", "charge_down", "data_charge_up", "data_charge_down",
               "edge_up", "edge_down")
SCALARS = ("period", "data_delay", "load_conductance", "load_capacitance", "array_conductance",
           "array_capacitance", "cell_conductance", "cell_capacitance")

DRAWS = 1000
DRAW_SEED = 20261222
ATTOAMPERE = 1e-18
INL_LIMIT = 1.5
DNL_LIMIT = 0.5


def parameter_names():
    names = [f"current_{k}" for k in range(CELLS)]
    names += [f"{table}_{row}" for table in FLIP_TABLES for row in range(len(FLIP_WEIGHTS))]
    return names + list(SCALARS)


def flatten(currents, flips, scalars):
    """One dictionary of model parameters from 67 currents, {table: [5 values by weight]} and scalars."""
    currents = list(currents)
    if len(currents) != CELLS:
        raise MeasurementError(f"{len(currents)} cell currents, not {CELLS}")
    parameters = {f"current_{k}": value for k, value in enumerate(currents)}
    for table in FLIP_TABLES:
        values = flips[table]
        if len(values) != len(FLIP_WEIGHTS):
            raise MeasurementError(f"{table} has {len(values)} weights, not {len(FLIP_WEIGHTS)}")
        parameters.update({f"{table}_{row}": value for row, value in enumerate(values)})
    parameters.update({name: scalars[name] for name in SCALARS})
    return parameters


def write_parameters(path, parameters):
    check(parameters, path)
    with open(path, "w") as handle:
        handle.writelines(f"{name} {float(parameters[name]):.9e}\n" for name in parameter_names())


def read_parameters(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such parameter file")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: not a 'name value' line")
            name, text = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {text} is not a number") from None
            if name in parameters:
                raise MeasurementError(f"{path}:{number}: {name} given twice")
            parameters[name] = value
    check(parameters, path)
    return parameters


def check(parameters, path):
    names = parameter_names()
    missing = [name for name in names if name not in parameters]
    unknown = [name for name in parameters if name not in names]
    if missing or unknown:
        raise MeasurementError(f"{path}: missing {', '.join(missing) or 'none'}; unknown {', '.join(unknown) or 'none'}")
    if not all(math.isfinite(float(parameters[name])) for name in names):
        raise MeasurementError(f"{path}: a parameter is not finite")
    if parameters["period"] <= 0 or parameters["load_conductance"] <= 0:
        raise MeasurementError(f"{path}: the period and the load conductance must be positive")
    if any(parameters[f"current_{k}"] <= 0 for k in range(CELLS)):
        raise MeasurementError(f"{path}: a cell carries no current")
    edges = [parameters[f"{table}_{row}"] for table in ("edge_up", "edge_down") for row in range(len(FLIP_WEIGHTS))]
    if any(edge < 0 for edge in edges):
        raise MeasurementError(f"{path}: an edge time is negative")


def compile_model(folder):
    image = os.path.join(folder, "dac_model.vvp")
    run = subprocess.run(["iverilog", "-g2012", "-s", "dac_model", "-o", image, SOURCE],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasurementError(f"iverilog failed: {run.stderr.strip()[:500]}")
    return image


def simulate(image, arguments, log_path):
    with open(log_path, "w") as log:
        run = subprocess.run(["vvp", "-n", image] + arguments, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if run.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasurementError(f"the model failed (exit {run.returncode}), see {log_path}")


def play(parameters_path, codes, folder, skip, periods, points=spectrum.POINTS_PER_PERIOD, image=None):
    """v_diff of the model at `points` a period over `periods` periods from the edge that takes codes[skip]."""
    image = image or compile_model(folder)
    codes_path = os.path.join(folder, "model_codes.txt")
    samples_path = os.path.join(folder, "model_samples.txt")
    with open(codes_path, "w") as handle:
        handle.writelines(f"{code}\n" for code in codes)
    if os.path.exists(samples_path):
        os.remove(samples_path)
    simulate(image, [f"+parameters={parameters_path}", f"+codes={codes_path}", f"+samples={samples_path}",
                     f"+skip={skip}", f"+periods={periods}", f"+points={points}"],
             os.path.join(folder, "model_play.log"))
    samples = np.loadtxt(samples_path, ndmin=1) if os.path.exists(samples_path) else np.array([])
    if samples.shape != (periods * points,) or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{samples_path}: {samples.size} samples, not {periods * points}")
    return samples


def sine_codes():
    """The sine bench's codes: 10 lead-in periods, the 128 measured ones and one more."""
    lead = patterns.SINE_LEAD_IN
    return [patterns.SINE_CODES[n % patterns.SINE_POINTS] for n in range(-lead, patterns.SINE_POINTS + 1)]


def sine_sfdr(parameters_path, folder, image=None):
    """SFDR of the test sine played through the model, by the transistor bench's spectrum script."""
    parameters = read_parameters(parameters_path)
    samples = play(parameters_path, sine_codes(), folder, patterns.SINE_LEAD_IN, patterns.SINE_POINTS, image=image)
    rate = spectrum.POINTS_PER_PERIOD / parameters["period"]
    sfdr, spur = spectrum.sfdr_dbc(samples, rate, patterns.SINE_CYCLES)
    match = spectrum.polarity(samples)
    if match < 0.9:
        raise MeasurementError(f"the model output does not follow the codes (correlation {match:.3f})")
    return {"sfdr_dbc": sfdr, "spur_mhz": spur * rate / len(samples) / 1e6}, samples


def draw_arrays(nominal, unit_sigma_pct, count=DRAWS, seed=DRAW_SEED):
    """Arrays of 67 cell currents, each cell its nominal current with a relative error of
    unit sigma / sqrt(weight in LSB)."""
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (CELLS,):
        raise MeasurementError(f"{nominal.size} nominal currents, not {CELLS}")
    weights = np.array([16] * static.UNARY + list(static.BINARY_WEIGHTS), dtype=float)
    relative = unit_sigma_pct / 100 / np.sqrt(weights)
    errors = np.random.default_rng(seed).standard_normal((count, CELLS))
    return nominal * (1 + errors * relative)


def static_levels(parameters_path, arrays, folder, image=None):
    """Settled differential current of every code for each array, from the model."""
    image = image or compile_model(folder)
    draws_path = os.path.join(folder, "model_draws.txt")
    levels_path = os.path.join(folder, "model_levels.txt")
    np.savetxt(draws_path, arrays, fmt="%.9e")
    if os.path.exists(levels_path):
        os.remove(levels_path)
    simulate(image, [f"+parameters={parameters_path}", f"+draws={draws_path}", f"+levels={levels_path}"],
             os.path.join(folder, "model_static.log"))
    try:
        levels = np.loadtxt(levels_path, ndmin=2) * ATTOAMPERE
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{levels_path}: {error}") from None
    if levels.shape != (len(arrays), static.CODES):
        raise MeasurementError(f"{levels_path}: {levels.shape} levels, not {len(arrays)} x {static.CODES}")
    return levels


def linearity(levels):
    """Share of arrays within INL 1.5 and DNL 0.5 LSB, and the 95th percentiles of max |INL| and |DNL|."""
    worst_inl, worst_dnl = [], []
    for row in levels:
        inl, dnl = static.inl_dnl(row)
        worst_inl.append(np.max(np.abs(inl)))
        worst_dnl.append(np.max(np.abs(dnl)))
    worst_inl, worst_dnl = np.array(worst_inl), np.array(worst_dnl)
    passed = (worst_inl <= INL_LIMIT) & (worst_dnl <= DNL_LIMIT)
    return {
        "lin_yield_pct": 100.0 * np.count_nonzero(passed) / len(levels),
        "inl_p95_lsb": float(np.percentile(worst_inl, 95)),
        "dnl_p95_lsb": float(np.percentile(worst_dnl, 95)),
    }


def linearity_yield(parameters_path, nominal, unit_sigma_pct, folder, image=None):
    return linearity(static_levels(parameters_path, draw_arrays(nominal, unit_sigma_pct), folder, image=image))
