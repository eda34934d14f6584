"""The loop deck on a linear stand-in with a known loop gain (tests/cases/loop_stub.sp)."""
import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop.sp"
STUB = ROOT / "tests" / "cases" / "loop_stub.sp"
DEFAULTS = "+ gain=100 sense=1 pole1=1e3 pole2=1e6 coarse=10"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(tmp_path, gain, sense=1.0, pole1=1e3, pole2=1e6, coarse=10):
    stub = STUB.read_text()
    assert DEFAULTS in stub
    stub = stub.replace(DEFAULTS, f"+ gain={gain} sense={sense} pole1={pole1} pole2={pole2} coarse={coarse}")
    (tmp_path / "stub.sp").write_text(stub)
    body = DECK.read_text().split("\n", 1)[1]
    (tmp_path / "deck.sp").write_text(
        "* loop deck on the linear stand-in\n.param vdd=1.2\n.include stub.sp\n" + body)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    cases = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "offset_mv":
            cases.append({})
        if cases:
            cases[-1][name] = value
    return result, cases


def loop_gain(gain, sense, pole1, pole2, frequency):
    s = 1j * frequency
    return gain * sense / ((1 + s / pole1) * (1 + s / pole2))


def margin(gain, sense, pole1, pole2):
    low, high = 100.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(gain, sense, pole1, pole2, middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1)) - math.degrees(math.atan(low / pole2))


# known answers

def fine(cases):
    return cases[:4]


def coarse(cases):
    return cases[4:]


def test_residual_and_margin_of_a_two_pole_loop(tmp_path):
    result, cases = run(tmp_path, gain=100)
    assert result.returncode == 0, result.stdout[-2000:]
    assert [case["offset_mv"] for case in cases] == [1, 40, -1, -40, 40, -40]
    expected_margin = margin(100, 1, 1e3, 1e6)
    for case in fine(cases):
        at_100_hz = loop_gain(100, 1, 1e3, 1e6, 100)
        expected = abs(case["offset_mv"]) / abs(1 + at_100_hz)
        assert case["gain_residual_mv"] == pytest.approx(expected, rel=0.01)
        assert case["dc_loop_gain_db"] == pytest.approx(20 * math.log10(abs(at_100_hz)), abs=0.05)
        assert case["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.5)
    assert expected_margin == pytest.approx(84.9, abs=0.1)


def test_the_coarse_cases_measure_the_coarse_loop_alone(tmp_path):
    result, cases = run(tmp_path, gain=100, coarse=1e4)
    assert result.returncode == 0, result.stdout[-2000:]
    for case in fine(cases):
        assert case["phase_margin_deg"] == pytest.approx(margin(100, 1, 1e3, 1e6), abs=0.5)
    expected = margin(1e4, 1, 1e3, 1e6)
    assert expected < 30
    for case in coarse(cases):
        assert case["coarse_phase_margin_deg"] == pytest.approx(expected, abs=0.5)
        assert case["coarse_dc_loop_gain_db"] == pytest.approx(80, abs=0.1)
        assert "phase_margin_deg" not in case
        assert "gain_residual_mv" not in case


def test_a_poor_margin_reads_low(tmp_path):
    result, cases = run(tmp_path, gain=1000, pole2=2e5)
    assert result.returncode == 0, result.stdout[-2000:]
    for case in fine(cases):
        assert case["phase_margin_deg"] == pytest.approx(margin(1000, 1, 1e3, 2e5), abs=0.5)
        assert case["phase_margin_deg"] < 30


def test_positive_feedback_gives_a_negative_margin(tmp_path):
    result, cases = run(tmp_path, gain=-100, coarse=-100)
    assert result.returncode == 0, result.stdout[-2000:]
    for case in fine(cases):
        assert case["phase_margin_deg"] == pytest.approx(margin(100, 1, 1e3, 1e6) - 180, abs=0.5)
    for case in coarse(cases):
        assert case["coarse_phase_margin_deg"] == pytest.approx(margin(100, 1, 1e3, 1e6) - 180, abs=0.5)


def test_a_loop_below_unity_gain_prints_its_residual_and_no_margin(tmp_path):
    result, cases = run(tmp_path, gain=0.5)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "no crossover and no phase margin" in result.stdout
    for case in fine(cases):
        assert "phase_margin_deg" not in case
        at_100_hz = loop_gain(0.5, 1, 1e3, 1e6, 100)
        assert case["gain_residual_mv"] == pytest.approx(abs(case["offset_mv"]) / abs(1 + at_100_hz), rel=0.01)
    assert max(case["gain_residual_mv"] for case in fine(cases)) > 26


# runs that must stop

def test_a_gain_that_never_falls_to_one_stops_the_run(tmp_path):
    result, _ = run(tmp_path, gain=100, pole1=1e12, pole2=1e12)
    assert result.returncode != 0
    assert "error: no crossover found" in result.stdout


def test_a_coarse_loop_below_unity_gain_prints_no_coarse_margin(tmp_path):
    result, cases = run(tmp_path, gain=100, coarse=0.5)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "no crossover and no phase margin" in result.stdout
    assert all("coarse_phase_margin_deg" not in case for case in cases)
    for case in fine(cases):
        assert case["phase_margin_deg"] == pytest.approx(margin(100, 1, 1e3, 1e6), abs=0.5)


def test_a_coarse_phase_without_an_operating_point_prints_no_coarse_margin(tmp_path):
    result, cases = run(tmp_path, gain=100, coarse=-0.5)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "the coarse phase has no operating point" in result.stdout
    assert [case["offset_mv"] for case in cases] == [1, 40, -1, -40]
    for case in fine(cases):
        assert case["phase_margin_deg"] == pytest.approx(margin(100, 1, 1e3, 1e6), abs=0.5)


def test_a_well_that_must_leave_the_sweep_stops_the_run(tmp_path):
    result, _ = run(tmp_path, gain=-0.5)
    assert result.returncode != 0
    assert "the pin current has no zero" in result.stdout


def test_a_missing_comparator_stops_the_run(tmp_path):
    (tmp_path / "deck.sp").write_text("* loop deck without its comparator\n.param vdd=1.2\n"
                                      + DECK.read_text().split("\n", 1)[1])
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout + result.stderr
    assert "phase_margin_deg" not in result.stdout
