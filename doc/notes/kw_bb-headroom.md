# kw_bb: pair headroom at 0.3 V out

The pair's Vsd is its Vsg less the 0.175 V between the outputs (0.3 V) and the inputs (0.125 V). Near weak inversion Vdsat stays at 0.12 to 0.15 V, so Vsg has to reach about 0.4 V for a 100 mV margin. A wide pair helps gm/Id and gain but lowers Vsg. The first sizing (192/1, bulks on their own sources) left 72 mV at tt and 29 mV at ss_hot in the bbtrip operating point.

With W/L = 96 (192/2 for offset), the bulks at VDD and RL = 10 kohm, the smallest Vds - Vdsat over every kw_bb device is the pair's, as below (operating point of the bbtrip circuit with INP = INN, IB = 20 uA, ITH = 1.75 uA). The EN switches sit at least 278 mV below their threshold.

| Corner | Pair Vds - Vdsat (mV) | Tail Vds - Vdsat (mV) |
|---|---|---|
| tt | 184 | 366 |
| ss_hot | 133 | 219 |
| ss_cold | 220 | 224 |
| ff_cold | 217 | 521 |
| ff, bcs, 85 C, 1.08 V | 108 | 311 |

In the receiver IB comes from VREF/R1, so the output common mode stays at 0.3 V instead of moving with RL as in the bench (0.28 to 0.34 V).

## The bias of the leaks and of the output level

The op bench prints the margin of the baseband's bias devices to its log (extracted
core, `signoff sim signoff/kaowake.toml op --samples 0`, 2026-12-25), in mV:

| Device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| MKD | 176 | 157 | 238 | 183 |
| MK1, MK2 | 127 | 86 | 138 | 162 |
| MBK | 647 | 504 | 525 | 790 |
| MIR | 590 | 402 | 458 | 773 |
| MIL | 166 | -72 | -44 | 412 |

MIL, the pMOS that feeds MLR, the diode that sets the gate of the leak chains, leaves
saturation at both slow corners: MLR's gate-source voltage at 10 um length, stacked on
REFL, takes VGL within a Vdsat of VDD. MIL then passes less than its share of ITH, and
MLR's gate and with it the leak chains' gates sit a little lower than designed. The leak
rows do not see it: bb_leak is met at the four corners and at the slow, cold, high-supply
crossing (579.7 us at ss_cold_high, doc/crossings.md). A shorter MLR would return MIL to
saturation; it is not changed, since the leak's time constant is the quantity the rows
hold and it is met.
