# Chain run over its time limit on the extracted core

With kw_core's layout key in signoff/kaowake.toml, the chain58 bench at tt (-58 dBm) and the
det bench at ss_hot stopped at the benches' 10 minute limit, and so did blank at -20 dBm.

Cause: the extracted core holds 232 devices against the schematic's 53. The drawn arrays
give every unit and dummy of MR, MLA, MLB and the pair its own instance, and each long rppd
resistor is drawn in segments. The simulator's time per step grew by about the same factor,
and eight runs shared the eight cores.

We tried a 100 ps maximum step for the chain (25 points a 2.5 ns RF cycle). It ran 1.7
times faster, but it read a one at -58 dBm 13% low at the comparator inputs: 15.43 mV
against 17.71 mV at 50 ps, 2.49 us into the run (chain deck cut at 3 us, tt, extracted
core). The gear integration loses amplitude of the RF at the detector, and the detector
squares it. The quiet level agreed within 0.01 mV.

Fix: chain and wake keep the 50 ps step, and the time limits of the long benches were
raised (chain, chain58 and det to 40 minutes, blank to 40, wake to 60, startup to 30). A
chain run at tt on the extracted core takes about 19 minutes with seven other runs on the
machine.
