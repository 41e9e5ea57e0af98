import pathlib
import re
import subprocess
import numpy as np
import pytest

from kaowake import measure, wake

WORD = 0xB2C6


def wake_columns(lag, zero_us, vdd=1.2, invert_bit=None, clock_delay=1e-9):
    time = np.arange(0, 21e-6, 1e-9)
    slot = np.floor((time - lag) / wake.BIT_PERIOD + 64)
    pos = slot - 16 * np.floor(slot / 16)
    envelope = (WORD >> (15 - pos).astype(int)) & 1
    clock = np.where(((time - clock_delay) % wake.CLOCK_PERIOD) < wake.CLOCK_PERIOD / 2, vdd, 0.0)
    zero = np.where(time < wake.EN_RISE + zero_us * 1e-6, vdd, 0.0)

    # DOUT follows the bit decided at the last clock edge of each bit
    starts = lag + 8e-6 * np.arange(-1, 4)
    dout = np.zeros_like(time)
    difference = np.zeros_like(time)
    for start in starts:
        bits = [(WORD >> (15 - k)) & 1 for k in range(16)]
        edges = measure.decision_times(16, start, wake.BIT_PERIOD, wake.CLOCK_PERIOD, clock_delay)
        for index, (bit, edge) in enumerate(zip(bits, edges)):
            level = bit ^ (index == invert_bit and start >= wake.EN_RISE + wake.LISTEN
                           and start < wake.EN_RISE + wake.LISTEN + 8e-6)
            dout[(time >= edge + 5e-9) & (time < edge + 125e-9)] = vdd * level
            difference[(time >= edge - 100e-9) & (time < edge + 20e-9)] = 5e-3 if bit else -2e-3
    return {"time": time, "dout": dout, "cmpp": difference, "cmpn": np.zeros_like(time),
            "clk": clock, "env": envelope.astype(float), "zero": zero, "pos": pos}


def test_first_whole_word_after_listening_delay():
    # word copies start at 4.3 us + n*8 us; ZERO falls at 1.5 + 6.2 = 7.7 us, 3.4 us into
    # the copy, which is bit 6, a one
    results = wake.figures(wake_columns(4.3e-6, 6.2), 1.2)
    assert results["bit_errors"] == 0
    assert results["zero_us"] == pytest.approx(6.2, abs=0.002)
    assert results["zero_in_one"] == 1
    assert results["margin_mv"] == pytest.approx(2.0)


def test_zero_in_a_zero_and_a_wrong_bit_are_seen():
    # 7.2 us is 2.9 us into the copy, bit 5, a zero
    assert wake.figures(wake_columns(4.3e-6, 5.7), 1.2)["zero_in_one"] == 0
    assert wake.figures(wake_columns(4.3e-6, 6.2, invert_bit=3), 1.2)["bit_errors"] == 1


def test_wake_fails_without_zero_or_word():
    columns = wake_columns(4.3e-6, 6.2)
    columns["zero"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        wake.figures(columns, 1.2)
    columns = wake_columns(4.3e-6, 6.2)
    columns["pos"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        wake.figures(columns, 1.2)


def test_wake_main_fails_on_missing_file(tmp_path):
    assert wake.main(["--data", str(tmp_path / "absent.dat"), "--vdd", "1.2"]) != 0


def test_an_envelope_outside_zero_and_one_is_refused():
    columns = wake_columns(4.3e-6, 6.2)
    columns["env"] = np.where(columns["pos"] == 15, -1.0, columns["env"])
    with pytest.raises(measure.MeasureError):
        wake.figures(columns, 1.2)


DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "wake.sp"


@pytest.mark.parametrize("lag", ["4.09u", "4.34u", "4.58u"])
def test_deck_sends_the_word_bit_for_bit(tmp_path, lag):
    # the deck's own envelope sources, run by ngspice over two copies of the word
    lines = [line for line in DECK.read_text().splitlines()
             if line.split()[:1] in (["bslot"], ["bpos"], ["benv"])]
    assert len(lines) == 3
    start = float(lag[:-1]) * 1e-6
    middles = start + (np.arange(32) + 0.5) * wake.BIT_PERIOD
    measures = "\n".join(f"meas tran e{k} find v(env) at={t:.6e}" for k, t in enumerate(middles))
    (tmp_path / "env.sp").write_text(
        f"* wake deck envelope\n.param word={WORD} lag={lag} tb=0.5u\n" + "\n".join(lines)
        + f"\n.control\ntran 10n {middles[-1] + 0.3e-6:.6e}\n{measures}\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "env.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^e(\d+)\s*=\s*(\S+)", out, re.MULTILINE))
    assert len(found) == 32, out[-500:]
    sent = [float(found[str(k)]) for k in range(32)]
    assert sent == [float((WORD >> (15 - k % 16)) & 1) for k in range(32)]
