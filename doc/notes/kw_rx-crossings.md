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

## Attempts at op_edge

Each attempt ran the op bench at the four corners and the four crossings
(`signoff sim sweeps/crossings.toml op`, extracted core, 2026-12-26) and the nf bench at
tt, ss_hot and ff_cold. Figures are mV from the edge of the device's region.

| Attempt | ss MOS, bcs, 85 C, 1.08 V | ff MOS, bcs, 85 C, 1.08 V | ff MOS, wcs, -20 C, 1.32 V | cost |
|---|---|---|---|---|
| the design before | MCS 98.0 | MREF 30.5, MCAS 46.0, A1 and A2 38 to 51 | MR, MLA, MLB 92.1 | |
| 1: MCB1 2.15, 2.05 and 1.95 um for 2.35 um, VCAS up | MCS 101.8, 103.9, 106.0; MCAS 108.3, 104.8, 101.3 | MCAS 37.8, 33.4, 28.8 | unchanged | none at the corners; 2.05 um taken into the design |
| 2: RDROP 40 and 30 um for 50 um, MREF's drain up | unchanged | MREF 78.9, 127.8; MCAS 70.7, 92.1; A1 and A2 unchanged | MREF 155 and 205 | the preamp's current down 4% and 8%, its gain at ss_hot 12.41 and 12.17 dB against 12.65 |
| 3: 2 with MREF 1.9 and 1.8 um for 2 um, to hold the current | MCS 96.0, 92.9 | MREF 82.1, 134.2; MCAS 46.8, 42.8 | MREF 158, 210 | MCS and MCAS lose what attempt 1 gained |
| 4: V 140 and 130 mV for 150 mV (the host's reference) | unchanged | unchanged | MR, MLA, MLB 106.4, 122.0 | the detector's conversion at every corner (below) |

The preamp's stack has about 120 mV for MCS and MCAS together at ff MOS with bcs
passives, 85 C and 1.08 V, against the 200 mV that both rows need. Attempts 1 to 3 only
move it between MREF, MCS and MCAS, or trade it for current and gain, which lna_gain
(3.3 dB short) and det_out (short at ss_hot) cannot give. A1 and A2 in kw_core (M4 of
each 38 and 39 mV) miss there as well; they are in the drawn core and were not changed.
That crossing stays on signoff/pending with op_edge at 30.5 mV.

A lower V lowers both the loads' Vds and their Ron target, so it opens the triode margin
of MR, MLA and MLB at ff MOS with wcs passives. The same crossing misses bb_pole_low
(3.88 MHz) whatever V is, and V sets the detector's conversion at every corner: the det
bench at ss_hot gave 0.767 mV at 140 mV against 0.990 mV at 150 mV (both with attempt 1),
so V stays at 150 mV and that crossing stays on signoff/pending.
