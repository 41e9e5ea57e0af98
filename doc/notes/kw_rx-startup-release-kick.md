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

## The kick at the four corners before the kick return

`signoff sim signoff/kaowake.toml startup` at each corner (kw_core extracted, the other
cells as schematics), after the fix above and before the kick return below:

| Corner | zero_us | zero_lead_us | release_us | settle_us |
|---|---|---|---|---|
| tt | 5.84 | 5.09 | 0.29 | 6.25 |
| ss_hot | 7.28 | 6.16 | 0.34 | 7.87 |
| ss_cold | 7.34 | 5.97 | 0.53 | 7.87 |
| ff_cold | 4.58 | 3.96 | 0.42 | 5.00 |

startup_release missed at ss_cold by one clock period: the comparator inputs were back
within 0.5 mV of their final level 0.53 us after ZERO fell, against 0.5 us. A second run
at ss_cold before the attempts below gave the same figures (run `startup`, ss_cold).

What sets that time is the charge the release moves, not the edge of RF. When RF falls by
I*RL (about 0.5 V), CGA draws about 1 pC out of VG through RGA whatever the edge rate,
and VG is held only by the replica loop, whose unity-gain frequency is 4.7 MHz at
ss_cold. In that run VG fell by 149 mV within 10 ns, overshot by 132 mV near 0.2 us and
was back within 1 mV only 0.44 us after ZERO fell, and the comparator inputs followed it,
still 2.2 mV away 0.4 to 0.45 us after ZERO fell.

## Attempts

Each attempt was run with `signoff sim signoff/kaowake.toml startup --corner ss_cold`
(kw_core extracted, the other cells as schematics), attempt 3 also at tt and the kept
one at every corner.

| Attempt | Change in kw_lna | release_us at ss_cold | Other figures | Kept |
|---|---|---|---|---|
| none | the design above | 0.53 | VG -149 mV and +132 mV after the release | |
| 1: ramped turnover | the dummy's gate falls through RDG (about 150 kohm) onto CDG (2 pF), and 0.35 pF from BLANKB lifts it 0.12 V over VCAS at the release, so MCAS starts from almost no current. VCG is switched as before | 0.66 | VG moved by 20 mV at most, but A - B stayed 0.1 to 0.24 V high for the 0.2 us of the ramp and the comparator inputs with it | no |
| 2: kick return, RKICK 20 kohm | CKICK (2 pF) from the dummy's drain through RKICK (about 20 kohm) into VG, a new port | 0.41 | 0.41 us at tt, 0.46 us at ss_hot and 0.42 us at ff_cold, replica_pm 58.4 deg at ss_cold as before | yes |
| 3: kick return, RKICK 5 kohm | as 2, with RKICK a copy of RGA | 0.41 | VG within 5.5 mV of its level and 0.41 us at tt, but replica_pm 54.0 deg at ss_cold against 55 (58.4 before, run `loop`) | no |

The ramp in the form first proposed, each cascode gate charged through an rppd resistor
onto its own MIM capacitor, was not carried to the startup bench. We tried it on a deck
of kw_lna, kw_core (extracted) and kw_bb at ss_cold with ZERO released 3 us after EN, run
by hand: with 12.5 kohm and 4 pF at VCG and 75 kohm and 2 pF at the dummy's gate, the
4 pF drew its charge from VCAS, whose stack is fed with 9 uA, and pulled VCAS down by
238 mV, and MCS was left with 45 mV of Vds where the two gates crossed near half of VCAS.
Attempt 1 therefore keeps VCG switched from VCAS as before, with its RF ground unchanged,
and ramps only the dummy, which stays on until MCAS has taken the current.

Attempt 1 shows that a slower edge only spreads the kick. On the hand-run deck RF took
about 0.2 us to turn over, and the detector's output follows the slope of RF through CGA,
so A - B was held up for as long, and the comparator inputs took longer to come back than
after the step.

## The kick return

kw_lna now gives VG back the charge that its release draws out. At the release the
dummy's drain DUMD rises by I*RLD while OUT falls by I*RL, and RLD is a copy of RL, so
CKICK, a copy of CGA from DUMD, puts into VG the charge that CGA takes out of it. RKICK
(about 20 kohm) lets it in over some 40 ns, well within the response of the loop, and
keeps the dummy's RF while ZERO is high away from VG. While the preamp is enabled, DUMD
sits at VDD and the branch is one more RC from VG to a supply, beside RGB and CGB. A copy
of RGA (attempt 3) matches the charge in time as well and held VG within 5.5 mV, but
its lower impedance loads VG near the loop's unity-gain frequency and took 4.4 deg of
phase margin, which replica_pm cannot spare at ss_cold.

| Port | Direction | Function |
|---|---|---|
| VG | inout | the detector's load gate bias, which kw_rx wires to kw_core's VG |

With the kick return, VG moves by -71 mV and +43 mV at ss_cold and is back within 1 mV
0.27 us after the release, against 0.44 us before.

What is left at the comparator inputs is the kick that CGA puts on MLA's gate directly.
With VG held, MLB's gate no longer follows MLA's, so A - B carries more of that kick in
its first 100 ns (22.6 mV 50 ns after the release at ss_cold, against 8.7 mV before), and
this now sets release_us at every corner. At tt it rose from 0.29 to 0.41 us and at
ss_hot from 0.34 to 0.46 us. release_us is read at the clock instants, so it moves in
steps of 125 ns. At the fourth instant after ZERO falls the comparator inputs are within
0.14 mV of their final level at every corner, and at the third they are 0.70 mV (ss_hot)
to 1.36 mV (ss_cold) away.

`signoff sim signoff/kaowake.toml startup` at each corner with the kick return (kw_core
extracted, the other cells as schematics):

| Corner | zero_us | zero_lead_us | release_us | settle_us |
|---|---|---|---|---|
| tt | 5.84 | 4.84 | 0.41 | 6.25 |
| ss_hot | 7.28 | 6.04 | 0.46 | 7.75 |
| ss_cold | 7.34 | 5.84 | 0.41 | 7.75 |
| ff_cold | 4.58 | 4.58 | 0.42 | 5.00 |

The zeroing's own timing is untouched, and zero_lead_us is 4.58 us or more. At ff_cold
A - B is within 0.1 mV of the stored level at every clock edge after EN, so
settle_det_stored_us reads 0 there.

The preamp's RF behaviour is unchanged, since VCG and its switches are as before (runs
`nf`, kw_core extracted, the other cells as schematics). Here and below, before is the
same bench on the design without the kick return.

| Corner | gain_db | nf_db | gain_db before | nf_db before |
|---|---|---|---|---|
| tt | 13.439 | 3.795 | 13.439 | 3.795 |
| ss_hot | 12.649 | 4.282 | 12.648 | 4.282 |

The replica loop keeps its margin (runs `loop`, kw_core extracted, the other cells as
schematics):

| Corner | pm_deg | pm_deg before |
|---|---|---|
| tt | 64.8 | 66.2 |
| ss_hot | 67.2 | 69.7 |
| ss_cold | 58.4 | 58.4 |
| ff_cold | 64.4 | 64.7 |

The blanking rows hold (runs `blank`, kw_core extracted, the other cells as schematics,
at -50 dBm and at -20 dBm):

| Run | open_mv | leak_mv | blank_db | release_uv | kick_mv |
|---|---|---|---|---|---|
| blank, tt | 18.58 | 0.000026 | 117.1 | 2.87 | 143 |
| blank, tt, -20 dBm | -49.41 | 0.00012 | 112.2 | 2.87 | 143 |
| blank, tt, -20 dBm, before | -45.72 | 0.00020 | 107.4 | 2.78 | 131 |
| blank, ss_cold | 48.46 | 0.00011 | 113.1 | 5.74 | 176 |
| blank, ss_cold, -20 dBm | -74.35 | 0.000019 | 131.6 | 5.74 | 176 |
| blank, ss_cold, -20 dBm, before | -68.95 | 0.00030 | 107.1 | 3.79 | 158 |

The leak and the step left after the release stay far inside blank_leak (0.05 mV) and
blank_release (10 uV), although the step at ss_cold grew from 3.8 to 5.7 uV. The kick
while the preamp comes back grew by a tenth. It comes now from MLA's gate alone, as
described above, and it is still gone 0.5 us after the release.

The kick return is not free while the preamp is enabled. The open output at -20 dBm is
8% larger at tt and ss_cold in the direction in which the detector's output inverts at
that level (A -20 dBm word reads as all zeros at tt and ss_cold), and the detector's
output at -58 dBm fell by 0.4% at tt and 0.5% at ss_hot, where det_out was already short
(runs `det`, kw_core extracted, the other cells as schematics):

| Corner | rf_mv | det_mv | rf_mv before | det_mv before |
|---|---|---|---|---|
| tt | 18.233 | 2.390 | 18.230 | 2.399 |
| ss_hot | 16.683 | 0.982 | 16.680 | 0.986 |

The RF at the detector is unchanged, so the loss is in the conversion. RKICK and CKICK
hang about 20 kohm from VG to DUMD, which sits at VDD through RLD. The likely cause, not
yet checked, is that this load on VG changes how much of the RF at MLA's gate reaches VG
and MLB's gate. A larger RKICK would load VG less, at the cost of a slower return of the
charge, and has not been tried.

startup_release is met at every corner with 0.41 to 0.46 us. The noise and the operating
point are unchanged: cmpnoise gives 135.05 uV at ss_cold (135.06 before), noise 143.78 uV
at ss_cold (143.79 before), and op 102.27 mV at ss_hot. The whole sign-off run of commit
671d154 (`.ci/run`) met startup_release (0.29 to 0.46 us), chain, chain58 and every
wake row with the kick return.
