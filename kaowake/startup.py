"""Settling of the receiver after EN rises: python3 -m kaowake.startup."""

import argparse
import os
import sys

import numpy as np

from kaowake import measure

EN_RISE = 0.5e-6
CLOCK_PERIOD = 125e-9
CLOCK_DELAY = 1e-9
BEFORE_EDGE = 2e-9

# settled bands: VG, detector output A - B, comparator input
BANDS = {"vg": 1e-3, "det": 0.1e-3, "cmp": 0.5e-3}


def zero_fall(time, zero, vdd):
    """First instant after EN rises at which ZERO falls through half the supply."""
    falls = measure.falling_crossings(time, zero, vdd / 2)
    falls = falls[falls > EN_RISE]
    if falls.size == 0:
        raise measure.MeasureError("ZERO never falls")
    return float(falls[0])


def figures(columns, vdd):
    time = columns["time"]
    edges = CLOCK_DELAY + CLOCK_PERIOD * np.arange(1, int((time[-1] - CLOCK_DELAY) / CLOCK_PERIOD) + 1)
    instants = edges[edges > EN_RISE] - BEFORE_EDGE
    settled = {name: measure.settle_time(time, columns[name], instants, band) for name, band in BANDS.items()}
    results = {f"settle_{name}_us": 1e6 * (value - EN_RISE) for name, value in settled.items()}
    zero_us = 1e6 * (zero_fall(time, columns["zero"], vdd) - EN_RISE)

    # The zeroing stores what the baseband gives when ZERO falls, so A - B must have
    # settled before it, and the comparator inputs must not move after it for longer than
    # the release's own step (switch charge and the preamp's unblanking).
    # A - B's settling before the release is read against the level the zeroing stores,
    # its value just before ZERO falls; the release's own kick comes after and is judged
    # by release_us at the comparator inputs.
    results["zero_us"] = zero_us
    before = instants[instants < EN_RISE + 1e-6 * zero_us]
    if before.size < 2:
        raise measure.MeasureError("no clock edge before ZERO falls")
    stored = measure.sample(time, columns["det"], before)
    outside = np.flatnonzero(np.abs(stored - stored[-1]) > BANDS["det"])
    det_settled = before[0] if outside.size == 0 else before[min(outside[-1] + 1, before.size - 1)]
    results["settle_det_stored_us"] = 1e6 * (det_settled - EN_RISE)
    results["zero_lead_us"] = zero_us - results["settle_det_stored_us"]
    results["release_us"] = max(0.0, results["settle_cmp_us"] - zero_us)
    results["settle_us"] = max(zero_us, *(results[f"settle_{name}_us"] for name in BANDS))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("startup: no supply voltage given", file=sys.stderr)
        return 2
    columns = ("time", "zero", *BANDS)
    return measure.report("startup", lambda: figures(measure.read_columns(args.data, columns), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
