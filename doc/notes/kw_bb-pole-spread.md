# kw_bb: the 4 to 5 MHz pole window

The output pole is 1/(4 pi RL CF) plus the pair and comparator capacitance. Both RL (rppd) and CF (cap_cmim) move by 10% in the same direction at the slow and fast corners, so RL*CF spans 0.80 to 1.22 of typical, a ratio of 1.52. The window of 4 to 5 MHz is a ratio of 1.25, so no CF puts every corner inside it.

We place the slow corners just above 4 MHz, since the lower edge guards the intersymbol interference of the decision, and accept a wider noise bandwidth at the fast corner. bbtrip gives pole_mhz = 4.21 (ss_hot), 4.28 (ss_cold), 5.09 (tt) and 6.24 (ff_cold). A tighter window would need a time constant that does not follow the absolute rppd and MIM values, such as a switched-capacitor resistor clocked from CLK.

## After the coupling

With the AC-coupled decision the pole falls inside 4 to 5 MHz at the four corners:
bbtrip gives pole_mhz = 4.59 (tt), 4.36 (ss_hot), 4.34 (ss_cold) and 4.83 (ff_cold),
schematic. About half of the pole capacitance is now kw_cmp's preamp input seen through
C_c (0.7 pF per side), CF is 13 um square (0.25 pF) and RL is 30 kohm. The preamp's
input capacitance is mostly Miller capacitance of its pair, which grows with the
preamp's gain, and that gain is highest at the cold and fast corners, where RL and CF
are lowest. The two spreads partly cancel.

The crossing of ff MOS with bcs passives at 85 C and 1.08 V gives 5.36 MHz (bbtrip,
schematic), because there the preamp's gain is low while RL*CF is at its lowest. That
crossing is kept as row bb_pole_high_crossing.
