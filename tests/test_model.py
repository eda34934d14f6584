import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import (  # noqa: E402
    Converter,
    FigureError,
    ParameterError,
    convert_dc,
    ideal_parameters,
    linearity,
    ramp_codes,
    read_parameters,
    sine_codes,
    spectrum_figures,
)

TYPICAL = ROOT / "tests/cases/model_typical.json"
LSB = 1.2 / 256
PLAN = [16 * k + 0.25 for k in range(15)] + [255.75]


def ideal_sndr(parameters, **switches):
    switches = {"mismatch": False, "sampling_noise": False} | switches
    return spectrum_figures(sine_codes(Converter(parameters, **switches)))["sndr_db"]


def test_ideal_converter_gives_the_quantisation_limit():
    assert ideal_sndr(ideal_parameters()) == pytest.approx(6.02 * 8 + 1.76, abs=0.1)


def test_spectrum_of_a_known_spur():
    # A unit sine with a third harmonic of 0.01 has SFDR = SNDR = 40 dB.
    time = np.arange(4096)
    codes = np.sin(2 * np.pi * 2047 * time / 4096) + 0.01 * np.sin(2 * np.pi * 3 * 2047 * time / 4096)
    found = spectrum_figures(codes, 2047)
    assert found["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert found["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert found["enob"] == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)


def test_spectrum_counts_the_nyquist_bin_once():
    # 0.01 at Nyquist is a power of 1e-4 against the sine's 0.5, so SNDR = 10 log10(5000)
    time = np.arange(4096)
    codes = np.sin(2 * np.pi * 2047 * time / 4096) + 0.01 * np.cos(np.pi * time)
    assert spectrum_figures(codes, 2047)["sndr_db"] == pytest.approx(10 * math.log10(5000), abs=0.01)


def test_spectrum_refuses_a_record_without_signal():
    with pytest.raises(FigureError):
        spectrum_figures(np.full(4096, 128.0), 2047)


def test_ideal_codes_are_the_floor_of_x():
    codes = convert_dc(ideal_parameters(), [x * LSB - 0.6 for x in PLAN], mismatch=False, sampling_noise=False)
    assert codes == [math.floor(x) for x in PLAN]


@pytest.mark.parametrize("offset, shift", [(LSB, -1), (-LSB, 1)])
def test_offset_moves_the_codes(offset, shift):
    # offset_v is the comparator's trip point, so a positive one lowers every code
    parameters = ideal_parameters(offset_v=offset)
    codes = convert_dc(parameters, [x * LSB - 0.6 for x in PLAN], mismatch=False, sampling_noise=False)
    assert codes == [min(max(math.floor(x) + shift, 0), 255) for x in PLAN]


@pytest.mark.parametrize("msb_units, expected", [(129, 2 * 254 / 255 - 1), (127, -1.0)])
def test_msb_error_shows_below_the_msb_transition(msb_units, expected):
    # With an MSB of 129 units on both arrays a side holds 257 units and the MSB is kept once
    # the input exceeds 129 units, so code 127 spans 127 to 129 units and every other interior
    # code one unit. Codes 1 to 254 then cover 255 units, a mean of 255/254, and code 127 has
    # DNL = 2 * 254/255 - 1 = +0.992. With 127 units code 127 is never reached (DNL = -1) and
    # code 128 spans 127 to 128 units. Code 128 keeps its width in both cases.
    units = [1, 2, 4, 8, 16, 32, 64, msb_units]
    converter = Converter(ideal_parameters(units_p=units, units_n=units), mismatch=False, sampling_noise=False)
    found = linearity(ramp_codes(converter))
    assert found["dnl"][127 - 1] == pytest.approx(expected, abs=0.03)
    assert found["dnl"][128 - 1] == pytest.approx(0.0, abs=0.03)
    assert found["dnl_worst_code"] == 127
    assert found["dnl_worst_lsb"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("residual, code", [(0.4, 2), (0.6, 3)])
def test_unsettled_step_pulls_towards_the_previous_trial(residual, code):
    # x = 2.5: the trial of code 2 settles at +0.5 LSB and that of code 3 at -0.5 LSB, so the
    # last strobe sees -0.5 + 1.0 * residual and keeps the LSB once the residual passes 0.5.
    parameters = ideal_parameters(settling_residual=[0.0] * 7 + [residual])
    assert convert_dc(parameters, [2.5 * LSB - 0.6], mismatch=False, sampling_noise=False) == [code]


def test_tracking_leaves_a_share_of_the_previous_code():
    # R C = 6 ns / ln 10 leaves a tenth of the step. After code 200 a side's plates average
    # 200/257 of the way, x = 200 * 256/257 = 199.22, so x = 200.5 samples as 200.37 and
    # x = 50.5 after it as 50.5 + 0.1 * (199.22 - 50.5) = 65.37.
    side = 257 * 7.9e-15
    gate = 6e-9 / math.log(10) / side - 100.0
    parameters = ideal_parameters(gate_ohm=[gate, gate])
    codes = convert_dc(parameters, [200.5 * LSB - 0.6, 50.5 * LSB - 0.6], mismatch=False, sampling_noise=False,
                       start_code=200)
    assert codes == [200, 65]


def test_capacitor_mismatch_has_the_kit_sigma():
    # 1 % um over the root of 5.0176 um^2 is 0.446 % a unit, 0.0394 % on the 128 units of the MSB
    parameters = read_parameters(TYPICAL)
    draws = np.array([Converter(parameters, seed).bits_p[[0, 7]] for seed in range(400)])
    relative = draws / (7.9e-15 * np.array([1, 128])) - 1
    assert relative.std(axis=0) == pytest.approx([0.00446, 0.000394], rel=0.15)
    unmatched = Converter(parameters, mismatch=False).bits_p
    assert np.array_equal(unmatched, 7.9e-15 * np.array(parameters.units_p, dtype=float))


def histogram_codes(changes):
    counts = np.full(256, 64)
    for code, change in changes.items():
        counts[code] += change
    return np.repeat(np.arange(256), counts)


@pytest.mark.parametrize("small, large", [(10, 200), (200, 10)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_dnl_and_inl_are_the_largest(small, large, sign):
    codes = histogram_codes({
        small: -sign * 16, small + 1: sign * 16,
        large: sign * 32, large + 1: -sign * 16, large + 2: -sign * 16,
    })
    found = linearity(codes)
    assert (found["dnl_worst_code"], found["dnl_worst_lsb"]) == (large, pytest.approx(sign * 0.5))
    assert (found["inl_worst_code"], found["inl_worst_lsb"]) == (large, pytest.approx(sign * 0.5))


def test_histogram_needs_both_end_codes():
    with pytest.raises(FigureError):
        linearity(np.repeat(np.arange(255), 64))


def test_sampling_noise_alone_costs_what_kt_over_c_predicts():
    # 2 kT/C over the 257 units of 7.9 fF is (0.063 mV)^2, a 0.0135 LSB rms against the 0.29 LSB
    # of quantisation, which costs 10 log10(1 + 12 * 0.0135^2) = 0.0095 dB.
    loss = ideal_sndr(ideal_parameters()) - ideal_sndr(ideal_parameters(), sampling_noise=True)
    assert 0.0065 < loss < 0.015


def test_slow_sampling_network_costs_sndr():
    # 2 kohm over 2 pF is ten times the typical network's time constant
    slow = ideal_parameters(gate_ohm=[1900.0, 1900.0])
    assert ideal_sndr(ideal_parameters()) - ideal_sndr(slow) > 2.0


def test_typical_case_reads():
    parameters = read_parameters(TYPICAL)
    assert parameters.corner == "tt"
    assert parameters.settling_residual == (0.001,) * 8


def broken(tmp_path, change):
    table = json.loads(TYPICAL.read_text())
    change(table)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("source_ohm"), "missing key source_ohm"),
    (lambda table: table.update(noise_v_rms=float("nan")), "noise_v_rms is not finite"),
    (lambda table: table.update(offset_v=float("inf")), "offset_v is not finite"),
    (lambda table: table.update(track_s="6n"), "track_s must be a number"),
    (lambda table: table.update(top_parasitic_f=-1e-15), "top_parasitic_f must not be below 0"),
    (lambda table: table.update(gate_ohm=[100.0, -5.0] + table["gate_ohm"][2:]), "gate_ohm[1] must not be below 0"),
    (lambda table: table.update(gate_ohm=table["gate_ohm"][:-1]), "gate_vin_v holds 7 values and gate_ohm 6"),
    (lambda table: table.update(units_n=[1, 2, 4]), "units_n holds 3 values, not 8"),
])
def test_bad_parameters_fail_clearly(tmp_path, change, message):
    with pytest.raises(ParameterError, match=message.replace("[", r"\[").replace("]", r"\]")):
        read_parameters(broken(tmp_path, change))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        read_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "temp_c": 27.0,')
    with pytest.raises(ParameterError, match="not JSON"):
        read_parameters(garbled)


def test_command_line_fails_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model", str(tmp_path / "absent.json")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "no such parameter file" in run.stdout
