# Frozen noise: the zeroing state in .noise

When ZERO falls, each coupling capacitor C_c keeps the voltage it had across it at that
instant, and the comparator sees that voltage as an offset until the next zeroing. The
noise that matters is therefore the noise across both C_c while ZERO is high, and it is
referred to A - B through the baseband's gain after ZERO has fallen.

The cmpnoise bench now simulates that state. A source on kw_bb's delay node
(xrx.xbb.dly) holds it at the supply for the normal analyses, which is the node's own
level once ZERO has fallen, and at 0 V for the frozen one, which holds ZERO high: the
zeroing switches are on and the preamp is blanked. Two E sources read the voltage across
each C_c (xrx.xbb.bbp to cmpp and xrx.xbb.bbn to cmpn), and a .noise of their
difference from 10 Hz to 100 MHz gives the frozen noise. It is divided by the passband
gain from A - B to the comparator inputs (at 200 kHz), which the same deck's .ac reads
in the normal state. The operating point of the frozen analysis must show ZERO above 0.9
of the supply and the preamp's cascode gate VCG below 0.1 V. Otherwise the deck prints
no frozen_uv and stops with an error. noise_uv (ZERO low, from 1 kHz) is as before.

No kT/C is added by hand. The switches and the reference resistors are in the analysis,
and their share at A - B is small (MZ1 and MZ2 0.5 uV each at tt, extracted core). We
read this as follows: while ZERO is high, BBP and BBN sit behind the baseband's 30 kohm
loads, which are high impedances against the 20 pF of C_c, so most of the sampling
network's kT/C appears across the small capacitance at BBP and BBN rather than across
C_c.

## Figures

kw_core extracted, the other cells as schematics (`signoff sim signoff/kaowake.toml
cmpnoise --corner C`). The earlier estimate took the whole band at the comparator inputs
from 10 Hz with the switches open and the preamp running, and added the kT/C of two
20 pF capacitors at 85 C. It comes from the deck of 34299b3 and the new figures from the
sources of the commit that adds this note.

| Corner | gain | noise_uv | frozen_uv, estimate (34299b3) | frozen_uv, ZERO high |
|---|---|---|---|---|
| tt | 8.838 | 99.1 | 100.6 | 57.0 |
| ss_cold | 9.344 | 134.8 | 137.0 | 74.3 |

noise_uv is the same in both decks to five digits. On the schematic core the frozen noise
is 56.5 uV at tt.

## Where it comes from

The deck was run again by hand at tt on the schematic core, with a noise summary by
device for the frozen analysis and for three bands of it. In uV at A - B:

| Device | 10 Hz to 100 MHz | 10 Hz to 1 kHz | 1 to 100 kHz | 100 kHz to 100 MHz |
|---|---|---|---|---|
| MPA, MPB (detector pair), each | 29.2 | 19.3 | 19.3 | 10.5 |
| MLA, MLB (detector loads), each | 19.7 | 12.7 | 12.8 | 7.9 |
| RPA, RPB (pair gate bias), each | 12.9 | 0.6 | 5.8 | 11.6 |
| RGA, RGB (load gate bias), each | 8.5 | 0.4 | 3.8 | 7.6 |
| M1, M2 (kw_bb pair), each | 6.1 | 2.9 | 3.4 | 4.1 |
| RIA, RIB (isolation), each | 5.9 | 0.3 | 2.7 | 5.3 |
| MK1, MK2 (kw_bb bleeds), each | 4.7 | 2.0 | 2.6 | 3.4 |
| all devices | 56.5 | 33.1 | 35.1 | 29.5 |

The detector's pair and loads give 53% and 24% of the power, nearly all of it flicker
noise (28.9 of MPA's 29.2 uV). Above 100 kHz the gate bias resistors give the largest
share, 44% of that band's power. The row cmp_noise_frozen (40 uV) is still missed at both corners.
