# ---------------------------------------------------------------------------
# flow.py    OpenROAD flow of the controller and its final checks
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PERIOD_NS = 1000.0
THREADS = "2"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}); see {log}")
    return log.read_text(errors="replace")


def figure(text, name, source):
    found = re.findall(rf"^{name} = (-?[0-9.eE+-]+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no single '{name}' in {source}")
    return float(found[0])


def slack(text, name, source):
    # A design with no timed path reports an infinite slack.
    value = figure(text, name, source)
    if abs(value) > PERIOD_NS:
        raise FlowError(f"{name} of {value:g} ns in {source}: no timed path")
    return value


def routing_drc(work):
    metrics = work / "logs/sky130hd/wetherm_ctrl/base/5_2_route.json"
    report = work / "reports/sky130hd/wetherm_ctrl/base/5_route_drc.rpt"
    for path in (metrics, report):
        if not path.exists():
            raise FlowError(f"{path} is missing")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        raise FlowError(f"{key} is not in {metrics}")
    listed = len(re.findall(r"violation type", report.read_text(), re.I))
    return max(int(values[key]), listed)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve() / "orfs"

    # Every run starts from synthesis, because the flow's make does not see
    # a change of config.mk.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow
    flow_home = Path(os.environ["FLOW_HOME"])
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"],
        work / "flow.log", dict(os.environ, NUM_CORES=THREADS))
    results = work / "results/sky130hd/wetherm_ctrl/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {name}")

    # one timing session for each corner
    figures = {}
    checks = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ,
                           FINAL_ODB=str(results / "6_final.odb"),
                           FINAL_SPEF=str(results / "6_final.spef"),
                           CORNER_LIBERTY=str(Path(os.environ["PDK_ROOT"]) /
                                              "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
                           CORNER_SDC=str(FLOW / "constraint.sdc"))
        log = work / f"report_{corner}.log"
        text = run(["openroad", "-exit", "-no_init", "-threads", THREADS, str(FLOW / "report.tcl")],
                   log, environment)
        if re.search(r"^Warning: There (is|are) \d+ ", text, re.M):
            raise FlowError(f"check_setup found a constraint missing; see {log}")
        figures[f"{corner}_setup_slack_ns"] = slack(text, "setup_slack_ns", log)
        figures[f"{corner}_hold_slack_ns"] = slack(text, "hold_slack_ns", log)
        checks[f"{corner}_electrical_violations"] = figure(text, "electrical_violations", log)
        checks["unrouted_nets"] = figure(text, "unrouted_nets", log)
        checks["antenna_nets"] = figure(text, "antenna_nets", log)

    checks["routing_drc"] = routing_drc(work)
    for name, value in checks.items():
        print(f"{name} = {value:g}")
    print(f"violations = {sum(checks.values()):g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
