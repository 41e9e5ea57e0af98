import pathlib
import re

import numpy as np
import pytest

from kaowake import chain, measure

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "chain.sp"


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def deck_text():
    return DECK.read_text().replace("\n+", " ")


def deck_param(name):
    match = re.search(rf"^\.param {name}=(\S+)$", deck_text(), re.MULTILINE)
    if not match:
        raise AssertionError(f"no parameter {name} in {DECK}")
    return match.group(1)


def deck_source(name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\w+)\(([^)]*)\)", deck_text(), re.MULTILINE)
    if not match:
        raise AssertionError(f"no source {name} in {DECK}")
    return match.group(1).lower(), match.group(2).split()


def test_envelope_sends_the_word_after_two_zeros():
    word = int(deck_param("word"))
    assert word == 0xB2C6
    kind, values = deck_source("venv")
    assert kind == "pwl"
    bit = {f"{{b{k}}}": str((word >> k) & 1) for k in range(16)}
    points = np.array([si(bit.get(value, value)) for value in values]).reshape(-1, 2)
    middles = chain.START + (np.arange(chain.BIT_COUNT) + 0.5) * chain.BIT_PERIOD
    sent = list(np.interp(middles, points[:, 0], points[:, 1]).round())
    assert sent == measure.word_bits(word, lead_zeros=2)


def test_bit_parameters_pick_each_bit():
    text = deck_text()
    for k in range(16):
        assert f".param b{k}={{floor(word/{2 ** k}) - 2*floor(word/{2 ** (k + 1)})}}" in text


def test_clock_period_matches_decision_timing():
    kind, values = deck_source("vclk")
    assert kind == "pulse"
    assert values[2] == "{clkdelay}"
    assert si(deck_param("clkdelay")) < chain.CLOCK_PERIOD
    assert si(values[6]) == pytest.approx(chain.CLOCK_PERIOD)
    assert chain.DOUT_SETTLE < chain.CLOCK_PERIOD


def test_deck_starts_in_the_zeroing_and_writes_zero():
    text = deck_text()
    assert re.search(r"^\.ic v\(xrx\.xbb\.dly\)=\{[^}]*vdd[^}]*\}$", text, re.MULTILINE)
    assert re.search(r"^wrdata chain\.dat .*\bzero$", text, re.MULTILINE)
