import numpy as np
import pytest

from kaowake import chain, measure


def test_word_bits_msb_first_after_lead_zeros():
    assert measure.word_bits(0xB2C6) == [0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0]
    assert measure.word_bits(0x8001, lead_zeros=0) == [1] + [0] * 14 + [1]
    with pytest.raises(ValueError):
        measure.word_bits(0x10000)


def test_decision_is_last_rising_edge_in_bit():
    edges = measure.decision_times(3, 1e-6, 500e-9, 125e-9, 1e-9)
    assert edges == pytest.approx([1.376e-6, 1.876e-6, 2.376e-6])
    late = measure.decision_times(1, 1e-6, 500e-9, 125e-9, 100e-9)
    assert late == pytest.approx([1.475e-6])


def test_decision_on_edge_at_bit_end_belongs_to_next_bit():
    edges = measure.decision_times(1, 0.0, 500e-9, 125e-9, 0.0)
    assert edges == pytest.approx([375e-9])


def waveform(bits, edges, ones=0.9, zeros=0.0, step=1e-9):
    time = np.arange(0, edges[-1] + 200e-9, step)
    dout = np.full_like(time, zeros)
    for bit, edge in zip(bits, edges):
        dout[(time >= edge + 5e-9) & (time < edge + 125e-9)] = ones if bit else zeros
    return time, dout


def test_bit_errors_counts_flips_and_inversion():
    bits = [1, 0, 1, 1, 0]
    edges = measure.decision_times(len(bits), 0.0, 500e-9, 125e-9, 1e-9)
    time, dout = waveform(bits, edges)
    assert measure.bit_errors(time, dout, bits, edges, 60e-9, 1.2) == 0
    flipped = [1, 0, 0, 1, 0]
    assert measure.bit_errors(time, dout, flipped, edges, 60e-9, 1.2) == 1
    time, inverted = waveform([1 - bit for bit in bits], edges)
    assert measure.bit_errors(time, inverted, bits, edges, 60e-9, 1.2) == len(bits)


def test_decision_margin_takes_worst_bit_in_either_order():
    time = np.linspace(0, 4e-6, 4001)
    edges = np.array([1e-6, 2e-6, 3e-6])
    for values in ([0.005, -0.003, 0.002], [0.002, -0.003, 0.005]):
        difference = np.interp(time, edges, values)
        bits = [1 if value > 0 else 0 for value in values]
        assert measure.decision_margin(time, difference, bits, edges) == pytest.approx(0.002)
    # a sign swap shows as a negative margin
    difference = np.interp(time, edges, [-0.005, 0.003, -0.002])
    assert measure.decision_margin(time, difference, [1, 0, 1], edges) == pytest.approx(-0.005)


def test_sample_outside_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    columns = measure.read_wrdata(write(tmp_path / "ok.dat", " time dout\n 0 0\n 1e-9 1.2\n 2e-9 1.2\n"))
    assert columns["dout"] == pytest.approx([0, 1.2, 1.2])


@pytest.mark.parametrize("text", [
    "",
    " time dout\n 0 0\n",
    " time dout\n 0 0\n 1e-9 x\n 2e-9 1\n",
    " time dout\n 0 0\n 1e-9\n 2e-9 1\n",
    " dout cmpp\n 0 0\n 1 1\n 2 2\n",
    " time dout\n 2e-9 0\n 1e-9 1\n 3e-9 1\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path / "bad.dat", text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.dat"))


def chain_file(path, flip=None, swap=False):
    bits = measure.word_bits(0xB2C6)
    columns = chain_columns(bits)
    if flip is not None:
        sent = list(bits)
        sent[flip] ^= 1
        columns["dout"] = chain_columns(sent)["dout"]
    time = columns["time"]
    difference = np.where(columns["cmpp"] > 0, 0.02, np.where(columns["cmpp"] < 0, -0.01, 0.0))
    positive, negative = 0.3 + difference / 2, 0.3 - difference / 2
    if swap:
        positive, negative = negative, positive
    rows = "\n".join(f"{t:.6e} {d:.4f} {p:.6f} {n:.6f} {c:.3f} {e:.1f} {z:.3f}" for t, d, p, n, c, e, z in
                     zip(time, columns["dout"], positive, negative, columns["clk"], columns["env"], columns["zero"]))
    return write(path, " time dout cmpp cmpn clk env zero\n" + rows + "\n")


def test_chain_main_known_answers(tmp_path, capsys):
    assert chain.main(["--data", chain_file(tmp_path / "good.dat"), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "margin_mv = 10" in out

    assert chain.main(["--data", chain_file(tmp_path / "flip.dat", flip=5), "--vdd", "1.2"]) == 0
    assert "bit_errors = 1" in capsys.readouterr().out

    assert chain.main(["--data", chain_file(tmp_path / "swap.dat", swap=True), "--vdd", "1.2"]) == 0
    assert "margin_mv = -20" in capsys.readouterr().out


def test_chain_main_fails_without_data(tmp_path):
    assert chain.main(["--data", str(tmp_path / "absent.dat"), "--vdd", "1.2"]) != 0
    assert chain.main(["--data", write(tmp_path / "short.dat", " time dout\n 0 0\n 1 1\n 2 1\n"), "--vdd", "1.2"]) != 0
    assert chain.main(["--data", chain_file(tmp_path / "good.dat")]) != 0


def test_settle_time_ignores_kickback_between_instants():
    time = np.linspace(0, 10e-6, 10001)
    values = np.where(time < 3e-6, 1.0, 0.0)
    # kickback spikes away from the instants must not count
    values = values + np.where((time % 1e-6) < 5e-9, 0.5, 0.0)
    instants = np.arange(1, 10) * 1e-6 - 0.5e-6
    assert measure.settle_time(time, values, instants, 0.01) == pytest.approx(3.5e-6)


def test_settle_time_takes_the_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    values = np.exp(-time / 1e-6)
    instants = np.arange(1, 10) * 1e-6
    # exp(-t) falls below 0.01 + exp(-9) after about 4.6 us
    assert measure.settle_time(time, values, instants, 0.01) == pytest.approx(5e-6)
    assert measure.settle_time(time, -values, instants, 0.01) == pytest.approx(5e-6)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 10e-6, 101)
    ramp = time.copy()
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, ramp, [2e-6, 5e-6, 9e-6, 9.5e-6], 1e-9)


def startup_file(path, zero_fall, cmp_tau=0.5e-6, cmp_step=0.0, release_tau=0.5e-6):
    from kaowake import startup
    time = np.arange(0, 15e-6, 1e-9)
    tau = {"vg": 0.3e-6, "det": 1e-6, "cmp": cmp_tau}
    rise = np.clip(time - startup.EN_RISE, 0, None)
    columns = {name: 0.05 * np.exp(-rise / value) for name, value in tau.items()}
    # a comparator input that steps when ZERO falls
    after = np.clip(time - startup.EN_RISE - zero_fall, 0, None)
    columns["cmp"] = columns["cmp"] + np.where(after > 0, cmp_step * np.exp(-after / release_tau), 0.0)
    columns["zero"] = np.where((time > startup.EN_RISE) & (time < startup.EN_RISE + zero_fall), 1.2, 0.0)
    columns["zero"][time <= startup.EN_RISE] = 1.2
    names = ("vg", "det", "cmp", "zero")
    rows = (f"{t:.9e} " + " ".join(f"{columns[n][i]:.9e}" for n in names) for i, t in enumerate(time))
    return write(path, " time vg det cmp zero\n" + "\n".join(rows) + "\n")


def startup_figures(capsys, path):
    from kaowake import startup
    assert startup.main(["--data", path, "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_startup_known_answer(tmp_path, capsys):
    # det settles last: 0.05*exp(-t/1us) < 0.1 mV after 6.2 us, read on the next edge;
    # it is within 0.1 mV of its 0.046 mV at ZERO's fall (7 us) after 5.84 us, so it
    # leads by about 1.1 us, and the chain is ready at 7 us
    figures = startup_figures(capsys, startup_file(tmp_path / "a.dat", 7e-6))
    assert 6.2 < figures["settle_det_us"] < 6.2 + 0.126
    assert 5.84 < figures["settle_det_stored_us"] < 5.84 + 0.126
    assert figures["zero_us"] == pytest.approx(7.0, abs=0.01)
    assert 1.03 < figures["zero_lead_us"] < 1.17
    assert figures["release_us"] == 0
    assert figures["settle_us"] == pytest.approx(7.0, abs=0.01)

    # ZERO before det has settled: det is still moving by more than 0.1 mV an edge when
    # ZERO falls, so it leads by at most one clock, and the chain is ready only when det is
    figures = startup_figures(capsys, startup_file(tmp_path / "b.dat", 4e-6))
    assert figures["zero_lead_us"] < 0.13
    assert 6.2 < figures["settle_us"] < 6.2 + 0.126


def test_startup_release_kick_of_det_does_not_count_as_its_settling(tmp_path, capsys):
    # det settled by 5.84 us against its level at ZERO's fall, then kicked by 4 mV when ZERO falls at 7 us (the preamp's
    # unblanking): its lead is read before the kick, and the kick shows in settle_det_us
    path = startup_file(tmp_path / "k.dat", 7e-6)
    data = np.loadtxt(path, skiprows=1)
    after = np.clip(data[:, 0] - 0.5e-6 - 7e-6, 0, None)
    data[:, 2] += np.where(after > 0, 4e-3 * np.exp(-after / 0.1e-6), 0.0)
    rows = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in data)
    write(tmp_path / "k2.dat", " time vg det cmp zero\n" + rows + "\n")
    figures = startup_figures(capsys, str(tmp_path / "k2.dat"))
    assert 5.84 < figures["settle_det_stored_us"] < 5.84 + 0.126
    assert 1.03 < figures["zero_lead_us"] < 1.17
    assert figures["settle_det_us"] > 7.0


def test_startup_comparator_moving_after_zero_shows_release_time(tmp_path, capsys):
    # the comparator input settles with 0.5 us and steps by 2 mV when ZERO falls at 7 us:
    # 2 mV*exp(-t/0.5 us) is inside 0.5 mV after 0.69 us, read on the next edge
    figures = startup_figures(capsys, startup_file(tmp_path / "c.dat", 7e-6, cmp_step=2e-3, release_tau=0.5e-6))
    assert 0.69 < figures["release_us"] < 0.69 + 0.126
    assert figures["settle_us"] == pytest.approx(7.0 + figures["release_us"], abs=0.01)


def test_startup_fails_without_data_or_zero(tmp_path):
    from kaowake import startup
    assert startup.main(["--data", str(tmp_path / "absent.dat"), "--vdd", "1.2"]) != 0
    path = startup_file(tmp_path / "d.dat", 7e-6)
    assert startup.main(["--data", path]) != 0
    never = write(tmp_path / "e.dat", " time vg det cmp zero\n" + "\n".join(
        f"{t:.9e} 0 0 0 1.2" for t in np.arange(0, 15e-6, 1e-8)) + "\n")
    assert startup.main(["--data", never, "--vdd", "1.2"]) != 0


def test_report_prints_figures_or_fails(capsys):
    assert measure.report("bench", lambda: {"x": 1.5}) == 0
    assert capsys.readouterr().out == "x = 1.5\n"

    def unreadable():
        raise measure.MeasureError("no data")

    assert measure.report("bench", unreadable) == 2
    assert "bench: no data" in capsys.readouterr().err


def test_rising_crossings_of_a_known_sine():
    time = np.linspace(0, 3e-6, 30001)
    values = np.sin(2 * np.pi * 1e6 * time - 0.5)
    crossings = measure.rising_crossings(time, values, 0.0)
    assert crossings == pytest.approx(0.5 / (2 * np.pi * 1e6) + np.arange(3) * 1e-6, abs=1e-10)
    assert measure.rising_crossings(time, -np.abs(values), 0.5).size == 0


def test_envelope_bits_read_at_bit_middles():
    time = np.linspace(0, 3e-6, 3001)
    envelope = np.where((time > 1.5e-6) & (time < 2e-6), 1.0, 0.0)
    assert measure.envelope_bits(time, envelope, 4, 1e-6, 0.5e-6) == [0, 1, 0, 0]
    with pytest.raises(measure.MeasureError):
        measure.envelope_bits(time, envelope, 5, 1e-6, 0.5e-6)


def chain_columns(word_bits, vdd=1.2, clock_delay=1e-9, invert=False, zero_fall=0.4e-6):
    time = np.arange(0, 10.1e-6, 1e-9)
    envelope = np.zeros_like(time)
    for index, bit in enumerate(word_bits):
        start = chain.START + index * chain.BIT_PERIOD
        envelope[(time >= start) & (time < start + chain.BIT_PERIOD)] = bit
    clock = np.where(((time - clock_delay) % chain.CLOCK_PERIOD) < chain.CLOCK_PERIOD / 2, vdd, 0.0)
    clock[time < clock_delay] = 0.0
    edges = measure.decision_times(len(word_bits), chain.START, chain.BIT_PERIOD, chain.CLOCK_PERIOD, clock_delay)
    dout = np.zeros_like(time)
    difference = np.zeros_like(time)
    for bit, edge in zip(word_bits, edges):
        level = bit ^ invert
        dout[(time >= edge + 5e-9) & (time < edge + 125e-9)] = vdd * level
        difference[(time >= edge - 100e-9) & (time < edge + 20e-9)] = 4e-3 if bit else -3e-3
    return {"time": time, "dout": dout, "cmpp": difference, "cmpn": np.zeros_like(time),
            "clk": clock, "env": envelope, "zero": np.where(time < zero_fall, vdd, 0.0)}


def test_chain_figures_read_word_from_envelope_and_clock():
    bits = measure.word_bits(0xB2C6)
    results = chain.figures(chain_columns(bits), 1.2)
    assert results["bit_errors"] == 0
    assert results["margin_mv"] == pytest.approx(3.0)
    assert results["zero_fall_us"] == pytest.approx(0.4, abs=0.002)
    inverted = chain.figures(chain_columns(bits, invert=True), 1.2)
    assert inverted["bit_errors"] == len(bits)
    late = chain.figures(chain_columns(bits, clock_delay=94e-9), 1.2)
    assert late["bit_errors"] == 0


def test_chain_figures_fail_without_a_word():
    with pytest.raises(measure.MeasureError):
        chain.figures(chain_columns([0] * 18), 1.2)
    columns = chain_columns(measure.word_bits(0xB2C6))
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        chain.figures(columns, 1.2)


def test_chain_figures_fail_without_a_timely_release():
    bits = measure.word_bits(0xB2C6)
    # the first decision is at 1.376 us, so ZERO must fall by 0.876 us
    assert chain.figures(chain_columns(bits, zero_fall=0.87e-6), 1.2)["bit_errors"] == 0
    for fall in (0.0, 0.9e-6, 20e-6):
        with pytest.raises(measure.MeasureError):
            chain.figures(chain_columns(bits, zero_fall=fall), 1.2)
