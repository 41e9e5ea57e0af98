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


def figures(columns, vdd):
    time = columns["time"]
    bits = measure.envelope_bits(time, columns["env"], BIT_COUNT, START, BIT_PERIOD)
    if len(set(bits)) < 2:
        raise measure.MeasureError("the envelope carries no word")
    clock_edges = measure.rising_crossings(time, columns["clk"], vdd / 2)
    if clock_edges.size == 0:
        raise measure.MeasureError("the clock never rises")
    edges = measure.decision_times(len(bits), START, BIT_PERIOD, CLOCK_PERIOD, clock_edges[0])
    difference = columns["cmpp"] - columns["cmpn"]
    return {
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
    columns = ("time", "dout", "cmpp", "cmpn", "clk", "env")
    return measure.report("chain", lambda: figures(measure.read_columns(args.data, columns), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
