# Chain: the release of the zeroing

The chain deck (benches/chain.sp, benches chain and chain58) now starts inside the
zeroing. Its operating point is solved with kw_bb's delay node, xrx.xbb.dly, held by an
`.ic` at vdd/3 + 0.085 V, under the trip of the sensing inverter MS1/MS2. In that state
ZERO is high, the preamp is blanked, the switches hold the comparator inputs at the
references, so C_c holds what the baseband gives in that state, and the delay ladder
carries its charging current. When the transient starts, the node is let go and
rises through the ladder at its own rate, and ZERO falls 0.24 to 0.57 us into the run.

The chain, chain58, chain_strong and chain_mismatch runs therefore see what a release
leaves at the comparator inputs: the switches' channel charge on C_c, the kick of the
preamp's unblanking and what the detector and the baseband hold at that moment. Before,
the deck started from the enabled operating point, where C_c held the exact DC difference
and none of this appeared, so the mismatch samples tested only the comparator's offset.

The post script (kaowake/chain.py) prints zero_fall_us in every run. A run gives no
figures when ZERO is low at the start, never falls, or falls less than 0.5 us
(startup_release) before the first decision that it counts, at 1.376 us.

## The start value

The ladder (ten rppd segments) and CD form one RC, and the ladder's own capacitance is
so small that its inner nodes follow the delay node within nanoseconds. The operating
point with the node held gives the ladder the linear profile that it has in operation,
so the node crosses the trip with its real slope, (vdd - trip)/RC, and ZERO falls with
its real edge. An `.ic` on the inner nodes would change nothing and is not used.

The trip and the time constant come from a small deck of the inverter and the ladder
alone (the trip is the input at which ZA crosses vdd/2; the time constant is the 63% rise
of CD from 0 V). The fall of ZERO is from the chain runs at tt and ss_hot and from the
2 us runs at ss_cold and ff_cold (below).

| Corner | vdd (V) | Trip (V) | Start (V) | Under the trip (mV) | Ladder RC (us) | ZERO falls (us) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.507 | 0.485 | 22 | 10.6 | 0.333 |
| ss_hot | 1.08 | 0.463 | 0.445 | 18 | 12.9 | 0.384 |
| ss_cold | 1.08 | 0.472 | 0.445 | 27 | 12.7 | 0.569 |
| ff_cold | 1.32 | 0.547 | 0.525 | 22 | 8.5 | 0.239 |

The trip follows vdd/3 + 0.11 V within 7 mV at the four corners, which is why the start
is written from the corner's supply. A fraction of vdd alone would leave ff_cold
within a few millivolts of the trip or ss_cold late. With 40 mismatch seeds of the
inverter alone at tt the trip has a sigma of 3.4 mV (0.501 to 0.515 V), so the start
lies 6.5 sigma under it in chain_mismatch's samples. The first two of those samples
(`signoff sim signoff/kaowake.toml chain --corner tt --samples 2 --at pdbm=-50` on 71ad80c)
released ZERO at 0.379 and 0.336 us and sliced the word with no bit error, margin_mv
3.663 and 3.629 against 3.631 without mismatch. The other six were not run here.

## What the release leaves

Read 2 ns before each clock edge, as startup_release reads it, on the runs below (RF
off until 2 us). The first decision is at 1.376 us.

| Run | ZERO falls (us) | Before the release (mV) | Peak of the kick (mV) | Within 0.5 mV of the 1.87 us level (us after the fall) | At 1.374 us (mV) | At 1.873 us (mV) |
|---|---|---|---|---|---|---|
| tt, 2 us | 0.333 | -3.627 | 340 | 0.416 | -3.685 | -3.667 |
| ss_cold, 2 us | 0.569 | -3.942 | 244 | 0.430 | -3.982 | -3.945 |
| ff_cold, 2 us | 0.239 | -3.298 | 337 | 0.385 | -3.406 | -3.385 |
| ss_hot, chain58 | 0.384 | -3.981 | 359 | 0.365 | -4.045 | -4.031 |

The kick is the unblanking step described in the note "Start-up: the release's kick read
as A - B settling after ZERO". It peaks within the first clock period after the fall
(78 mV at the first clock instant at tt, 17 mV at the second) and is within 0.5 mV by
the fourth. At the first decision the inputs are within 0.04 mV of where they are half a microsecond
later.

## Margins before and after

Before is the deck of 34299b3, after is the deck with the release, both on 34299b3's
circuits. The zero and one columns are the comparator input difference at the decision
instants, as the post script reads it: the first zero and the lowest one.

| Bench, corner | RF (dBm) | bit_errors before | margin_mv before | First zero before (mV) | Lowest one before (mV) | bit_errors after | margin_mv after | First zero after (mV) | Lowest one after (mV) |
|---|---|---|---|---|---|---|---|---|---|
| chain, tt | -50 | 0 | 3.452 | -3.452 | 156.467 | 0 | 3.631 | -3.648 | 156.249 |
| chain58, ss_hot | -58 | 0 | 3.836 | -3.836 | 4.204 | 0 | 3.982 | -4.006 | 4.080 |
| chain58, tt | -58 | 0 | 3.452 | -3.452 | 16.996 | 0 | 3.631 | -3.648 | 16.839 |

At the enabled operating point the comparator inputs sat at the leaks' DC level, 0.18 mV
above the level that the switches store (-3.452 against -3.627 mV at tt). After the
release every decision starts from the stored level, so each bit reads 0.12 to 0.20 mV
lower than before: the zeros gain that much and the ones lose it. margin_mv is set
by the zeros in both decks and rose. The ones at -58 dBm and ss_hot lost 3% of their
distance from the trip (4.204 to 4.080 mV), which is the margin that the wake rate
depends on.

Runs: `signoff sim signoff/kaowake.toml chain --corner tt --samples 0 --at pdbm=-50`,
and chain58 with `--corner ss_hot` and `--corner tt`, for each deck, kw_core extracted
(capacitance only) and the other cells' schematics, one core a run, with six to eight
simulations sharing the eight cores. The 2 us runs are the same deck cut at 2 us, at
-50 dBm. The full word was not run at ss_cold and ff_cold, nor at -20 dBm (chain_strong).
The deck was committed as 71ad80c after these runs with its comment reworded, and the
run at tt without mismatch on 71ad80c gave the same figures as before it.
