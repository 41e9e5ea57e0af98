# Detector output at -58 dBm: sizing for conversion

The first cut gave 0.74 mV at A - B at ss_hot for -58 dBm (run `det`, ss_hot, schematic), against the 1.0 mV that the AC-coupled decision needs at every corner and crossing. The loads must keep 100 mV between Vov and Vds at ss_cold (op_edge), and the mismatch samples of the load bench must stay under 6%. Within those rows we moved four things: the loads' W/L, the bench's V, the loads' area, and the pair's gain.

## What moves the output

The loads are fed by current, so a rectified current in MLA shows up at A as a DC step of Vd equal to the current over g_ds = beta*(Vov - V). The loop sets Ron, not beta, so raising W/L lowers Vov - V/2 at every corner, and the output rises steeply, but the ss_cold margin falls with it. Raising V at a fixed margin helped more than we expected from the small-signal form, because the load's gate transconductance is beta*V and the drain swing that it mixes with grows with it.

Each step below was run with `signoff sim signoff/kaowake.toml det op --corner ss_hot,ss_cold` on the schematic, with W/L retuned so that the loads sit near 105 mV from the triode edge at ss_cold.

| Step | V | Load unit | Load margin ss_cold | det_mv ss_hot | det_mv ss_cold | Limiting row |
|---|---|---|---|---|---|---|
| first cut | 125 mV | 2/1 | 119 mV | 0.74 | 5.25 | none |
| 1: W/L up | 125 mV | 2.15/1 | 109 mV | 0.81 | 5.93 | op_edge |
| 2: V down | 100 mV | 2.88/1 | 110 mV | 0.57 | 3.43 | op_edge |
| 3: V up | 150 mV | 1.71/1 | 105 mV | 1.09 | 9.26 | op_edge |
| 4: V up | 175 mV | 1.35/1 | 108 mV | 1.28 | 11.25 | baseband input (xbb.xmio) 88 mV from its edge at ss_hot |
| 5: V up | 200 mV | 1.11/1 | 109 mV | 1.48 | 12.71 | xbb.xmio 67 mV at ss_hot, 87 mV at ss_cold |

V = 150 mV is the highest value that keeps every device of the preamp, the core and the present baseband 100 mV from its edge. A baseband whose input pair takes a higher common mode would let V rise to 200 mV for about 35% more output.

## Load area against conversion

Longer loads at the same W/L match better, but their gate capacitance sits on the preamp output through CGA. At V = 150 mV (runs `det` at ss_hot and `load` with 20 samples at tt):

| Load unit | RF at the detector, ss_hot | det_mv ss_hot | worst of 20 load samples, eight MR units |
|---|---|---|---|
| 1.72/1 | 17.5 mV | 1.09 | 5.9% |
| 2.15/1.25 | 16.4 mV | 0.87 | 5.4% |
| 2.58/1.5 | 15.2 mV | 0.64 | 5.0% |

A smaller CGA (1.35 pF) with the 1.25 um unit gave 0.82 mV, so trading coupling for preamp load does not win it back. We kept L = 1 um and took the mismatch from MR and the op-amps instead (kw_core-load-mismatch.md).

## Pair gain

Twelve units a side in place of eight (pair 60/0.5, tail 24 units, degeneration 200 ohm) gave 0.96 mV at ss_hot, because the extra gate capacitance took 1.3 mV of RF. Half the degeneration (RSA and RSB at 150 ohm) gave 1.18 mV against 1.11 mV, 7%, and brought the ss_cold edge to 103 mV; we kept 300 ohm, since 7% does not close the crossing below and less degeneration lets the pair's offset move the loads' currents more.

## Result

The design keeps V = 150 mV, eight load units of 1.72/1 a side and twelve MR units, with RGA and RGB at 5 kohm for noise (kw_det-noise-at-150mv.md) and A2's degenerated mirror (kw_core-load-mismatch.md). The det bench gives (schematic, -58 dBm):

| Run | det_mv | rf_mv |
|---|---|---|
| tt | 2.65 | 18.66 |
| ss_hot | 1.08 | 17.14 |
| ss_cold | 9.17 | 19.15 |
| ff_cold | 5.94 | 19.96 |
| ff_cold at 85 C and 1.08 V (ff MOS, bcs passives) | 0.65 | 16.90 |
| tt at 85 C and 1.08 V | 0.83 | 16.81 |
| ss_hot at -20 C and 1.32 V (ss MOS, wcs passives) | 10.61 | 20.50 |

det_out is met at the four corners. At the hot, low-supply crossings it is not: the bcs rppd lowers Ron = V*R1/VREF and with it raises Vx, on top of the low mobility at 85 C, and the first cut gave 0.47 mV there.

## Attempts at the ff MOS, bcs, 85 C, 1.08 V crossing

Each was run with `signoff sim signoff/kaowake.toml det --corner ff_cold --at temp=85 --at vdd=1.08`, schematic.

| Attempt | det_mv | Why it was not kept |
|---|---|---|
| 1: V at 150 mV and load unit 1.72/1 (the design) | 0.65 | kept; op_edge at ss_cold holds W/L |
| 2: V at 200 mV, load unit 1.11/1 | 0.75 | the baseband's input devices come within 67 mV of their edge at ss_hot |
| 3: half the pair's degeneration (RSA, RSB 150 ohm) | 0.67 | 5%, and the pair's offset moves the loads' currents more |

The crossing stays short with 0.65 mV. Closing it needs the loads' Vx to stop following the rppd and the mobility, for example a loop that sets V itself in proportion to the unit's overdrive, which is outside the present architecture.

## On the extracted core

With kw_core simulated as extracted (capacitance only, the other cells as schematics),
the det bench at -58 dBm gave (runs `signoff sim signoff/kaowake.toml det --corner C`
with kw_core as drawn at commit 47ccca9):

| Corner | det_mv extracted | rf_mv extracted | det_mv schematic | rf_mv schematic |
|---|---|---|---|---|
| ss_hot | 0.986 | 16.68 | 1.08 | 17.14 |
| ss_cold | 7.66 | 18.60 | 9.17 | 19.15 |

Cause: the drawn RF net and the coupling capacitors' bottom plates add wiring
capacitance at the pair's and the loads' gates. RF at the gates falls by 2.7% at
ss_hot; the detector squares it, and the load gates lose a little more through their
own coupling divider, so the output falls by 9%. det_out misses at ss_hot by 1.4% and
stays on signoff/pending with 0.986 mV. The three attempts above (loads' W/L, V,
degeneration) were made on the schematic; none has been repeated on the extracted core.
