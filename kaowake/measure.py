"""Waveform measurements for the kaowake benches."""

import math
import sys

import numpy as np


class MeasureError(RuntimeError):
    """A waveform is missing, garbled or too short for the measurement."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of the wrong width")

    columns = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    time = columns.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has no increasing time column")
    return columns


def read_columns(path, required):
    """read_wrdata, failing when a needed column is missing."""
    columns = read_wrdata(path)
    missing = set(required) - set(columns)
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(sorted(missing))}")
    return columns


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def report(bench, compute):
    """Print the figures that compute returns, or why they cannot be read (exit code 2)."""
    try:
        results = compute()
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2
    print_figures(results)
    return 0


def word_bits(word, width=16, lead_zeros=2):
    """Bits on air: the leading zeros, then the word MSB first."""
    if not 0 <= word < 1 << width:
        raise ValueError(f"word {word:#x} does not fit in {width} bits")
    bits = [0] * lead_zeros
    bits += [(word >> (width - 1 - index)) & 1 for index in range(width)]
    return bits


def decision_times(bit_count, start, bit_period, clock_period, clock_delay):
    """Time of the last rising clock edge inside each bit.

    Edges lie at clock_delay + n*clock_period. Bit k spans
    [start + k*bit_period, start + (k+1)*bit_period).
    """
    times = []
    for index in range(bit_count):
        bit_end = start + (index + 1) * bit_period
        edges_before_end = math.ceil((bit_end - clock_delay) / clock_period - 1e-9) - 1
        edge = clock_delay + edges_before_end * clock_period
        if edge < start + index * bit_period:
            raise ValueError("the clock has no edge inside a bit")
        times.append(edge)
    return np.array(times)


def rising_crossings(time, values, level):
    """Instants where the waveform rises through level, interpolated between samples."""
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, values, level):
    """Instants where the waveform falls through level, interpolated between samples."""
    return rising_crossings(time, -values, -level)


def envelope_bits(time, envelope, count, start, bit_period):
    """Bits on air, read from the OOK envelope (0 to 1) at the middle of each bit."""
    middles = start + (np.arange(count) + 0.5) * bit_period
    return [int(level > 0.5) for level in sample(time, envelope, middles)]


def sample(time, values, at):
    """Linear interpolation of a waveform at the given instants."""
    at = np.asarray(at, dtype=float)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(at, time, values)


def bit_errors(time, dout, bits, edges, settle, vdd):
    """Count DOUT levels that differ from the bits, read settle after each edge."""
    levels = sample(time, dout, np.asarray(edges) + settle) > vdd / 2
    return int(np.sum(levels != np.asarray(bits, dtype=bool)))


def decision_margin(time, difference, bits, edges):
    """Smallest distance from the trip point at the decision instants.

    A one must sit above zero and a zero below it, so the margin of each bit
    is the comparator input difference signed by the bit.
    """
    sign = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    return float(np.min(sign * sample(time, difference, edges)))


def settle_time(time, values, instants, band):
    """First instant after which every later sample lies within band of the last one.

    The waveform is read only at the given instants (the quiet moments before
    the clock edges), so clock kickback between them does not count. A settling
    that shows only in the last quarter of the record is no evidence, so it fails.
    """
    samples = sample(time, values, instants)
    outside = np.flatnonzero(np.abs(samples - samples[-1]) > band)
    if outside.size == 0:
        return float(instants[0])
    settled = outside[-1] + 1
    if settled > 0.75 * (len(instants) - 1):
        raise MeasureError("the waveform is still moving in the last quarter of the record")
    return float(instants[settled])
