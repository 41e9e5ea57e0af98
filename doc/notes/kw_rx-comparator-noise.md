# Noise at the comparator inputs, three times the 40 uV row

Rows cmp_noise and cmp_noise_frozen hold the noise at the comparator inputs, referred to
A - B through the baseband gain, to 40 uV. The cmpnoise bench (.noise of the enabled
chain, kw_core extracted with capacitance only, the other cells as schematics) gives:

| Corner | gain | noise_uv (1 kHz up) | frozen_uv (10 Hz up, kT/C at 85 C) |
|---|---|---|---|
| tt | 8.72 | 99.1 | 100.6 |
| ss_hot | 8.35 | 94.0 | 95.5 |
| ss_cold | 9.22 | 135.1 | 137.3 |
| ff_cold | 8.81 | 107.6 | 109.0 |

Run: `signoff sim signoff/kaowake.toml cmpnoise --samples 0`, 2026-12-25, on the
sources of the commit that adds this note.

## Where it comes from

sweeps/noise_listing.py runs the same deck again with ngspice's noise summary by
device and splits each device's noise into decades. At ss_cold (tt in brackets), in uV
referred to A - B:

| Device | uV | largest decade | what it is |
|---|---|---|---|
| RPB, RPA (kw_det, 10 kohm) | 50.3, 50.0 (37.8, 37.6) | 1 to 10 MHz | bias of the pair's gates |
| RBIAS (kw_lna, 113 kohm) | 47.2 (29.4) | 1 to 10 MHz | bias of the preamp's gate |
| RGB, RGA (kw_det, 5 kohm) | 39.5, 39.2 (24.3, 24.1) | 1 to 10 MHz | bias of the loads' gates from VG |
| MCS (kw_lna) | 22.2 (13.0) | 1 to 10 MHz | the preamp's input device |
| MREF (kw_lna) | 18.0 (10.7) | 100 kHz to 10 MHz | the preamp's bias mirror |
| RIB, RIA (kw_det) | 16.5, 16.5 (17.8, 17.8) | 1 to 10 MHz | isolation of A and B |
| M1, M2 (kw_bb) | 14.7 (16.2) | 1 to 10 MHz | the baseband pair |

Two thirds of the power is the thermal noise of the four gate bias resistors of the
detector and of RBIAS. Each resistor's noise reaches its gate through the coupling
capacitor's divider with a corner far above the baseband (26 MHz for RPA with CPA), so
the gate sees 4kTR over the whole noise bandwidth of the baseband, about 7 MHz for its
4 to 5 MHz pole. A 10 kohm resistor gives 34 uV at the gate over 7 MHz, and the pair's
gain to A - B adds to it. The decade from 1 to 10 MHz holds the most in every row, so
the noise bandwidth, not a low-frequency source, sets the figure.

## What would close it

- A smaller gate resistor with a larger coupling capacitor: 1.1 kohm gives a third of the
  noise, and the coupling capacitor must then grow about three times (to about 2 pF,
  36 um square) to keep 98% of the RF at the gate. The larger plate adds capacitance to
  RF, which the preamp drives; lna_gain and det_rf are already short.
- A baseband pole nearer the data rate: the band above 2 MHz carries half of the power,
  and bb_pole_low holds the pole at 4 MHz or more for the intersymbol interference.
- RBIAS in kw_lna: a larger resistor moves its noise below the band only if the gate
  capacitor grows with it, since the whole kT/C of the gate (37 uV for 3 pF) lies in the
  band once its corner falls below 1 MHz.

## Attempts

| Attempt | Result |
|---|---|
| 1: RBIAS as 1 Mohm of rhigh with a switch that shorts it while ZERO is high, and RPA taken between the pair's gates, in a separate work tree | not finished; no run of the cmpnoise rows on it was kept, so it gives no figure and is not in the design |

Rows cmp_noise and cmp_noise_frozen stay on signoff/pending with 135 and 137 uV at
ss_cold. A further attempt is owed before either can stand at a release as unmet.
