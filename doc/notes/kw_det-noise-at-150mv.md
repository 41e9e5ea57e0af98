# Detector noise over its limit after the conversion sizing

With V at 150 mV and the loads 105 mV from the triode edge at ss_cold (kw_det-conversion-attempts.md), the noise bench gave 170.5 uV at A - B at ss_cold against the 150 uV of det_noise (run `noise`, four corners, schematic; 114.8 uV at tt, 101.6 uV at ss_hot, 130.4 uV at ff_cold).

Cause: the load's gate-to-drain gain is about V/(Vov - V), which went from 1.05 to 1.43 at ss_cold, and the 10 kohm gate bias resistors RGA and RGB put their whole 4kTR onto the load gates in the 7 MHz band. A run of the same deck with a noise summary per device (`noise v(outa,outb) vs dec 20 1k 7meg 1`) put RGA and RGB first, then RPA and RPB, with the loads, the output isolation and the pair far behind.

Fix: RGA and RGB at 5 kohm. Their corner moves to 16 MHz, so the band still sees 4kTR, now half as much. The noise is 143.8 uV at ss_cold, 100.5 uV at tt, 92.8 uV at ss_hot and 109.8 uV at ff_cold (run `noise`), and 145.7, 101.6, 93.5 and 111.6 uV after A2's mirror was degenerated (kw_core-load-mismatch.md). The lower resistance loads the RF on the gates a little, and det_mv at ss_hot fell from 1.11 to 1.05 mV, so the ratio of output to noise at ss_hot still rose, from 10.9 to 11.4. VG now sees the coupling caps through 5 kohm, and replica_pm at ss_cold fell from 67.8 to 61.8 degrees (run `loop`), still above its 55. RPA and RPB at 5 kohm instead gave 154.8 uV at ss_cold, and 20 kohm on all four (for preamp gain) gave 236 uV.
