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

The case is kept as project row bb_pole_low_crossing (ss_cold at 1.32 V).

## Attempts and the fix

Each attempt ran bbtrip at the four corners (each with its rows' 85 C and 1.32 V runs)
and at the three crossings of sweeps/crossings.toml, kw_core extracted and the other
cells as schematics (`signoff sim signoff/kaowake.toml bbtrip --corner C` and `signoff
sim sweeps/crossings.toml bbtrip --corner X`, 2026-12-25). Lowest and highest pole over
those runs:

| Attempt | lowest pole | highest pole | ratio |
|---|---|---|---|
| the design before (CF 7 um square) | 3.49 MHz (ff_wcs_cold) | 5.09 MHz (ss_bcs_hot) | 1.46 |
| 1: CF 4.5 um square | 3.67 MHz (ff_wcs_cold) | 5.37 MHz (ss_bcs_hot) | 1.46 |
| 2: 40 fF from each preamp input to the drain that swings with it (CNP, CNN), CF 7 um | 4.21 MHz (ff_wcs_cold) | 5.56 MHz (ss_bcs_hot) | 1.32 |
| 2b: the same with 80 fF | 5.34 MHz (ff_wcs_cold) | 6.12 MHz (ss_bcs_hot) | 1.15 |
| 3: 80 fF and CF 12.4 um square (0.23 pF) | 4.13 MHz (ss_hot at 1.32 V) | 4.97 MHz (ss_bcs_hot) | 1.20 |

Attempt 1 only moves the window: the pole ratio stays 1.46, so the low crossing stays
under 4 MHz while ss_bcs_hot and bb_pole_high_crossing (5.05 MHz) pass 5 MHz.

Most of kw_cmp's input capacitance was the Miller charge of MG1's and MG2's
gate-drain capacitance, multiplied by a preamp gain that rises with VDD and at the cold
corners. A capacitor from each input to the preamp drain that swings in phase with it
cancels that charge, so the input capacitance hardly moves with the gain (attempts 2
and 2b). With 80 fF the pole spans 1.15:1 over the corners and crossings, inside the
window's 1.25:1, and CF then carries the pole down into the window (attempt 3).

Attempt 3 slices the -58 dBm word at ss_cold with no bit error (chain58, margin
3.76 mV) and passed every bbtrip row, but the whole sign-off run of its commit (`.ci/run`
on 671d154) failed cmp_decisions at ss_hot with two wrong decisions: 80 fF is more than
the gate-drain capacitance it cancels, so the preamp's input sees a negative Miller
part, and after a 50 mV step the preamp keeps enough memory to flip the next 1 mV
decision. On the cmp bench at ss_hot, 80 fF gives two errors, 60 fF and 40 fF none.

| Attempt | lowest pole | highest pole | ratio |
|---|---|---|---|
| 4: 60 fF (CNP, CNN 6.3 um square) and CF 11.8 um square (0.21 pF) | 3.88 MHz (ff_wcs_cold) | 4.89 MHz (ss_bcs_hot) | 1.26 |

Attempt 4 is the design. At the four corners the pole is 4.28 (tt), 4.09 (ss_hot), 4.18
(ss_cold) and 4.42 MHz (ff_cold); bb_pole_low_crossing (ss_cold at 1.32 V) gives 4.03
MHz and bb_pole_high_crossing 4.73 MHz, so every row is met, the low crossing by 0.7%.
Of the crossings outside the rows, ss_bcs_hot gives 4.89 MHz and ff_hot_low 4.73 MHz,
and ff_wcs_cold 3.88 MHz still misses (3.49 MHz before), so it stays on the
crossing_ff_wcs_cold line of signoff/pending. The cmp bench gives no wrong decision at
the four corners and the four crossings. Trip 0.389 to 0.470 mV and gain 7.52 to 9.55
over all of these runs. chain58 with 60 fF slices the -58 dBm word with no bit
error at the four corners, margin 3.04 (ff_cold) to 3.84 mV (`signoff sim
signoff/kaowake.toml chain58 --corner C` on 3e43748), and wake gives no bit error at tt,
after the EN restart at tt and at ss_hot (margins 4.56, 4.55 and 4.17 mV).

doc/crossings.md holds the crossings run made before this fix, and its bbtrip lines show
the older poles.
