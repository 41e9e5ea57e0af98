# Missed and false wakes: the noise, not the threshold

The model misses the miss_rate and false_wake rows at every corner but one. These are the
runs of the model bench at each corner on 7f2d97f (`signoff sim signoff/kaowake.toml model
--corner C`, kw_core extracted, the other cells as schematics, 2026-12-26):

| Corner | miss_rate | false_wake | det58_transistors_mv | trip_mv | offset_3sigma_mv | noise_uv | noise_for_target_uv |
|---|---|---|---|---|---|---|---|
| tt | 0.76 | 3.8e-7 | 2.39 | 0.420 | 0.321 | 99.0 | 57.5 |
| ss_hot | 0.37 | 1.2e-10 | 0.982 | 0.461 | 0.303 | 92.0 | 62.0 |
| ss_cold | 0.99 | 1.3e-5 | 7.65 | 0.414 | 0.419 | 134.7 | 60.8 |
| ff_cold | 0.94 | 1.2e-5 | 5.29 | 0.390 | 0.348 | 108.8 | 55.1 |

noise_for_target_uv is the noise at A - B, from 1 kHz and frozen alike, at which the model
would miss 1e-3 of the words. Every corner needs 55 to 62 uV, and the chain has 92 to
135 uV, so the rows fail on the noise. With the noise and the frozen noise at their 40 uV
budgets the model gives 3.9e-8 missed words or fewer and 5e-56 false wakes or fewer.

## The threshold cannot make up for it

The trip point is the host's (ITH through rppd), so we asked the model for the trip that
misses the fewest words at each corner (model.best_trip on the model.json of the runs
above). At tt, ss_cold and ff_cold a higher trip (1.17, 3.45 and 2.43 mV) would meet the
row with room, because their ones stand far above the noise. At ss_hot the best trip is
0.50 mV and still misses 0.17 of the words: the one at 0.98 mV and the zero at 0 must
share 0.98 mV between them, less 0.30 mV of offset at 3 sigma, against 92 uV of noise.
ITH is the same at every corner, so the weakest corner sets it, and no choice of ITH
meets the row. The whole run prints best_trip_mv and miss_rate_best_trip at each corner.

## Attempts

The three attempts at the noise in doc/notes/kw_rx-comparator-noise.md are the attempts
at these rows, since the model names the noise as their cause. None reached the 55 to
62 uV that the model needs. The best attempt that kept det_out gave 108 uV at ss_cold
(attempt 1, 83 uV at tt), and the two that went further (94 and 83 uV at ss_cold) cost the
detector's output at ss_hot a fifth and three quarters. Closing the rows needs the noise
bandwidth or the detector's gate resistors changed, as that note lays out, with the
detector's output held at ss_hot; it stands unmet until then.
