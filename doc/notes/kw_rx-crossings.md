# What the crossings found

`make crossings` ran each block's shortest bench once at the four crossings of the
specification's ranges, and the chain at the two hot ones, with kw_core extracted
(capacitance only) and the other cells as schematics. doc/crossings.md lists every
result. The misses:

| Crossing | Row | Figure | Cause | Kept as |
|---|---|---|---|---|
| ss MOS, wcs, -20 C, 1.32 V | bb_pole_low | 3.69 MHz | kw_cmp's preamp gain, and its Miller input capacitance, grow with the supply | row bb_pole_low_crossing; met (4.03 MHz) since the preamp's input was neutralised |
| ff MOS, wcs, -20 C, 1.32 V | bb_pole_low | 3.49 MHz | slow passives (RL and CF high) with the fast preamp's highest gain | pending, crossing_ff_wcs_cold (3.88 MHz with the neutralised preamp) |
| ss MOS, bcs, 85 C, 1.08 V | bb_pole_high | 5.09 MHz | fast passives with the slow preamp's lowest gain | met (4.89 MHz) since the preamp's input was neutralised |
| ff MOS, bcs, 85 C, 1.08 V | op_edge | 30.5 mV | MREF of kw_lna, and M4 of A1 and A2 (38 and 39 mV): the low supply with the low thresholds of ff MOS at 85 C | pending, crossing_ff_hot_low |
| ff MOS, wcs, -20 C, 1.32 V | op_edge | 92.1 mV | MR, MLA and MLB: the slow rppd raises Ron = V*R1/VREF, and the fast MOS needs less overdrive for it | pending, crossing_ff_wcs_cold |
| ss MOS, bcs, 85 C, 1.08 V | op_edge | 98.0 mV | MCS of kw_lna, under its cascode at the low supply | pending, crossing_ss_bcs_hot |
| ff MOS, bcs, 85 C, 1.08 V | det_out | 0.618 mV | the loads' Vx follows 1/mu and the bcs rppd (kw_det-conversion-attempts.md) | pending, crossing_ff_hot_low |
| ss MOS, bcs, 85 C, 1.08 V | det_out | 0.572 mV | the same | pending, crossing_ss_bcs_hot |
| all four | det_rf, lna_gain, match_gain | 16.4 to 19.9 mV, 12.5 to 14.1 dB, 18.2 to 18.5 dB | as at the corners | the rows' own pending lines |

The baseband pole spanned 3.49 to 5.09 MHz over the crossings, 1.46:1 against the
1.25:1 of its window. Capacitors that cancel most of the Miller charge of kw_cmp's
preamp pair now hold it at 3.88 to 4.89 MHz over the crossings, so only ff_wcs_cold
still misses (bbtrip runs of sweeps/crossings.toml, kw_bb-pole-spread.md);
doc/crossings.md still shows the run made before that change. The crossings of
passives against transistors cannot be written as a row with `at` on a locked corner,
since `at` moves temperature, supply and deck parameters but not the passives' corner,
so they stand on signoff/pending under their crossing's name.

Met at every crossing: attenuation, bb_trip, bb_leak, cmp_decisions, load_error,
replica_pm, bias_pm, vg_headroom (404 mV at ss MOS, bcs, 85 C, 1.08 V, the crossing
that vg_crossing asked for), nf, op_load_vds, zero_delay and zero_restart (7.28 us at
the slow, cold, high-supply crossing), and at both hot crossings chain_typical,
chain_corners, power (2.28 mW at ff MOS, bcs, 85 C, 1.08 V) and chain_strong.
