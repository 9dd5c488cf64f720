import os
import re
import subprocess

import pytest

from meas import spicerun
from meas.records import MeasurementError

COUNTER = """`timescale 1ps / 1ps
module counter (input logic clk, output logic [3:0] q);
    initial q = 4'd0;
    always @(posedge clk) q <= q + 4'd1;
endmodule
"""

DECK = """* counter through d_cosim
VCLK clk 0 pulse(0 1.2 1n 50p 50p 0.95n 2n)
ACLK [clk] [clk_dig] clock_bridge
.model clock_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
ACOUNT [clk_dig] [q3_dig q2_dig q1_dig q0_dig] null counter_model
.model counter_model d_cosim simulation="ivlng" sim_args=["{cosim}"]
AOUT [q3_dig q2_dig q1_dig q0_dig] [q3 q2 q1 q0] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p out_undef=0
.control
tran 10p 20n
let code = 8*v(q3) + 4*v(q2) + 2*v(q1) + v(q0)
meas tran last find code at=19.5n
.endc
.end
"""


def counter_build(folder):
    os.makedirs(folder)
    source = os.path.join(folder, "counter.sv")
    with open(source, "w") as handle:
        handle.write(COUNTER)
    build = os.path.join(folder, "Counter.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", build, source], check=True)
    return build


def last_code(folder, cosim):
    """The counter's code near the end of the run, or None when ngspice hangs."""
    with open(os.path.join(folder, "counter.sp"), "w") as handle:
        handle.write(DECK.format(cosim=cosim))
    try:
        run = subprocess.run(["ngspice", "-b", "counter.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=30)
    except subprocess.TimeoutExpired:
        return None
    found = re.search(r"^last\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found.group(1))


def test_linked_build_runs_from_a_path_with_capitals(tmp_path, monkeypatch):
    build = counter_build(str(tmp_path / "PkgC" / "Build"))
    folder = tmp_path / "PkgC" / "Run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))

    cosim = spicerun.link_cosim(build)

    assert cosim == "./counter.vvp"
    assert last_code(str(folder), cosim) == 9


def test_absolute_path_with_capitals_fails_in_ngspice(tmp_path):
    # The case the link avoids: ngspice lowercases the path and the counter never starts. ngspice
    # then either reads a code of 0 or waits for Icarus until the timeout.
    build = counter_build(str(tmp_path / "PkgC" / "Build"))
    folder = tmp_path / "PkgC" / "Run"
    folder.mkdir()

    assert last_code(str(folder), build) in (0, None)


def test_link_replaces_an_old_one(tmp_path, monkeypatch):
    build = tmp_path / "Sine.vvp"
    build.write_text("first")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "sine.vvp").symlink_to(tmp_path / "missing")

    assert spicerun.link_cosim(str(build)) == "./sine.vvp"
    assert (tmp_path / "sine.vvp").read_text() == "first"


def test_missing_build_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        spicerun.link_cosim(str(tmp_path / "sine.vvp"))


def test_no_run_folder_fails(tmp_path, monkeypatch):
    build = tmp_path / "sine.vvp"
    build.write_text("")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        spicerun.link_cosim(str(build))
