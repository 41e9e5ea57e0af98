# kw_bb: reaching a gain of 9

The first cut's pair gives a gain of 3.6 with RL = 10 kohm at a 0.3 V output level.
The output level cannot rise much, because the pair's drains must stay about 0.3 V
under its sources (kw_bb-headroom.md), so the gain is near (gm/Id)*I*RL with I*RL fixed
at 0.3 V. Even with no degeneration that is about 8 in weak inversion.

We kept the output level and let nMOS sinks carry part of each side's current, so RL
can grow while I*RL through it stays at 0.3 V. The steps, each run `bbtrip` at tt
(schematic), are below.

| Step | Tail | Sinks | RL | Gain |
|---|---|---|---|---|
| Sinks 15 uA, 12/2 um | 60 uA | 15 uA | 20 kohm | 5.8 |
| RL for 10 uA | 60 uA | 20 uA | 30 kohm | 7.7 |
| Tail 80 uA, sinks 24/2 um | 80 uA | 30 uA | 30 kohm | 7.8 |
| Sinks 36/6 um | 80 uA | 30 uA | 30 kohm | 8.9 |

The third step barely helped, which showed that the load, not gm, was short. At
L = 2 um and near weak inversion the sinks' output conductance was 14 uS, 71 kohm in
parallel with RL. At L = 6 um and W/L = 6 they sit in strong inversion (gm/Id about 10,
so their noise current stays under the pair's) with about 0.16 V of overdrive against
0.3 V at their drains. The pair runs at gm/Id of 15, so 1/gm (1.6 kohm) is still larger
than n*Rs (0.9 kohm). The gain therefore follows the MOS corner and temperature more
than the rppd ratio, from 8.8 to 9.7 over the four corners.
