"""Dynamic and static figures of the model: a coherent sine, a code histogram and DC codes."""

import numpy as np

from .converter import CLOCKS, CODES, Converter

SAMPLES = 4096
CYCLES = 2047
PER_CODE = 64
OVERRANGE_LSB = 1.0


class FigureError(Exception):
    pass


def sine_codes(converter, samples=SAMPLES, cycles=CYCLES):
    """Codes of a full-scale sine of `cycles` periods in `samples` conversions."""
    parameters = converter.parameters
    rate = parameters.fclk_hz / CLOCKS
    frequency = cycles * rate / samples
    peak = parameters.vref_v - converter.lsb / 2

    def inputs(sample, time):
        half = peak / 2 * np.sin(2 * np.pi * frequency * time)
        return parameters.vcm_v + half, parameters.vcm_v - half

    return converter.convert(inputs, samples)


def spectrum_figures(codes, cycles=CYCLES):
    """SNDR, ENOB and SFDR of coherently sampled codes, rectangular window, DC left out."""
    codes = np.asarray(codes, dtype=float)
    samples = len(codes)
    if samples < 8 or not 0 < cycles < samples / 2:
        raise FigureError(f"{cycles} cycles in {samples} samples is not a coherent record below Nyquist")

    # one-sided power, the Nyquist bin counted once
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal == 0 or rest.sum() == 0:
        raise FigureError("the record has no signal, or no error at all, in its spectrum")

    sndr = 10 * np.log10(signal / rest.sum())
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10 * np.log10(signal / rest.max()),
    }


def ramp_codes(converter, per_code=PER_CODE, overrange=OVERRANGE_LSB):
    """Codes of a slow linear ramp from overrange LSB below the bottom to overrange LSB above the top."""
    parameters = converter.parameters
    rate = parameters.fclk_hz / CLOCKS
    samples = int(round(per_code * (CODES + 2 * overrange)))

    # half a step off the grid, so that no sample lands on an ideal transition
    def inputs(sample, time):
        x = -overrange + (time * rate + 0.5) / per_code
        half = (x * converter.lsb - parameters.vref_v) / 2
        return parameters.vcm_v + half, parameters.vcm_v - half

    return converter.convert(inputs, samples, start_code=0)


def worst(values, first_code):
    """(code, value) of the entry of largest magnitude."""
    index = int(np.argmax(np.abs(values)))
    return first_code + index, float(values[index])


def linearity(codes):
    """DNL and end-point INL, in LSB, of codes 1 to 254 from a histogram of a ramp that over-ranges.

    INL of a code is the running sum of DNL up to it, which is where its upper transition lies
    against the straight line through the upper transitions of codes 0 and 254."""
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise FigureError("the histogram needs codes within 0 to 255")
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise FigureError("the ramp does not reach both end codes, so the histogram has no ends to cut")
    interior = counts[1:-1]
    dnl = interior / interior.mean() - 1
    inl = np.cumsum(dnl)
    dnl_code, dnl_value = worst(dnl, 1)
    inl_code, inl_value = worst(inl, 1)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_worst_lsb": dnl_value,
        "dnl_worst_code": dnl_code,
        "inl_worst_lsb": inl_value,
        "inl_worst_code": inl_code,
    }


def convert_dc(parameters, differential, seed=1, mismatch=True, sampling_noise=True, start_code=CODES // 2):
    """Codes of DC differential inputs (volts), converted in turn, each from the previous one's plates."""
    differential = np.asarray(differential, dtype=float)
    converter = Converter(parameters, seed, mismatch, sampling_noise)

    def inputs(sample, time):
        half = differential[sample] / 2
        return parameters.vcm_v + half, parameters.vcm_v - half

    return [int(code) for code in converter.convert(inputs, len(differential), start_code)]


def figures(parameters, seed=1, mismatch=True, sampling_noise=True):
    converter = Converter(parameters, seed, mismatch, sampling_noise)
    found = spectrum_figures(sine_codes(converter))
    static = linearity(ramp_codes(converter))
    found.update({name: value for name, value in static.items() if name not in ("dnl", "inl")})
    return found
