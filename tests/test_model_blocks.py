import math
import sys

import pytest

from model import blocks
from model.agreement import ramp_deck
from model.blocks import BlockError

sys.path.insert(0, str(blocks.ROOT / "tools"))
import cdac_array  # noqa: E402

CELLS = blocks.ROOT / "cells"


def real_cdac():
    return (CELLS / "cdac.sp").read_text() + (CELLS / "cdac_array.sp").read_text()


# Settling

def exponential(final, start, tau, times):
    return [final + (start - final) * math.exp(-t / tau) for t in times]


def test_settled_exponential_known_answer():
    points = exponential(0.5, 0.0, 0.4e-9, [2.2e-9, 2.8e-9, 3.4e-9])
    assert blocks.settled_exponential(*points) == pytest.approx(0.5, abs=1e-12)


def test_settled_exponential_falling():
    points = exponential(-0.3, 0.2, 0.7e-9, [1e-9, 1.6e-9, 2.2e-9])
    assert blocks.settled_exponential(*points) == pytest.approx(-0.3, abs=1e-12)


def test_settled_exponential_scatter_fits_nothing():
    assert blocks.settled_exponential(0.56498, 0.56496, 0.56498) is None


def test_settling_residual_known_answer():
    tau, strobe = 0.5e-9, 3.4e-9
    points = exponential(0.5, 0.0, tau, [strobe - 1.2e-9, strobe - 0.6e-9, strobe])
    expected = math.exp(-strobe / tau) + math.exp(-strobe / 0.2e-9)
    assert blocks.settling_residual(0.0, *points, strobe, 0.2e-9) == pytest.approx(expected, rel=1e-6)


def test_settling_residual_scatter_is_a_bound():
    residual = blocks.settling_residual(0.0, 0.56498, 0.56496, 0.56499, 3.4e-9, 0.1e-9)
    assert residual == pytest.approx(3e-5 / 0.56499 + math.exp(-34), rel=1e-6)


def test_settling_residual_refuses_bad_input():
    with pytest.raises(BlockError):
        blocks.settling_residual(0.0, 1e-4, 2e-4, 2.5e-4, 3.4e-9, 0.2e-9)
    with pytest.raises(BlockError):
        blocks.settling_residual(0.0, 0.4, 0.45, 0.47, 3.4e-9, -0.2e-9)


def test_top_parasitic_known_answer():
    side, extra = 2.0e-12, 0.15e-12
    step = blocks.SETTLE_DIFFERENTIAL * side / (side + extra)
    assert blocks.top_parasitic_capacitance(0.01, 0.01 + step, side) == pytest.approx(extra, rel=1e-9)


def test_top_parasitic_refuses_a_step_down_or_a_gain():
    with pytest.raises(BlockError):
        blocks.top_parasitic_capacitance(0.5, 0.0, 2e-12)
    with pytest.raises(BlockError):
        blocks.top_parasitic_capacitance(0.0, 1.1 * blocks.SETTLE_DIFFERENTIAL, 2e-12)


# Netlist

def test_array_units_of_the_drawn_array():
    units, dummy, width, length = blocks.array_units(real_cdac())
    assert units == [1, 2, 4, 8, 16, 32, 64, 128]
    assert dummy == 1
    assert blocks.microns(width) * blocks.microns(length) == pytest.approx(2.24 * 2.24)


def strip_line(bit, units):
    width, length = cdac_array.strip(units)
    return f"XC{bit} top bottom{bit} cap_cmim w={width:.6f}u l={length:.6f}u"


def test_array_units_counts_a_missing_unit():
    text = real_cdac().replace(strip_line(7, 128), strip_line(7, 127))
    assert text != real_cdac()
    assert blocks.array_units(text)[0][7] == 127


def test_array_units_counts_bits_split_into_units():
    units = "\n".join(f"XC2_{index} top bottom2 cap_cmim w=2.24u l=2.24u" for index in range(4))
    text = real_cdac().replace(strip_line(2, 4), units)
    assert blocks.array_units(text)[0] == [1, 2, 4, 8, 16, 32, 64, 128]


def test_array_units_refuses_a_square_bit_and_a_fraction():
    # a square of four units' area has less perimeter, so less capacitance
    square = real_cdac().replace(strip_line(2, 4), "XC2 top bottom2 cap_cmim w=4.48u l=4.48u")
    with pytest.raises(BlockError):
        blocks.array_units(square)
    fraction = real_cdac().replace(strip_line(0, 1), "XC0 top bottom0 cap_cmim w=2.24u l=3.36u")
    with pytest.raises(BlockError):
        blocks.array_units(fraction)


def test_array_units_refuses_no_dummy_and_no_array():
    text = real_cdac().replace("XCdummy top bottom_dummy", "* XCdummy top bottom_dummy")
    with pytest.raises(BlockError):
        blocks.array_units(text)
    with pytest.raises(BlockError):
        blocks.array_units((CELLS / "cdac.sp").read_text())


def test_gate_weights_of_the_cdac():
    assert [int(k) for k in blocks.gate_weights(real_cdac())] == [128, 64, 32, 16, 8, 4, 2, 1, 1]


def test_gate_weights_refuses_a_missing_bit():
    text = real_cdac().replace("Xs3 vdd", "* Xs3 vdd")
    with pytest.raises(BlockError):
        blocks.gate_weights(text)


def test_microns():
    assert blocks.microns("2.24u") == pytest.approx(2.24)
    assert blocks.microns("2.24e-6") == pytest.approx(2.24)
    with pytest.raises(BlockError):
        blocks.microns("wide")


# Decks

def test_printed_value():
    printed = "gain = 3.1\nnoise_v_rms = 3.0e-04\nnoise_v_rms = 3.2e-04\n"
    assert blocks.printed_value(printed, "noise_v_rms", "deck") == pytest.approx(3.2e-4)
    with pytest.raises(BlockError):
        blocks.printed_value(printed, "offset", "deck")
    with pytest.raises(BlockError):
        blocks.printed_value("gain = nan\n", "gain", "deck")
    with pytest.raises(BlockError):
        blocks.printed_value("gain = high\n", "gain", "deck")


def test_trim_deck_one_case_with_flat_names():
    flat = ".subckt comparator vdd vss\nX1 a b c sg13_lv_nmos\n.ends comparator\n"
    text = blocks.trim_deck(flat)
    assert "set offsets = ( 0 )" in text and "while n <= 1\n" in text
    assert "xdut.xpre_tail" in text and "xdut.xpre.tail" not in text


def test_trim_deck_keeps_hierarchical_names():
    text = blocks.trim_deck((CELLS / "comparator.sp").read_text())
    assert "xdut.xpre.tail" in text


def test_fill_refuses_a_missing_value():
    with pytest.raises(BlockError):
        blocks.fill("dac.sp", HEADER="h", NETLIST="n")


def test_environment_refuses_missing_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(BlockError):
        blocks.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BlockError):
        blocks.environment()


def test_ramp_deck_on_the_corner_netlist():
    text = ramp_deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "../cells/adc.sp" not in text and "$ROOT" not in text
    assert ".subckt adc " in text and ".subckt controller " in text
    assert text.index(".include /run/header.spice") < text.index("Vdd vdd 0")
