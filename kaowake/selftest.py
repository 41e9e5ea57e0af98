"""Figures of the selftest bench from its waveforms: python3 -m kaowake.selftest."""

import argparse
import os
import sys

import numpy as np

from kaowake import measure

EN_RISE = 0.5e-6
WORD = 0x44E2
WORD_BITS = 16
CLOCKS_PER_BIT = 4

# clocks from ATT_ON taking bit 0 to the start bit on ST_ERR, and frame length
START_BIT_CLOCK = 64
FRAME_BITS = 6

# the comparator decides on the last clock of each bit
DECISION_CLOCK = 3

COLUMNS = ("time", "att_on", "cmpp", "cmpn", "clk", "zero", "st_err", "st_done", "st_pass")


def clock_before(edges, instant):
    """Index of the last clock edge at or before instant."""
    index = int(np.searchsorted(edges, instant, side="right")) - 1
    if index < 0:
        raise measure.MeasureError("an output moves before the first clock edge")
    return index


def figures(columns, vdd):
    time = columns["time"]
    level = vdd / 2

    done_rises = measure.rising_crossings(time, columns["st_done"], level)
    if done_rises.size == 0 or columns["st_done"][-1] < level:
        raise measure.MeasureError("ST_DONE never rose")

    edges = measure.rising_crossings(time, columns["clk"], level)
    error_rises = measure.rising_crossings(time, columns["st_err"], level)
    error_rises = error_rises[error_rises < done_rises[0]]
    if edges.size == 0 or error_rises.size == 0:
        raise measure.MeasureError("no clock or no start bit on ST_ERR before ST_DONE")

    # ST_ERR frame, read at the middle of each 4-clock bit
    start = clock_before(edges, error_rises[0])
    if start + CLOCKS_PER_BIT * FRAME_BITS >= edges.size:
        raise measure.MeasureError("the record ends inside the ST_ERR frame")
    middles = edges[start + CLOCKS_PER_BIT * np.arange(FRAME_BITS) + CLOCKS_PER_BIT // 2]
    frame = [int(value > level) for value in measure.sample(time, columns["st_err"], middles)]
    if frame[0] != 1:
        raise measure.MeasureError("ST_ERR rose without a start bit")
    count = int("".join(map(str, frame[1:])), 2)
    if count > WORD_BITS:
        raise measure.MeasureError(f"ST_ERR sent {count} errors, more than the word has bits")
    if clock_before(edges, done_rises[0]) != start + CLOCKS_PER_BIT * FRAME_BITS:
        raise measure.MeasureError("ST_DONE did not rise on the clock after the frame")

    # the word on ATT_ON, and the comparator inputs where each bit is decided
    first = start - START_BIT_CLOCK
    if first < 0:
        raise measure.MeasureError("the record starts after the word")
    bit_clocks = first + CLOCKS_PER_BIT * np.arange(WORD_BITS)
    sent = measure.sample(time, columns["att_on"], edges[bit_clocks + CLOCKS_PER_BIT // 2]) > level
    bits = [int(bit) for bit in sent]
    if bits != measure.word_bits(WORD, WORD_BITS, lead_zeros=0):
        raise measure.MeasureError("ATT_ON did not carry the PRBS word before the frame")
    difference = columns["cmpp"] - columns["cmpn"]
    margin = measure.decision_margin(time, difference, bits, edges[bit_clocks + DECISION_CLOCK])

    zero_falls = measure.falling_crossings(time, columns["zero"], level)
    zero_falls = zero_falls[zero_falls > EN_RISE]
    if zero_falls.size == 0:
        raise measure.MeasureError("ZERO never falls")

    return {
        "errors": count,
        "st_pass": int(columns["st_pass"][-1] > level),
        "st_done": 1,
        "margin_mv": 1e3 * margin,
        "zero_us": 1e6 * (zero_falls[0] - EN_RISE),
        "done_us": 1e6 * (done_rises[0] - EN_RISE),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "selftest.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("selftest: no supply voltage given", file=sys.stderr)
        return 2
    return measure.report("selftest", lambda: figures(measure.read_columns(args.data, COLUMNS), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
