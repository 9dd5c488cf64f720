"""Block simulations that give the model its parameters: cell currents, output admittance, one-cell flips."""

import os
import re

import numpy as np

from benches import cells as cell_bench
from meas import flips, spicerun, static
from meas.records import MeasurementError, read_record
from model import run_model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = run_model.CELLS
SIGNAL_HZ = 50.78125e6
PERIOD = 2e-9
OUTPUT_V = 0.05

# flipping cells by weight: binary 63 to 66, unary 0
FLIP_CELLS = (63, 64, 65, 66, 0)


def nominal_header(header, folder):
    """A copy of the header with the kit's *_mismatch library sections replaced by the plain ones.

    Returns its path and whether the header carried mismatch."""
    with open(header) as handle:
        text = handle.read()
    plain, count = re.subn(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
    path = os.path.join(folder, "header_nominal.spice")
    with open(path, "w") as handle:
        handle.write("* the corner's header without its mismatch sections\n" + plain)
    return path, count > 0


def run(folder, name, text):
    code, log = spicerun.run_deck(folder, name, text)
    if code != 0:
        raise MeasurementError(f"{name}: ngspice exited with {code}, see {log}")
    return log


def cells_run(folder, header, netlist, name):
    """The cells bench's deck with this header, as run NAME; its record is NAME.txt."""
    run(folder, name, cell_bench.deck(header, netlist))
    os.replace(os.path.join(folder, "cells.txt"), os.path.join(folder, f"{name}.txt"))


# bench load of the whole-DAC benches, read from their environment
def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text} is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def bench_load(path=os.path.join(ROOT, "benches", "dac_package.inc")):
    load = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].upper() in ("RLOADP", "CLOADP") and fields[1].lower() == "ioutp":
                load[fields[0].upper()] = spice_number(fields[3])
    if set(load) != {"RLOADP", "CLOADP"}:
        raise MeasurementError(f"{path}: no RLOADP and CLOADP on ioutp")
    return 1 / load["RLOADP"], load["CLOADP"]


BIAS = """VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p
XOTA vdda 0 vref fsadj vbn vbt dac_ota
XGBIAS vdda 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdda 0 ibl0 ibl1 vbp vbc dac_lbias"""

ADMITTANCE = """* model admittance: IOUTP at 50.78125 MHz with every cell on IOUTN, then with unary cells 0 to 31 on IOUTP
.include {header}
.include {netlist}
{leaves}
.option reltol=1e-4 vntol=1e-9

VDDA vdda 0 {{vdd}}
{bias}
XSWREF vdda 0 high dac_swref
XARRAY vdda vbp vbc ioutp ioutn {gp} {gn} dac_array

* The admittance of one cell is a small difference of two large ones, so half the unary cells move.
VSELECT select 0 0
BGATEP gate_p 0 V = v(select) > 0.5 ? 0 : v(high)
BGATEN gate_n 0 V = v(select) > 0.5 ? v(high) : 0

* outputs held at mid-swing
VOUTP ioutp 0 dc {output} ac 1
VOUTN ioutn 0 {output}

.control
ac lin 1 {frequency} {frequency}
let y_off = -i(voutp)
alter vselect dc = 1
ac lin 1 {frequency} {frequency}
let y_cell = (-i(voutp) - ac1.y_off) / {moved}
let omega = 2 * pi * {frequency}
let g_array = real(ac1.y_off)
let c_array = imag(ac1.y_off) / omega
let g_cell = real(y_cell)
let c_cell = imag(y_cell) / omega
echo "array_conductance = $&g_array"
echo "array_capacitance = $&c_array"
echo "cell_conductance = $&g_cell"
echo "cell_capacitance = $&c_cell"
.endc
.end
"""


MOVED = 32


def admittance_deck(header, netlist):
    gp = ["gate_p" if k < MOVED else "high" for k in range(CELLS)]
    gn = ["gate_n" if k < MOVED else "0" for k in range(CELLS)]
    return ADMITTANCE.format(header=header, netlist=netlist, leaves=spicerun.includes(spicerun.BIAS_LEAVES + ("dac_swref",)),
                             bias=BIAS, gp=" ".join(gp), gn=" ".join(gn), output=OUTPUT_V, frequency=SIGNAL_HZ,
                             moved=MOVED)


def echoed(log, names):
    """Values printed as 'name = value' in an ngspice log; every name must be there, once."""
    values = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
            if match and match.group(1) in names:
                if match.group(1) in values:
                    raise MeasurementError(f"{log}: {match.group(1)} printed twice")
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{log}: {match.group(1)} = {match.group(2)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)}")
    return values


ADMITTANCE_NAMES = ("array_conductance", "array_capacitance", "cell_conductance", "cell_capacitance")


# One-cell flips. Clock edge k rises at 1 ns + k periods. The window of edge 3 is idle with every
# cell on IOUTN; the cell of row r flips to IOUTP at edge 5 + 6r, sits there through the idle window of
# edge 7 + 6r and flips back at edge 9 + 6r. Its data change DATA_DELAY after the edge before a flip.
# The other 62 registers are replaced by current-controlled sources that draw 62/5 times the clock
# current of the five real ones, so the clock driver sees the load of 67 registers.
DATA_DELAY = 0.6e-9
CLOCK_START = 1e-9
CLOCK_RISE = 50e-12
IDLE_EDGE = 3
WINDOW_LEAD = 0.1e-9


def flip_edge(row, up):
    return 5 + 6 * row + (0 if up else 4)


def held_edge(row):
    return 7 + 6 * row


def edge_time(edge):
    return CLOCK_START + edge * PERIOD + CLOCK_RISE / 2


def window(edge):
    """The window of the flip at `edge`: from just before its data change to just before the next one."""
    start = CLOCK_START + (edge - 1) * PERIOD + DATA_DELAY - WINDOW_LEAD
    return start, edge_time(edge), start + 2 * PERIOD


STOP_EDGE = flip_edge(len(FLIP_CELLS) - 1, False) + 1

FLIPS = """* model flips: cells of 1, 2, 4, 8 and 16 LSB flip in turn through their own registers, outputs at mid-swing
.include {header}
.include {netlist}
{leaves}
.param tper={period}

VDDA vdda 0 {{vdd}}
VDDD vddd 0 {{vddd}}
{bias}
XSWREF vdda 0 vsw dac_swref
XDECW vsw 0 dac_decap_vsw

* clock
VCLK clk_src 0 pulse(0 {{vdd}} {clock_start} {rise} {rise} {{tper/2-{rise}}} {{tper}})
XCLKBUF clk clk_src vdda 0 sg13g2_buf_4
XCLK vdda 0 clk ck ckb ckd dac_clkdrv
XCKDLOAD ckd_out ckd vddd 0 sg13g2_buf_1

* five cell registers and the clock load of the other 62
VSCK ck ck_cells 0
VSCKB ckb ckb_cells 0
FCK ck 0 VSCK {replica}
FCKB ckb 0 VSCKB {replica}
{registers}

* cells 1 to 31 on IOUTP, 32 to 62 on IOUTN
XARRAY vdda vbp vbc ioutp ioutn {gates} dac_array
VOUTP ioutp 0 {output}
VOUTN ioutn 0 {output}

.ic {initial}

.control
save i(voutp) i(voutn)
tran 2p {stop} 0 {max_step}
let i_diff = i(voutp) - i(voutn)
set wr_singlescale
set wr_vecnames
wrdata model_flips.txt i_diff
.endc
.end
"""

# A 50 ps maximum step halves the run but moved the model's SFDR by 1.3 dB at tt; 5 ps with reltol 1e-4
# moved it by 0.3 dB from 10 ps (runs/model.md).
MAX_STEP = "10p"


def data_source(cell, row):
    def at(time):
        return f"{time * 1e9:.4f}n"
    up = CLOCK_START + (flip_edge(row, True) - 1) * PERIOD + DATA_DELAY
    down = CLOCK_START + (flip_edge(row, False) - 1) * PERIOD + DATA_DELAY
    return (f"VD{cell} d{cell}_src 0 pwl(0 0 {at(up)} 0 {at(up + 50e-12)} {{vddd}} "
            f"{at(down)} {{vddd}} {at(down + 50e-12)} 0)\n"
            f"XBD{cell} d{cell} d{cell}_src vddd 0 sg13g2_buf_1\n"
            f"XREG{cell} vdda 0 vsw ck_cells ckb_cells d{cell} gn{cell} gp{cell} dac_latch")


def flips_deck(header, netlist):
    gp, gn = [], []
    for k in range(CELLS):
        if k in FLIP_CELLS:
            gp.append(f"gp{k}")
            gn.append(f"gn{k}")
        elif 1 <= k <= 31:
            gp.append("0")
            gn.append("vsw")
        else:
            gp.append("vsw")
            gn.append("0")
    registers = "\n".join(data_source(cell, row) for row, cell in enumerate(FLIP_CELLS))
    # slaves on IOUTN, a high s
    initial = " ".join(f"v(xreg{k}.s)={{vdd}} v(xreg{k}.r)=0" for k in FLIP_CELLS)
    stop = CLOCK_START + STOP_EDGE * PERIOD + DATA_DELAY
    return FLIPS.format(header=header, netlist=netlist,
                        leaves=spicerun.includes(spicerun.BIAS_LEAVES + ("dac_latch", "dac_clkdrv", "dac_swref", "dac_decap_vsw")),
                        period=PERIOD, bias=BIAS, clock_start=CLOCK_START, rise=CLOCK_RISE,
                        replica=(static.UNARY + len(static.BINARY_WEIGHTS) - len(FLIP_CELLS)) / len(FLIP_CELLS),
                        registers=registers, gates=" ".join(gp + gn), output=OUTPUT_V, initial=initial,
                        stop=f"{stop * 1e9:.4f}n", max_step=MAX_STEP)


def flip_parameters(path, currents):
    """Delay, 10 to 90 % time, switching charge and data charge of each weight and direction, from the
    flips record."""
    record = read_record(path, ["i_diff"])
    time, current = record["time"], record["i_diff"]
    idle_start = window(IDLE_EDGE)[0]
    tables = {table: [] for table in run_model.FLIP_TABLES}
    for row, cell in enumerate(FLIP_CELLS):
        for up in (True, False):
            held_start = window(held_edge(row))[0]
            references = (idle_start, held_start) if up else (held_start, idle_start)
            # i_diff moves by twice the cell current
            result = flips.flip(time, current, *window(flip_edge(row, up)), 1 if up else -1, 2 * currents[cell],
                                *references)
            suffix = "up" if up else "down"
            tables[f"delay_{suffix}"].append(result["delay"])
            tables[f"edge_{suffix}"].append(result["edge"])
            # down charges are stored as seen by a cell moving to IOUTP, so equal values mean no asymmetry
            sign = 1 if up else -1
            tables[f"charge_{suffix}"].append(sign * result["charge"])
            tables[f"data_charge_{suffix}"].append(sign * result["data_charge"])
    return tables


def block_runs(folder, header, netlist):
    """Every block run of this corner and sample, made in the run folder: the cell currents without
    mismatch and, where the header carries mismatch, with it (records model_cells_nominal.txt and
    model_cells.txt), the admittance and the flips without mismatch (model_admittance.log,
    model_flips.txt). Returns whether the header carried mismatch."""
    nominal_path, has_mismatch = nominal_header(header, folder)
    cells_run(folder, nominal_path, netlist, "model_cells_nominal")
    if has_mismatch:
        cells_run(folder, header, netlist, "model_cells")
    run(folder, "model_admittance", admittance_deck(nominal_path, netlist))
    run(folder, "model_flips", flips_deck(nominal_path, netlist))
    return has_mismatch


def measure(folder, header, netlist):
    """Every block run at this corner, in the run folder. Returns the model parameters, with the
    header's own cell currents, and the cell currents without mismatch.

    The admittance and the flips run without mismatch, because each stands for every cell of its
    weight: one flipping cell's mismatch would move the delay of all 63 unary cells alike
    (runs/model.md)."""
    has_mismatch = block_runs(folder, header, netlist)
    nominal = np.array(cell_bench.parse(os.path.join(folder, "model_cells_nominal.txt"))[0])
    currents = np.array(cell_bench.parse(os.path.join(folder, "model_cells.txt"))[0]) if has_mismatch else nominal
    load_conductance, load_capacitance = bench_load()
    scalars = {"period": PERIOD, "data_delay": DATA_DELAY, "load_conductance": load_conductance,
               "load_capacitance": load_capacitance}
    scalars.update(echoed(os.path.join(folder, "model_admittance.log"), ADMITTANCE_NAMES))
    if scalars["array_capacitance"] <= 0:
        raise MeasurementError("the array shows no output capacitance")
    tables = flip_parameters(os.path.join(folder, "model_flips.txt"), nominal)
    parameters = run_model.flatten(currents, tables, scalars)
    return parameters, nominal


def summary(parameters):
    """Block figures beside the model's, for the records."""
    figures = {
        "array_cout_pf": parameters["array_capacitance"] * 1e12,
        "cell_r_kohm": 1e-3 / parameters["cell_conductance"] if parameters["cell_conductance"] > 0 else float("inf"),
        "cell_c_ff": parameters["cell_capacitance"] * 1e15,
    }
    for row, weight in enumerate(run_model.FLIP_WEIGHTS):
        for direction in ("up", "down"):
            figures[f"q{weight}_{direction}_fc"] = parameters[f"charge_{direction}_{row}"] * 1e15
            figures[f"t{weight}_{direction}_ps"] = parameters[f"delay_{direction}_{row}"] * 1e12
            figures[f"e{weight}_{direction}_ps"] = parameters[f"edge_{direction}_{row}"] * 1e12
            figures[f"qdata{weight}_{direction}_fc"] = parameters[f"data_charge_{direction}_{row}"] * 1e15
    return figures
