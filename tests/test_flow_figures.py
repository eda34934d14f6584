import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)

FINISH = (CASES / "flow_finish.rpt").read_text()
REPORT = json.loads((CASES / "flow_6_report.json").read_text())
ROUTE = json.loads((CASES / "flow_5_2_route.json").read_text())
VVP = (CASES / "flow_vvp.log").read_text()
POWER = (CASES / "flow_power.log").read_text()


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def edit_paths(text, delay, change):
    heading = f"finish report_checks -path_delay {delay}\n"
    before, rest = text.split(heading, 1)
    section, after = rest.split("=====", 1)
    preamble, *paths = section.split("Startpoint:")
    return before + heading + "Startpoint:".join([preamble] + change(paths)) + "=====" + after


def set_path(path, corner, slack):
    path = re.sub(r"^Corner: \S+", f"Corner: {corner}", path, flags=re.M)
    status = "MET" if slack >= 0 else "VIOLATED"
    return re.sub(r"-?\d+\.\d+   slack \(\w+\)", f"{slack:.2f}   slack ({status})", path)


def metrics(folder, **values):
    return write(folder, "6_report.json", json.dumps(REPORT | values))


# Slack at each corner

def test_setup_at_slow_and_hold_at_fast():
    assert flow.worst_path(CASES / "flow_finish.rpt", "max") == ("slow", 0.49)
    assert flow.worst_path(CASES / "flow_finish.rpt", "min") == ("fast", 0.08)
    setup, hold = flow.timing_figures(CASES / "flow_6_report.json", CASES / "flow_finish.rpt")
    assert setup == pytest.approx(0.49354, abs=1e-9)
    assert hold == pytest.approx(0.0755443, abs=1e-9)


@pytest.mark.parametrize("delay, expected", [("max", ("slow", 0.49)), ("min", ("fast", 0.08))])
@pytest.mark.parametrize("order", ["worst last", "worst first"])
def test_worst_path_in_either_order(tmp_path, delay, expected, order):
    text = FINISH if order == "worst last" else edit_paths(FINISH, delay, lambda paths: paths[::-1])
    assert flow.worst_path(write(tmp_path, "6_finish.rpt", text), delay) == expected


@pytest.mark.parametrize("delay, wrong, slack", [("max", "fast", 0.21), ("min", "slow", 0.05)])
@pytest.mark.parametrize("order", ["wrong corner first", "wrong corner last"])
def test_worst_path_at_the_wrong_corner(tmp_path, delay, wrong, slack, order):
    def change(paths):
        paths = [set_path(paths[0], wrong, slack), paths[1]]
        return paths if order == "wrong corner first" else paths[::-1]

    report = write(tmp_path, "6_finish.rpt", edit_paths(FINISH, delay, change))
    assert flow.worst_path(report, delay) == (wrong, slack)

    # Metrics that agree, so only the corner is wrong
    name = "finish__timing__setup__ws" if delay == "max" else "finish__timing__hold__ws"
    with pytest.raises(flow.FlowError, match=f"at the {wrong} corner"):
        flow.timing_figures(metrics(tmp_path, **{name: slack}), report)


def test_violated_setup_keeps_its_sign(tmp_path):
    text = edit_paths(FINISH, "max", lambda paths: [paths[0], set_path(paths[1], "slow", -0.12)])
    report = write(tmp_path, "6_finish.rpt", text)
    assert flow.worst_path(report, "max") == ("slow", -0.12)
    setup, hold = flow.timing_figures(metrics(tmp_path, finish__timing__setup__ws=-0.1204), report)
    assert (setup, hold) == (pytest.approx(-0.1204), pytest.approx(0.0755443))


@pytest.mark.parametrize("values", [
    {"finish__timing__setup__ws": 0.40},
    {"finish__timing__setup__ws": -0.49354},
    {"finish__timing__setup__ws": 0.0755443, "finish__timing__hold__ws": 0.49354},
], ids=["off", "sign", "swapped"])
def test_metrics_disagreeing_with_the_report_fail(tmp_path, values):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(metrics(tmp_path, **values), CASES / "flow_finish.rpt")


@pytest.mark.parametrize("missing", ["6_report.json", "6_finish.rpt"])
def test_timing_missing_file_fails(tmp_path, missing):
    paths = {"6_report.json": CASES / "flow_6_report.json", "6_finish.rpt": CASES / "flow_finish.rpt"}
    paths[missing] = tmp_path / missing
    with pytest.raises(flow.FlowError):
        flow.timing_figures(paths["6_report.json"], paths["6_finish.rpt"])


@pytest.mark.parametrize("old, new", [
    ("0.08   slack (MET)", "0.O8   slack (MET)"),
    ("0.49   slack (MET)", "0.49   slack MET"),
    ("Corner: slow", "Corner:slow"),
    ("Corner: fast", "Corner fast"),
])
def test_timing_garbled_line_fails(tmp_path, old, new):
    report = write(tmp_path, "6_finish.rpt", FINISH.replace(old, new, 1))
    with pytest.raises(flow.FlowError):
        flow.timing_figures(CASES / "flow_6_report.json", report)


@pytest.mark.parametrize("text", [
    (CASES / "flow_6_report.json").read_text().replace("0.49354,", "0.49354,,"),
    json.dumps(REPORT | {"finish__timing__hold__ws": "N/A"}),
], ids=["syntax", "value"])
def test_timing_garbled_metrics_fail(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(write(tmp_path, "6_report.json", text), CASES / "flow_finish.rpt")


@pytest.mark.parametrize("delay", ["max", "min"])
def test_timing_missing_section_fails(tmp_path, delay):
    heading = f"finish report_checks -path_delay {delay}\n"
    without_heading = write(tmp_path, "heading.rpt", FINISH.replace(heading, ""))
    without_paths = write(tmp_path, "paths.rpt", edit_paths(FINISH, delay, lambda paths: []))
    for report in (without_heading, without_paths):
        with pytest.raises(flow.FlowError):
            flow.timing_figures(CASES / "flow_6_report.json", report)

    name = "finish__timing__setup__ws" if delay == "max" else "finish__timing__hold__ws"
    report_json = write(tmp_path, "6_report.json", json.dumps({key: REPORT[key] for key in REPORT if key != name}))
    with pytest.raises(flow.FlowError, match=name):
        flow.timing_figures(report_json, CASES / "flow_finish.rpt")


# Routing violations

@pytest.fixture
def drc_report(tmp_path):
    return write(tmp_path, "5_route_drc.rpt", "")


def test_violations_are_the_final_count(drc_report):
    assert flow.routing_violations(CASES / "flow_5_2_route.json", drc_report) == 0


def test_violations_known_count(tmp_path, drc_report):
    route_json = write(tmp_path, "5_2_route.json", json.dumps(ROUTE | {"detailedroute__route__drc_errors": 7}))
    assert flow.routing_violations(route_json, drc_report) == 7


def test_violations_missing_file_fails(tmp_path, drc_report):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(CASES / "flow_5_2_route.json", tmp_path / "none.rpt")
    with pytest.raises(flow.FlowError):
        flow.routing_violations(tmp_path / "none.json", drc_report)


@pytest.mark.parametrize("text", [
    (CASES / "flow_5_2_route.json").read_text().replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": '),
    json.dumps(ROUTE | {"detailedroute__route__drc_errors": "ERR"}),
], ids=["syntax", "value"])
def test_violations_garbled_metrics_fail(tmp_path, drc_report, text):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(write(tmp_path, "5_2_route.json", text), drc_report)


def test_violations_missing_count_fails(tmp_path, drc_report):
    # The per-iteration counts stay, so only the final one is missing
    route = {key: ROUTE[key] for key in ROUTE if key != "detailedroute__route__drc_errors"}
    with pytest.raises(flow.FlowError, match="detailedroute__route__drc_errors"):
        flow.routing_violations(write(tmp_path, "5_2_route.json", json.dumps(route)), drc_report)


# Gate-level comparison counts

def test_simulation_counts_known():
    assert flow.simulation_counts(CASES / "flow_vvp.log") == {"conversions": 40, "compared": 1454, "mismatches": 0}


def test_simulation_counts_at_the_bound(tmp_path):
    log = write(tmp_path, "vvp.log", VVP.replace("compared = 1454", "compared = 800"))
    assert flow.simulation_counts(log)["compared"] == 800


@pytest.mark.parametrize("old, new", [
    ("mismatches = 0", "mismatches = 1"),
    ("compared = 1454", "compared = 799"),
], ids=["mismatch", "few samples"])
def test_simulation_counts_fail(tmp_path, old, new):
    with pytest.raises(flow.FlowError, match="differs from the RTL or was hardly compared"):
        flow.simulation_counts(write(tmp_path, "vvp.log", VVP.replace(old, new)))


@pytest.mark.parametrize("old, new", [
    ("compared = 1454", "compared = 14S4"),
    ("mismatches = 0", "mismatches: 0"),
    ("conversions = 40\n", ""),
], ids=["garbled count", "garbled line", "missing line"])
def test_simulation_counts_unreadable_fail(tmp_path, old, new):
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.simulation_counts(write(tmp_path, "vvp.log", VVP.replace(old, new)))


def test_simulation_counts_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.simulation_counts(tmp_path / "vvp.log")


# Power and annotation

def annotated(vcd, unannotated):
    return (POWER.replace("Annotated 809 pin", f"Annotated {vcd} pin")
            .replace("vcd           809", f"vcd           {vcd}")
            .replace("unannotated     0", f"unannotated     {unannotated}"))


def test_power_known():
    groups, sources, share = flow.power_figures(CASES / "flow_power.log")
    assert groups == pytest.approx({"Sequential": 0.274, "Combinational": 0.0311, "Clock": 0.152, "Total": 0.458},
                                   rel=1e-9)
    assert sources == {"vcd": 809, "unannotated": 0}
    assert share == 1.0


def test_power_annotation_share(tmp_path):
    _, sources, share = flow.power_figures(write(tmp_path, "power.log", annotated(790, 19)))
    assert sources == {"vcd": 790, "unannotated": 19}
    assert share == pytest.approx(790 / 809, rel=1e-12)


def test_power_share_below_the_bound_fails(tmp_path):
    lowest = math.ceil(flow.ANNOTATED_SHARE * 809)
    flow.power_figures(write(tmp_path, "pass.log", annotated(lowest, 809 - lowest)))
    with pytest.raises(flow.FlowError, match="under"):
        flow.power_figures(write(tmp_path, "fail.log", annotated(lowest - 1, 809 - lowest + 1)))


def test_power_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.power_figures(tmp_path / "power.log")


@pytest.mark.parametrize("old, new", [
    ("4.58e-04 100.0%", "4.58e-O4 100.0%"),
    ("1.52e-04  33.3%", "1.52e-04  33.3"),
    ("vcd           809", "vcd           8O9"),
    ("Annotated 809 pin activities.", "Annotated 809 pin activities"),
], ids=["total", "clock", "vcd count", "annotation heading"])
def test_power_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.power_figures(write(tmp_path, "power.log", POWER.replace(old, new)))


@pytest.mark.parametrize("group", ["Sequential", "Combinational", "Clock", "Total"])
def test_power_missing_group_fails(tmp_path, group):
    text = re.sub(rf"^{group} .*\n", "", POWER, flags=re.M)
    with pytest.raises(flow.FlowError, match=f"no {group.lower()} power"):
        flow.power_figures(write(tmp_path, "power.log", text))


@pytest.mark.parametrize("line", ["unannotated     0\n", "vcd           809\n"])
def test_power_missing_annotation_count_fails(tmp_path, line):
    with pytest.raises(flow.FlowError, match="no vcd or unannotated count"):
        flow.power_figures(write(tmp_path, "power.log", POWER.replace(line, "")))
