import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))
import lanemeas  # noqa: E402

Q_1E12 = 7.034          # Q where 0.5 erfc(Q / sqrt 2) = 1e-12
BIN_V = 0.25e-3         # voltage grid of the ISI distributions
_erfc = np.frompyfunc(math.erfc, 1, 1)


def gaussian_below(x, sigma):
    """P(N(0, sigma) < x) for an array x; a step when sigma is zero."""
    x = np.asarray(x, dtype=float)
    if sigma <= 0:
        return (x > 0).astype(float)
    return 0.5 * _erfc(-x / (sigma * math.sqrt(2.0))).astype(float)


class Channel:
    """Pulse responses of one code: v = baseline + sum_k b_k p(t + k UI) + sum_k a_k x(t + k UI + phase).

    v is the differential sampler input in V and t the time in ps from the driver's start of the
    sampled bit. The sampler decides 1 above 0 V.
    """

    def __init__(self, baseline, victim, aggressor, step_ps, start_ps=0.0, ui_ps=1000.0):
        self.baseline = float(baseline)
        self.victim = np.asarray(victim, dtype=float)
        self.aggressor = np.asarray(aggressor, dtype=float)
        self.step = float(step_ps)
        self.start = float(start_ps)
        self.ui = float(ui_ps)
        if self.victim.size < 2 or self.step <= 0 or self.ui <= 0:
            raise ValueError("a channel needs a pulse of two samples or more and positive steps")

    @classmethod
    def from_params(cls, params, code):
        """From a parameter set parsed by model.frontend.parse_params."""
        return cls(params.baseline_v[code], params.victim_v[code], params.aggressor_v[code],
                   params.step_ps, params.start_ps, params.ui_ps)

    def at(self, pulse, times):
        """Pulse value at times (ps), zero outside its array."""
        x = (np.asarray(times, dtype=float) - self.start) / self.step
        inside = (x >= 0) & (x <= pulse.size - 1)
        return np.where(inside, np.interp(x, np.arange(pulse.size), pulse), 0.0)

    def cursors(self, t, phase=0.0):
        """Main cursor, victim cursors of the other bits, and aggressor cursors, at sample time t.

        Cursor k is the bit k UI earlier (k > 0) or later (k < 0) than the sampled one.
        """
        span_victim = int(math.ceil((self.start + self.victim.size * self.step) / self.ui)) + 1
        span_aggressor = int(math.ceil((self.start + self.aggressor.size * self.step) / self.ui)) + 1
        k = np.arange(-span_victim, span_victim + 1)
        main = float(self.at(self.victim, t))
        others = self.at(self.victim, t + k[k != 0] * self.ui)
        j = np.arange(-span_aggressor, span_aggressor + 1)
        crosstalk = self.at(self.aggressor, t + j * self.ui + phase)
        return main, others[others != 0], crosstalk[crosstalk != 0]


# ISI DISTRIBUTION

def isi_distribution(cursors):
    """Grid and probabilities of sum_k b_k c_k with independent equiprobable bits b_k in {0, 1}.

    Each cursor's two-point distribution is convolved in turn; a shift that falls between bins is
    shared between the two neighbours.
    """
    cursors = np.asarray(cursors, dtype=float)
    low = float(np.sum(np.minimum(cursors, 0.0)))
    high = float(np.sum(np.maximum(cursors, 0.0)))
    first = int(math.floor(low / BIN_V)) - 2
    count = int(math.ceil(high / BIN_V)) - first + 3
    grid = (first + np.arange(count)) * BIN_V
    probability = np.zeros(count)
    probability[-first] = 1.0
    for c in cursors:
        shift = c / BIN_V
        whole = int(math.floor(shift))
        part = shift - whole
        moved = np.zeros(count)
        for offset, weight in ((whole, 1.0 - part), (whole + 1, part)):
            if weight == 0.0:
                continue
            if offset >= 0:
                moved[offset:] += weight * probability[:count - offset]
            else:
                moved[:offset] += weight * probability[-offset:]
        probability = 0.5 * probability + 0.5 * moved
    return grid, probability


# BER

def offset_at_sampler_v(sampler_sigma_mv, ctle_sigma_mv, sigmas=3.0):
    """Offset at the sampler input, in volts, from the sampler's own offset and the CTLE's
    output offset, which are independent and add as a root sum of squares."""
    for value in (sampler_sigma_mv, ctle_sigma_mv):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"offset sigma {value!r} mV is not a finite number of at least 0")
    return sigmas * math.hypot(sampler_sigma_mv, ctle_sigma_mv) / 1000.0


def ber_voltage(channel, t, noise_v, offset_v, phase=0.0):
    """BER at sample time t with ISI, Gaussian noise and the offset placed against each bit."""
    main, others, crosstalk = channel.cursors(t, phase)
    grid, probability = isi_distribution(np.concatenate([others, crosstalk]))
    one = channel.baseline + main + grid
    zero = channel.baseline + grid
    miss_one = gaussian_below(offset_v - one, noise_v)
    miss_zero = gaussian_below(zero + offset_v, noise_v)
    return 0.5 * float(np.sum(probability * miss_one) + np.sum(probability * miss_zero))


def ber_at(channel, t, noise_v, offset_v, jitter_ps, phases=(0.0,), step_ps=5.0):
    """BER at sample time t with Gaussian jitter of jitter_ps rms on the sampling instant.

    The voltage BER is averaged over the jitter density from -8 to +8 sigma, because a density cut
    at 6 sigma leaves nothing below 1e-9. With several aggressor phases, the one with the highest BER
    at t itself is taken.
    """
    if len(phases) > 1:
        phases = (max(phases, key=lambda phase: ber_voltage(channel, t, noise_v, offset_v, phase)),)
    if jitter_ps > 0:
        offsets = np.arange(-8 * jitter_ps, 8 * jitter_ps + step_ps / 2, step_ps)
        weights = np.exp(-0.5 * (offsets / jitter_ps) ** 2)
        weights /= weights.sum()
    else:
        offsets, weights = np.zeros(1), np.ones(1)
    worst = 0.0
    for phase in phases:
        rates = np.array([ber_voltage(channel, t + dt, noise_v, offset_v, phase) for dt in offsets])
        worst = max(worst, float(np.sum(weights * rates)))
    return worst


def bathtub(channel, times, noise_v, offset_v, jitter_ps, step_ps=5.0):
    """BER at each time of a list, jitter included, sharing the voltage BER between neighbours."""
    times = np.asarray(times, dtype=float)
    pad = 8 * jitter_ps
    fine = np.arange(times.min() - pad, times.max() + pad + step_ps / 2, step_ps)
    rates = np.array([ber_voltage(channel, t, noise_v, offset_v) for t in fine])
    if jitter_ps <= 0:
        return np.interp(times, fine, rates)
    offsets = np.arange(-pad, pad + step_ps / 2, step_ps)
    weights = np.exp(-0.5 * (offsets / jitter_ps) ** 2)
    weights /= weights.sum()
    smooth = np.convolve(rates, weights[::-1], mode="same")
    return np.interp(times, fine, smooth)


def dq_ber(channel, sample_times, noise_v, offset_v, jitter_ps, duty_residual_ps, phases):
    """A DQ's BER: half its bits at the rising-group time, half at the falling-group time.

    The falling-group time is moved by the residual duty error either way and the worse is kept.
    """
    rise = ber_at(channel, sample_times["rise"], noise_v, offset_v, jitter_ps, phases)
    fall = max(ber_at(channel, sample_times["fall"] + sign * duty_residual_ps, noise_v, offset_v, jitter_ps, phases)
               for sign in (-1.0, 1.0))
    return 0.5 * (rise + fall), rise, fall


def worst_dq(rates):
    """Index and value of the highest rate in a list, whichever order the DQ come in."""
    rates = list(rates)
    if not rates:
        raise ValueError("no DQ to pick from")
    if any(not math.isfinite(rate) or rate < 0 for rate in rates):
        raise ValueError("a DQ's rate is not a finite non-negative number")
    index = max(range(len(rates)), key=lambda i: rates[i])
    return index, rates[index]


# WORST-CASE EYE

def worst_levels(channel, t, phases=(0.0,)):
    """Lowest 1 and highest 0 at time t over every bit pattern and the given aggressor phases."""
    lowest_one, highest_zero = math.inf, -math.inf
    for phase in phases:
        main, others, crosstalk = channel.cursors(t, phase)
        isi = np.concatenate([others, crosstalk])
        lowest_one = min(lowest_one, channel.baseline + main + float(np.sum(np.minimum(isi, 0.0))))
        highest_zero = max(highest_zero, channel.baseline + float(np.sum(np.maximum(isi, 0.0))))
    return lowest_one, highest_zero


def worst_case_eye(channel, step_ps=5.0, phases=(0.0,)):
    """Peak-distortion eye: height at the best time, width of the open run around it, and that time."""
    times = np.arange(channel.start, channel.start + channel.victim.size * channel.step, step_ps)
    heights = np.array([np.subtract(*worst_levels(channel, t, phases)) for t in times])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(heights[best]), 0.0, float(times[best])
    first = best
    while first > 0 and heights[first - 1] > 0:
        first -= 1
    last = best
    while last < heights.size - 1 and heights[last + 1] > 0:
        last += 1
    width = (last - first + 1) * step_ps / channel.ui
    centre = float(times[(first + last) // 2])
    return float(heights[best]), float(width), centre


def margin_q(channel, t, offset_v, noise_v, jitter_ps, step_ps=5.0, phases=(0.0,)):
    """Half-eye margin at t after worst-case ISI and the offset, and its Q against noise and jitter.

    The jitter counts through the slope of the margin at t, as in the voltage budget.
    """
    def margin(time):
        one, zero = worst_levels(channel, time, phases)
        return min(one, -zero) - offset_v
    value = margin(t)
    slope = abs(margin(t + step_ps) - margin(t - step_ps)) / (2 * step_ps)
    spread = math.hypot(noise_v, slope * jitter_ps)
    return value, (value / spread if spread > 0 else math.inf)


# PRBS EYE, MEASURED AS ON THE LANE

def prbs_wave(channel, bits, aggressor_bits, first_ps, stop_ps, step_ps=5.0):
    """Superposed waveform of a bit stream and an aggressor stream, bit k starting at first + k UI."""
    time = np.arange(0.0, stop_ps, step_ps)
    wave = np.full(time.size, channel.baseline)
    for pulse, stream in ((channel.victim, bits), (channel.aggressor, aggressor_bits)):
        for k, bit in enumerate(stream):
            if bit:
                wave += channel.at(pulse, time - first_ps - k * channel.ui)
    return time, wave


def prbs_eye(channel, bits, aggressor_bits, first_ps, window_start_ps, window_stop_ps, step_ps=5.0):
    """Eye height (V), width (UI) and centre of the superposed stream, by the lane's own measurement."""
    time, wave = prbs_wave(channel, bits, aggressor_bits, first_ps, window_stop_ps + 3 * channel.ui, step_ps)
    seconds = time * 1e-12
    return lanemeas.eye(seconds, wave, np.asarray(bits), first_ps * 1e-12, window_start_ps * 1e-12,
                        window_stop_ps * 1e-12, step=step_ps * 1e-12)
