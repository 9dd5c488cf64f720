#!/usr/bin/env python3
"""Compare a merged array netlist with its schematic in netgen, with the kit's setup.

The merged netlist's resistors are shorted (each resistor's two nodes become one, named after the net
they belong to) and its capacitors dropped, so netgen sees the devices and the nets that join them, as
in LVS. A device that the merge dropped, joined to the wrong net or gave the wrong size then fails the
comparison. Exits non-zero unless netgen reports that the circuits match uniquely with no property
errors (sizes within the setup's 1 %).
"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from merge_fingers import Nodes, base, cards  # noqa: E402


def devices_only(path):
    """The merged netlist's subcircuit with resistors shorted and capacitors dropped."""
    lines = cards(path)
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(lines) if line.lower().startswith(".ends"))
    nodes = Nodes()
    body = []
    for line in lines[start + 1:end]:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0][0] in "Rr":
            nodes.join(words[1], words[2])
            nodes.join(base(words[1]), words[1])
        elif words[0][0] in "Xx":
            body.append(words)
        elif words[0][0] not in "Cc*":
            raise SystemExit(f"{path}: cannot compare the line {line}")
    text = [lines[start]]
    for words in body:
        named = [nodes.find(node) for node in words[1:5]]
        text.append(" ".join([words[0], *named, *words[5:]]))
    text.append(lines[end])
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("merged")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("--setup", required=True, help="the kit's netgen setup file")
    parser.add_argument("--log", required=True, help="netgen's report")
    args = parser.parse_args()
    Path(args.log).unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        layout = Path(folder) / "merged.spice"
        layout.write_text(devices_only(args.merged))
        schematic = Path(args.schematic).resolve()
        run = subprocess.run(["netgen", "-batch", "lvs", f"{layout} {args.cell}", f"{schematic} {args.cell}",
                              args.setup, str(Path(args.log).resolve())],
                             cwd=folder, capture_output=True, text=True)
    report = Path(args.log).read_text() if Path(args.log).exists() else ""
    final = re.findall(r"Final result:\s*(.*)", report)
    property_errors = "property errors were found" in report.lower()
    if (run.returncode != 0 or not final or "match uniquely" not in final[-1] or "not" in final[-1].lower()
            or property_errors):
        if run.returncode != 0:
            print(run.stderr[-2000:], file=sys.stderr)
        verdict = final[-1] if final else "no result"
        if property_errors:
            verdict += " Property errors were found."
        print(f"{args.cell}: the merged netlist {args.merged} does not match {args.schematic} "
              f"({verdict}); see {args.log}", file=sys.stderr)
        return 1
    print(f"{args.cell}: the merged netlist matches the schematic in netgen ({final[-1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
