"""Link model of kaowake: missed and false wakes per word from the block figures at one corner."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from kaowake import measure

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0

WAKE_WORD = 0xB2C6
WORD_BITS = 16
BIT_SECONDS = 0.5e-6
CLOCK_SECONDS = 125e-9


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, every voltage at A - B in volts unless named otherwise.

    rf_gain is the RF amplitude at the detector input over half the antenna's EMF (the
    voltage across a matched load), from .ac. The detector gives A - B = k2 RF^2 + k4 RF^4
    (conversion k2, expansion k4), fitted on transients at the weak levels.
    pulse[phase][j] is A - B's share at the decision of the bit j bits after a lone one of
    unit size, for each clock phase (pulse response).
    """

    rf_gain: float
    nf_db: float
    conversion: float
    expansion: float
    trip: float
    noise: float
    frozen: float
    comparator_noise: float
    offset_mean: float
    offset_sigma: float
    noise_bandwidth_hz: float
    pulse: tuple


def word_bits(word=WAKE_WORD, bits=WORD_BITS):
    """The word's bits in the order they are sent, most significant first."""
    return measure.word_bits(word, bits, lead_zeros=0)


def emf_amplitude(power_dbm):
    """Peak EMF of a 50 ohm source whose available power is power_dbm."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return 2 * math.sqrt(2 * SOURCE_OHM * power)


def rf_amplitude(blocks, power_dbm):
    return blocks.rf_gain * emf_amplitude(power_dbm) / 2


def detector_output(blocks, power_dbm):
    """A - B of a steady one: the detector squares its RF, and a little more at higher levels."""
    square = rf_amplitude(blocks, power_dbm) ** 2
    return blocks.conversion * square + blocks.expansion * square**2


def detector_slope(blocks, power_dbm):
    """d(A - B)/d(RF) at the level's RF amplitude."""
    amplitude = rf_amplitude(blocks, power_dbm)
    return 2 * blocks.conversion * amplitude + 4 * blocks.expansion * amplitude**3


def rf_noise_density(blocks):
    """One-sided noise density at the detector input: the source's 4kTR times F, through the RF gain."""
    factor = 10 ** (blocks.nf_db / 10)
    return 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * factor * (blocks.rf_gain / 2) ** 2


def mixed_noise(blocks, power_dbm):
    """RF noise that the carrier mixes down to A - B.

    With RF = (S + n_c) cos(wt) + n_s sin(wt), the carrier turns the in-phase noise n_c into
    A - B through the detector's slope at S (2 k2 S for a square law). n_c has a one-sided
    density of twice the RF density, taken over the baseband's noise bandwidth.
    """
    in_phase = math.sqrt(2 * rf_noise_density(blocks) * blocks.noise_bandwidth_hz)
    return detector_slope(blocks, power_dbm) * in_phase


def noise_sigma(blocks, carrier_dbm=None):
    """Noise at a decision, referred to A - B, with the mixed RF noise when the carrier is on."""
    variance = blocks.noise**2 + blocks.comparator_noise**2
    if carrier_dbm is not None:
        variance += mixed_noise(blocks, carrier_dbm) ** 2
    return math.sqrt(variance)


def chain_offsets(blocks):
    """The untrimmed chain offset at plus and minus 3 sigma, the frozen noise counted with it."""
    spread = 3 * math.hypot(blocks.offset_sigma, blocks.frozen)
    return (blocks.offset_mean + spread, blocks.offset_mean - spread)


def log_tail(x):
    """ln Q(x), the log of the Gaussian tail beyond x sigma, exact far into the tail."""
    return float(log_ndtr(-x))


def log_inside(x):
    """ln (1 - Q(x)), the log of the chance of staying within x sigma on the tail's side."""
    return float(log_ndtr(x))


def decision_levels(blocks, power_dbm, bits, pulse):
    """A - B at each decision: the bits' pulses added up (intersymbol interference)."""
    height = detector_output(blocks, power_dbm)
    levels = []
    for index in range(len(bits)):
        level = 0.0
        for lag, share in enumerate(pulse):
            if lag <= index and bits[index - lag]:
                level += share
        levels.append(height * level)
    return levels


def word_error_logs(blocks, power_dbm, offset, pulse, leading):
    """ln of the chance that each bit of the wake-up word is decided right.

    leading bits go ahead of the word (the host's previous word, or silence), so that the
    interference reaching into the word is counted.
    """
    bits = leading + word_bits()
    levels = decision_levels(blocks, power_dbm, bits, pulse)
    trip = blocks.trip + offset
    right = []
    for bit, level in list(zip(bits, levels))[len(leading):]:
        if bit:
            right.append(log_inside((level - trip) / noise_sigma(blocks, power_dbm)))
        else:
            right.append(log_inside((trip - level) / noise_sigma(blocks)))
    return right


def miss_rate(blocks, power_dbm):
    """Missed wakes per word: one wrong bit of 16 misses it.

    The worst of the chain offset at plus and minus 3 sigma, of the clock phases, and of
    the word following silence or a copy of itself.
    """
    worst = 0.0
    for offset in chain_offsets(blocks):
        for pulse in blocks.pulse:
            for leading in ([0] * WORD_BITS, word_bits()):
                right = sum(word_error_logs(blocks, power_dbm, offset, pulse, leading))
                worst = max(worst, -math.expm1(right))
    return worst


def false_wake_log10(blocks):
    """log10 of the false wakes per word with no signal: the noise alone writes out the whole word.

    The lower of the two offsets is the worse, because it moves the trip towards zero.
    """
    trip = blocks.trip + min(chain_offsets(blocks))
    sigma = noise_sigma(blocks)
    one = log_tail(trip / sigma)
    zero = log_inside(trip / sigma)
    ones = sum(word_bits())
    return (ones * one + (WORD_BITS - ones) * zero) / math.log(10)


def false_wake(blocks):
    """False wakes per word, which underflow to zero below about 1e-308."""
    return 10 ** false_wake_log10(blocks)


def interference(blocks):
    """The largest share of a one at another bit's decision, over the share at its own."""
    return max(max(abs(share) for share in pulse[1:]) / pulse[0] for pulse in blocks.pulse)


def sensitivity_dbm(blocks, target=1e-3, low=-80.0, high=-20.0):
    """The weakest input level at which missed wakes stay at or under target (bisection)."""
    if miss_rate(blocks, high) > target:
        return math.inf
    if miss_rate(blocks, low) <= target:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        if miss_rate(blocks, middle) > target:
            low = middle
        else:
            high = middle
    return high


def noise_for_miss_rate(blocks, power_dbm, target=1e-3, high=1e-3):
    """The largest noise at A - B, from 1 kHz and frozen alike, that keeps missed wakes at or
    under target (bisection); zero when the offset alone, with 1 nV of noise, misses more.

    The noise budgets of the architecture set both at 40 uV; this says which figure the
    chain would need in their place.
    """
    def missed(volts):
        return miss_rate(dataclasses.replace(blocks, noise=volts, frozen=volts), power_dbm) > target

    low = 1e-9
    if missed(low):
        return 0.0
    if not missed(high):
        return high
    for _ in range(60):
        middle = (low + high) / 2
        if missed(middle):
            high = middle
        else:
            low = middle
    return low


def best_trip(blocks, power_dbm, points=400):
    """The trip point, set by the host through ITH, that misses the fewest words, and that rate.

    A grid from zero to the steady A - B of a one; the rate is smooth in the trip, so the
    grid's spacing (a 400th of the one's level) bounds the error in the trip.
    """
    trips = np.linspace(0.0, detector_output(blocks, power_dbm), points + 1)[1:]
    rates = [miss_rate(dataclasses.replace(blocks, trip=float(trip)), power_dbm) for trip in trips]
    best = int(np.argmin(rates))
    return float(trips[best]), float(rates[best])


def agreement_db(blocks, power_dbm, transistor_output):
    """Model's A - B against the transistors' at the same level, in dB, as a magnitude."""
    if transistor_output <= 0:
        raise ValueError("the transistors' A - B must be positive")
    return abs(20 * math.log10(detector_output(blocks, power_dbm) / transistor_output))


def pulse_response(time, step, gain, phases, bits=WORD_BITS + 2):
    """Pulse response at the decisions from the step response at the comparator inputs.

    step is the comparator-input difference after a unit step at A - B at time 0. A lone
    one is the step less the step one bit later. The decision of bit j is taken on the
    last clock of the bit, phase seconds before its end, and each share is referred back
    to A - B through the baseband gain.
    """
    def value(at):
        if at < time[0] or at > time[-1]:
            raise ValueError(f"the step response does not reach {at:.3g} s")
        return float(_interpolate(time, step, at))

    responses = []
    for phase in phases:
        shares = []
        for index in range(bits):
            instant = (index + 1) * BIT_SECONDS - phase
            lone = value(instant) - (value(instant - BIT_SECONDS) if instant > BIT_SECONDS else 0.0)
            shares.append(lone / gain)
        responses.append(tuple(shares))
    return tuple(responses)


def _interpolate(time, values, at):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def fit_conversion(rf_amplitudes, outputs):
    """k2 and k4 of A - B = k2 RF^2 + k4 RF^4, least squares on the given levels."""
    if len(rf_amplitudes) != len(outputs) or len(outputs) < 3:
        raise ValueError("the detector's curve needs three or more levels")
    squares = np.array(rf_amplitudes, dtype=float) ** 2
    if np.any(squares <= 0):
        raise ValueError("no RF at the detector")
    terms = np.column_stack([squares, squares**2])
    (conversion, expansion), *_ = np.linalg.lstsq(terms, np.array(outputs, dtype=float), rcond=None)
    if conversion <= 0:
        raise ValueError("the detector's output does not rise with its RF")
    return float(conversion), float(expansion)
