# kw_cmp: offset of the StrongARM

The first sizing (tail 8/0.13, input pair 24/1, latch devices 4/0.5) gave offsets of 3.9, 2.6 and -3.9 mV in three mismatch samples at tt. The strong tail put the input pair deep in strong inversion at the start of evaluation, so the pair integrated little difference before the latch took over. A 2 mV shift on the gate of a latch pMOS or nMOS moved the trip by 0.5 and 0.75 of its size.

A 0.5/0.13 tail limits the current, so the pair (now 48/1) stays near weak inversion and the latch devices (8/0.25) reach the input at 0.25 (pMOS) and 0.13 (nMOS). These factors come from a 4 mV gate shift and a DC ramp of 0.25 mV per clock at tt. With the kit's mismatch coefficients (2.2 mV um for lv pMOS, 3.9 mV um for lv nMOS) the input-referred estimate is as follows.

| Pair | Area per device | Sigma of the Vth difference | Factor | At the input |
|---|---|---|---|---|
| M1, M2 | 48 um2 | 0.45 mV | 1 | 0.45 mV |
| M3, M4 | 2 um2 | 2.2 mV | 0.25 | 0.55 mV |
| M5, M6 | 2 um2 | 3.9 mV | 0.13 | 0.49 mV |
| Total | | | | 0.86 mV |

Eight mismatch samples at tt with a ramp of 0.1 mV per clock gave a sigma of 0.87 mV, which agrees. Referred to A - B through the baseband gain of 3.4 to 4.0, this is about 0.25 mV. The price is a slower decision, 3.9 ns at tt and 6.2 ns at ss_cold for 1 mV.

## With the preamp

For the AC-coupled decision the chain offset after zeroing must stay within 0.15 mV at
3 sigma referred to A - B, so the comparator needs about 0.4 mV sigma behind a
baseband gain of 8.5. Bench `offset` reads it directly: the trip point less the
threshold over the gain, over 20 mismatch samples (schematic). The steps are below.

| Comparator | Result |
|---|---|
| StrongARM alone, pair 96 um2, latch devices 8 um2 | 0.36 mV sigma in eight samples at tt (scratch ramp bench), but the pair's gate leakage and kickback disturbed the coupled nodes (kw_cmp-gate-leakage.md, kw_cmp-kickback.md) |
| Preamp 96/1 um, first cut's StrongARM (pair 48 um2, latch 2 um2) | offset: 3 sigma from -0.139 to 0.124 mV at tt, -0.166 to 0.148 mV at ss_hot, where the preamp's gain is lowest |
| Preamp 192/1 um | 1.3 pF on the coupled nodes, baseband pole 2.9 MHz at tt (bbtrip) |
| Preamp 96/1 um, StrongARM pair 96 um2 and latch 8 um2 | cmp at ss_cold: two errors, the 1 mV decision after a 50 mV one, because the preamp output settled too slowly into the larger StrongARM |
| Preamp 96/1.5 um (144 um2), StrongARM pair 48 um2 and latch 8 um2, CF 11.4 um | offset at ss_hot: 3 sigma from -0.154 to 0.135 mV (sigma 0.048 mV) |
| Preamp 128/1.5 um (192 um2), same StrongARM, CF 7 um | the design now: offset sigma 0.037 mV at tt and 0.044 mV at ss_hot, 3 sigma about the mean from -0.140 to 0.124 mV at ss_hot (20 samples each, `signoff sim signoff/kaowake.toml offset --corner tt,ss_hot`, 2026-12-25) |

The preamp pair's Vth mismatch (0.22 mV sigma at 192 um2) is the largest term. The
StrongARM's (about 0.6 mV with the larger latch) is divided by the preamp's gain of 4
to 6, and its load resistors add about 0.1 mV. The larger preamp pair added input
capacitance, and CF in kw_bb went down from 13 to 7 um square to keep the baseband pole
above 4 MHz, which leaves little room for a still larger pair.
