"""Flow bench: pictil_ctrl through the stock OpenROAD flow, timed at slow and fast, powered at typical."""

import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pictil_ctrl"
CORES = 2

# One Liberty view a session: slow and fast for timing, typical for power
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
NO_PATH_NS = 1e3             # OpenSTA gives an infinite slack where nothing is timed
TIMING_KEYS = ("cells", "cell_area_um2", "setup_slack_ns", "hold_slack_ns", "electrical_violations")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(RuntimeError):
    pass


# PARSING

def corner_figures(text, corner, keys):
    """Figures printed as 'corner NAME KEY VALUE' by flow/corner.tcl; every key must be there once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"corner {corner} "):
            continue
        parts = line.split()
        if len(parts) != 4:
            raise FlowError(f"{corner}: cannot read '{line}'")
        try:
            value = float(parts[3])
        except ValueError:
            raise FlowError(f"{corner}: cannot read '{line}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{corner}: cannot read '{line}'")
        if parts[2] in found:
            raise FlowError(f"{corner}: {parts[2]} printed twice")
        found[parts[2]] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if key in found and abs(found[key]) >= NO_PATH_NS:
            raise FlowError(f"{corner}: {key} is {found[key]:g}, so no path was timed")
    return found


def route_violations(metrics):
    """Router DRC markers plus antenna nets, from the detailed route's metrics."""
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"route metrics hold no {key}")
        if not isinstance(metrics[key], int) or metrics[key] < 0:
            raise FlowError(f"route metrics: {key} is {metrics[key]!r}")
    return sum(metrics[key] for key in ROUTE_KEYS)


def simulation_lock(text):
    """Lock time of the activity run, which must have locked and held lock."""
    if re.search(r"^(error|FATAL)", text, re.MULTILINE) or "window_us" not in text:
        raise FlowError("activity run: " + (text.strip().splitlines() or ["no output"])[-1])
    match = re.search(r"^lock_us = ([0-9.]+)$", text, re.MULTILINE)
    if not match:
        raise FlowError("activity run printed no lock time")
    return float(match.group(1))


# STEPS

def command(args, log, env=None, cwd=None):
    with open(log, "w") as out:
        done = subprocess.run(args, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    text = pathlib.Path(log).read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{args[0]} failed ({done.returncode}), log {log}:\n{tail}")
    return text


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return pathlib.Path(home)


def cell_models():
    """Folder of the standard cells' Verilog models, in the kit that PDK_ROOT holds."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError(f"PDK_ROOT is not set; it must name the folder that holds {PLATFORM}")
    models = pathlib.Path(root) / PLATFORM / "libs.ref/sg13g2_stdcell/verilog"
    if not models.is_dir():
        raise FlowError(f"PDK_ROOT ({root}) does not hold {PLATFORM}")
    return models


def run_flow(work):
    home = flow_home()
    command(["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={CORES}", "route"], work / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    if not (results / "5_route.odb").is_file():
        raise FlowError(f"the flow wrote no {results / '5_route.odb'}")
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"the flow wrote no {metrics}")
    return results, json.loads(metrics.read_text())


def run_corner(work, results, corner, **extra):
    platform = flow_home() / "platforms" / PLATFORM
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
               FLOW_REPORT=str(work / "sta" / corner), FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
               FLOW_RCX_RULES=str(platform / "rcx_patterns.rules"),
               **{key: str(value) for key, value in extra.items()})
    (work / "sta").mkdir(exist_ok=True)
    return command(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "corner.tcl")],
                   work / "sta" / f"{corner}.log", env=env)


def run_activity(work, netlist):
    models = cell_models()
    folder = work / "activity"
    folder.mkdir(exist_ok=True)
    command(["iverilog", "-g2012", "-o", "activity.vvp", str(FLOW / "tb_activity.sv"), str(netlist),
             str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
            folder / "compile.log", cwd=folder)
    text = command(["vvp", "-n", "activity.vvp"], folder / "run.log", cwd=folder)
    return simulation_lock(text), folder / "activity.vcd"


def run(work=WORK):
    flow_home()
    cell_models()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results, metrics = run_flow(work)

    figures = {"route_violations": route_violations(metrics)}
    netlist = work / "sta" / f"{DESIGN}.v"
    for corner in ("slow", "fast"):
        found = corner_figures(run_corner(work, results, corner, **(
            {"FLOW_NETLIST": netlist} if corner == "slow" else {})), corner, TIMING_KEYS)
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
        figures[f"electrical_violations_{corner}"] = found["electrical_violations"]
        figures["cells"] = found["cells"]
        figures["cell_area_um2"] = found["cell_area_um2"]

    lock_us, vcd = run_activity(work, netlist)
    found = corner_figures(run_corner(work, results, "typ", FLOW_VCD=vcd,
                                      FLOW_VCD_SCOPE="tb_activity/dut"),
                           "typ", TIMING_KEYS + ("power_w",))
    figures["power_mw"] = found["power_w"] * 1e3
    figures["activity_lock_us"] = lock_us
    return figures


def main():
    started = time.time()
    try:
        figures = run()
    except (FlowError, OSError, ValueError) as exc:
        print(f"error: flow: {exc}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    figures["bench_minutes"] = (time.time() - started) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
