#!/usr/bin/env python3
# The controller through the stock ORFS flow, with its routing, slack and power figures

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sar_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sar_ctrl" / "base"
ACTIVITY = WORK / "activity"

# Pins that the gate-level trace must annotate, out of all that report_power sees
ANNOTATED_SHARE = 0.97


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n" + "\n".join(tail))


def read_json(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON ({error})")


def metric(metrics, name, path):
    if name not in metrics:
        raise FlowError(f"{path} has no {name}")
    try:
        return float(metrics[name])
    except (TypeError, ValueError):
        raise FlowError(f"{path} gives {name} as {metrics[name]!r}, not a number")


# Flow

def run_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    # The flow writes scratch files in its working folder, so it runs in ours
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=2"]
    run(command, WORK / "make.log", WORK)


def worst_path(report, delay):
    """Corner and slack of the worst path under report_checks -path_delay DELAY, one path a group."""
    text = report.read_text() if report.is_file() else ""
    heading = f"finish report_checks -path_delay {delay}\n"
    if heading not in text:
        raise FlowError(f"{report} has no report_checks -path_delay {delay}")
    section = text.split(heading, 1)[1].split("=====", 1)[0]
    paths = []
    for path in section.split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\S+)", path, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", path, re.M)
        if not corner or not slack:
            raise FlowError(f"{report}: a path under report_checks -path_delay {delay} has no corner or slack")
        paths.append((float(slack.group(1)), corner.group(1)))
    if not paths:
        raise FlowError(f"{report} lists no path under report_checks -path_delay {delay}")
    slack, corner = min(paths)
    return corner, slack


def timing_figures(report_json=LOGS / "6_report.json", report=REPORTS / "6_finish.rpt"):
    metrics = read_json(report_json)
    setup = metric(metrics, "finish__timing__setup__ws", report_json)
    hold = metric(metrics, "finish__timing__hold__ws", report_json)

    # The metrics take the worst of both corners: the worst paths must lie at the
    # corner that each row names, or the figure is not that corner's.
    for delay, value, corner in (("max", setup, "slow"), ("min", hold, "fast")):
        path_corner, path_slack = worst_path(report, delay)
        if path_corner != corner:
            raise FlowError(f"the worst {delay} path of {report} is at the {path_corner} corner, not {corner}")
        if abs(path_slack - value) > 0.006:
            raise FlowError(f"{report} gives {path_slack} ns for the worst {delay} path, the metrics {value} ns")
    return setup, hold


def routing_violations(route_json=LOGS / "5_2_route.json", drc_report=REPORTS / "5_route_drc.rpt"):
    if not drc_report.is_file():
        raise FlowError(f"{drc_report} is missing")
    return int(metric(read_json(route_json), "detailedroute__route__drc_errors", route_json))


# Activity

def simulate():
    """Conversions on the routed netlist, checked against the RTL, with every net in the trace."""
    ACTIVITY.mkdir(parents=True, exist_ok=True)
    netlist = RESULTS / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing")
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    if not os.environ.get("PDK_ROOT") or not all(cell.is_file() for cell in cells):
        raise FlowError(f"the standard-cell models are not in {models}")

    # The RTL keeps the name sar_ctrl, so the netlist is renamed
    routed, renamed = re.subn(r"^module sar_ctrl\b", "module sar_ctrl_routed",
                              netlist.read_text(), flags=re.M)
    if renamed != 1:
        raise FlowError(f"{netlist} does not hold exactly one module sar_ctrl")
    (ACTIVITY / "routed.v").write_text(routed)

    # The netlist leaves out fill and decap cells, and the kit's models define them
    # anyway, so no stand-in modules are needed. Icarus says "sorry" about the models'
    # ifnone paths, which is harmless because specify blocks are off.
    program = ACTIVITY / "activity.vvp"
    run(["iverilog", "-g2012", "-o", str(program), str(FLOW / "activity_tb.sv"),
         str(ROOT / "rtl" / "sar_ctrl.sv"), str(ACTIVITY / "routed.v")] + [str(cell) for cell in cells],
        ACTIVITY / "iverilog.log", ACTIVITY)
    log = ACTIVITY / "vvp.log"
    run(["vvp", "-n", str(program)], log, ACTIVITY)

    figures = simulation_counts(log)
    vcd = ACTIVITY / "activity.vcd"
    if not vcd.is_file():
        raise FlowError(f"the activity bench wrote no {vcd}")
    return vcd, figures["compared"]


def simulation_counts(log):
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    text = log.read_text()
    figures = dict(re.findall(r"^(conversions|compared|mismatches) = (\d+)$", text, re.M))
    if len(figures) != 3:
        raise FlowError(f"{log} lacks conversions, compared or mismatches")
    if int(figures["mismatches"]) != 0 or int(figures["compared"]) < 20 * int(figures["conversions"]):
        raise FlowError(f"the routed netlist differs from the RTL or was hardly compared "
                        f"({figures['mismatches']} mismatches in {figures['compared']} samples, {log})")
    return {name: int(count) for name, count in figures.items()}


def power(flow_home, vcd):
    env = dict(os.environ,
               POWER_LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"),
               POWER_RESULTS=str(RESULTS), POWER_VCD=str(vcd))
    log = ACTIVITY / "power.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")], log, ACTIVITY, env)
    return power_figures(log)


def power_figures(log):
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    text = log.read_text()

    # Annotation counts
    annotation = re.search(r"^Annotated (\d+) pin activities\.\n((?:\S+ +\d+\n)+)", text, re.M)
    if not annotation:
        raise FlowError(f"{log} has no activity annotation report")
    sources = {name: int(count) for name, count in re.findall(r"^(\S+) +(\d+)$", annotation.group(2), re.M)}
    pins = sum(sources.values())
    if "vcd" not in sources or "unannotated" not in sources or pins == 0:
        raise FlowError(f"{log} has no vcd or unannotated count")
    share = sources["vcd"] / pins
    if share < ANNOTATED_SHARE:
        raise FlowError(f"the trace annotates {sources['vcd']} of {pins} pins, "
                        f"under {ANNOTATED_SHARE:.0%} ({log})")

    groups = {}
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        found = re.search(rf"^{group}(?:\s+\S+){{3}}\s+(\d+\.\d+e[-+]\d+)\s+[\d.]+%$", text, re.M)
        if not found:
            raise FlowError(f"{log} has no {group.lower()} power")
        groups[group] = float(found.group(1)) * 1e3
    return groups, sources, share


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")

    run_flow(flow_home)
    violations = routing_violations()
    setup, hold = timing_figures()
    vcd, compared = simulate()
    groups, sources, share = power(flow_home, vcd)

    print(f"flow: routed netlist matches the RTL at {compared} samples of its outputs")
    print(f"flow: {sources['vcd']} of {sum(sources.values())} pins annotated from the gate-level trace, "
          f"{sources['unannotated']} unannotated")
    print(f"flow: sequential {groups['Sequential']:.4f} mW, combinational {groups['Combinational']:.4f} mW, "
          f"clock {groups['Clock']:.4f} mW")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_mw = {groups['Total']:.4f}")
    print(f"power_annotated_share = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
