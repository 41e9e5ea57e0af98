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
| attempt 2: soft clamp on the preamp output (below) | RF at OUT 3.5% lower, preamp alone | not run | 459 mV at OUT, preamp alone |
| attempt 3: level control in the preamp (below), extracted core, 40 fF coupling; chain_strong still 8 errors at tt and at ss_cold | 2.375 (tt), 0.976 (ss_hot) | +31.3 (ss_cold), +41.7 at tt with 14 fF | 255 mV (ss_cold), 285 mV at tt with 14 fF |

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

## Where the output turns over

Runs of the det bench on the extracted core (`signoff sim signoff/kaowake.toml det --corner
tt --at pdbm=-40,-30,-25,-20`, whose -40 dBm run was stopped and gave no figure, and the same
at ss_cold with pdbm = -40, -35, -30 and -25):

| Corner | pdbm | RF | det_mv |
|---|---|---|---|
| tt | -30 | 383 mV | +19.4 |
| tt | -25 | 483 mV | -28.7 |
| tt | -20 | 527 mV | -45.7 |
| ss_cold | -40 | 145 mV | +116.2 |
| ss_cold | -35 | 251 mV | +45.3 |
| ss_cold | -30 | 370 mV | -33.3 |
| ss_cold | -25 | 448 mV | -61.7 |

The output crosses zero near 430 mV of RF at tt and near 310 mV at ss_cold, and it peaks
somewhere under 250 mV at ss_cold. So a fix in the preamp must hold RF under about 250 mV at
ss_cold for every level up to -20 dBm, while the 18 to 21 mV at -58 dBm must pass with no
loss, since lna_gain, det_rf and det_out are already short.

## Attempt 2: a soft clamp on OUT

Two nMOS clamps were put on the preamp output. A follower from VDD, whose gate sits one
gate-source drop above the mean of OUT, lifts the troughs, and a device to VSS, whose gate is
AC coupled from OUT and biased the same way, pulls the crests down. The mean of OUT came from
200 kohm of rppd and 0.5 pF, and each clamp's gate bias from a 20 um diode at 1 uA.
We ran it by hand on a copy of kw_lna with the match and a lumped detector input (327 fF and
6.5 kohm) and ideal bias currents, at tt:

| Clamps | RF at OUT, -58 dBm | RF at OUT, -20 dBm |
|---|---|---|
| none | 19.25 mV | 539 mV |
| 4 um each | 18.73 mV | 494 mV |
| 10 um each | 18.57 mV | 459 mV |

A clamp without memory cannot do both jobs. Its idle conductance must stay near 1% of RL's,
so it idles under about 0.6 uA, and it must take 0.3 to 0.5 mA at the crest. At about 80 mV
per decade that puts the knee 0.25 V or more above the idle point, close to the 430 mV where
the output turns over at tt, while devices that can carry the current add 10 to 20 fF at
OUT and take 3.5% of the RF at -58 dBm (about 7% of det_mv). It was not run on the det
bench and is not in the design.

## Attempt 3: level control in the preamp

A control loop was added to kw_lna. A 0.5/0.13 pMOS sensor, AC coupled to OUT and biased from
a diode 16 times its size, conducts on the troughs of OUT beyond about 250 mV and charges a
node of 200 kohm and 0.1 pF. That node drives a 1/1 nMOS that pulls the gate of MCS down
against RBIAS, so a strong carrier lowers the preamp's current and gain. A switch held the
node low while ZERO was high and for 15 ns after, because OUT falls 0.5 V when the cascode
turns back on. Two couplings to the sensor were tried, 14 fF and 40 fF of MIM (the larger
gives a lower knee for about 0.1% less det_mv at -58 dBm). Runs of the det bench and of chain_strong
on the extracted core:

| Run | 14 fF | 40 fF |
|---|---|---|
| det_mv at -58 dBm, tt (2.40 without the loop) | 2.378 | 2.375 |
| det_mv at -58 dBm, ss_hot (0.986 without the loop) | not run | 0.976 |
| det_mv at -20 dBm, tt | +41.7 (RF 285 mV) | not run |
| det_mv at -20 dBm, ss_cold | +5.6 (RF 302 mV) | +31.3 (RF 255 mV) |
| chain_strong, tt | not run | 8 errors, margin -122 mV |
| chain_strong, ss_cold | not run | 8 errors, margin -179 mV |

The commands were `signoff sim signoff/kaowake.toml det --corner tt,ss_cold --at
pdbm=-20,-58` for 14 fF, `det --corner ss_cold --at pdbm=-20` and `det --corner tt,ss_hot
--at pdbm=-58` for 40 fF, and `chain --samples 0 --corner tt --at pdbm=-20` and the same at
ss_cold, all with kw_core extracted and the other cells' schematics.

The loop fixed the ones and broke the zeros. During a one the comparator inputs now sit
+420 mV apart at tt and +270 mV at ss_cold, the right way. Every zero that follows a one is
read as a one, with +120 mV at tt and +160 mV at ss_cold at its decision. When the carrier
stops, the gate of MCS comes back through RBIAS and CIN with 0.35 us, so the current rises
again and OUT falls by about 0.35 V across the zero bit. CPA and CGA pass that ramp to the
pair's and loads' gates as a slow offset (6 and 10 ns times the slope), which the detector
and the baseband turn into a one. A gain control for this preamp must therefore leave the
operating point of OUT where it is. Two ways are left: a shunt on OUT through a coupling
cap, driven by the same sensor, which costs its off capacitance at -58 dBm; or a control that
holds its level through a whole word, so that OUT moves only at the first one. lna_gain, op
and blank were not run on this attempt, and it is not in the design.

## Where the row stands

The row stands on signoff/pending with eight errors at tt and at ss_cold, after three
attempts. None is in the design. Attempt 3 shows that holding RF under about 250 mV at the
detector gives the right sign at both corners, so the next step is a gain control that
leaves OUT's operating point alone. Less RF on the pair's gate against more on the loads'
gates (CPA smaller, CGA larger) is still open as well, but it trades against det_out at
-58 dBm, since the product falls with the pair's RF too, and it needs the drawn core changed.

The chain at -40, -30 and -20 dBm at the four corners (`make strong` on af27654,
doc/strong.md) places the limit: the word is sliced at -40 dBm everywhere, at -30 dBm at tt
and ss_hot but not at ss_cold and ff_cold (8 bit errors each), and at -20 dBm only at
ss_hot. The cold corners, where the detector converts most, fail first, as the crossing of
the pair's own rectification with the product of pair and loads predicts.
