# kw_cmp: kickback on the coupled inputs

The first trial of the AC-coupled chain put the StrongARM (input pair enlarged to
96 um2) straight on the coupled nodes. In bench `offset` at tt (schematic) the zeroing
stored the wrong level and every decision after ZERO fell was a one.

Cause: the StrongARM kicks its inputs at each clock edge, and on the coupled nodes the
kick has nowhere to go. The only path is through C_c into the baseband output, about
24 kohm, so the kick decays with RL*C_c = 0.5 us, four clock periods. Before ZERO fell,
the references themselves swung between -2.8 and -4.2 mV (nominal -3.6 mV) within each
clock period, because the kick current flowed through the switches into Rth, and
ZERO froze whatever phase it met. After the release OUTP - OUTN swung by +-17 mV
within each period and did not return by the next edge, so the decision depended on
the previous one.

Fix: a continuous preamp between the inputs and the StrongARM. A pMOS pair (96 um2
each, 20 uA tail from a resistor bias gated by EN) with 30 kohm rppd loads gives a gain
of about 6 and holds its inputs at a fixed bias, so the coupled nodes see only its
steady gate current and Miller capacitance. The StrongARM kicks the preamp outputs,
which settle through 30 kohm and 0.5 pF in about 15 ns. The first cut's StrongARM
(48 um2 pair, 0.87 mV sigma) sits behind the gain and adds about 0.15 mV. With the
preamp the same bench gives a kickback figure (largest step of OUTP - OUTN between the
instants 2 ns before consecutive edges, less the ramp) of 18 uV at tt, and the trip
point lies within 16 uV of the threshold over the gain.
