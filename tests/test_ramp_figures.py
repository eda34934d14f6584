import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ramp_figures as ramp  # noqa: E402

STEP = 0.1e-9
PERIOD = 40e-9
RELEASE = 50e-9
FIRST_LOAD = 1730e-9


def synthetic(codes, xs, *, supply=1.2, idd=0.5e-3, iref=0.1e-3, icm=-0.02e-3, release=RELEASE, dip=0.0, tau=20e-9,
              shift=(0.0, 0.0)):
    """A table as the ramp deck writes it: one valid pulse a conversion, sampled inputs at xs.

    vbp sits at 0.394 V and, from ready on, dips by dip volts decaying with tau. It also moves by
    shift[1] volts from shift[0] seconds after ready on.
    """
    stop = FIRST_LOAD + PERIOD * (len(codes) + 1)
    count = int(round(stop / STEP)) + 1
    time = [index * STEP for index in range(count)]
    loads = [FIRST_LOAD + PERIOD * index for index in range(len(codes))]
    table = {name: [] for name in ["time", "v(vdd)", "v(pd)", "v(valid)", "v(ready)", "v(sample)", "v(vinp_source)",
                                   "v(vinn_source)", "v(vref_source)", "v(vcm_source)", "v(wellp)", "v(welln)",
                                   "charge_vdd", "charge_vref", "charge_vcm", "v(xadc.vbp)", "v(xadc.strobe)"]
             + [f"v(data{bit})" for bit in range(8)]}
    for now in time:
        index = max([number for number, load in enumerate(loads) if load <= now], default=-1)
        valid = any(load <= now < load + 4e-9 for load in loads)
        # sample falls 8 ns after each conversion starts; the conversion ends at the next load
        starts = [load - PERIOD for load in loads]
        sampling = any(start <= now < start + 8e-9 for start in starts) or now < starts[0]
        current = next((number for number, start in enumerate(starts) if start <= now < start + PERIOD), 0)
        # eight strobes a conversion, the first 10 ns after its start, 2 ns high
        strobing = any(0 <= now - start - 10e-9 - 4e-9 * step < 2e-9 for start in starts for step in range(8))
        vbp = 0.394 - (dip * math.exp(-(now - starts[0]) / tau) if now >= starts[0] else 0.0)
        vbp += shift[1] if now >= starts[0] + shift[0] else 0.0
        differential = xs[current] * ramp.LSB - 0.6
        code = codes[index] if index >= 0 else 0
        row = {
            "time": now, "v(vdd)": supply, "v(pd)": supply if now < release else 0.0,
            "v(valid)": supply if valid else 0.0, "v(ready)": supply if now >= starts[0] else 0.0,
            "v(sample)": supply if sampling else 0.0, "v(vinp_source)": 0.3 + differential / 2,
            "v(vinn_source)": 0.3 - differential / 2, "v(vref_source)": 0.6, "v(vcm_source)": 0.3,
            "v(wellp)": 1.05, "v(welln)": supply, "charge_vdd": -idd * now, "charge_vref": -iref * now,
            "charge_vcm": -icm * now, "v(xadc.vbp)": vbp, "v(xadc.strobe)": supply if strobing else 0.0,
        }
        row |= {f"v(data{bit})": supply * (code >> bit & 1) for bit in range(8)}
        for name in table:
            table[name].append(row[name])
    return table


def write(table, path):
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][row]:.9e}" for name in names) for row in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


# the first code after the wake repeats x = 128.25, the ninth point of the ramp
PLAN = [128.25] + [16 * k + 0.25 for k in range(15)] + [255.75]
IDEAL = [int(x) for x in PLAN]
REPEAT = 9


def test_ideal_codes_give_a_quarter_lsb():
    found = ramp.figures(synthetic(IDEAL, PLAN))
    assert found["error_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert [code for _, code, _ in found["results"]] == IDEAL


def test_ends_of_full_scale_are_clipped():
    found = ramp.figures(synthetic(IDEAL, PLAN))
    assert found["results"][1][2] == pytest.approx(0.0, abs=1e-3)
    assert found["results"][-1][2] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("where", [2, 14])
def test_worst_code_is_found_in_either_place(where):
    codes = list(IDEAL)
    codes[where] += 2
    codes[16 - where] -= 1
    found = ramp.figures(synthetic(codes, PLAN))
    assert found["error_lsb"] == pytest.approx(2.25, abs=1e-3)


def test_low_code_counts_as_error():
    codes = list(IDEAL)
    codes[5] -= 2
    assert ramp.figures(synthetic(codes, PLAN))["error_lsb"] == pytest.approx(1.75, abs=1e-3)


def test_wake_is_from_pd_falling_to_first_valid():
    found = ramp.figures(synthetic(IDEAL, PLAN))
    assert found["wake_us"] == pytest.approx((FIRST_LOAD - RELEASE) * 1e6, abs=2e-4)


def test_power_adds_supply_reference_and_common_mode():
    found = ramp.figures(synthetic(IDEAL, PLAN))
    assert found["power_mw"] == pytest.approx(1.2 * 0.5 + 0.6 * 0.1 + 0.3 * -0.02, rel=1e-3)


def test_swapped_supply_sign_fails():
    with pytest.raises(ramp.BenchError, match="sign"):
        ramp.figures(synthetic(IDEAL, PLAN, idd=-0.5e-3, iref=-0.1e-3, icm=0.0))


def test_held_wells_are_read_at_ready():
    found = ramp.figures(synthetic(IDEAL, PLAN))
    assert found["wellp_v"] == pytest.approx(1.05)
    assert found["welln_v"] == pytest.approx(1.2)


def test_too_few_codes_fail():
    with pytest.raises(ramp.BenchError, match="valid codes"):
        ramp.figures(synthetic(IDEAL[:10], PLAN[:10]))


def test_pd_never_released_fails():
    with pytest.raises(ramp.BenchError, match="pd never falls"):
        ramp.figures(synthetic(IDEAL, PLAN, release=1.0))


def test_round_trip_through_a_file(tmp_path):
    write(synthetic(IDEAL, PLAN), tmp_path / "ramp.txt")
    assert ramp.main(["ramp_figures", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert ramp.main(["ramp_figures", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_garbled_row_fails(tmp_path):
    write(synthetic(IDEAL, PLAN), tmp_path / "ramp.txt")
    text = (tmp_path / "ramp.txt").read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "ramp.txt").write_text("\n".join(text))
    with pytest.raises(ramp.BenchError, match="not a number"):
        ramp.read_table(tmp_path / "ramp.txt")


def test_short_row_fails(tmp_path):
    write(synthetic(IDEAL, PLAN), tmp_path / "ramp.txt")
    text = (tmp_path / "ramp.txt").read_text().split("\n")
    text[50] = " ".join(text[50].split()[:-1])
    (tmp_path / "ramp.txt").write_text("\n".join(text))
    with pytest.raises(ramp.BenchError, match="values under"):
        ramp.read_table(tmp_path / "ramp.txt")


def test_missing_column_fails():
    table = synthetic(IDEAL, PLAN)
    del table["charge_vref"]
    with pytest.raises(ramp.BenchError, match="charge_vref"):
        ramp.figures(table)


def test_ideal_codes_repeat_the_first_code_with_a_settled_bias():
    found = ramp.figures(synthetic(IDEAL, PLAN))
    assert PLAN[REPEAT] == PLAN[0]
    assert found["first_code_change"] == 0
    assert found["vbp_first_strobe_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["first_strobe_ns"] == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("where, change", [(0, -1), (0, 1), (REPEAT, 1), (REPEAT, -1)])
def test_first_code_is_compared_with_its_repeat(where, change):
    codes = list(IDEAL)
    codes[where] += change
    found = ramp.figures(synthetic(codes, PLAN))
    assert found["first_code_change"] == (change if where == 0 else -change)


def test_a_first_code_two_low_is_judged_as_a_code():
    codes = list(IDEAL)
    codes[0] -= 2
    assert ramp.figures(synthetic(codes, PLAN))["error_lsb"] == pytest.approx(1.75, abs=1e-3)


def test_vbp_is_read_at_the_first_strobe_after_ready():
    # 50 mV decaying with 20 ns is 30.33 mV down at the strobe 10 ns after ready, and 27.4 mV at
    # its falling edge 2 ns later
    found = ramp.figures(synthetic(IDEAL, PLAN, dip=0.05, tau=20e-9))
    assert found["vbp_first_strobe_mv"] == pytest.approx(-50 * math.exp(-0.5), abs=0.3)


def test_vbp_above_its_settled_value_is_positive():
    found = ramp.figures(synthetic(IDEAL, PLAN, dip=-0.01, tau=20e-9))
    assert found["vbp_first_strobe_mv"] == pytest.approx(10 * math.exp(-0.5), abs=0.1)


@pytest.mark.parametrize("when, volts, expected", [(-4e-9, -0.005, -5.0), (-20e-9, 0.005, 0.0), (-4e-9, 0.003, 3.0)])
def test_vbp_is_judged_against_the_last_trim_clock(when, volts, expected):
    # a step in the hold, 4 ns before ready, counts; one 20 ns before ready is in the settled value
    found = ramp.figures(synthetic(IDEAL, PLAN, shift=(when, volts)))
    assert found["vbp_first_strobe_mv"] == pytest.approx(expected, abs=1e-3)


def test_a_kick_after_the_first_sampling_edge_counts_at_the_strobe_only():
    # sample falls 8 ns after the conversion starts and the first strobe rises at 10 ns
    found = ramp.figures(synthetic(IDEAL, PLAN, shift=(9e-9, -0.002)))
    assert found["vbp_first_strobe_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert found["vbp_first_edge_mv"] == pytest.approx(0.0, abs=1e-3)


def test_a_dip_from_ready_counts_before_the_edge_too():
    found = ramp.figures(synthetic(IDEAL, PLAN, dip=0.05, tau=20e-9))
    assert found["vbp_first_edge_mv"] == pytest.approx(-50 * math.exp(-7e-9 / 20e-9), abs=0.3)


def test_first_input_never_repeated_fails():
    plan = [120.25] + PLAN[1:]
    with pytest.raises(ramp.BenchError, match="repeats the first input"):
        ramp.figures(synthetic([int(x) for x in plan], plan))


@pytest.mark.parametrize("name", ["v(xadc.vbp)", "v(xadc.strobe)"])
def test_missing_bias_or_strobe_column_fails(name):
    table = synthetic(IDEAL, PLAN)
    del table[name]
    with pytest.raises(ramp.BenchError, match=name.replace("(", r"\(").replace(")", r"\)")):
        ramp.figures(table)


def test_no_strobe_after_ready_fails():
    table = synthetic(IDEAL, PLAN)
    table["v(xadc.strobe)"] = [0.0] * len(table["time"])
    with pytest.raises(ramp.BenchError, match="no strobe"):
        ramp.figures(table)
