"""Running ngspice decks of the command benches in signoff's run folder."""

import os
import subprocess

from meas.records import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# signoff's netlist holds the bench's one cell, the array; the other leaves come from cells/
BIAS_LEAVES = ("dac_ota", "dac_gbias", "dac_lbias")


def spiceinit():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {os.path.join(osdi, name)}"
              for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def simulate(name, make_deck):
    """Write the deck that make_deck(header, netlist) returns into signoff's run folder and run it.

    Returns the run folder; raises MeasurementError when signoff named no folder, header or netlist,
    or when ngspice fails."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    code, log = run_deck(folder, name, make_deck(header, netlist))
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code}, see {log}")
    return folder


def link_cosim(build):
    """Link a cosimulation build into signoff's run folder and return the path for a d_cosim sim_args.

    ngspice lowercases the strings of a .model line, so an absolute path breaks in a checkout whose path
    holds capitals. The link has a lowercase name and is given relative to the run folder, where
    ngspice runs."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not os.path.isfile(build):
        raise MeasurementError(f"{build}: no cosimulation build, run make build")
    name = os.path.basename(build).lower()
    link = os.path.join(folder, name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(build), link)
    return f"./{name}"


def includes(names):
    return "\n".join(f".include {ROOT}/cells/{name}.sp" for name in names)


def run_deck(folder, name, text):
    """Write NAME.sp into the run folder and run ngspice on it; return its exit code and log path."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return run.returncode, log_path
