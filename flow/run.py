"""flow bench (command): the stock ORFS flow of the datapath at the slow and fast corners, its timing,
logic power from the test sine, and the routed netlist with D held only over its window at the pins."""

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.patterns import SINE_CODES  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "dac_datapath"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_MODELS = [os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog", name)
               for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
SDC = os.path.join(ROOT, "flow", "dac_datapath.sdc")

# CLK to CKD at tt (runs/clkdrv_skew.md, third round), for the power run only
CLKDRV_TYPICAL_PS = 203
SINE_PERIODS = 2


class FlowError(Exception):
    pass


def run(command, folder, log=None, env=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    output = result.stdout + result.stderr
    if log:
        with open(os.path.join(folder, log), "w") as handle:
            handle.write(output)
    if result.returncode != 0:
        sys.stderr.write(output[-4000:])
        raise FlowError(f"{command[0]} exited with {result.returncode}")
    return output


def sdc_values():
    """The SDC's own figures (set NAME VALUE), in ns."""
    values = {}
    with open(SDC) as handle:
        for line in handle:
            match = re.match(r"set (\w+) (-?[0-9.]+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    needed = ["period", "d_setup", "d_hold", "clkdrv_min", "clkdrv_max", "register_setup", "register_hold",
              "ckd_to_ck_min", "ckd_to_ck_max"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise FlowError(f"the SDC sets no {', '.join(missing)}")
    return values


def stock_flow(work):
    env = dict(os.environ, WORK_HOME=work)
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
         "NUM_CORES=2", "finish"], work, "flow.log", env)


def libraries(results):
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM, "lib")
    return {"SLOW_LIB": os.path.join(platform, "sg13g2_stdcell_slow_1p08V_125C.lib"),
            "FAST_LIB": os.path.join(platform, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
            "TYP_LIB": os.path.join(platform, "sg13g2_stdcell_typ_1p20V_25C.lib"),
            "RESULTS_DIR": results, "DATAPATH_SDC": SDC}


def slacks_of(log):
    """Worst setup and hold slack of the timing report, in ns, once check_setup has found nothing."""
    unclean = re.search(r"check_setup begin\n(.*?)check_setup end", log, re.DOTALL)
    if unclean is None:
        raise FlowError("the timing report has no check_setup section")
    if unclean.group(1).strip():
        raise FlowError("check_setup: " + unclean.group(1).strip())
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (-?[0-9.]+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single worst {kind} slack in the timing report")
        slacks[kind] = float(found[0])
    return slacks


def timing(work, results):
    env = dict(os.environ, WORK_DIR=work, **libraries(results))
    return slacks_of(run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow", "report.tcl")], work,
                         "timing.log", env))


def route_violations(work):
    path = os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.json")
    with open(path) as handle:
        metrics = json.load(handle)
    return (metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"])


def cell_count(work):
    with open(os.path.join(work, "logs", PLATFORM, DESIGN, "base", "6_report.json")) as handle:
        return json.load(handle)["finish__design__instance__count__stdcell"]


# Icarus skips the SDF's timing checks with a warning; any other complaint about the SDF voids the run.
def simulate(work, name, bench, plusargs, netlist):
    image = os.path.join(work, f"{name}.vvp")
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", bench, "-o", image, netlist, *CELL_MODELS,
         os.path.join(ROOT, "model", "dac_model.sv"), os.path.join(ROOT, "benches", f"{bench}.sv")], work)
    log = run(["vvp", "-n", image] + [f"+{key}={value}" for key, value in plusargs.items()], work, f"{name}.log")
    complaints = [line for line in log.splitlines()
                  if re.search(r"error|SDF WARNING", line, re.IGNORECASE) and "TIMINGCHECK not supported" not in line]
    if complaints:
        raise FlowError(f"{name}: {complaints[0]}")
    return log


def power(work, results, netlist):
    """Logic power at the typical corner, in mW, from a gate-level run of the sine with the typical SDF."""
    env = dict(os.environ, WORK_DIR=work, **libraries(results))
    run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow", "power.tcl")], work, "typical_sdf.log",
        env)
    codes = os.path.join(work, "sine.hex")
    with open(codes, "w") as handle:
        handle.write("".join(f"{code:03x}\n" for code in SINE_CODES))
    vcd = os.path.join(work, "sine.vcd")
    simulate(work, "sine", "datapath_sine_tb",
             {"clkdrv": CLKDRV_TYPICAL_PS, "d_delay": 1000, "periods": SINE_PERIODS,
              "sdf": simulation_sdf(os.path.join(work, "dac_datapath_typical.sdf")), "codes": codes, "vcd": vcd}, netlist)
    env.update(VCD_FILE=vcd, VCD_SCOPE="datapath_sine_tb/dut")
    return power_mw(run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow", "power.tcl")], work,
                        "power.log", env))


def power_mw(log):
    """Total power of the report in mW, once the VCD has annotated pins without a warning."""
    annotated = re.findall(r"^Annotated (\d+) pin activities", log, re.MULTILINE)
    if len(annotated) != 1 or int(annotated[0]) == 0 or re.search(r"STA-145[0-3]", log):
        raise FlowError("the sine's VCD did not annotate the design")
    total = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.MULTILINE)
    if len(total) != 1:
        raise FlowError("no single total in the power report")
    return float(total[0][3]) * 1e3


def simulation_sdf(sdf):
    """A copy of the SDF without the operating conditions, whose empty typical values Icarus rejects."""
    copy = sdf.replace(".sdf", "_sim.sdf")
    with open(sdf) as source, open(copy, "w") as target:
        for line in source:
            if not re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line):
                target.write(line)
    return copy


def flop_window(sdf):
    """Largest setup and hold of any register in an SDF, in ns (a negative hold counts as 0)."""
    with open(sdf) as handle:
        text = handle.read()
    setups = [float(value) for value in re.findall(r"\(SETUP \([^)]*\) \([^)]*\) \((-?[0-9.]+):", text)]
    holds = [float(value) for value in re.findall(r"\(HOLD \([^)]*\) \([^)]*\) \((-?[0-9.]+):", text)]
    if not setups or not holds:
        raise FlowError(f"{sdf} has no register setup or hold")
    return max(setups), max(max(holds), 0.0)


def d_timing(work, netlist, limits):
    """Failures of the routed netlist with D valid only over its window at the pins, at both corners and
    both ends of the clock driver's delay. The window is narrowed by the registers' own setup and hold,
    since the cell models sample at the clock edge alone."""
    failures = 0
    for corner in ("slow", "fast"):
        sdf = os.path.join(work, f"dac_datapath_{corner}.sdf")
        setup, hold = flop_window(sdf)
        for driver in ("min", "max"):
            clkdrv = limits[f"clkdrv_{driver}"]
            plusargs = {
                "sdf": simulation_sdf(sdf),
                "clkdrv": round(clkdrv * 1e3),
                "d_start": round((setup - limits["d_setup"]) * 1e3),
                "d_end": round((limits["d_hold"] - hold) * 1e3),
                "ck_min": round((clkdrv + limits["ckd_to_ck_min"]) * 1e3),
                "ck_max": round((clkdrv + limits["ckd_to_ck_max"]) * 1e3),
                "register_setup": round(limits["register_setup"] * 1e3),
                "register_hold": round(limits["register_hold"] * 1e3),
            }
            log = simulate(work, f"d_timing_{corner}_{driver}", "d_timing_tb", plusargs, netlist)
            counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
            if len(counts) != 1:
                raise FlowError(f"the D-timing run at {corner}, driver {driver}, printed no failure count")
            sys.stderr.write(f"D timing, {corner} SDF, CLK to CKD {clkdrv} ns, register window "
                             f"{setup:.3f} / {hold:.3f} ns: {counts[0]} failures\n")
            failures += int(counts[0])
    return failures


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set")
        limits = sdc_values()
        stock_flow(work)
        netlist = os.path.join(results, "6_final.v")
        slacks = timing(work, results)
        drc, antenna = route_violations(work)
        logic_power = power(work, results, netlist)
        late_d = d_timing(work, netlist, limits)
        cells = cell_count(work)
    except (OSError, KeyError, ValueError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['max']:.4f}")
    print(f"hold_slack_ns = {slacks['min']:.4f}")
    print(f"route_violations = {drc}")
    print(f"route_antenna_nets = {antenna}")
    print(f"pd_mw = {logic_power:.4f}")
    print(f"d_timing_failures = {late_d}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
