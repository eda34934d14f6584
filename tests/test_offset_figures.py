import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import offset_figures as offset  # noqa: E402
from ramp_figures import BenchError  # noqa: E402

PERIOD = 4e-9
STEP = 0.25e-9


def synthetic(untrimmed, trimmed, *, slope=1, pol=1, flip=False, wrong=()):
    """Strobes every clock; a rising search before ready and another after it."""
    clocks = 300
    ready_clock = 150
    time = [index * STEP for index in range(int(clocks * PERIOD / STEP))]
    table = {name: [] for name in ("time", "v(vdd)", "v(strobe)", "v(comp)", "v(inp_source)", "v(inn_source)", "v(ready)", "v(pol)")}
    comp, was_strobing = 0, False
    for now in time:
        clock = int(now // PERIOD)
        phase = now - clock * PERIOD
        strobing = phase >= PERIOD / 2
        if clock < 20 or 120 <= clock < ready_clock + 10 or clock >= 270:
            differential = 0.0
        elif clock < 120:
            differential = slope * (clock - 70) * 0.5e-3
        else:
            differential = slope * (clock - 220) * 0.25e-3
        offset_now = untrimmed if clock < ready_clock else trimmed
        if strobing and not was_strobing:
            comp = int(((differential > offset_now) != flip) != (clock in wrong))
        was_strobing = strobing
        table["time"].append(now)
        table["v(vdd)"].append(1.2)
        table["v(strobe)"].append(1.2 if strobing else 0.0)
        table["v(comp)"].append(1.2 * comp)
        table["v(inp_source)"].append(0.3 + differential / 2)
        table["v(inn_source)"].append(0.3 - differential / 2)
        table["v(ready)"].append(1.2 if clock >= ready_clock else 0.0)
        table["v(pol)"].append(1.2 * pol)
    return table


def test_known_trip_points():
    found = offset.figures(synthetic(3.1e-3, -0.6e-3))
    assert found["untrimmed_mv"] == pytest.approx(3.1, abs=0.26)
    assert found["trimmed_mv"] == pytest.approx(-0.6, abs=0.13)
    assert found["pol"] == 1


def test_opposite_signs_and_pol():
    found = offset.figures(synthetic(-7.3e-3, 1.1e-3, pol=0))
    assert found["untrimmed_mv"] == pytest.approx(-7.3, abs=0.26)
    assert found["trimmed_mv"] == pytest.approx(1.1, abs=0.13)
    assert found["pol"] == 0


def test_falling_search_fails():
    with pytest.raises(BenchError, match="does not rise"):
        offset.figures(synthetic(3e-3, 0.0, slope=-1))


def test_inverted_decisions_fail():
    with pytest.raises(BenchError, match="turn once"):
        offset.figures(synthetic(3e-3, 0.5e-3, flip=True))


def test_trip_outside_the_search_fails():
    with pytest.raises(BenchError, match="outside"):
        offset.figures(synthetic(40e-3, 0.0))


def test_missing_column_fails():
    table = synthetic(1e-3, 0.0)
    del table["v(comp)"]
    with pytest.raises(BenchError, match="v\\(comp\\)"):
        offset.figures(table)


def test_missing_file_fails(tmp_path, capsys):
    assert offset.main(["offset_figures", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_unresolved_decisions_near_the_trip_are_a_band():
    # clock 224 lies just above the trimmed trip point and decides the wrong way
    found = offset.figures(synthetic(3.1e-3, 0.6e-3, wrong=(224,)))
    assert found["trimmed_mv"] == pytest.approx(0.6, abs=0.3)
    assert found["trimmed_band_mv"] > 0
    assert found["untrimmed_band_mv"] == 0


def test_chatter_wider_than_the_band_fails():
    with pytest.raises(BenchError, match="disagree"):
        offset.figures(synthetic(3.1e-3, 0.6e-3, wrong=(236,)))
