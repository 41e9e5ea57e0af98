# RF blanking in kw_lna

While ZERO is high, the zeroing after the baseband must store the quiet level even when the host is already sending or a carrier is on the air. kw_lna therefore takes ZERO (high = blank, a logic level from the baseband's delay), shorts RFIN to VSS and turns its cascode off while it is high.

| Port | Direction | Function |
|---|---|---|
| ZERO | in | high blanks the RF path; kw_rx wires it from kw_bb |
| VG | inout | the detector's load gate bias, into which the dummy returns the charge of the release, and which kw_rx wires to kw_core's VG |

## Design

ZERO drives a two-inverter buffer (MZP1/MZN1, MZP2/MZN2), so the outside sees one small gate, and the buffer drives MBLANK, a 10/0.13 nMOS from RFIN to VSS. The board coil holds RFIN at 0 V, so the switch carries no DC current and opening it moves no operating point. With its source at VSS it has the whole supply as drive at every corner. When it is on, RFIN sees about 100 ohm against the 580 ohm reactance of C_m, and the preamp's gate sees what is left.

The blank bench (benches/blank.sp) holds ZERO high for 1 us, releases it with no RF, starts a -50 dBm tone at 2 us and raises ZERO again at 3 us. It prints the detector output with the switch open and with it closed, their ratio, and the change of the quiet level from before the release to 0.5 to 1 us after it.

| Run | open_mv | blanked_mv | blank_db | release_uv |
|---|---|---|---|---|
| blank, tt | 21.79 | 0.0070 | 69.9 | 0.02 |
| blank, ss_cold | 57.71 | 0.029 | 65.9 | 0.04 |

Off, the switch adds about 15 fF to RFIN. With C_m at 0.69 pF match_gain fell from 18.28 to 18.06 dB at ff_cold, and C_m at 0.68 pF brings it back to 18.27 dB (run `nf`, four corners, kw_lna-match.md).

## A switch at the preamp's gate failed

The first cut of the blanking was a 10/0.13 nMOS from the preamp's AC-coupled gate to its bias node IB, with 3 pF on IB, so that the closed switch would pin the gate to a node of the same DC level.

1. Cause: the gate sits near 0.55 V, so the switch had only about 0.5 V of gate drive at 1.08 V, under its threshold at ss_cold. The blank bench gave 32 dB at tt but 0.1 dB at ss_cold. Fix: the switch moved to RFIN, where its source is at VSS.
2. Cause: the same switch put its channel charge onto the gate when it opened. RBIAS and CIN hold the gate for 0.34 us, and 0.5 to 1 us after the release the quiet level at A - B was still 167 uV away at tt (302 uV at ss_cold). Fix: at RFIN the charge drains through the coil within nanoseconds, and the step left 0.5 us after the release is under 0.1 uV.

## A strong carrier leaked through the RFIN switch

At -20 dBm (the blank bench at tt with pdbm = -20, run by hand on a copy of its deck) the blanked output is 8.9 mV at A - B against -98 mV with the switch open, so about 21 dB. The preamp no longer compresses while blanked, and 8.9 mV is well above the threshold, so a carrier of that size would be stored as part of the quiet level. A larger switch lowers the leak by the square of its width (a 40 um switch would give about 0.6 mV) but puts about 45 fF more on RFIN; a second blanking point after the preamp is the better way, and it is the fix below.

## Second blanking point: the cascode

The preamp now also blanks after its input device. While ZERO is high, MNCAS pulls the cascode gate VCG to VSS and MPCAS opens it from VCAS, so MCAS is off and no RF current reaches OUT. MCS keeps its current, which a dummy cascode of the same size and gate level takes through its own rppd load (RLD), so the gate charge of MCS is that of normal operation and its gate, which RBIAS holds for 0.35 us, gets no step at the release. A third inverter (MZP3, MZN3) turns the dummy off one gate delay after MCAS turns on, so MCS never loses its current. The dummy's drain also gives VG back, through CKICK and RKICK, the charge that the release draws out of it through the detector's CGA (Start-up: the release's kick read as A - B settling after ZERO, section The kick return). MPCAS is 80 um because at 20 um the Cgd of MCAS moved VCG enough to cost 0.03 dB of NF; at 80 um NF, gain and RF at the detector are within 0.02 dB of a cascode gate tied to VCAS.

With both points the blank bench at -20 dBm gives (runs `blank` at tt and ss_cold with pdbm = -20, kw_core extracted, the other cells' schematics):

| Run | open_mv | leak_mv | blank_db | release_uv |
|---|---|---|---|---|
| blank, tt, -20 dBm | -45.72 | 0.00020 | 107.4 | 2.78 |
| blank, ss_cold, -20 dBm | -68.95 | 0.00030 | 107.1 | 3.79 |

The leak at -20 dBm is 0.3 uV against the 0.05 mV of blank_leak, and the step left 0.5 us after the release is 3.8 uV against 10 uV. The kick while the preamp comes back on is 131 mV at tt and 158 mV at ss_cold at A - B, and it has settled within 0.5 us of the release. The open output at -20 dBm is negative: the detector's output inverts at that level at tt and ss_cold, which was first read here as compression (kw_det-strong-signal.md).

With the kick return the same runs give -49.41 and -74.35 mV open, a leak of 0.00012 and 0.000019 mV, and a step of 2.87 and 5.74 uV 0.5 us after the release, at tt and ss_cold (Start-up: the release's kick read as A - B settling after ZERO, section The kick return).
