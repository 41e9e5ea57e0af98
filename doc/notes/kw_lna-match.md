# kw_lna: match gain below 20 dB

With C_m resonating the 150 nH coil, RFIN/ANT at 400 MHz is about Q(1 - w^2*L*C_RFIN)/(1 + Q*w*L*G_in), where C_RFIN is the pad plus the preamp input and G_in the preamp's input conductance. The preamp input is 175 fF and 0.033 mS at tt, so with the 0.2 pF pad the formula gives 18.2 dB, and the nf bench prints match_db of 18.4 dB at tt and 18.5 dB at ss_hot. Reaching 20 dB needs a preamp input well under 0.11 pF (a 60 um MCS, with 113 fF, gives 19.6 dB), which costs more preamp gain than it brings (see "kw_lna: preamp gain below its budget").

The coil is at the low end of its range on purpose. A larger coil has a larger Rp but needs less total capacitance at RFIN, which leaves too little for C_m to lift 50 ohm up to Rp. With C_m = 0.69 pF, ANT looks into 71 ohm with no reactance at tt, which is a 0.13 dB mismatch loss.

## Second attempt: C_m retuned for the blanking switch

The blanking switch on RFIN (kw_lna-blanking.md) adds about 15 fF there, and with C_m at 0.69 pF match_db fell to 18.06 dB at ff_cold. A sweep of C_m (run `nf` at tt, ss_hot and ff_cold, schematic) gave:

| C_m | match_db tt | match_db ss_hot | match_db ff_cold | nf_db ss_hot |
|---|---|---|---|---|
| 0.66 pF | 18.16 | 18.05 | 18.24 | 4.44 |
| 0.68 pF | 18.37 | 18.45 | 18.24 | 4.27 |
| 0.69 pF | 18.28 | 18.46 | 18.06 | 4.19 |
| 0.72 pF | 17.47 | 17.83 | 17.08 | 3.97 |

C_m is now 0.68 pF, 18.24 dB at ff_cold.

## Third attempt: a 165 nH coil

A larger coil has a larger parallel resistance (Q*w*L), which is what the voltage gain needs. With 165 nH (27.65 ohm for Q = 15) and C_m swept again, the best was 17.6 dB at every corner with C_m at 0.57 pF, and NF at ss_hot rose to 5.0 dB. At 0.53 pF it fell to 15.4 dB.

## Why 20 dB is out of reach

From 50 ohm, a lossless match into a parallel resistance Rp gives RFIN/ANT = sqrt(Rp/50) at best. Here Rp is the coil's Q*w*L (5.65 kohm at 150 nH) in parallel with the preamp's input and RBIAS (about 30 kohm), about 4.8 kohm, so the bound is 19.8 dB before any mismatch. A larger coil raises Rp, but the coil must also resonate with everything at RFIN: C_m's parallel equivalent (about 0.8 pF to lift 50 ohm to 5 kohm) plus the 0.2 pF pad and about 0.19 pF of kw_lna. That total wants a coil near 150 nH, and a larger coil detunes as the third attempt shows. 20 dB needs both a coil Q above 15 and less fixed capacitance on RFIN, which are the board's and the pad's, and it is recorded as out of reach with 18.26 dB at ff_cold (run `nf`).
