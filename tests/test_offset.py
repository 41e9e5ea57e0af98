import numpy as np
import pytest

from kaowake import measure, offset

STEP = 0.5e-9


def record(trip, stored=5e-3, zero_fall=0.8e-6, slope=6e-6 / 125e-9, kick_at=None, kick=0.0, gain=9.0, offset_mv=0.0):
    """A - B held at stored, then ramped from 2 us, with DOUT deciding against stored + trip.

    The comparator input difference rests at -gain*trip, so trip is the designed threshold
    referred to A - B, and the decisions are moved by offset_mv from it.
    """
    time = np.arange(0.0, 14.6e-6, STEP)
    ramp = stored + 0.15e-3 + slope * np.maximum(time - offset.RAMP_START, 0.0)
    ab = np.where(time < offset.RAMP_START - 0.4e-6, stored, ramp)
    zero = np.where(time < zero_fall, 1.2, 0.0)
    refs = np.full_like(time, gain * trip)
    cmp = gain * (ab - stored) - refs
    dout = np.zeros_like(time)
    edges = offset.CLOCK_DELAY + offset.CLOCK_PERIOD * np.arange(0, int(time[-1] / offset.CLOCK_PERIOD) + 1)
    for edge in edges:
        held = (time >= edge + 5e-9) & (time < edge + offset.CLOCK_PERIOD + 5e-9)
        dout[held] = 1.2 if np.interp(edge, time, ab) - stored > trip + 1e-3 * offset_mv else 0.0
    if kick_at is not None:
        cmp[time >= kick_at] += kick
    return {"time": time, "ab": ab, "cmp": cmp, "zero": zero, "dout": dout, "refs": refs}


def test_trip_is_read_against_the_stored_level():
    results = offset.figures(record(0.4e-3))
    assert results["trip_mv"] == pytest.approx(0.4, abs=0.004)
    assert results["stored_mv"] == pytest.approx(5.0)
    results = offset.figures(record(0.2e-3, stored=-2e-3))
    assert results["trip_mv"] == pytest.approx(0.2, abs=0.004)


@pytest.mark.parametrize("shift", [0.1, -0.05])
def test_offset_is_trip_less_threshold_over_gain(shift):
    results = offset.figures(record(0.4e-3, gain=8.0, offset_mv=shift))
    assert results["gain"] == pytest.approx(8.0, rel=1e-3)
    assert results["threshold_mv"] == pytest.approx(3.2)
    assert results["trip_mv"] == pytest.approx(0.4 + shift, abs=0.004)
    assert results["offset_mv"] == pytest.approx(shift, abs=0.004)


def test_trip_midpoint_spans_chattering_decisions():
    levels = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert offset.trip_point(levels, [0, 0, 1, 1, 1, 1]) == pytest.approx(2.5)
    assert offset.trip_point(levels, [0, 0, 1, 0, 1, 1]) == pytest.approx(3.5)
    assert offset.trip_point(levels, [0, 1, 0, 0, 1, 1]) == pytest.approx(3.0)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 0, 1], [0, 1, 1, 0]])
def test_trip_needs_a_crossing(decisions):
    with pytest.raises(measure.MeasureError):
        offset.trip_point(np.arange(4.0), decisions)


def test_flat_ramp_has_no_gain():
    with pytest.raises(measure.MeasureError):
        offset.gain(np.zeros(5), np.arange(5.0))


def test_kickback_takes_the_largest_step_in_either_order():
    ramp = 1e-6 * np.arange(10.0)
    for where, size in ((2, 30e-6), (7, -50e-6)):
        values = ramp.copy()
        values[where:] += size
        assert offset.kickback(values) == pytest.approx(abs(size))
    assert offset.kickback(ramp) == pytest.approx(0.0, abs=1e-12)


def test_kickback_figure_from_the_record():
    results = offset.figures(record(0.4e-3, kick_at=8.0e-6, kick=20e-6))
    assert results["kick_uv"] == pytest.approx(20.0, rel=0.01)
    assert results["offset_mv"] == pytest.approx(0.0, abs=0.004)


def test_zero_that_never_falls_fails():
    columns = record(0.4e-3, zero_fall=30e-6)
    with pytest.raises(measure.MeasureError):
        offset.figures(columns)


def test_zero_fall_is_read_from_the_record():
    assert offset.figures(record(0.4e-3, zero_fall=0.6e-6))["zero_fall_us"] == pytest.approx(0.6, abs=0.001)


def test_zero_that_falls_too_late_for_the_ramp_fails():
    columns = record(0.4e-3, zero_fall=offset.RAMP_START - offset.RELEASE_SETTLE + 0.1e-6)
    with pytest.raises(measure.MeasureError):
        offset.figures(columns)


@pytest.mark.parametrize("end", [offset.RAMP_START - 0.1e-6, offset.RAMP_START + 0.4e-6])
def test_short_record_fails(end):
    columns = {name: values[:int(end / STEP)] for name, values in record(0.4e-3).items()}
    with pytest.raises(measure.MeasureError):
        offset.figures(columns)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "offset.dat"
    path.write_text(" time ab cmp zero dout\n 0 0 0 1.2 0\n 1e-9 0 0 1.2 0\n 2e-9 0 0 1.2 0\n")
    assert offset.main(["--data", str(path)]) == 2
