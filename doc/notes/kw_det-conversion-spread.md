# Why the detector's output spreads 7:1 over the corners

The first cut gives 0.74 mV at A - B at ss_hot and 5.25 mV at ss_cold for -58 dBm (run `det`, schematic), a spread of 7.1:1. The RF at the detector input explains little of it (17.45 against 19.47 mV, 1.25:1 in the square). The rest is the detector's own conversion, and this note splits it into its parts.

## Three parts of the output

The RF reaches the detector through two coupling caps, CPA onto the pair's gate A and CGA onto MLA's gate. With the RF on both, the output holds three terms. The load rectifies its own gate drive (MLA's gate swing modulates its current, the drain swings, and the two multiply in the triode). The pair's RF current swings the same drain and multiplies with MLA's gate swing, which is the product the detector is built around. The pair also rectifies a little by itself.

tests/cases/det_split.sh separates them. It builds a copy of kw_core whose two coupling caps have their own inputs and runs a copy of the det deck three times at a corner: RF on both (mode 0), on the pair's gate alone (mode 1, CGA on VSS) and on MLA's gate alone (mode 2, CPA on VSS). The product is what mode 0 holds beyond modes 1 and 2. The preamp's load changes with each mode, so every figure below is the output over the square of the RF at the detector input, in mV per V squared.

    make netlists && tests/cases/det_split.sh ss_hot

First cut (runs `det_split` at each corner, schematic):

| Corner | RF, mode 0 | Output, mode 0 | All | Load alone | Product | Pair alone |
|---|---|---|---|---|---|---|
| ss_hot | 17.45 mV | 0.744 mV | 2.44 | 1.25 | 1.12 | 0.076 |
| tt | 19.00 mV | 1.674 mV | 4.63 | 2.59 | 1.95 | 0.090 |
| ff_cold | 20.32 mV | 3.444 mV | 8.34 | 4.93 | 3.30 | 0.109 |
| ss_cold | 19.47 mV | 5.254 mV | 13.86 | 7.86 | 5.74 | 0.256 |
| ss_cold / ss_hot | | 7.1 | 5.7 | 6.3 | 5.1 | 3.4 |

The load's own rectification is more than half of the output at every corner (51 to 59%), the product is 40 to 46%, and the pair alone is 1 to 3%. Both large terms spread about as much as the whole.

## Where the spread comes from

The tail feeds each load a fixed current, so a rectified current dI in MLA shows up as a DC step of its drain equal to dI over g_ds = beta*(Vov - V). For the square-law triode this gives

    dVd = -<vg*vd>/(Vov - V) + <vd^2>/(2*(Vov - V))

in which beta cancels. The drain swing vd is the load's own gate transconductance beta*V = I/Vx (with Vx = Vov - V/2) times vg, plus the pair's RF current, both into the drain impedance, which is close to 1/g_ds at 400 MHz. The loop fixes Ron = V/I, not Vx, and Vx follows 1/mobility. The op bench puts the loads 233 mV from the triode edge at ss_hot and 119 mV at ss_cold (Vx 296 and 182 mV).

- The first term goes as 1/(Vx*(Vov - V)*g_ds), which is 3.8 times larger at ss_cold than at ss_hot.
- The second term goes as 1/(Vx^2*(Vov - V)*g_ds^2) and grows faster still.
- A fit of the two terms to the load-alone column holds within 5% at all four corners; the first term alone, scaled to fit, is 50% high at ss_hot. The product column follows the first term with the pair's current in place of the load's own, within 20%; we take the rest to be the pair's transconductance, which is higher at cold, but no run separates it.

So the spread is the load's margin to the triode edge and its gate transconductance, both set by mobility through Vx, compounded by the drain impedance, which also grows as the load nears the edge. The first plan's 1/Vx alone gives 1.6:1 and misses most of it. Any lever that raises the output at ss_hot by moving Vx raises ss_cold more and takes the margin that op_edge holds there, which is why the output at ss_hot can rise by tens of percent and not by factors (kw_det-conversion-attempts.md).

## After the sizing

With V at 150 mV, the loads at 1.72/1 and RGA and RGB at 5 kohm (runs `det_split`, schematic, before A2's mirror was degenerated, which later raised the output by 2 to 3%):

| Corner | RF, mode 0 | Output, mode 0 | All | Load alone | Product | Pair alone |
|---|---|---|---|---|---|---|
| ss_hot | 17.09 mV | 1.053 mV | 3.61 | 1.85 | 1.65 | 0.106 |
| ss_cold | 19.10 mV | 8.920 mV | 24.45 | 13.78 | 10.23 | 0.440 |
| ss_cold / ss_hot | | 8.5 | 6.8 | 7.4 | 6.2 | 4.2 |

Every term rose by about half at ss_hot and by more at ss_cold, so the spread grew to 8.5:1, as the form above predicts for a lower Vx.
