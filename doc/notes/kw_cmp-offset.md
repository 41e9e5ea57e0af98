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

For the AC-coupled decision the offset referred to A - B must stay within 0.15 mV at
3 sigma after zeroing, so the comparator needs about 0.4 mV sigma behind a baseband
gain of 9. Enlarging the StrongARM pair to 96 um2 and its latch devices to 8 um2 gave
0.36 mV in eight samples at tt (a scratch ramp bench, schematic), but the pair then
loaded the coupled nodes with its gate leakage and kickback (kw_cmp-gate-leakage.md,
kw_cmp-kickback.md). kw_cmp now has a preamp with a 96 um2 pMOS pair (0.32 mV Vth
sigma) and a gain of about 6, in front of the first cut's StrongARM, whose 0.87 mV
shrinks to about 0.15 mV at the preamp's input. The sum is about 0.36 mV.

A 192 um2 preamp pair would bring this to 0.27 mV, but its 1.3 pF input capacitance
(against 0.7 pF) pulled the baseband pole to 2.9 MHz at tt through C_c (bbtrip,
schematic), below the 4 MHz that the decision needs.

Bench `offset` reads the chain offset directly: the trip point less the threshold over
the gain, referred to A - B, over 20 mismatch samples. At tt it gives a sigma of
0.044 mV, and 3 sigma about the mean spans -0.139 to 0.124 mV (schematic). That is
0.38 mV at the comparator input through the gain of 8.6 that the bench measures.
