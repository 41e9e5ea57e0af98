import numpy as np
import pytest

from kaowake import measure, selftest

VDD = 1.2
CLOCK_PERIOD = 125e-9
CLOCK_DELAY = 1e-9
FIRST_BIT_CLOCK = 60
ZERO_US = 6.0


def selftest_columns(count, done=True):
    """Waveforms as the deck writes them, with the frame of count on ST_ERR."""
    time = np.arange(0, 20e-6, 1e-9)
    phase = (time - CLOCK_DELAY) % CLOCK_PERIOD
    clock = np.where((time >= CLOCK_DELAY) & (phase < CLOCK_PERIOD / 2), VDD, 0.0)

    def edge(index):
        return CLOCK_DELAY + index * CLOCK_PERIOD

    def high_between(first_clock, last_clock):
        return (time >= edge(first_clock) + 1e-9) & (time < edge(last_clock) + 1e-9)

    # the word on ATT_ON, a one +5 mV and a zero -2 mV at each decision
    att_on = np.zeros_like(time)
    difference = np.full_like(time, -2e-3)
    for index in range(16):
        first = FIRST_BIT_CLOCK + 4 * index
        if (selftest.WORD >> (15 - index)) & 1:
            att_on[high_between(first, first + 4)] = VDD
            difference[high_between(first + 1, first + 4)] = 5e-3

    # start bit, the count MSB first, then ST_DONE
    start = FIRST_BIT_CLOCK + selftest.START_BIT_CLOCK
    frame = [1] + [(count >> (4 - index)) & 1 for index in range(5)]
    st_err = np.zeros_like(time)
    for index, bit in enumerate(frame):
        if bit:
            st_err[high_between(start + 4 * index, start + 4 * index + 4)] = VDD
    st_done = np.zeros_like(time)
    st_pass = np.zeros_like(time)
    if done:
        st_done[time >= edge(start + 24) + 1e-9] = VDD
        if count == 0:
            st_pass[time >= edge(start + 24) + 1e-9] = VDD

    zero = np.where(time < selftest.EN_RISE + ZERO_US * 1e-6, VDD, 0.0)
    return {"time": time, "att_on": att_on, "cmpp": difference, "cmpn": np.zeros_like(time),
            "clk": clock, "zero": zero, "st_err": st_err, "st_done": st_done, "st_pass": st_pass}


def write_wrdata(path, columns):
    names = list(selftest.COLUMNS)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


def run_main(path, capsys):
    code = selftest.main(["--data", str(path), "--vdd", str(VDD)])
    return code, capsys.readouterr().out


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_known_count_is_read_msb_first(tmp_path, capsys):
    # 6 is 00110, which read LSB first would be 12
    code, out = run_main(write_wrdata(tmp_path / "selftest.dat", selftest_columns(6)), capsys)
    assert code == 0
    results = figures_of(out)
    assert results["errors"] == 6
    assert results["st_pass"] == 0
    assert results["st_done"] == 1
    assert results["margin_mv"] == pytest.approx(2.0)
    assert results["zero_us"] == pytest.approx(ZERO_US, abs=0.002)


def test_count_zero_passes(tmp_path, capsys):
    code, out = run_main(write_wrdata(tmp_path / "selftest.dat", selftest_columns(0)), capsys)
    assert code == 0
    results = figures_of(out)
    assert results["errors"] == 0
    assert results["st_pass"] == 1
    assert results["st_done"] == 1


def test_missing_file_prints_nothing(tmp_path, capsys):
    code, out = run_main(tmp_path / "absent.dat", capsys)
    assert code != 0
    assert out == ""


def test_garbled_file_prints_nothing(tmp_path, capsys):
    path = write_wrdata(tmp_path / "selftest.dat", selftest_columns(0))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out = run_main(path, capsys)
    assert code != 0
    assert out == ""


def test_no_st_done_prints_nothing(tmp_path, capsys):
    code, out = run_main(write_wrdata(tmp_path / "selftest.dat", selftest_columns(0, done=False)), capsys)
    assert code != 0
    assert out == ""


def test_a_word_other_than_the_prbs_is_refused():
    columns = selftest_columns(0)
    columns["att_on"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        selftest.figures(columns, VDD)
