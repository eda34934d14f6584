import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_rules_cases as cases  # noqa: E402

SCRIPT = ROOT / "tools" / "layout_rules.py"
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def figures(drawing, tmp_path):
    result = run(drawing.write(tmp_path / "case.gds"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    parsed = [FIGURE.match(line) for line in lines]
    assert lines and all(parsed), result.stdout
    return {match.group(1): float(match.group(2)) for match in parsed}


def refused(path, *options):
    result = run(path, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


# LU.b known answers

def test_nplus_beside_tie_gives_its_drawn_distance(tmp_path):
    found = figures(cases.nplus_beside_tie(15.0), tmp_path)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # 9 by 12 um away, so a Manhattan distance would give 21 um
    found = figures(cases.nplus_on_diagonal(15.0), tmp_path)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.01)


def test_farthest_point_inside_an_area(tmp_path):
    # The corners of the square are 2 um nearer to the ring than its middle
    found = figures(cases.nplus_in_tie_ring(15.0), tmp_path)
    assert found["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert found["lu_b_substrate_ties"] == 2


def test_well_and_uncontacted_p_plus_are_no_ties(tmp_path):
    found = figures(cases.nplus_with_false_ties(15.0), tmp_path)
    assert found["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.5, 1)])
def test_activ_outside_psd_is_nplus(tmp_path, distance, violations):
    found = figures(cases.nplus_without_nsd(distance), tmp_path)
    assert found["lu_b_violations"] == violations
    assert found["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.01)


def test_nsd_wins_over_psd(tmp_path):
    found = figures(cases.nplus_under_both_implants(15.0), tmp_path)
    assert found["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert found["lu_b_substrate_ties"] == 2


def test_nplus_inside_an_nwell_is_left_out(tmp_path):
    found = figures(cases.nplus_in_nwell(30.0), tmp_path)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_max_distance_um"] == pytest.approx(1.0, abs=0.01)


# LU.b limit

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.0, 0), (20.5, 1)])
def test_limit_beside_tie(tmp_path, distance, violations):
    found = figures(cases.nplus_beside_tie(distance), tmp_path)
    assert found["lu_b_violations"] == violations
    assert found["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.01)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.5, 1)])
def test_limit_on_diagonal(tmp_path, distance, violations):
    found = figures(cases.nplus_on_diagonal(distance), tmp_path)
    assert found["lu_b_violations"] == violations


@pytest.mark.parametrize("half, violations", [(19.9, 0), (20.5, 1)])
def test_limit_inside_a_ring(tmp_path, half, violations):
    found = figures(cases.nplus_in_tie_ring(half), tmp_path)
    assert found["lu_b_violations"] == violations


@pytest.mark.parametrize("first, second", [(12.0, 17.0), (17.0, 12.0)])
def test_worst_of_two_areas(tmp_path, first, second):
    found = figures(cases.nplus_pair(first, second), tmp_path)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_max_distance_um"] == pytest.approx(17.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(19.0, 20.5), (20.5, 19.0)])
def test_one_of_two_areas_breaks_the_limit(tmp_path, first, second):
    found = figures(cases.nplus_pair(first, second), tmp_path)
    assert found["lu_b_violations"] == 1
    assert found["lu_b_max_distance_um"] == pytest.approx(20.5, abs=0.01)


def test_each_breaking_area_counts(tmp_path):
    found = figures(cases.nplus_pair(20.5, 21.0), tmp_path)
    assert found["lu_b_violations"] == 2
    assert found["lu_b_max_distance_um"] == pytest.approx(21.0, abs=0.01)


# Wide-line spacing known answers

def test_metal2_pair_at_safe_spacing(tmp_path):
    found = figures(cases.metal_pair("metal2", 0.5, 5.0, 0.30), tmp_path)
    assert found["metal2_wide_spacing_violations"] == 0
    assert found["metal2_wide_min_spacing_um"] == pytest.approx(0.30, abs=0.001)
    assert found["wide_spacing_violations"] == 0


@pytest.mark.parametrize("below, above", [(0.30, 0.45), (0.45, 0.30)])
def test_smallest_spacing_on_either_side(tmp_path, below, above):
    found = figures(cases.metal_between("metal2", 0.5, 5.0, below, above), tmp_path)
    assert found["metal2_wide_min_spacing_um"] == pytest.approx(0.30, abs=0.001)
    assert found["metal2_wide_spacing_violations"] == 0


@pytest.mark.parametrize("below, above", [(0.23, 0.30), (0.30, 0.23)])
def test_narrow_neighbour_too_close_on_either_side(tmp_path, below, above):
    found = figures(cases.metal_between("metal2", 0.5, 5.0, below, above), tmp_path)
    assert found["metal2_wide_spacing_violations"] == 1
    assert found["metal2_wide_min_spacing_um"] == pytest.approx(0.23, abs=0.001)


def test_other_layers_are_not_measured_against_each_other(tmp_path):
    found = figures(cases.metal_on_two_layers(0.05), tmp_path)
    assert found["wide_spacing_violations"] == 0
    assert "metal2_wide_min_spacing_um" not in found


@pytest.mark.parametrize("wide_length, violations", [(0.9, 0), (1.1, 1)])
def test_run_counts_only_the_wide_part(tmp_path, wide_length, violations):
    found = figures(cases.metal_partly_wide(wide_length), tmp_path)
    assert found["metal2_wide_spacing_violations"] == violations


def test_narrow_stub_is_not_a_wide_line(tmp_path):
    found = figures(cases.metal_stub(0.22), tmp_path)
    assert found["metal2_wide_spacing_violations"] == 0


def test_notch_of_one_polygon_counts(tmp_path):
    found = figures(cases.metal_notch(0.23), tmp_path)
    assert found["metal2_wide_spacing_violations"] == 1


# Wide-line spacing limits

@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("spacing, violations", [(0.23, 1), (0.24, 0)])
def test_metal_n_beside_wide_line(tmp_path, layer, spacing, violations):
    found = figures(cases.metal_pair(layer, 0.5, 5.0, spacing), tmp_path)
    assert found[f"{layer}_wide_spacing_violations"] == violations
    assert found[f"{layer}_wide_min_spacing_um"] == pytest.approx(spacing, abs=0.001)
    assert found["wide_spacing_violations"] == violations


@pytest.mark.parametrize("spacing, violations", [(0.21, 1), (0.22, 0)])
def test_metal1_beside_wide_line(tmp_path, spacing, violations):
    found = figures(cases.metal_pair("metal1", 0.35, 5.0, spacing), tmp_path)
    assert found["metal1_wide_spacing_violations"] == violations
    assert found["metal1_wide_min_spacing_um"] == pytest.approx(spacing, abs=0.001)


@pytest.mark.parametrize("layer, width, wide", [("metal1", 0.30, False), ("metal1", 0.31, True),
                                                ("metal2", 0.39, False), ("metal2", 0.40, True)])
def test_width_threshold(tmp_path, layer, width, wide):
    found = figures(cases.metal_pair(layer, width, 5.0, 0.21), tmp_path)
    assert found[f"{layer}_wide_spacing_violations"] == (1 if wide else 0)


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_parallel_run_threshold(tmp_path, run, violations):
    found = figures(cases.metal_pair("metal2", 0.5, 5.0, 0.23, run=run), tmp_path)
    assert found["metal2_wide_spacing_violations"] == violations


@pytest.mark.parametrize("spacing, violations", [(0.55, 1), (0.60, 0)])
def test_thick_lines_on_metal3(tmp_path, spacing, violations):
    found = figures(cases.metal_pair("metal3", 12.0, 12.0, spacing), tmp_path)
    assert found["thick_wide_spacing_violations"] == violations
    assert found["thick_wide_min_spacing_um"] == pytest.approx(spacing, abs=0.001)
    assert found["metal3_wide_spacing_violations"] == 0
    assert found["wide_spacing_violations"] == violations


@pytest.mark.parametrize("metal3, metal4", [(0.7, 0.65), (0.65, 0.7)])
def test_thick_smallest_over_layers(tmp_path, metal3, metal4):
    found = figures(cases.thick_pairs(metal3, metal4), tmp_path)
    assert found["thick_wide_min_spacing_um"] == pytest.approx(0.65, abs=0.001)
    assert found["thick_wide_spacing_violations"] == 0


def test_thick_violations_add_over_layers(tmp_path):
    found = figures(cases.thick_pairs(0.55, 0.5), tmp_path)
    assert found["thick_wide_spacing_violations"] == 2
    assert found["wide_spacing_violations"] == 2


@pytest.mark.parametrize("run, violations", [(9.0, 0), (11.0, 1)])
def test_thick_run_threshold(tmp_path, run, violations):
    found = figures(cases.metal_pair("metal3", 12.0, 12.0, 0.55, run=run), tmp_path)
    assert found["thick_wide_spacing_violations"] == violations


def test_thick_needs_both_width_and_run(tmp_path):
    found = figures(cases.metal_pair("metal3", 9.0, 12.0, 0.55), tmp_path)
    assert found["thick_wide_spacing_violations"] == 0


@pytest.mark.parametrize("spacing, violations", [(4.9, 1), (5.0, 0)])
def test_topmetal2_beside_wide_line(tmp_path, spacing, violations):
    found = figures(cases.metal_pair("topmetal2", 6.0, 60.0, spacing), tmp_path)
    assert found["topmetal2_wide_spacing_violations"] == violations
    assert found["topmetal2_wide_min_spacing_um"] == pytest.approx(spacing, abs=0.001)
    assert found["wide_spacing_violations"] == violations


@pytest.mark.parametrize("run, violations", [(49.0, 0), (51.0, 1)])
def test_topmetal2_run_threshold(tmp_path, run, violations):
    found = figures(cases.metal_pair("topmetal2", 6.0, 60.0, 4.9, run=run), tmp_path)
    assert found["topmetal2_wide_spacing_violations"] == violations


def test_layer_without_shapes_prints_no_figure(tmp_path):
    result = run(cases.metal_pair("metal2", 0.5, 5.0, 0.30).write(tmp_path / "case.gds"))
    assert result.returncode == 0
    assert "topmetal2_wide" not in result.stdout
    assert "topmetal2 has no shapes" in result.stderr


# Inputs that must fail

def test_missing_file(tmp_path):
    assert "no such file" in refused(tmp_path / "absent.gds")


def test_random_bytes(tmp_path):
    assert "not a GDS" in refused(cases.random_bytes(tmp_path / "garbled.gds"))


def test_truncated_gds(tmp_path):
    refused(cases.truncated_gds(tmp_path / "truncated.gds"))


def test_oasis_is_not_gds(tmp_path):
    refused(cases.oasis(tmp_path / "case.oas"))


def test_no_top_cell(tmp_path):
    assert "top cell" in refused(cases.no_cell(tmp_path / "empty.gds"))


def test_two_top_cells(tmp_path):
    assert "top cell" in refused(cases.two_top_cells(tmp_path / "two.gds"))


def test_gds_without_the_layers(tmp_path):
    refused(cases.only_topmetal2(tmp_path / "bare.gds"))


@pytest.mark.parametrize("layer", ["activ", "cont", "psd", "nwell", "metal1"])
def test_each_needed_layer(tmp_path, layer):
    drawing = cases.nplus_beside_tie(15.0, drawing=cases.Drawing(without=(layer,)))
    assert "has no shapes" in refused(drawing.write(tmp_path / "case.gds"))


def test_netlist_of_the_top_cell(tmp_path):
    layout = cases.nplus_beside_tie(15.0).write(tmp_path / "case.gds")
    result = run(layout, "--netlist", str(cases.netlist(tmp_path / "cells.spice", "TOP")))
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout


def test_netlist_of_another_cell(tmp_path):
    layout = cases.nplus_beside_tie(15.0).write(tmp_path / "case.gds")
    netlist = cases.netlist(tmp_path / "cells.spice", "comparator")
    assert "no subcircuit top" in refused(layout, "--netlist", str(netlist))


def test_missing_netlist(tmp_path):
    layout = cases.nplus_beside_tie(15.0).write(tmp_path / "case.gds")
    assert "no such netlist" in refused(layout, "--netlist", str(tmp_path / "absent.spice"))
