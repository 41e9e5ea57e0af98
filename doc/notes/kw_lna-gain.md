# kw_lna: preamp gain below its budget

The preamp gives 14.0 dB at tt and 13.3 dB at ss_hot into the detector input (nf bench, gain_db), against budgets of 18 dB and 16 dB. With I*RL held near 0.55 V for headroom, the low-frequency gain is (gm/Id)*I*RL, and the 100 um MCS reaches gm/Id of about 13 at 1 mA, which is 17 dB before any loss. The output conductance of MCS at L = 0.13 um costs about 0.9 dB at the cascode source, the pole of RL with 0.43 pF at OUT costs 1.3 dB at 400 MHz, and the CIN divider 0.5 dB.

A wider MCS has more gm/Id, but its Cgs and twice its Cgd sit on RFIN and take the same gain back from the match. The sweep below was run on a parametrised copy of the cell with 0.35 pF standing in for the detector, IB taken as 0.2 V over an rppd R1, and C_m retuned at tt for each width. The column ant_rf is the gain from the available antenna voltage (Vs/2) to OUT, which is what the detector sees.

| MCS width | gain_db tt | match_db tt | ant_rf tt | nf_db tt | nf_db ss_hot |
|---|---|---|---|---|---|
| 60 um | 12.6 | 19.6 | 32.7 | 3.4 | 3.9 |
| 80 um | 13.6 | 18.9 | 33.5 | 3.6 | 4.0 |
| 100 um | 14.3 | 18.3 | 34.0 | 3.7 | 4.2 |
| 130 um | 15.0 | 17.2 | 34.2 | 4.0 | 4.5 |
| 160 um | 15.5 | 16.0 | 34.1 | 4.4 | 4.9 |

ant_rf is flat within 0.7 dB from 80 um up while NF rises, so we kept 100 um. With the real detector input (327 fF and 6.5 kohm at tt) the nf bench prints ant_rf_db of 33.8 dB at tt and 33.0 dB at ss_hot, so RF at the detector is about 3.7 dB below the 37.5 dB that the -58 dBm detector budget assumes. Width alone cannot close this gap.

Later the detector's pair gates were returned to VSS through 10 kohm instead of 50 kohm, for noise (kw_det-gate-noise.md). Those resistors sit across the preamp output at 400 MHz beside its 540 ohm load, and the gain fell to 13.8 dB at tt and 13.0 dB at ss_hot (run `signoff run signoff/kaowake.toml`, schematic).

## Second attempt: lighter gate bias on the detector

The detector's four gate bias resistors sit across the preamp output at 400 MHz through their coupling caps. At 20 kohm each (run `nf` and `noise` at ss_hot and ss_cold, schematic) gain_db rose from 13.09 to 13.35 dB at ss_hot, but the detector noise at ss_cold rose from 171 to 236 uV against the 150 uV of det_noise, because the resistors' 4kTR grows with R while their corners stay in the band. The noise later forced RGA and RGB down to 5 kohm (kw_det-noise-at-150mv.md), which costs about 0.2 dB of preamp gain.

## Third attempt: a lighter detector input and a larger load

Two more changes were tried at ss_hot, the worst corner (runs `nf`, `det` and `op`, schematic). With the pair's coupling caps CPA and CPB at 0.3 pF instead of 0.6 pF, gain_db rose from 12.85 to 12.98 dB and the RF at the detector from 17.09 to 17.34 mV, but less of it reached the pair's gate and det_mv fell from 1.05 to 1.00 mV. With RL 6% larger, gain_db rose to 13.14 dB, but MCAS came within 92 mV of its edge (op_edge holds 100 mV).

## Why 16 dB is out of reach

The gain at 400 MHz is (gm/Id)*(I*RL) less the losses at the output. I*RL is held by the headroom of MCS and MCAS at ss_hot, where both sit near 100 mV from their edges, and gm/Id is about 11 at ss_hot for the 100 um device. That gives about 16 dB before the output pole (RL with about 0.45 pF of MCAS drain, wiring and the detector input, 1.3 dB at 400 MHz), the output conductance of MCS (0.9 dB) and the detector's gate bias resistors (0.4 dB). A wider device or a larger load each trades against the match or the headroom, as the three attempts show, and an on-chip inductor is outside the project's device list. The row stays out of reach with 12.88 dB at ss_hot (14.26 dB at ff_cold, run `nf`).
