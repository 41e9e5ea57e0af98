# A -20 dBm word reads as all zeros at tt and ss_cold

The sign-off run on a clean clone (`.ci/run` on commit d094108, 2026-12-25, kw_core
extracted, the other cells as schematics) gave chain_strong, the word at -20 dBm, eight
bit errors at tt and eight at ss_cold: every one was sliced as a zero. At the decision
instants the comparator inputs were -378 to -382 mV apart during a one at tt and -504 to
-509 mV at ss_cold, against -2 to -7 mV for a zero, so each one drives the decision hard
the wrong way. The same row was met at the two hot crossings (ff MOS and ss MOS with bcs
passives, 85 C, 1.08 V; doc/crossings.md).

The sign was already there in the blank runs at -20 dBm: A - B with the blanking open
was -45.7 mV at tt and -69.0 mV at ss_cold (kw_lna-blanking.md), against +21.8 mV at
-50 dBm. It was read there as compression; it is an inversion.

## What the runs say about the cause

The detector's output is the sum of second-order terms: the product of the pair's RF
current and the loads' RF conductance (RF reaches MLA's gate through CGA), and the
rectification of each device on its own. At -58 and -50 dBm the sum is positive. Runs
of the det bench at tt with kw_core as a schematic (`signoff sim signoff/kaowake.toml det
--corner tt --schematic --at pdbm=-20,-58`, 2026-12-25):

| Run | det_mv at -58 dBm | det_mv at -20 dBm | RF at -20 dBm |
|---|---|---|---|
| the design (CGA and CGB 36 um square) | 2.69 | +8.30 | 529 mV |
| attempt 1: CGA and CGB 12 um square, less RF on the loads' gates | 1.23 | -76.8 | 546 mV |

At -20 dBm the design's output is only +8.3 mV on the schematic, against 2.69 mV at
-58 dBm with 38 dB less RF: a positive and a negative term nearly cancel. Less RF on
the loads' gates made it strongly negative, so the RF on the loads' gates gives the
positive term, and the negative one comes from the RF on the pair's gate (the pair's own
rectification), which grows with the square of the pair's RF while the product
saturates once the loads' gate swing passes their overdrive. The extracted core carries
more wiring capacitance on RF and on the loads' gates (det_out at tt 2.40 mV against
2.69 mV on the schematic), which takes enough of the positive term to flip the sign:
-45.7 mV at tt in the blank run. At 85 C the loads' larger overdrive keeps the product
growing longer, and the hot crossings slice the word.

This is a reading of two runs, not a proof; the split by term was not run at -20 dBm.

The row stands on signoff/pending with eight errors at tt and at ss_cold, after one
attempt, which made it worse and is not in the design. The ways open: less RF on the
pair's gate against more on the loads' gates (CPA smaller, CGA larger), which trades
against det_out at -58 dBm since the product falls with the pair's RF too; or a limiter
on the pair's gate that clips above the -50 dBm level, so that its rectification stops
growing.
