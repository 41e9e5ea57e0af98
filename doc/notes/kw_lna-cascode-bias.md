# kw_lna: cascode gate bias

The cascode gate VCAS must sit at the Vgs of MCAS plus about 0.28 V for MCS, which is 0.9 V at ss_cold, while VDD may be 1.08 V. The first version fed a resistor and a diode from a pMOS mirror of IB, and that pMOS kept only 0.015 V (ss_hot) and 0.054 V (ss_cold) over its Vdsat. Putting the level shift in series with IB instead would lift the IB pin to about 0.9 V and leave kw_core's mirror output without headroom. A resistor needs no headroom, so the stack is now fed from VDD through RCAS and the EN switch MSW.

A resistor feed makes the stack current follow VDD (9 uA at ss_cold, 29 uA at ff_cold). With a resistor and one diode as the stack, the MCS drain then sat at 0.24 V at ss_cold and 0.42 V at ff_cold, which left MCAS 0.09 V over Vdsat at ff_cold. Two stacked diodes at low current density (MCB1, MCB2) move less with VDD and follow the Vgs of MCAS over process and temperature. With the detector's own bias current the smallest distance from the edge of saturation is now 0.136 V at ss_cold and 0.116 V at ff_cold (0.102 V at ss_hot).

VCAS also needs a solid AC ground. With 1 pF on it, Cgd of the cascode let OUT lift VCAS to half the RFIN amplitude at 400 MHz (an earlier 160 um version), which cost gain and added input conductance. CCAS is 4 pF, and VCAS now carries 23 dB less than RFIN.

With the replica cascodes in kw_core the preamp's IB moved a little, and the
operating-point bench (run `op`, ss_hot, schematic) put MCS 97.7 mV from the
edge of saturation. The headroom left to MCS and MCAS together is only about
200 mV at ss_hot, so we took RL down by 4% (about 540 ohm) and made MCB1
slightly narrower than MCB2 to share it. Both are now above 100 mV at every
corner; the gain at ss_hot dropped from 13.26 to 13.22 dB.

At the crossing of ss MOS with bcs passives (85 C, 1.08 V) MCS sat 98.0 mV from the
edge and MCAS 114.7 mV, so MCB1 went from 2.35 to 2.05 um, which lifts VCAS by about
6 mV. The op bench now gives MCS 103.9 and MCAS 104.8 mV there, and 108.3 and 109.6 mV at
ss_hot, where MCS had 102.3 mV (runs `op` at the four corners and the four crossings,
sweeps/crossings.toml, extracted core, 2026-12-26). The preamp's current rose by 0.6%
and its gain at ss_hot from 12.65 to 12.70 dB (run `nf`). At ff MOS with bcs passives,
85 C and 1.08 V, MCAS falls from 46.0 to 33.4 mV, a crossing that already misses
op_edge by far (doc/notes/kw_rx-crossings.md).
