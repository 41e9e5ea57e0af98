"""Figures of the chain bench from its waveforms: python3 -m kaowake.chain."""

import argparse
import os
import sys

from kaowake import measure

# Bit timing as the chain deck sends it: two zeros, then the 16-bit word
BIT_COUNT = 18
START = 1e-6
BIT_PERIOD = 500e-9
CLOCK_PERIOD = 125e-9
DOUT_SETTLE = 60e-9

# the comparator inputs settle within this time after ZERO falls (startup_release)
RELEASE_SETTLE = 0.5e-6


def zero_fall(time, zero, vdd, first_decision):
    """Instant at which ZERO falls, which must leave the release time to settle before the first decision."""
    if zero[0] < vdd / 2:
        raise measure.MeasureError("ZERO is low at the start, so the run holds no release")
    falls = measure.falling_crossings(time, zero, vdd / 2)
    if falls.size == 0:
        raise measure.MeasureError("ZERO never falls")
    if falls[0] > first_decision - RELEASE_SETTLE:
        raise measure.MeasureError(f"ZERO falls at {1e6 * falls[0]:.3f} us, too late to settle before the first decision")
    return float(falls[0])


def figures(columns, vdd):
    time = columns["time"]
    bits = measure.envelope_bits(time, columns["env"], BIT_COUNT, START, BIT_PERIOD)
    if len(set(bits)) < 2:
        raise measure.MeasureError("the envelope carries no word")
    clock_edges = measure.rising_crossings(time, columns["clk"], vdd / 2)
    if clock_edges.size == 0:
        raise measure.MeasureError("the clock never rises")
    edges = measure.decision_times(len(bits), START, BIT_PERIOD, CLOCK_PERIOD, clock_edges[0])
    released = zero_fall(time, columns["zero"], vdd, edges[0])
    difference = columns["cmpp"] - columns["cmpn"]
    return {
        "zero_fall_us": 1e6 * released,
        "bit_errors": measure.bit_errors(time, columns["dout"], bits, edges, DOUT_SETTLE, vdd),
        "margin_mv": 1e3 * measure.decision_margin(time, difference, bits, edges),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chain.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("chain: no supply voltage given", file=sys.stderr)
        return 2
    columns = ("time", "dout", "cmpp", "cmpn", "clk", "env", "zero")
    return measure.report("chain", lambda: figures(measure.read_columns(args.data, columns), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
