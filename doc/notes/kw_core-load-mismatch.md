# Tuned loads over 6% in mismatch after the load bench change

When the load bench was changed to hold kw_core alone, the 20 mismatch samples at tt drew new values, and one sample reached 9.1% against the 6% limit, with a sigma of 2.3% over the samples (run `load`, tt, 20 samples, schematic). The detector's new sizes (kw_det-conversion-attempts.md) move the loads closer to the triode edge, which makes them more sensitive to every error of the replica, so the fix had to hold for both.

## Where the error comes from

The bench prints MR's drain voltage, its current and R1's current beside the error, so the errors of the replica can be read sample by sample. In the first cut the largest share was A2's offset, which moves MR's Vds off V directly: 2.1 mV sigma, 1.7% of V. Then came the mirror between MP0 and MPR (1.2%), A1's offset (0.9%) and the threshold mismatch between MR and the loads. A current-fed triode load turns a threshold step into a drain step of dVth*V/(Vov - V), so this last share grows as the loads near the edge.

Turning off the mismatch of the op-amps' devices (mm_ok=0 on the instance) brought the sigma from 2.3% to 0.8%. Note that mm_ok=0 can change the draws of the devices elaborated after it, so such runs rank the groups but do not split the sigma exactly.

## Fixes

1. A2's mirror M3 and M4 went from 8/2 to 12/3. Its share of A2's offset falls with the area, while W/L 4 keeps Vgs low for the input. Longer devices (24/6 and 32/8) halved A2's offset again but left the diode M3 90 mV from its edge at ss_hot (op_edge), and 32/8 cost 15 degrees of replica phase margin.
2. CC went from 2 to 3 pF. With the larger mirror the replica loop had 57 degrees at ss_cold and the V-to-I loop 27 to 38 degrees with a 32/4 input pair. At 3 pF they have 67.8 and 68.5 degrees at their worst corners.
3. V went from 125 to 150 mV, which shrinks every offset relative to V.
4. MR went from four units to twelve, fed by twelve mirror units (MPR 96/1), with MXR and RXR scaled to its current. MR's own threshold error falls with its area, at 160 uA more supply current than the first cut's four units.
5. M3 and M4 got 5 kohm of rppd in their sources (25 mV at 5 uA), which divides the mirror's share of the offset by about 1.7 without the long devices' loss of Vgs. M6 is left without it, and the 25 mV that X then lacks costs under 0.2% of load error at the corners. With 10 kohm the worst sample fell a little further, but M4 came within 95 mV of its edge at ss_hot, and 10 kohm under M6 as well cut the phase margins to 35 and 38 degrees.

Two changes did not help and were dropped. A 32/4 input pair in A1 and A2 left the offset unchanged (the mirror dominates) and cut the V-to-I phase margin to 27 degrees at 2 pF. Two or four MP0 units with R1 scaled down to match left the worst sample at 5.5 to 5.6%.

Before step 5 the worst of the 20 samples was 5.38% (sigma 1.44%). With it the worst is 2.97% (sample 20) with a sigma of 0.79% (run `load`, tt, 20 samples, schematic), and 3.97% with a sigma of 0.97% for another draw of 20 (`--seed 2`). load_error at the four corners is 0.01 to 0.11%, replica_pm is 60.9 degrees at ss_cold and bias_pm 67.7 degrees at ff_cold.

## What is left

Longer loads would bring the worst sample down further (4.9% with 2.15/1.25 units and sixteen MR units before step 5), but their gate capacitance loads the preamp, and the detector output at ss_hot falls to 0.87 mV. Note that adding or moving devices in the netlist changes every later draw, so a single worst sample moves by a percent or so between otherwise equal netlists; the sigma is the steadier figure.
