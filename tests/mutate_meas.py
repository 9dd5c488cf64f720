#!/usr/bin/env python3
"""Apply each listed slip to a copy of meas/ and report whether the measurement tests catch it.

Writes runs/meas_mutations.md. Run from the repository root: python3 tests/mutate_meas.py
"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# (what the slip is, file, text, replacement)
SLIPS = [
    ("glitch: ideal step at the edge", "meas/glitch.py",
     "ideal = np.where(grid < edge + t_pd, v_from, v_to)", "ideal = np.where(grid < edge, v_from, v_to)"),
    ("glitch: ideal step at twice t_pd", "meas/glitch.py",
     "ideal = np.where(grid < edge + t_pd, v_from, v_to)",
     "ideal = np.where(grid < edge + 2 * t_pd, v_from, v_to)"),
    ("glitch: window 0.25 ns late", "meas/glitch.py",
     "grid = np.linspace(edge, edge + WINDOW, 20001)",
     "grid = np.linspace(edge + 0.25e-9, edge + 0.25e-9 + WINDOW, 20001)"),
    ("glitch: window 1 ns long", "meas/glitch.py", "WINDOW = 2e-9", "WINDOW = 1e-9"),
    ("glitch: window 4 ns long", "meas/glitch.py", "WINDOW = 2e-9", "WINDOW = 4e-9"),
    ("glitch: no absolute value", "meas/glitch.py",
     'figures["glitch_pvs"] = abs(area_up) * 1e12', 'figures["glitch_pvs"] = area_up * 1e12'),
    ("glitch: no check of t_pd against the window", "meas/glitch.py",
     "if t_pd >= WINDOW:", "if False:"),
    ("glitch: no check of the mid-code step", "meas/glitch.py",
     "if not 0.5 <= step_up <= 1.5:", "if False:"),
    ("glitch: no polarity check", "meas/glitch.py", "if full_step <= -0.01:", "if False:"),
    ("glitch: peak of the smaller pulse", "meas/glitch.py",
     "peak_index = int(np.argmax(np.abs(error)))", "peak_index = int(np.argmin(error))"),
    ("glitch: impulse time as the span above a tenth of the peak", "meas/glitch.py",
     "impulse = 2 * np.count_nonzero(np.abs(error) >= 0.5 * height) * (period / points)",
     "above = np.nonzero(np.abs(error) >= 0.1 * height)[0]; impulse = grid[above[-1]] - grid[above[0]]"),
    ("glitch: least cell current of the shallower transition", "meas/glitch.py",
     "return 100 * min(least)", "return 100 * max(least)"),
    ("glitch: no check that the cell switches", "meas/glitch.py",
     "if abs(end - before) < 0.5 * abs(steady):", "if False:"),
    ("glitch: common-node dip of the shallower transition", "meas/glitch.py",
     "return max(dips)", "return min(dips)"),
    ("settle: pre-edge area of the smaller direction", "meas/settle.py",
     'figures["pre_edge_area_pvs"] = max(', 'figures["pre_edge_area_pvs"] = min('),
    ("settle: the smaller direction", "meas/settle.py",
     'figures["settle_ns"] = max(', 'figures["settle_ns"] = min('),
    ("settle: p_i taken in the period that ends at the edge", "meas/settle.py",
     "initial = np.interp(edge - 2 * period + phase, time, v_diff)",
     "initial = np.interp(edge - period + phase, time, v_diff)"),
    ("settle: no polarity check", "meas/settle.py", "if lsb * sign < 0:", "if False:"),
    ("ramp: no absolute value", "meas/ramp.py",
     '"err_lsb": float(np.max(np.abs(error))),', '"err_lsb": float(np.max(error)),'),
    ("ramp: no polarity check", "meas/ramp.py", "if lsb <= -1e-6:", "if False:"),
    ("spectrum: no polarity check", "meas/spectrum.py", "if match < 0.9:", "if False:"),
    ("patterns: latency 2", "meas/patterns.py", "LATENCY = 3", "LATENCY = 2"),
    ("patterns: latency 4", "meas/patterns.py", "LATENCY = 3", "LATENCY = 4"),
]


def copy_tree(folder):
    """The project without its history and build, since the tests read benches/, model/ and rtl/ too."""
    copy = Path(folder) / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    return copy


def run_tests(copy):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"],
                          cwd=copy, capture_output=True, text=True)


def run_slip(text_file, old, new):
    with tempfile.TemporaryDirectory() as folder:
        copy = copy_tree(folder)
        target = copy / text_file
        source = target.read_text()
        if source.count(old) != 1:
            return "slip not applied (text not found once)"
        target.write_text(source.replace(old, new))
        run = run_tests(copy)
        if run.returncode == 0:
            return "missed"
        failed = [line.split("::")[1].split(" ")[0] for line in run.stdout.splitlines()
                  if line.startswith("FAILED")]
        return "caught by " + (failed[0] if failed else f"pytest exit {run.returncode}")


def copy_passes():
    """The tests must pass on an unchanged copy, or no slip's result means anything."""
    with tempfile.TemporaryDirectory() as folder:
        run = run_tests(copy_tree(folder))
    if run.returncode != 0:
        print(run.stdout[-3000:], run.stderr[-2000:], sep="\n", file=sys.stderr)
    return run.returncode == 0


def main():
    if not copy_passes():
        print("the tests fail on an unchanged copy of the project, so no slip was judged", file=sys.stderr)
        return 2
    rows = [(name, run_slip(path, old, new)) for name, path, old, new in SLIPS]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "meas", "tests"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    missed = sum(1 for _, result in rows if not result.startswith("caught"))
    lines = ["# Measurement slips against the tests", "",
             "Generated by tests/mutate_meas.py: each slip is applied to a copy of the project (without .git and",
             "build/), and pytest runs on the copy; the tests first pass on an unchanged copy.", "",
             f"Commit {commit}{' with uncommitted changes in meas/ or tests/' if dirty else ''}. "
             f"Command: `python3 tests/mutate_meas.py`. Verdict: {len(rows) - missed} of {len(rows)} caught.", "",
             "| slip | result |", "|---|---|"]
    lines += [f"| {name} | {result} |" for name, result in rows]
    (ROOT / "runs" / "meas_mutations.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
