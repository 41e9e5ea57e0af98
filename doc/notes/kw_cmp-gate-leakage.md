# kw_cmp: gate leakage on the coupled inputs

The SG13G2 lv models carry gate tunnelling current, and it is large next to the leaks that
hold the coupled nodes. A 100 um2 lv pMOS with its gate at 0.3 V draws 2.7 nA into the
gate with source and drain at 1.2 V, 0.53 nA at 0.9 V and 7 pA at 0.4 V (DC sweep of one
device at tt, schematic); at ff, 85 C the figures are about four times higher.

In the first cut's StrongARM the source node of the input pair rises to VDD once the
latch has decided, so the input gates see the whole supply for most of the evaluation
half-cycle. We ran that comparator once with each input on a floating 10 pF, 3 mV apart
and clocked at 8 MHz (a one-off transient, schematic, not kept as a bench). The inputs
rose together by 0.4 nA at tt, 1.0 nA at ff with 85 C and 1.08 V, and 1.7 nA at ff_cold,
and their difference moved by 6 pA at tt and 18 pA at ff_cold, with a sign set by the
decision.

The leaks must stay near 20 Mohm for a 400 us time constant on 20 pF, so 1.7 nA would
shift the inputs by 34 mV in common mode, more than the leaks' linear range (they
saturate near 4 nA). The decision-dependent 18 pA would become 0.36 mV across them, a
tenth of the threshold, pulling the zero level towards the threshold during a long run
of zeros. A pair large enough for 0.4 mV of offset doubles both.

Fix: kw_cmp now has a continuous preamp in front of the StrongARM (see
kw_cmp-kickback.md). Its input pair runs at a fixed bias with about 0.45 V across the
gate oxide and draws a steady current that does not depend on the decision. It lifts
both coupled nodes above their references by 2 to 11 mV over the corners (bbtrip,
shift_mv), which is common mode; kw_bb-coupling.md gives the differential part.
