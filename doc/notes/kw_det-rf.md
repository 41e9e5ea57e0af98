# RF at the detector input short of 24 mV

At -58 dBm the antenna's available voltage is 0.40 mV, and det_rf needs 24 mV of RF at the detector input, so the match and the preamp must give 35.6 dB together. They give 32.68 dB at ss_hot (ant_rf_db, run `nf`), and the det bench reads 17.14 mV at ss_hot, 18.66 mV at tt, 19.15 mV at ss_cold and 19.96 mV at ff_cold (run `det`, schematic).

The two stages are each near their bounds (kw_lna-match.md and kw_lna-gain.md). The match cannot pass about 19.8 dB with a Q = 15 coil and the fixed capacitance on RFIN, and the preamp gives about 16 dB before its output losses with the headroom it has at ss_hot.

## Attempts

All at ss_hot, runs `det` and `nf`, schematic; the attempts were run before A2's mirror was degenerated, which moved the RF by under 0.1 mV.

| Attempt | rf_mv | det_mv | Other rows |
|---|---|---|---|
| design (C_m 0.68 pF, RGA and RGB 5 kohm) | 17.14 | 1.08 | every row met |
| 1: C_m retuned from 0.69 to 0.68 pF for the blanking switch | 17.09 | 1.05 | ant_rf_db unchanged at ss_hot, +0.2 dB match at ff_cold |
| 2: the four detector gate bias resistors at 20 kohm | about 17.6 (gain +0.26 dB) | not run | det_noise 236 uV at ss_cold |
| 3: CPA and CPB at 0.3 pF | 17.34 | 1.00 | none |
| 3b: RL 6% larger | about 17.6 (gain +0.29 dB) | not run | MCAS 92 mV from its edge |

None brings more than 0.5 mV, against the 7 mV missing. The output row that the RF serves, det_out, is met at every corner with the RF as it is. det_rf stays short with 17.14 mV at ss_hot.
