import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from kaowake import model, model_bench

# Q(3) and Q(1.5), the Gaussian tails
TAIL_3 = 1.3498980316300945e-3
TAIL_1_5 = 6.680720126885807e-2


def plain_blocks(**changes):
    """A chain with no interference, offset or mixed noise, and a one 3 sigma over the trip at -58 dBm."""
    emf_half = model.emf_amplitude(-58) / 2
    rf_gain = 0.024 / emf_half
    conversion = 1e-3 / 0.024**2
    blocks = model.Blocks(
        rf_gain=rf_gain,
        nf_db=3.0,
        conversion=conversion,
        expansion=0.0,
        trip=0.5e-3,
        noise=0.5e-3 / 3,
        frozen=0.0,
        comparator_noise=0.0,
        offset_mean=0.0,
        offset_sigma=0.0,
        noise_bandwidth_hz=0.0,
        pulse=((1.0,),),
    )
    return replace(blocks, **changes)


def test_word_is_sent_msb_first():
    assert model.word_bits() == [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0]
    assert sum(model.word_bits()) == 8


def test_detector_output_of_the_plain_chain():
    assert model.detector_output(plain_blocks(), -58) == pytest.approx(1e-3)
    assert model.rf_amplitude(plain_blocks(), -58) == pytest.approx(0.024)


def test_miss_rate_by_hand():
    # every one is 3 sigma over the trip and every zero 3 sigma under it
    assert model.miss_rate(plain_blocks(), -58) == pytest.approx(1 - (1 - TAIL_3) ** 16, rel=1e-9)


def test_a_one_far_under_the_trip_is_always_missed():
    blocks = plain_blocks(rf_gain=plain_blocks().rf_gain / 100)
    assert model.miss_rate(blocks, -58) == 1.0


def test_twice_the_noise_halves_the_distance():
    blocks = plain_blocks(noise=2 * plain_blocks().noise)
    assert model.miss_rate(blocks, -58) == pytest.approx(1 - (1 - TAIL_1_5) ** 16, rel=1e-9)


def test_comparator_noise_adds_in_power():
    sigma = plain_blocks().noise
    blocks = plain_blocks(noise=sigma * 0.6, comparator_noise=sigma * 0.8)
    assert model.miss_rate(blocks, -58) == pytest.approx(model.miss_rate(plain_blocks(), -58), rel=1e-9)


def test_twice_the_rf_gain_gives_four_times_the_output():
    blocks = plain_blocks(rf_gain=2 * plain_blocks().rf_gain)
    assert model.detector_output(blocks, -58) == pytest.approx(4e-3)
    # the ones are now 21 sigma over the trip, so the zeros alone miss
    assert model.miss_rate(blocks, -58) == pytest.approx(1 - (1 - TAIL_3) ** 8, rel=1e-6)


def test_offsets_of_both_signs_in_both_orders():
    # ones with more room than zeros, so the negative offset is the worse
    base = plain_blocks(trip=0.4e-3)
    offset = 0.1e-3 / 3
    low = plain_blocks(trip=0.3e-3)
    high = plain_blocks(trip=0.5e-3)
    expected = max(model.miss_rate(low, -58), model.miss_rate(high, -58))
    assert model.miss_rate(replace(base, offset_sigma=offset), -58) == pytest.approx(expected, rel=1e-9)
    # a mean offset of either sign shifts the pair the same way
    for mean in (+0.05e-3, -0.05e-3):
        shifted = replace(base, offset_sigma=offset, offset_mean=mean)
        pair = [plain_blocks(trip=0.4e-3 + mean + 0.1e-3), plain_blocks(trip=0.4e-3 + mean - 0.1e-3)]
        assert model.miss_rate(shifted, -58) == pytest.approx(max(model.miss_rate(item, -58) for item in pair), rel=1e-9)
    assert model.chain_offsets(replace(base, offset_sigma=offset, frozen=offset)) == pytest.approx(
        (3 * math.sqrt(2) * offset, -3 * math.sqrt(2) * offset))


def test_false_wake_by_hand():
    # no signal: the zeros are 3 sigma under the trip, and all eight ones must be noise
    expected = TAIL_3**8 * (1 - TAIL_3) ** 8
    assert model.false_wake(plain_blocks()) == pytest.approx(expected, rel=1e-9)
    # far in the tail the logarithm stays exact
    assert model.false_wake_log10(plain_blocks()) == pytest.approx(math.log10(expected))
    far = 8 * math.log10(0.5 * math.erfc(30 / math.sqrt(2)))
    assert model.false_wake_log10(plain_blocks(noise=0.5e-3 / 30)) == pytest.approx(far, rel=1e-9)


def test_interference_from_the_previous_bit():
    # half of each one reaches the next decision, so a zero after a one sits at the trip
    blocks = plain_blocks(pulse=((1.0, 0.5),))
    levels = model.decision_levels(blocks, -58, [1, 0, 1, 1], blocks.pulse[0])
    assert levels == pytest.approx([1e-3, 0.5e-3, 1e-3, 1.5e-3])
    # five zeros follow a one (even odds each), five ones and three zeros are 3 sigma clear
    # and three ones that follow a one are 6 sigma clear
    tail_6 = 9.865876450377018e-10
    expected = 1 - 0.5**5 * (1 - TAIL_3) ** 8 * (1 - tail_6) ** 3
    assert model.miss_rate(blocks, -58) == pytest.approx(expected, rel=1e-9)
    assert model.interference(blocks) == pytest.approx(0.5)


def test_worse_clock_phase_is_taken_in_both_orders():
    good, bad = (1.0, 0.0), (0.8, 0.0)
    first = model.miss_rate(plain_blocks(pulse=(good, bad)), -58)
    second = model.miss_rate(plain_blocks(pulse=(bad, good)), -58)
    alone = model.miss_rate(plain_blocks(pulse=(bad,)), -58)
    assert first == second == pytest.approx(alone)
    assert alone > model.miss_rate(plain_blocks(), -58)


def test_mixed_noise_from_nf_gain_and_slope():
    blocks = plain_blocks(nf_db=0.0, noise_bandwidth_hz=7e6)
    density = 4 * model.BOLTZMANN * 290 * 50 * (blocks.rf_gain / 2) ** 2
    expected = 2 * blocks.conversion * 0.024 * math.sqrt(2 * density * 7e6)
    assert model.mixed_noise(blocks, -58) == pytest.approx(expected)
    # 3 dB more noise figure, sqrt(2) more mixed noise
    assert model.mixed_noise(replace(blocks, nf_db=10 * math.log10(2)), -58) == pytest.approx(expected * math.sqrt(2))


def test_agreement_is_a_magnitude_either_way():
    blocks = plain_blocks()
    output = model.detector_output(blocks, -50)
    assert model.agreement_db(blocks, -50, output * 10 ** (0.5 / 20)) == pytest.approx(0.5)
    assert model.agreement_db(blocks, -50, output / 10 ** (0.5 / 20)) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        model.agreement_db(blocks, -50, 0.0)


def test_sensitivity_meets_its_target():
    # zeros 6 sigma clear, so the ones set the level
    blocks = plain_blocks(noise=0.5e-3 / 6)
    level = model.sensitivity_dbm(blocks)
    assert model.miss_rate(blocks, level) <= 1e-3
    assert model.miss_rate(blocks, level - 0.01) > 1e-3


def test_noise_for_the_target_by_hand():
    # with the frozen noise v and the noise v, the trip 3 v up leaves each of the eight ones
    # (0.5 mV - 3 v) / v sigma over it and the zeros 6 sigma further under it, out of reach;
    # eight such ones miss 1e-3 of the words
    from scipy.special import ndtri

    tail = 1 - (1 - 1e-3) ** (1 / 8)
    hand = 0.5e-3 / (-ndtri(tail) + 3)
    assert model.noise_for_miss_rate(plain_blocks(), -58) == pytest.approx(hand, rel=1e-6)


def test_no_noise_meets_the_target_when_the_offset_misses_alone():
    assert model.noise_for_miss_rate(plain_blocks(offset_sigma=0.2e-3), -58) == 0.0


def test_best_trip_lies_midway_with_no_offset():
    # ones at 1 mV and zeros at 0 with the same noise: the middle is best, and there the
    # ones and zeros each stand 0.5 mV from it, as in the plain chain
    trip, rate = model.best_trip(plain_blocks(), -58)
    assert trip == pytest.approx(0.5e-3, abs=2.5e-6)
    assert rate == pytest.approx(model.miss_rate(plain_blocks(), -58), rel=1e-3)


def test_best_trip_moves_down_when_the_ones_are_noisier():
    # the carrier mixes RF noise down onto the ones only, so their noise is the larger and
    # the best trip moves away from them, towards the zeros
    blocks = plain_blocks(noise_bandwidth_hz=1e9)
    trip, rate = model.best_trip(blocks, -58)
    assert trip < 0.49e-3
    assert rate < model.miss_rate(blocks, -58)


def test_detector_curve_fit_known_answer():
    amplitudes = [0.009, 0.013, 0.018, 0.024]
    outputs = [2.0 * a**2 + 300.0 * a**4 for a in amplitudes]
    conversion, expansion = model.fit_conversion(amplitudes[:3], outputs[:3])
    assert (conversion, expansion) == pytest.approx((2.0, 300.0), rel=1e-6)
    blocks = plain_blocks(conversion=conversion, expansion=expansion, rf_gain=0.024 / (model.emf_amplitude(-58) / 2))
    assert model.detector_output(blocks, -58) == pytest.approx(outputs[3], rel=1e-6)
    assert model.detector_slope(blocks, -58) == pytest.approx(4.0 * 0.024 + 1200.0 * 0.024**3, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_conversion(amplitudes[:2], outputs[:2])
    with pytest.raises(ValueError):
        model.fit_conversion(amplitudes[:3], [-value for value in outputs[:3]])


def test_pulse_response_of_one_pole():
    tau = 50e-9
    gain = 8.0
    time = np.linspace(0, 10e-6, 200001)
    step = gain * (1 - np.exp(-time / tau))
    phase = 100e-9
    (pulse,) = model.pulse_response(time, step, gain, (phase,))
    own = 1 - math.exp(-(model.BIT_SECONDS - phase) / tau)
    after = math.exp(-(2 * model.BIT_SECONDS - phase) / tau) * (math.exp(model.BIT_SECONDS / tau) - 1)
    assert pulse[0] == pytest.approx(own, rel=1e-6)
    assert pulse[1] == pytest.approx(after, rel=1e-3)
    with pytest.raises(ValueError):
        model.pulse_response(time[:1000], step[:1000], gain, (phase,))


def test_printed_figures_take_numbers_only():
    text = "det58_mv = 1.25e+00\nquiet = 3\nnoise = nan\nrubbish line\nDet58_mv = 1.5\n"
    assert model_bench.printed_figures(text) == {"det58_mv": 1.5, "quiet": 3.0}


def test_mismatch_header():
    header = (".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n"
              ".lib /k/cornerCAP.lib cap_wcs\n.lib /k/cornerHBT.lib hbt_wcs\n.lib /k/cornerDIO.lib dio_ss\n"
              ".option seed=1 method=gear\n.temp 85\n")
    sample = model_bench.mismatch_header(header, 7)
    assert "mos_ss_mismatch" in sample and "res_wcs_mismatch" in sample and "cap_wcs_mismatch" in sample
    assert "dio_ss\n" in sample and "seed=7 method=gear" in sample
    with pytest.raises(model_bench.RunError):
        model_bench.mismatch_header(".temp 85\n", 7)


def test_comparator_noise_keeps_the_comparators_devices():
    log = "\n".join([
        "onoise_total_n.xcmp.xmg1.nsg13_lv_pmos = 3.0e-04",
        "onoise_total_n.xcmp.xmg1.nsg13_lv_pmos_idid = 2.9e-04",
        "onoise_total_n.xcmp.xrg1.nr1 = 4.0e-04",
        "onoise_total_n.xcmp.xrg1.nr1_body thermal noise = 3.9e-04",
        "onoise_total_n.xbb.xm1.nsg13_lv_pmos = 9.0e-04",
    ])
    assert model_bench.comparator_noise(log, 5.0) == pytest.approx(5e-4 / 5)
    with pytest.raises(model_bench.RunError):
        model_bench.comparator_noise("onoise_total_n.xbb.xm1.nsg13_lv_pmos = 9.0e-04", 5.0)


@pytest.fixture
def runner(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    cells.write_text("* no cells\n")
    return model_bench.Runner(tmp_path / "runs", header, cells)


def write_deck(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_runner_reads_a_deck(runner, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    write_deck(tmp_path, "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    _, figures, _ = runner.run("divider", "deck.sp", ["vb"])
    assert figures["vb"] == pytest.approx(0.75)


def test_runner_sets_the_decks_parameters(runner, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    write_deck(tmp_path, "* divider\nv1 a 0 {vin}\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    _, figures, _ = runner.run("two", "deck.sp", ["vb"], params={"vin": 2})
    assert figures["vb"] == pytest.approx(1.5)
    _, figures, _ = runner.run("four", "deck.sp", ["vb"], params={"vin": 4})
    assert figures["vb"] == pytest.approx(3.0)


def test_runner_fails_on_a_missing_figure(runner, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    write_deck(tmp_path, "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model_bench.RunError):
        runner.run("divider", "deck.sp", ["vb"])


def test_runner_fails_on_a_garbled_deck(runner, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    write_deck(tmp_path, "* garbled\nv1 a 0 1\nr1 a\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(model_bench.RunError):
        runner.run("garbled", "deck.sp", ["v(a)"])


def test_runner_needs_its_header(tmp_path):
    with pytest.raises(model_bench.RunError):
        model_bench.Runner(tmp_path, tmp_path / "missing.spice", tmp_path / "missing.spice")


def write_step(folder, time, ab, cmp):
    data = np.column_stack([time, ab, cmp, np.zeros_like(time)])
    np.savetxt(folder / "step.dat", data, header="time ab cmp zero", comments="")


def test_step_response_is_per_volt_of_the_settled_step(tmp_path):
    time = np.linspace(0, model_bench.STEP_AT + 10e-6, 20001)
    since = np.maximum(time - model_bench.STEP_AT, 0.0)
    ab = 2e-3 + 0.9e-3 * (1 - np.exp(-since / 40e-9))
    cmp = -0.03 + 9.0 * 0.9e-3 * (1 - np.exp(-since / 80e-9))
    write_step(tmp_path, time, ab, cmp)
    after, step = model_bench.step_response(tmp_path)
    assert after[0] == pytest.approx(0.0, abs=1e-9)
    assert step[-1] == pytest.approx(9.0, rel=1e-6)


def test_step_response_needs_a_step_at_a_minus_b(tmp_path):
    time = np.linspace(0, model_bench.STEP_AT + 10e-6, 20001)
    write_step(tmp_path, time, np.full_like(time, 2e-3), np.zeros_like(time))
    with pytest.raises(model_bench.RunError):
        model_bench.step_response(tmp_path)


def test_step_response_must_cover_the_word(tmp_path):
    time = np.linspace(0, model_bench.STEP_AT + 8e-6, 1201)
    data = np.column_stack([time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)])
    np.savetxt(tmp_path / "step.dat", data, header="time ab cmp zero", comments="")
    with pytest.raises(model_bench.RunError):
        model_bench.step_response(tmp_path)


DECK_WITH_PROBE = """* probe
xcore rf outa outb vg kw_core
gd xcore.xdet.db xcore.xdet.da d 0 1m
.ic v(xbb.dly)=0.5
"""


def test_flat_paths_keep_a_hierarchical_cell():
    netlist = ".subckt kw_core RF OUTA OUTB VG\nXDET RF OUTA OUTB VG kw_det\n.ends\n"
    assert model_bench.flat_paths(DECK_WITH_PROBE, netlist) == DECK_WITH_PROBE


def test_flat_paths_rename_into_an_extracted_cell():
    netlist = (".subckt kw_core RF OUTA OUTB VG\nX8 SA xdet_gla xdet_da VSS sg13_lv_nmos w=1u l=1u\n"
               "X9 SB xdet_glb xdet_db VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    deck = model_bench.flat_paths(DECK_WITH_PROBE, netlist)
    assert "gd xcore.xdet_db xcore.xdet_da d 0 1m" in deck
    assert "v(xbb.dly)" in deck


def test_flat_paths_need_the_flat_net():
    netlist = ".subckt kw_core RF OUTA OUTB VG\nX8 SA xdet_gla xdet_da VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(model_bench.RunError):
        model_bench.flat_paths(DECK_WITH_PROBE, netlist)
