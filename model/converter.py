"""Conversions of awasar, one at a time in the circuit's order and vectorised over samples.

Each side's bottom plates track their input from the previous code's plate voltage by
dv/dt = (vin - v) / (R(v) C_side), with R the source plus the sampling gates, and take kT/C noise
when they let go. At each trial a top plate sits at vcm + sum C_i (v_after - v_sampled) / (C_side + C_top),
the comparator sees the settled difference topn - topp plus the fraction of the last step that has
not yet settled, and it keeps the bit when that exceeds its trip point (offset_v) plus fresh noise.
"""

import numpy as np

from .parameters import BITS

BOLTZMANN = 1.380649e-23
CLOCKS = 10
TRACK_STEPS = 200
CODES = 2**BITS

# cmim matching, 1 % um over the root of the area
CMIM_MATCHING_UM = 0.01


class Converter:
    """One die at one corner. Its capacitors are drawn once, and its noise afresh in every call."""

    def __init__(self, parameters, seed=1, mismatch=True, sampling_noise=True):
        self.parameters = parameters
        self.sampling_noise = sampling_noise
        draws, self.noise = (np.random.default_rng(stream) for stream in np.random.SeedSequence(seed).spawn(2))
        self.bits_p, self.dummy_p = self.array(parameters.units_p, parameters.dummy_units_p, draws, mismatch)
        self.bits_n, self.dummy_n = self.array(parameters.units_n, parameters.dummy_units_n, draws, mismatch)
        self.side_p = self.bits_p.sum() + self.dummy_p
        self.side_n = self.bits_n.sum() + self.dummy_n
        self.period = CLOCKS / parameters.fclk_hz
        self.lsb = 2 * parameters.vref_v / CODES

    def array(self, units, dummy, draws, mismatch):
        """Capacitance of each bit, LSB first, and of the dummy, one draw a unit."""
        counts = np.array(list(units) + [dummy])
        unit = self.parameters.unit_cap_f
        if not mismatch:
            capacitance = unit * counts.astype(float)
            return capacitance[:-1], capacitance[-1]
        sigma = CMIM_MATCHING_UM / np.sqrt(self.parameters.unit_area_um2)
        each = unit * (1 + sigma * draws.standard_normal(counts.sum()))
        capacitance = np.array([group.sum() for group in np.split(each, np.cumsum(counts)[:-1])])
        return capacitance[:-1], capacitance[-1]

    def ideal_codes(self, differential):
        x = (np.asarray(differential) + self.parameters.vref_v) / self.lsb
        return np.clip(np.floor(x), 0, CODES - 1).astype(int)

    def plates(self, codes):
        """Mean bottom-plate voltage of each side once a code has been decided."""
        vref = self.parameters.vref_v
        bits = (codes[:, None] >> np.arange(BITS)) & 1
        plate_p = vref * (bits @ self.bits_p) / self.side_p
        plate_n = vref * ((1 - bits) @ self.bits_n + self.dummy_n) / self.side_n
        return plate_p, plate_n

    def gate_resistance(self, volts):
        return np.interp(volts, self.parameters.gate_vin_v, self.parameters.gate_ohm)

    def track(self, inputs, samples, start_p, start_n):
        """Bottom-plate voltages at the sampling instant, after the tracking time.

        Each step takes the input as a straight line and R at the voltage halfway through the step,
        and advances by the exact first-order solution, which stays stable when R C is far below
        the step."""
        parameters = self.parameters
        step = parameters.track_s / TRACK_STEPS
        instants = samples * self.period
        plate_p, plate_n = start_p.copy(), start_n.copy()
        early_p, early_n = inputs(samples, instants - parameters.track_s)
        for index in range(1, TRACK_STEPS + 1):
            late_p, late_n = inputs(samples, instants - parameters.track_s + index * step)
            plate_p = self.first_order(plate_p, early_p, late_p, step, self.side_p)
            plate_n = self.first_order(plate_n, early_n, late_n, step, self.side_n)
            early_p, early_n = late_p, late_n
        return plate_p, plate_n

    def first_order(self, plate, early, late, step, capacitance):
        slope = (late - early) / step
        middle = self.linear_step(plate, early, slope, step / 2, self.time_constant(plate, capacitance))
        return self.linear_step(plate, early, slope, step, self.time_constant(middle, capacitance))

    def time_constant(self, plate, capacitance):
        return (self.parameters.source_ohm + self.gate_resistance(plate)) * capacitance

    @staticmethod
    def linear_step(plate, early, slope, step, tau):
        """Exact solution of dv/dt = (early + slope t - v) / tau after one step."""
        decay = np.exp(-step / np.maximum(tau, 1e-30))
        return early + slope * (step - tau) + (plate - early + slope * tau) * decay

    def top_plate(self, raised, side, sampled):
        """Top-plate voltage with capacitance `raised` moved to vref and the rest of the side to vss."""
        vref, vcm = self.parameters.vref_v, self.parameters.vcm_v
        return vcm + (raised * vref - side * sampled) / (side + self.parameters.top_parasitic_f)

    def settled(self, codes, sampled_p, sampled_n):
        """topn - topp once the DAC has settled on a trial code."""
        bits = (codes[:, None] >> np.arange(BITS)) & 1
        top_p = self.top_plate(bits @ self.bits_p, self.side_p, sampled_p)
        top_n = self.top_plate((1 - bits) @ self.bits_n + self.dummy_n, self.side_n, sampled_n)
        return top_n - top_p

    def decide(self, sampled_p, sampled_n, comparator_noise):
        parameters = self.parameters
        codes = np.zeros(len(sampled_p), dtype=int)
        last = np.zeros(len(sampled_p))  # top plates at vcm
        for trial, bit in enumerate(reversed(range(BITS))):
            candidate = codes | (1 << bit)
            target = self.settled(candidate, sampled_p, sampled_n)
            seen = target + (last - target) * parameters.settling_residual[trial]
            keep = seen > parameters.offset_v + comparator_noise[:, trial]
            codes = np.where(keep, candidate, codes)
            last = target
        return codes

    def convert(self, inputs, count, start_code=CODES // 2):
        """Codes of `count` conversions, sampled at n CLOCKS / fclk.

        inputs(samples, time) gives (vinp, vinn) for arrays of sample numbers and absolute times.
        The plates of the first conversion start from start_code."""
        parameters = self.parameters
        samples = np.arange(count)
        kt = BOLTZMANN * (parameters.temp_c + 273.15)
        thermal = self.noise.standard_normal((count, 2)) * np.sqrt([kt / self.side_p, kt / self.side_n])
        if not self.sampling_noise:
            thermal[:] = 0.0
        comparator_noise = parameters.noise_v_rms * self.noise.standard_normal((count, BITS))

        def conversions(which, previous):
            sampled_p, sampled_n = self.track(inputs, which, *self.plates(previous))
            sampled_p = sampled_p + thermal[which, 0]
            sampled_n = sampled_n + thermal[which, 1]
            return self.decide(sampled_p, sampled_n, comparator_noise[which])

        # Every conversion starts from the code before it, so we guess those codes, convert all
        # samples at once, and convert again those whose preceding code came out different.
        # Once nothing changes, the codes are exactly those of a sequential run.
        vinp, vinn = inputs(samples, samples * self.period)
        previous = np.concatenate(([start_code], self.ideal_codes(vinp - vinn)[:-1]))
        codes = np.zeros(count, dtype=int)
        pending = samples
        while pending.size:
            codes[pending] = conversions(pending, previous[pending])
            following = np.concatenate(([start_code], codes[:-1]))
            pending = np.flatnonzero(following != previous)
            previous = following
        return codes
