"""Run the kit's stock OpenROAD flow on the sequencer and print its violations and slack at each corner."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
THREADS = "2"


class FlowError(Exception):
    pass


def route_violations(metrics, drc_report):
    """Violations left by the detailed router, from its metrics, checked against its final DRC report."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics hold no DRC count") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"unreadable DRC count: {count!r}")
    if count == 0 and drc_report.strip():
        raise FlowError("the route DRC report lists violations where the metrics count none")
    return count


def report_figures(text):
    """Slack at each corner and the antenna count from the lines that report.tcl prints."""
    slack = {}
    antenna = None
    for line in text.splitlines():
        if not line.startswith("dolvik "):
            continue
        fields = line.split()
        if len(fields) == 4 and fields[1] in CORNERS and fields[2] in ("setup", "hold"):
            key = (fields[1], fields[2])
        elif len(fields) == 3 and fields[1] == "antenna":
            key = "antenna"
        else:
            raise FlowError(f"unreadable report line: {line!r}")
        try:
            value = float(fields[-1]) if key != "antenna" else int(fields[-1])
        except ValueError:
            raise FlowError(f"unreadable report line: {line!r}") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"slack out of range: {line!r}")
        if key == "antenna":
            if antenna is not None:
                raise FlowError("antenna count reported twice")
            antenna = value
        elif key in slack:
            raise FlowError(f"{key[0]} {key[1]} slack reported twice")
        else:
            slack[key] = value
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in slack]
    if missing or antenna is None:
        raise FlowError(f"report lacks {', '.join(missing) or 'the antenna count'}")
    return slack, antenna


def run(command, log, cwd, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES=THREADS, WORK_HOME=str(work))

    run(["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "make.log", work, env)

    platform = Path(flow_home, "platforms", "ihp-sg13g2")
    results = work / "results" / "ihp-sg13g2" / "dolvik_seq" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "dolvik_seq" / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    drc = reports / "5_route_drc.rpt"
    metrics = work / "logs" / "ihp-sg13g2" / "dolvik_seq" / "base" / "5_2_route.json"
    for path in (drc, metrics):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")

    env.update(DOLVIK_RESULTS=str(results), DOLVIK_SDC=str(FLOW / "dolvik_seq.sdc"),
               DOLVIK_SLOW_LIB=str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               DOLVIK_FAST_LIB=str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    report = work / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", str(FLOW / "report.tcl")],
        report, work, env)
    slack, antenna = report_figures(report.read_text())

    print(f"violations = {route_violations(metrics.read_text(), drc.read_text()) + antenna}")
    for corner in CORNERS:
        print(f"setup_slack_ns = {slack[(corner, 'setup')]:.3f}")
        print(f"hold_slack_ns = {slack[(corner, 'hold')]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
