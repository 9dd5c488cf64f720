"""logic bench (command): the datapath RTL against the model's decoder and the reset test, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/dac_datapath.sv", "model/dac_model.sv", "benches/logic_tb.sv"]


# The testbench's own lines go to stderr, so that stdout carries the figure once.
def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def failures_of(log):
    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise RuntimeError("the testbench printed no single failure count")
    return int(counts[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "logic_tb.vvp")
    try:
        run(["iverilog", "-g2012", "-s", "logic_tb", "-o", image]
            + [os.path.join(ROOT, source) for source in SOURCES], folder)
        count = failures_of(run(["vvp", "-n", image], folder))
    except (OSError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
