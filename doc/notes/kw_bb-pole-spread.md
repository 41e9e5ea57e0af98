# kw_bb: the 4 to 5 MHz pole window

The output pole is 1/(4 pi RL CF) plus the pair and comparator capacitance. Both RL (rppd) and CF (cap_cmim) move by 10% in the same direction at the slow and fast corners, so RL*CF spans 0.80 to 1.22 of typical, a ratio of 1.52. The window of 4 to 5 MHz is a ratio of 1.25, so no CF puts every corner inside it.

We place the slow corners just above 4 MHz, since the lower edge guards the intersymbol interference of the decision, and accept a wider noise bandwidth at the fast corner. bbtrip gives pole_mhz = 4.21 (ss_hot), 4.28 (ss_cold), 5.09 (tt) and 6.24 (ff_cold). A tighter window would need a time constant that does not follow the absolute rppd and MIM values, such as a switched-capacitor resistor clocked from CLK.

## After the coupling

With the AC-coupled decision the pole falls inside 4 to 5 MHz at the four corners and
at the fast, hot, low-supply crossing (bbtrip, schematic; figures in
kw_bb-coupling.md). RL is 30 kohm, CF is 7 um square (0.07 pF), and most of the pole
capacitance is now kw_cmp's preamp input (1.26 pF at tt) seen through C_c. That input
capacitance is largely Miller capacitance of the preamp pair, which grows with the
preamp's gain, and the gain is highest at the cold and fast corners, where RL and CF
are lowest. The two spreads partly cancel, so the pole spans 1.17:1 over the corners
and the crossing instead of 1.52:1.

The margin is small at both ends: 3% above 4 MHz at ss_cold and 3.5% under 5 MHz at
ff MOS with bcs passives, 85 C and 1.08 V. That crossing is kept as row
bb_pole_high_crossing. The cancellation depends on the preamp, so a change of the
preamp's pair or load needs CF retuned against both rows.
