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

Fix: a continuous preamp between the inputs and the StrongARM. Its pMOS pair runs at a
fixed bias from a 20 uA tail (a resistor bias gated by EN) into 30 kohm rppd loads, a
gain of 4 to 6, so the coupled nodes see only its steady gate current and its input
capacitance. The StrongARM kicks the preamp outputs instead, which settle through
30 kohm well within the reset half-cycle. Bench `offset` prints a kickback figure, the
largest step of OUTP - OUTN between the instants 2 ns before consecutive clock edges,
less the ramp's own step. It was 2.3 uV at tt with the first preamp (96/1 um), against
several mV before the fix. The sizes that set the offset are in kw_cmp-offset.md.
