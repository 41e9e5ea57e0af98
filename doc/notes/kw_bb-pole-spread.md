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

## The slow, cold, high-supply crossing

`make crossings` ran bbtrip at ss MOS, wcs passives, -20 C and 1.32 V and gave a pole of
3.69 MHz, 8% under bb_pole_low (4.11 MHz at ss_cold with 1.08 V; run
`signoff sim signoff/kaowake.toml bbtrip --corner ss_cold --at vdd=1.32`, gain 9.38
against 9.22 at 1.08 V). The higher supply raises the gain of kw_cmp's preamp and with it
the Miller part of its input capacitance, which the baseband sees through C_c. Over the
crossings the pole now spans 3.69 to 4.81 MHz, 1.30:1, more than the 1.25:1 of the
window, so no CF puts all of them inside it.

The case is kept as project row bb_pole_low_crossing (ss_cold at 1.32 V) and stands on
signoff/pending with 3.69 MHz. No attempt on it has been made yet. The ways open are
those above: a pole that does not follow the supply, by a preamp input capacitance that
does not grow with its gain (a cascoded or source-follower input in kw_cmp), or a time
constant that does not follow the absolute rppd and MIM values.
