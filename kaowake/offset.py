"""Chain offset after zeroing, read from the decisions: python3 -m kaowake.offset."""

import argparse
import os
import sys

import numpy as np

from kaowake import measure

CLOCK_PERIOD = 125e-9
CLOCK_DELAY = 1e-9
RAMP_START = 4e-6
RELEASE_SETTLE = 1e-6
BEFORE_EDGE = 2e-9
DOUT_SETTLE = 60e-9


def clock_edges(time, start):
    """Rising clock edges from start to the last edge whose decision is in the record."""
    first = int(np.ceil((start - CLOCK_DELAY) / CLOCK_PERIOD))
    last = int(np.floor((time[-1] - DOUT_SETTLE - CLOCK_DELAY) / CLOCK_PERIOD))
    if last - first < 4:
        raise measure.MeasureError("the record holds too few clock edges after the ramp starts")
    return CLOCK_DELAY + CLOCK_PERIOD * np.arange(first, last + 1)


def zero_fall(zero):
    """Index of the first sample after which ZERO is below half its high level."""
    high = np.max(zero)
    below = np.flatnonzero((zero[:-1] >= high / 2) & (zero[1:] < high / 2))
    if high <= 0 or below.size == 0:
        raise measure.MeasureError("ZERO never falls")
    return int(below[0])


def trip_point(levels, decisions):
    """Midpoint between the first level decided one and the last level decided zero after it.

    The levels rise, so with clean decisions this is the midpoint of the two edges either
    side of the trip, and decisions that chatter near it widen the pair to the whole
    chattering span.
    """
    decisions = np.asarray(decisions, dtype=bool)
    ones = np.flatnonzero(decisions)
    if ones.size == 0 or decisions[0] or not decisions[-1]:
        raise measure.MeasureError("the ramp does not cross the trip point")
    zeros = np.flatnonzero(~decisions)
    return 0.5 * (levels[ones[0]] + levels[zeros[-1]])


def kickback(before_edges):
    """Largest step between consecutive pre-edge samples, less the typical step of the ramp."""
    steps = np.diff(before_edges)
    return float(np.max(np.abs(steps - np.median(steps))))


def gain(levels, before_edges):
    """Slope of the comparator input difference against A - B over the ramp."""
    if np.ptp(levels) <= 0:
        raise measure.MeasureError("A - B does not move over the ramp")
    return float(np.polyfit(levels, before_edges, 1)[0])


def figures(columns):
    time = columns["time"]
    vdd = np.max(columns["dout"])
    # A - B stored at the instant ZERO falls through half its high level
    fall = zero_fall(columns["zero"])
    stored = float(columns["ab"][fall])
    if RAMP_START < time[0] or RAMP_START > time[-1]:
        raise measure.MeasureError("the record does not reach the ramp")
    released = time[fall]
    if released > RAMP_START - RELEASE_SETTLE:
        raise measure.MeasureError(f"ZERO falls at {1e6 * released:.2f} us, too late for the release to settle before the ramp")

    edges = clock_edges(time, RAMP_START + CLOCK_PERIOD)
    levels = measure.sample(time, columns["ab"], edges) - stored
    decisions = measure.sample(time, columns["dout"], edges + DOUT_SETTLE) > vdd / 2
    before = measure.sample(time, columns["cmp"], edges - BEFORE_EDGE)
    slope = gain(levels, before)
    threshold = float(np.mean(measure.sample(time, columns["refs"], edges)))
    trip = trip_point(levels, decisions)
    return {
        "trip_mv": 1e3 * trip,
        "offset_mv": 1e3 * (trip - threshold / slope),
        "gain": slope,
        "threshold_mv": 1e3 * threshold,
        "stored_mv": 1e3 * stored,
        "zero_fall_us": 1e6 * released,
        "kick_uv": 1e6 * kickback(before),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.dat"))
    args = parser.parse_args(argv)
    return measure.report("offset", lambda: figures(measure.read_columns(args.data, ("time", "ab", "cmp", "zero", "dout", "refs"))))


if __name__ == "__main__":
    sys.exit(main())
