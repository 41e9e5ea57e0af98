# Chain: transient tolerance and maximum step

The chain deck runs `tran 1n 10.1u 0 50p` under the project's global options
`method=gear reltol=1e-4`. We measured two looser settings on the deck with the release
of the zeroing (note "Chain: the release of the zeroing"). Each variant is the same deck
with one line changed, run side by side with the deck as it stands so that the wall times
compare:

- r3: a deck-level `.options reltol=1e-3` after the includes. In run.sp it stands after
  signoff's `.option seed=1 method=gear reltol=1e-4`, and ngspice takes the later value
  (a small test deck with both lines ran 1,141 points against 3,221 with the first line
  alone). In the chain runs it changed the point count and the levels, so it took effect.
- s100: a maximum step of 100 ps.

Runs: `signoff sim` of bench chain at tt (`--samples 0 --at pdbm=-50`) and of bench
chain58 at ss_hot and at tt (-58 dBm), on 34299b3's circuits with the chain deck of this
change, kw_core extracted (capacitance only) and the other cells' schematics, one core a
run. The variants of one bench and corner started together. Six to eight simulations
shared the eight cores throughout (6.8 on average over the ss_hot runs and 6.7 over the tt
runs at -58 dBm, sampled once a minute). Wall time is the run folder's run.log time less
its run.sp time. A repeat of the deck as it stands at tt and -50 dBm (71ad80c, three runs
side by side while about twelve simulations shared the machine) took 1,881 s against 1,864
s, so the load moved the wall time by about 1%. The lowest one is the smallest comparator
input difference at the decision of a one.

| Variant | Bench, corner | RF (dBm) | bit_errors | margin_mv | Lowest one (mV) | Points | Wall time (s) |
|---|---|---|---|---|---|---|---|
| as it stands | chain, tt | -50 | 0 | 3.6307 | 156.249 | 205,232 | 1,864 |
| r3 | chain, tt | -50 | 0 | 3.6307 | 156.024 | 203,085 | 1,752 |
| s100 | chain, tt | -50 | 0 | 3.6305 | 136.049 | 113,665 | 1,199 |
| as it stands | chain58, ss_hot | -58 | 0 | 3.9815 | 4.080 | 204,508 | 1,742 |
| r3 | chain58, ss_hot | -58 | 0 | 3.9114 | 3.911 | 203,085 | 1,604 |
| s100 | chain58, ss_hot | -58 | 0 | 3.3132 | 3.313 | 112,701 | 1,163 |
| as it stands | chain58, tt | -58 | 0 | 3.6307 | 16.839 | 205,135 | 1,737 |
| r3 | chain58, tt | -58 | 0 | 3.6307 | 16.401 | 203,085 | 1,603 |

Every variant made the same decisions.

The 100 ps step reads the ones 13% low at tt (136.0 against 156.2 mV) and 19% low at
ss_hot, where they set margin_mv (3.31 against 3.98 mV, 17% less). That is the loss of RF
amplitude at the detector under gear integration that the note "Chain run over its time
limit on the extracted core" found in a 3 us run, and margin_mv at -50 dBm hides it only
because the zeros set it there. With no explicit maximum ngspice would take 1 ns, two and
a half points an RF cycle, so that variant was not run.

reltol 1e-3 saves few steps, because the 50 ps maximum sets most of them (10.1 us at 50 ps
is 202,000 points). It ran 6% faster at tt and -50 dBm and 8% faster at -58 dBm. It lowered
the ones at -58 dBm by 0.44 mV at tt (2.6%) and by 0.17 mV at ss_hot (4.1% of their
distance from the trip), where they set margin_mv and took it down by 1.8%. The margin
figure stays within 2%, but the ones at ss_hot and -58 dBm are the weakest decisions of
the receiver, and 4% of their margin is not worth 7% of run time.

Neither was kept.

## Trapezoidal integration at 100 ps

Gear's loss at 100 ps is numerical damping of the carrier, which the trapezoidal rule does
not have. A deck-level `.options method=trap` with the 100 ps maximum step (t100) was run
against the deck with gear at 50 ps (g50), both on the merged copy of the extracted core
(doc/notes/kw_core-reduced-netlist.md) and the other cells' schematics, bench chain at
-58 dBm (`signoff sim` with `--at pdbm=-58`), on the deck of this note with the one line
and the step changed, each pair started together, seven to ten simulations on the eight
cores:

| Variant | Corner | RF (dBm) | bit_errors | margin_mv | Points | Wall time (s) |
|---|---|---|---|---|---|---|
| g50 | ss_hot | -58 | 0 | 3.9815 | 204,520 | 1,127 |
| t100 | ss_hot | -58 | 0 | 3.9819 | 104,102 | 560 |
| g50 | tt | -58 | 0 | 3.6307 | 205,140 | 1,062 |
| t100 | tt | -58 | 0 | 3.6301 | 104,540 | 581 |

The decisions are the same and the margins agree within 0.02%, with the ones setting the
margin at ss_hot, in half the time. The chain deck now runs trap at 100 ps, and so do the
wake deck (the same receiver and carrier; its rows were not compared on their own) and the
blank deck. The blank deck at ss_cold with trap at 100 ps gave open_mv 48.559, leak_mv
1.0201e-4, blank_db 113.55 and release_uv 5.9345 in 139 s, against 48.700, 1.0232e-4,
113.55 and 5.9324 with gear at 25 ps in 1,412 s (Magic's unmerged core for the latter);
gear at 100 ps there read open_mv 43.23, 11% low. The model's level deck, which gives the
det_out row, stays at gear and 25 ps: trap at 100 ps moved det_mv at ss_hot by 0.8%
(0.99936 against 0.99127 mV) and rf_mv by 0.2%, and the run is short (134 s).

