# Attenuation low after the unit change

kw_att's shunt arm is 300 MR units. When the unit went from 2/1 to 1.72/1 and V from 125 to 150 mV (kw_det-conversion-attempts.md), each unit's on-resistance rose with V*R1/VREF, and the att bench gave 39.14 to 40.04 dB over the four corners (run `att`, schematic), off centre against the 40 dB aim though inside the row's 38.5 to 41.5 dB.

Cause: the shunt's resistance follows the unit's Ron, and R2 had been centred for the old unit. Fix: the shunt keeps its 300 units (516 um as 1.72 um fingers) and R2 goes from 7.05 to 7.4 um of rppd, about 5% more. The att bench now gives 39.55 dB at tt, 39.58 dB at ss_hot, 40.45 dB at ss_cold and 39.56 dB at ff_cold, with C_m at 0.68 pF.
