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

Each attempt ran the cmpnoise bench at ss_cold, the worst corner, and the det bench at
ss_hot, where det_out is shortest (`signoff sim signoff/kaowake.toml cmpnoise --corner
ss_cold --schematic` and the same for det, 2026-12-25). The attempts build on each
other. Figures on the schematic unless marked extracted.

| Attempt | noise_uv at ss_cold | det_mv at ss_hot | rf_mv at ss_hot |
|---|---|---|---|
| the design before | 134.0 (135.1 extracted) | 1.08 (0.986 extracted) | 17.14 |
| 1: RBIAS as 1 Mohm of rhigh, shorted by MBYP and MBYPP while ZERO is high; RPA taken from GA to GB and RGA from GLA to GLB | 108.0 (109.3 extracted; 83.1 at tt) | 1.13 | 17.52 |
| 2: 1 and the four gate resistors a third (3.3 and 1.7 kohm) with CPA, CPB 35 um and CGA, CGB 62 um square | 94.3 | 0.891 | 14.44 |
| 3: 2 and the pair, loads and MR at four times the gate area (W and L doubled) | 83.1 | 0.257 | 10.2 |

Attempt 1 takes RBIAS's noise below the band: with CIN it has a 3 us corner, far under
the 26 MHz of the detector's coupling, and the bypass keeps the start-up as fast as
before (startup_release 0.533 us at ss_cold, against 0.53 us). Tying RPB's and RGB's
noise to both gates of each pair makes it common mode, so only RPA and RGA remain as
differential sources. The higher RBIAS also loads RFIN less, which raises RF and det_mv.

Attempt 1 is not in the design. With either of its parts, the det bench at ss_hot on
the extracted core ran far longer than before: neither the kw_lna part nor the
detector's part alone finished within the bench's 40 minutes, against 6 to 11 minutes
for the design (at tt the detector's part finished in under 10 minutes and
gave det_mv = 2.44 mV against 2.40 mV). The chain and wake benches run the same circuit
over a longer time and would pass their limits. The same bench on the schematic core
finished in minutes, and the cause of the slow runs was not found. Each part alone,
extracted, at ss_cold:

| Part of attempt 1 | noise_uv at ss_cold (extracted) |
|---|---|
| kw_lna only (RBIAS and its bypass) | 124.1 |
| kw_det only (RPA and RGA between the gates) | 121.7 |
| both | 109.3 |

The detector's part was also drawn: kw_core's layout with RPA and RGA moved passed
`signoff run signoff/kw_core.toml` (SIGNOFF PASS, 73,058 um2). It stays a candidate once
the slow transient is understood.

Attempts 2 and 3 lower the noise further but cost more signal than noise: the larger
plates and the smaller resistors load RF, and the larger detector devices load it more
and lower the conversion. They are not in the design.

## Why 40 uV is out of reach here

After attempt 3 the listing at ss_cold is spread over many devices, the largest 30 uV
(RPA), then the loads' and pair's channel and flicker noise (24 uV each), RGA, MCS of
kw_lna, RIA and RIB, the baseband pair and bleed devices (12 to 17 uV each). The decade
from 1 to 10 MHz holds 65 of the 83 uV (61% of the power), inside the baseband's noise
bandwidth, which bb_pole_low holds at 4 MHz or more. Reaching 40 uV would need every one of these
sources cut by half in power or more at once, while the detector's conversion already
misses at its weakest corners. Rows cmp_noise and cmp_noise_frozen stay on
signoff/pending with the design's figures.
