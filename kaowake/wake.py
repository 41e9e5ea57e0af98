"""Figures of the wake bench from its waveforms: python3 -m kaowake.wake."""

import argparse
import os
import sys

import numpy as np

from kaowake import measure

EN_RISE = 1.5e-6
LISTEN = 10e-6
WORD_BITS = 16
BIT_PERIOD = 500e-9
CLOCK_PERIOD = 125e-9
DOUT_SETTLE = 60e-9

# ZERO must fall this far inside a one, so that the blanking is what keeps the one out
ONE_GUARD = 50e-9


def figures(columns, vdd):
    time = columns["time"]
    envelope = columns["env"]
    if np.any((envelope < -0.01) | (envelope > 1.01)):
        raise measure.MeasureError("the envelope leaves 0 and 1, so the deck's word is not the sent one")

    falls = measure.falling_crossings(time, columns["zero"], vdd / 2)
    falls = falls[falls > EN_RISE]
    if falls.size == 0:
        raise measure.MeasureError("ZERO never falls")
    zero_fall = falls[0]
    around = measure.sample(time, envelope, [zero_fall - ONE_GUARD, zero_fall, zero_fall + ONE_GUARD])

    # word boundaries are where the bit's place wraps from 15 to 0
    starts = measure.falling_crossings(time, columns["pos"], WORD_BITS / 2)
    starts = starts[starts >= EN_RISE + LISTEN]
    if starts.size == 0 or starts[0] + WORD_BITS * BIT_PERIOD > time[-1]:
        raise measure.MeasureError("no whole word after the listening delay")
    start = starts[0]

    bits = measure.envelope_bits(time, envelope, WORD_BITS, start, BIT_PERIOD)
    if len(set(bits)) < 2:
        raise measure.MeasureError("the envelope carries no word")
    clock_edges = measure.rising_crossings(time, columns["clk"], vdd / 2)
    if clock_edges.size == 0:
        raise measure.MeasureError("the clock never rises")
    clock_delay = clock_edges[0] % CLOCK_PERIOD
    edges = measure.decision_times(WORD_BITS, start, BIT_PERIOD, CLOCK_PERIOD, clock_delay)
    difference = columns["cmpp"] - columns["cmpn"]
    return {
        "bit_errors": measure.bit_errors(time, columns["dout"], bits, edges, DOUT_SETTLE, vdd),
        "margin_mv": 1e3 * measure.decision_margin(time, difference, bits, edges),
        "zero_us": 1e6 * (zero_fall - EN_RISE),
        "zero_in_one": int(np.all(around > 0.5)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("wake: no supply voltage given", file=sys.stderr)
        return 2
    columns = ("time", "dout", "cmpp", "cmpn", "clk", "env", "zero", "pos")
    return measure.report("wake", lambda: figures(measure.read_columns(args.data, columns), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
