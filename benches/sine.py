"""sine bench (command): the whole DAC with its datapath converts the test sine; SFDR and analog power."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import spectrum  # noqa: E402
from meas.records import MeasurementError, print_figures  # noqa: E402

# The record ends right after the 128 measured periods: 6 head, 3 latency and 10 lead-in periods from
# the clock's 1.1 ns start, then 256 ns.
STOP = "296n"

# signoff's netlist holds the bench's one cell, the array; the other leaves come from cells/
LEAVES = ("dac_ota", "dac_gbias", "dac_lbias", "dac_latch", "dac_clkdrv")

DECK = """* sine: whole DAC with its datapath, 10 lead-in and 128 measured periods of the 13-cycle test sine
.include {header}
.include {netlist}
{leaves}
.param tper=2n
.include {root}/benches/dac_env.inc
.include {root}/cells/dac_core.sp
.include {root}/cells/dac_top.sp
.model stimulus d_cosim simulation="ivlng" sim_args=["{root}/build/cosim/sine.vvp"] delay=150p

.control
save v(ioutp) v(ioutn) v(clk) i(vdda)
tran 5p {stop} 0 20p
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let i_vdda = i(vdda)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v_diff v_clk i_vdda
.endc
.end
"""


def spiceinit():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("sine: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "sine.sp"), "w") as handle:
        leaves = "\n".join(f".include {ROOT}/cells/{name}.sp" for name in LEAVES)
        handle.write(DECK.format(header=header, netlist=netlist, leaves=leaves, root=ROOT, stop=STOP))
    with open(os.path.join(folder, "sine.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"sine: ngspice exited with {run.returncode}, see {folder}/sine.log", file=sys.stderr)
        return 1
    try:
        figures, _, _ = spectrum.measure(os.path.join(folder, "sine.txt"), float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
