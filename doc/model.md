# Link model

The model turns the block figures at one corner into the two rates that the specification
asks for: missed wakes per 16-bit word at -58 dBm and false wakes per word with no signal.
It lives in kaowake/model.py, and the bench `model` (kaowake/model_bench.py, configured in
signoff/kaowake.toml, so the whole sign-off run makes it at every corner; `make model` runs
it alone) makes its own block runs at the corner through signoff's header and netlist,
four ngspice runs at a time with one thread each and the longest first, with kw_core extracted and the other
cells as schematics, then prints the figures. Each run of the bench also leaves
model.json in its folder, from which the datasheet's plots are drawn.

## Block runs

| Parameter | Run | Deck |
|---|---|---|
| RF gain from the antenna's EMF/2 to the detector input, NF | .ac and .noise at 400 MHz, match and preamp into the detector | benches/nf.sp |
| detector curve A - B against RF amplitude | a transient at each of -64, -61, -58 and -50 dBm, the tone for 0.6 us and A - B read over its last 0.3 us | benches/model/level.sp |
| trip point at A - B, baseband gain and pole | .op and .ac of match, preamp, kw_core, kw_bb and the comparator, the pole from a current between the detector's drains | benches/bbtrip.sp |
| noise at A - B from 1 kHz, and the noise frozen when ZERO falls | .noise of the receiver, quiet antenna; the frozen part across both C_c with ZERO held high, from 10 Hz | benches/cmpnoise.sp |
| comparator noise | .noise of kw_cmp's preamp with the latch in reset, its own devices' shares | benches/model/cmpown.sp |
| chain offset after zeroing | 8 mismatch samples (seeds 1 to 8) of the offset deck | benches/offset.sp |
| pulse response | a 1 mV step at A - B after the zeroing, from a current between the detector's drains, with match, preamp, kw_core, kw_bb and kw_cmp | benches/model/step.sp |

The detector is taken as A - B = k2 S^2 + k4 S^4 for an RF amplitude S, fitted on the three
weak levels (-64, -61 and -58 dBm). The -50 dBm level of the same transient is not used in
the fit. The model predicts it from the .ac gain and the curve, and agreement_db compares
that prediction with the transistors. The comparator noise is an estimate: .noise cannot
see a clocked latch, so the model takes the noise that the comparator's own devices put at
its preamp output, from 1 kHz to 1 GHz, divides it by the preamp gain and then by the
baseband gain. The latch's own noise, which the preamp gain divides, is left out.

## Equations

For an available power P from the 50 ohm antenna, the EMF is 2 sqrt(2 R P) and the RF
amplitude at the detector is S = G EMF/2, where G is the .ac gain. A one gives
A - B = k2 S^2 + k4 S^4 at its steady level, and at a decision this is multiplied by the
pulse response: the share h_j of a lone one at the decision j bits later, read from the
step run at the last clock of each bit. Four clock phases, 0 to 94 ns before the end of the
bit, are tried and the worst is kept. The word's decision levels are therefore

    x_n = (k2 S^2 + k4 S^4) * sum_j b_(n-j) h_j

with the word 0xB2C6 sent MSB first, after 16 zeros or after a copy of itself.

The noise at a decision, referred to A - B, is

    sigma^2 = sigma_bb^2 + sigma_cmp^2 + sigma_mix^2

where sigma_bb is the receiver's noise from 1 kHz (cmpnoise), sigma_cmp the comparator's
and sigma_mix the RF noise that the carrier mixes down. The noise at the detector input has
a one-sided density N = 4 k T0 R F (G/2)^2, and its in-phase part, 2 N over the baseband's
noise bandwidth B = (pi/2) f_pole, passes through the detector's slope:

    sigma_mix = (2 k2 S + 4 k4 S^3) sqrt(2 N B)

sigma_mix counts only in a one. The chain offset is the mean of the 8 samples plus or
minus 3 sigma, where sigma combines the samples' spread with the frozen noise:

    offset = mean +- 3 sqrt(sigma_offset^2 + sigma_frozen^2)

The comparator decides one when x_n > trip + offset. A bit is wrong with probability
Q((x_n - trip - offset)/sigma) for a one and Q((trip + offset - x_n)/sigma) for a zero, and
a word is missed when any of its 16 bits is wrong:

    miss = 1 - prod_n (1 - p_n)

taken at the worse offset, the worse phase and the worse leading bits. With no signal, a
false wake needs the noise alone to write out the word, eight ones and eight zeros:

    false = Q(t/sigma)^8 (1 - Q(t/sigma))^8,  t = trip + mean - 3 sqrt(sigma_offset^2 + sigma_frozen^2)

The tail Q is evaluated through its logarithm, so that rates far below 1e-300 stay exact in
false_wake_log10.

## Figures

| Figure | Meaning |
|---|---|
| miss_rate | missed wakes per word at -58 dBm |
| miss_rate_64dbm | the same at -64 dBm (stretch row) |
| false_wake, false_wake_log10 | false wakes per word with no signal |
| agreement_db | the model's A - B at -50 dBm against the transistors' in the same run, magnitude in dB |
| sensitivity_dbm | the weakest level at which missed wakes stay at 1e-3 or under, when one exists |
| det58_mv, det50_mv | the model's A - B at -58 and -50 dBm, beside the transistors' (det58_transistors_mv, det50_transistors_mv) |
| trip_mv, offset_mean_mv, offset_3sigma_mv | trip point, mean chain offset and its 3 sigma with the frozen noise, at A - B |
| noise_uv, comparator_noise_uv, mixed_noise_uv | the three noise terms at A - B, the last at -58 dBm |
| isi_pct | the largest share of a one at another bit's decision |
| miss_rate_noise_budget, false_wake_noise_budget | both rates with sigma_bb and sigma_frozen at their 40 uV budgets, which shows what a miss is owed to |
| noise_for_target_uv | the largest noise at A - B, from 1 kHz and frozen alike, at which missed wakes stay at 1e-3 (0 when the offset alone misses more) |
| best_trip_mv, miss_rate_best_trip | the trip point, which the host sets with ITH, that misses the fewest words at -58 dBm, and that rate |

## Results

Runs of the bench at each corner on 7f2d97f (kw_core extracted, the other cells as
schematics), 14 to 15 minutes a corner with the four corners and one other ngspice run
sharing 8 cores, 23 to 25 core-minutes each:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| miss_rate (limit 1e-3) | 0.76 | 0.37 | 0.99 | 0.94 |
| miss_rate_noise_budget | 2.6e-9 | 5.2e-11 | 1.3e-10 | 3.9e-8 |
| noise_for_target_uv | 57.5 | 62.0 | 60.8 | 55.1 |
| false_wake (limit 2.2e-9) | 3.8e-7 | 1.2e-10 | 1.3e-5 | 1.2e-5 |
| agreement_db (limit 1 dB at tt) | 0.18 | 0.11 | 3.34 | 2.21 |
| det58_mv, model and transistors | 2.396, 2.390 | 0.983, 0.982 | 7.656, 7.653 | 5.318, 5.289 |
| trip_mv | 0.420 | 0.461 | 0.414 | 0.390 |
| offset_mean_mv, offset_3sigma_mv | -0.014, 0.321 | -0.015, 0.303 | -0.018, 0.419 | -0.018, 0.348 |
| noise_uv, comparator_noise_uv, mixed_noise_uv | 99.0, 9.8, 32.0 | 92.0, 13.1, 13.2 | 134.7, 8.6, 100.3 | 108.8, 7.8, 71.4 |
| isi_pct | 0.14 | 0.10 | 0.12 | 0.20 |
| sensitivity_dbm | -43.3 | -39.3 | -44.9 | -46.5 |

The CI run of 222d37a, after kw_lna's MCB1 went from 2.35 to 2.05 um, gives the same
rates to two digits, det58_transistors_mv 0.991 at ss_hot and agreement_db 0.17 at tt.
best_trip_mv and miss_rate_best_trip came into the bench after the runs in the table. From the same
runs' model.json, model.best_trip gives 1.17 mV (5e-17) at tt, 0.50 mV (0.17) at ss_hot,
3.45 mV (1e-109) at ss_cold and 2.43 mV (4e-81) at ff_cold. The host's ITH is the same at
every corner and ss_hot bounds it, so no choice of it meets the row
(doc/notes/model-miss-rate.md).

### With the frozen noise in its own state

The whole run of 61c8e1a takes the frozen noise from a .noise with ZERO held high
(benches/cmpnoise.sp, doc/notes/kw_rx-frozen-noise.md), the trip, gain, offset and pulse
response from benches on the real detector (doc/notes/kw_bb-benches-on-detector.md), and
kw_core from the merged copy of its extraction. The frozen noise is 57.0, 48.9, 74.3 and
66.2 uV at tt, ss_hot, ss_cold and ff_cold, against the estimate's 100 to 137 uV, and the
offset samples' sigma is 0.034 to 0.049 mV:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| miss_rate (limit 1e-3) | 0.22 | 0.0155 | 0.452 | 0.409 |
| miss_rate_noise_budget | 3.2e-07 | 4.3e-11 | 1.6e-10 | 2.7e-07 |
| noise_for_target_uv | 52.6 | 63.1 | 61.2 | 52.8 |
| false_wake (limit 2.2e-9) | 4.7e-12 | 5.5e-22 | 9.7e-09 | 1.1e-08 |
| det58_mv, model and transistors | 2.418, 2.412 | 0.992, 0.991 | 7.706, 7.703 | 5.368, 5.339 |
| agreement_db (limit 1 dB at tt) | 0.17 | 0.15 | 3.38 | 2.24 |
| offset_mean_mv, offset_3sigma_mv | -0.010, 0.225 | -0.000, 0.204 | -0.010, 0.245 | -0.007, 0.228 |
| noise_uv, comparator_noise_uv, mixed_noise_uv | 99.1, 9.5, 29.5 | 92.0, 13.3, 12.2 | 134.8, 8.7, 89.8 | 108.9, 7.4, 66.1 |
| trip_mv | 0.410 | 0.469 | 0.420 | 0.367 |
| isi_pct | 0.14 | 0.10 | 0.12 | 0.20 |
| sensitivity_dbm | -44.5 | -43.9 | -45.8 | -47.6 |
| best_trip_mv (miss_rate_best_trip) | 1.18 (2.9e-21) | 0.49 (0.0077) | 3.51 (2.1e-127) | 2.46 (5.1e-93) |

The smaller 3 sigma offset lifts the lowest trip point to 0.14 to 0.27 mV. ss_hot now
misses 1.5% of the words, and the best trip there still misses 0.77%.
At the cold corners and tt the zeros still err, because the noise at each decision (99 to
135 uV) is about as large as the lowest trip. The noise that would meet the row is 53 to
63 uV, so the noise at the decision remains what the rate is owed to.

The model agrees with the transistors within 0.2 dB at tt and ss_hot. At the cold corners
the transistors' A - B at -50 dBm falls short of the curve fitted at the weak levels
(48.5 mV against 71.2 mV at ss_cold), so the curve overshoots there. The specification
asks for agreement at tt only.
