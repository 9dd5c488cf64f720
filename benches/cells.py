"""cells bench (command): the 67 cell currents of the array on its bias chain, one cell at a time.

Besides the static figures of the currents it simulates, it prints the systematic figures of the array,
unary_spread_pct and sys_inl_lsb, from currents without mismatch: the same currents in a run without
samples, and in a sample run a second run of the same deck with the kit's mismatch sections taken out of
the header.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import spicerun, static  # noqa: E402
import numpy as np  # noqa: E402

from meas.records import MeasurementError, print_figures, read_record  # noqa: E402

CELLS = static.UNARY + len(static.BINARY_WEIGHTS)
LOAD_OHM = 25.0

DECK = """* cells: array cell currents on the bias chain, one cell steered to IOUTP at a time
.include {header}
.include {netlist}
{leaves}
.option reltol=1e-4 vntol=1e-9

VDDA vdda 0 {{vdd}}

* bench reference and set resistor
VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p

XOTA vdda 0 vref fsadj vbn vbt dac_ota
XGBIAS vdda 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdda 0 ibl0 ibl1 vbp vbc dac_lbias
XARRAY vdda vbp vbc ioutp ioutn {gp} {gn} dac_array
XSWREF vdda 0 vsw dac_swref

* outputs into the double termination
RLOADP ioutp 0 {load}
RLOADN ioutn 0 {load}

* Switch gates. The sweep of VSELECT steers cell k alone to IOUTP at k and none at -1; each point
* starts from the last one, which saves a gmin-stepped operating point for every cell.
VSELECT select 0 -1
{sources}

.control
dc vselect -1 {last} 1
let i_outp = v(ioutp) / {load}
set wr_singlescale
set wr_vecnames
wrdata cells.txt i_outp v(fsadj) v(vbp) v(vbc)
.endc
.end
"""


def deck(header, netlist):
    gp = " ".join(f"gp{k}" for k in range(CELLS))
    gn = " ".join(f"gn{k}" for k in range(CELLS))
    sources = "\n".join(f"BGP{k} gp{k} 0 V = abs(v(select) - {k}) < 0.5 ? 0 : v(vsw)\n"
                        f"BGN{k} gn{k} 0 V = abs(v(select) - {k}) < 0.5 ? v(vsw) : 0" for k in range(CELLS))
    return DECK.format(header=header, netlist=netlist, leaves=spicerun.includes(spicerun.BIAS_LEAVES + ("dac_swref",)),
                       gp=gp, gn=gn, load=LOAD_OHM, sources=sources, last=CELLS - 1)


def parse(path):
    """Cell currents in A, less the leakage with every cell on IOUTN, and the bias at that point."""
    record = read_record(path, ["i_outp", "v(fsadj)", "v(vbp)", "v(vbc)"])
    select = np.round(record["time"]).astype(int)
    if not np.array_equal(select, np.arange(-1, CELLS)):
        raise MeasurementError(f"{path}: the sweep does not hold every cell")
    currents = record["i_outp"][1:] - record["i_outp"][0]
    return list(currents), {"fsadj_v": record["v(fsadj)"][0], "vbp_v": record["v(vbp)"][0],
                            "vbc_v": record["v(vbc)"][0]}


def systematic(folder, currents):
    """unary_spread_pct and sys_inl_lsb of the array without mismatch, from this run's own folder."""
    from model.blocks import nominal_header

    nominal, has_mismatch = nominal_header(os.environ["SIGNOFF_HEADER"], folder)
    if has_mismatch:
        code, log = spicerun.run_deck(folder, "cells_nominal", deck(nominal, os.environ["SIGNOFF_NETLIST"]))
        if code != 0:
            raise MeasurementError(f"ngspice exited with {code}, see {log}")
        os.replace(os.path.join(folder, "cells.txt"), os.path.join(folder, "cells_nominal.txt"))
        currents, _ = parse(os.path.join(folder, "cells_nominal.txt"))
    return static.systematic_of(currents)


def main():
    try:
        folder = spicerun.simulate("cells", deck)
        currents, operating = parse(os.path.join(folder, "cells.txt"))
        figures = static.figures_of(currents)
        figures.update(systematic(folder, currents))
    except MeasurementError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "cell_currents.txt"), "w") as handle:
        handle.writelines(f"{k} {current:.9e}\n" for k, current in enumerate(currents))
    figures.update(operating)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
