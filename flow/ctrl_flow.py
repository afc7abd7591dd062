#!/usr/bin/env python3
# ------------------------------------------------------------------
# ctrl_flow.py  --  controller through the stock OpenROAD flow
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE_PATH = "sky130hd/burlock_ctrl/base"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------
# Running the flow
# ------------------------------------------------------------------
def run_flow(work, target):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")

    # The flow writes every result under WORK_HOME, so make starts there
    # and reads the flow's Makefile from FLOW_HOME. Its steps do not depend
    # on config.mk, so every run starts from empty folders.
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"FLOW_HOME={flow_home}",
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        target,
    ]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make {target} ended with status {result.returncode}:\n" + "\n".join(tail))


# ------------------------------------------------------------------
# Reading the reports
# ------------------------------------------------------------------
def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except OSError:
        raise FlowError(f"missing report {path}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON ({error})") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    return float(metrics[key])


def corners_reported(path):
    """The final report must hold paths of both corners, or one corner was timed."""
    try:
        text = path.read_text()
    except OSError:
        raise FlowError(f"missing report {path}") from None
    missing = [corner for corner in ("slow", "fast") if f"Corner: {corner}" not in text]
    if missing:
        raise FlowError(f"{path} holds no path of corner {', '.join(missing)}")


def count_drc(path):
    """Violations listed by the detailed router's last DRC report."""
    try:
        text = path.read_text()
    except OSError:
        raise FlowError(f"missing report {path}") from None
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def routing_drc(route, report):
    drc = int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    listed = count_drc(report)
    if listed != drc:
        raise FlowError(f"the router counts {drc} DRC violations but its report lists {listed}")
    return drc


# The flow stops on an unrouted net but prints no count, so the final
# database is asked for signal nets of two pins or more without a wire.
UNROUTED_TCL = """
read_db {odb}
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} {{ continue }}
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} {{ continue }}
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted_nets $unrouted"
exit
"""


def count_unrouted(odb, work):
    if not odb.is_file():
        raise FlowError(f"missing database {odb}")
    script = work / "unrouted.tcl"
    script.write_text(UNROUTED_TCL.format(odb=odb))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    match = re.search(r"^unrouted_nets (\d+)$", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 or match is None:
        raise FlowError(f"openroad could not count the unrouted nets of {odb}")
    return int(match.group(1))


def figures(work):
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    results = work / "results" / STAGE_PATH

    # Setup and hold are the flow's worst over every loaded corner
    final = read_metrics(logs / "6_report.json")
    corners_reported(reports / "6_finish.rpt")
    setup = metric(final, "finish__timing__setup__ws", "6_report.json")
    hold = metric(final, "finish__timing__hold__ws", "6_report.json")

    route = read_metrics(logs / "5_2_route.json")
    drc = routing_drc(route, reports / "5_route_drc.rpt")
    antennas = int(metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"))
    unrouted = count_unrouted(results / "6_final.odb", work)
    return {"setup": setup, "hold": hold, "drc": drc, "antennas": antennas, "unrouted": unrouted}


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller through OpenROAD and print its slack and violations.")
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "ctrl_flow"), help="folder the flow works in")
    parser.add_argument("--synth", action="store_true", help="run synthesis only (1_2_yosys.v)")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()

    start = time.time()
    try:
        if args.synth:
            run_flow(work, "synth")
            netlist = work / "results" / STAGE_PATH / "1_2_yosys.v"
            if not netlist.is_file():
                raise FlowError(f"synthesis wrote no {netlist}")
            print(f"synthesis netlist: {netlist}")
            return 0

        run_flow(work, "finish")
        found = figures(work)
    except FlowError as error:
        print(f"ctrl_flow: error: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"routing DRC {found['drc']}, antenna nets {found['antennas']}, unrouted nets {found['unrouted']}")
    print(f"setup_slack_ns = {found['setup']:.4f}")
    print(f"hold_slack_ns = {found['hold']:.4f}")
    print(f"violations = {found['drc'] + found['antennas'] + found['unrouted']}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"flow_wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
