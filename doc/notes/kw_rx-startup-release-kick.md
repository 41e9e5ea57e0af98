# Start-up: the release's kick read as A - B settling after ZERO

The first start-up run with the zeroing (tt, kw_core extracted, the other cells as
schematics) gave zero_lead_us = -0.41 us against the 0.5 us of startup_zero_lead:
A - B read as settled at 6.25 us after EN, 0.41 us after ZERO fell at 5.84 us.

Cause: the bench read A - B's settling over the whole record against its final value.
When ZERO falls, the preamp's cascode turns on, its output RF steps from VDD to its
operating level, and the step reaches the loads' gates through CGA and CGB and VG
through RGA and RGB: VG moved by -38 mV and +97 mV and A - B by up to 3.9 mV for about
0.3 us (kw_lna-blanking.md has the same kick at -20 dBm). That kick comes after the
zeroing has stored its level, so it is no evidence that A - B had not settled before.
What the kick leaves at the comparator inputs is what startup_release judges: they were
back within 0.5 mV of their final level 0.29 us after ZERO fell, and the level they
kept differs by 0.07 mV at the comparator inputs (0.008 mV at A - B) from the one
before the release.

Fix: kaowake/startup.py reads A - B's settling for zero_lead_us only at the clock
instants before ZERO falls, against its value at the last of them, which is the level
the zeroing stores (settle_det_stored_us). settle_det_us is still read over the whole
record and still enters settle_us, the locked startup row. The same tt run then gives
settle_det_stored_us = 0.75 us and zero_lead_us = 5.09 us. tests/test_measure.py holds a
case with a kick after ZERO and the earlier cases with their figures on the new reading.

## The kick itself at the four corners

`signoff sim signoff/kaowake.toml startup` at each corner (kw_core extracted, the other
cells as schematics), after the fix above:

| Corner | zero_us | zero_lead_us | release_us | settle_us |
|---|---|---|---|---|
| tt | 5.84 | 5.09 | 0.29 | 6.25 |
| ss_hot | 7.28 | 6.16 | 0.34 | 7.87 |
| ss_cold | 7.34 | 5.97 | 0.53 | 7.87 |
| ff_cold | 4.58 | 3.96 | 0.42 | 5.00 |

startup_release misses at ss_cold by one clock period: the comparator inputs are back
within 0.5 mV of their final level 0.53 us after ZERO falls, against 0.5 us. The row
stands on signoff/pending with 0.53 us. No attempt on it has been made yet.

The kick is the step of RF when the cascode turns on, so the way to shrink it is to turn
the current over from the dummy cascode to MCAS as a ramp instead of a step: each
cascode gate charged through an rppd resistor with its own MIM capacitor to VSS, which
also keeps the gate grounded at RF, so that RF moves over some 100 ns instead of a few
ns, against the 10 ns that RGA and CGA need to follow it. Both gates must ramp together,
or MCS loses its current between them and its gate, held by RBIAS for 0.35 us, takes a
step that lasts longer than the kick.
