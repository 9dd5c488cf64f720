"""sine bench (command): the whole DAC with its datapath converts the test sine; SFDR and analog power,
then the model with this corner's block runs on the same codes."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import spectrum, spicerun  # noqa: E402
from meas.records import MeasurementError, print_figures  # noqa: E402
from model import blocks, run_model  # noqa: E402

# The record ends right after the 128 measured periods: 6 head, 3 latency and 10 lead-in periods from
# the clock's 1.1 ns start, then 256 ns. The maximum step is 20 ps: at 50 ps the second harmonic at
# ss_cold read 1.9 dB above a reference run at reltol 1e-4 and 10 ps, at 20 ps 0.2 dB
# (runs/convergence.md).
STOP = "296n"

LEAVES = spicerun.BIAS_LEAVES + ("dac_latch", "dac_clkdrv", "dac_decap_vdda", "dac_decap_vdds", "dac_swref", "dac_decap_vsw")

DECK = """* sine: whole DAC with its datapath, 10 lead-in and 128 measured periods of the 13-cycle test sine
.include {header}
.include {netlist}
{leaves}
.param tper=2n
.include {root}/benches/dac_env.inc
.include {root}/cells/dac_core.sp
.include {root}/cells/dac_top.sp
.model stimulus d_cosim simulation="ivlng" sim_args=["{cosim}"] delay={{tcq}}

.control
save v(ioutp) v(ioutn) v(clk) i(vdda) i(vdds) v(vdda) v(vssa) v(vdds) v(vsss) v(xdut.vsw) v(fsadj)
tran 5p {stop} 0 20p
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let i_vdda = i(vdda)
let i_vdds = i(vdds)
let v_vdda = v(vdda)
let v_vssa = v(vssa)
let v_vdds = v(vdds)
let v_vsss = v(vsss)
let v_vsw = v(xdut.vsw)
let v_fsadj = v(fsadj)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v_diff v_clk i_vdda i_vdds v_vdda v_vssa v_vdds v_vsss v_vsw v_fsadj
.endc
.end
"""


def main():
    def deck(header, netlist):
        return DECK.format(header=header, netlist=netlist, leaves=spicerun.includes(LEAVES), root=ROOT, stop=STOP,
                           cosim=cosim)

    try:
        cosim = spicerun.link_cosim(os.path.join(ROOT, "build", "cosim", "sine.vvp"))
        folder = spicerun.simulate("sine", deck)
        figures, _, _ = spectrum.measure(os.path.join(folder, "sine.txt"), float(os.environ["SIGNOFF_VDD"]))

        # model half: the block runs of this corner, made in this run folder
        parameters, _ = blocks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        parameters_path = os.path.join(folder, "model_parameters.txt")
        run_model.write_parameters(parameters_path, parameters)
        model, _ = run_model.sine_sfdr(parameters_path, folder)
    except MeasurementError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    figures["sfdr_model_dbc"] = model["sfdr_dbc"]
    figures["spur_model_mhz"] = model["spur_mhz"]
    figures["sfdr_gap_db"] = abs(model["sfdr_dbc"] - figures["sfdr_tran_dbc"])
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
