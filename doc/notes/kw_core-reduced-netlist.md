# kw_core: the merged copy of the extracted core

Magic extracts every unit and dummy of kw_core's arrays as its own device, so the
extracted core holds 182 MOS against the schematic's 53, and the 400 MHz transients on it
set most of the whole run's time. `make netlists` therefore writes a merged copy,
build/extracted/kw_core_merged.spice, with `python3 -m kaowake.reduce`, and
signoff/kaowake.toml names it as kw_core's `extracted` netlist. signoff/kw_core.toml keeps
signoff's own extraction for DRC, LVS and its load_error row, and Magic's netlist is
written through that configuration (see below).

## What the merge does

MOS devices with the same model, gate, bulk, length and pair of drain and source nets, in
either order, become one device. Its w and ng are the sums, so each finger keeps the
unit's width, and its ad, as, pd and ps are the sums taken on the side where each unit's
terminal lies (a mirrored unit's ad goes to the merged device's source when its drain is
on that net). A MOS with all four terminals on one net is a shorted dummy and is dropped.
Every resistor, capacitor and other line is kept as written, as are the subcircuit header
and its port order. A line that cannot be read stops the script with its line number.

The kit's lv models divide cfrw, the outer fringe capacitance per um of finger width, by
ng. A device of ng fingers therefore holds 1/ng of the fringe that the same fingers hold
as separate devices, and two 5/0.5 um pMOS units merged into w = 10 um, ng = 2 lost 2.7%
of their gate capacitance (0.5 fF on each side). The script puts that difference back as
a capacitor from the gate to the drain and one to the source of each merged device
(Cfringe_NAME_d and _s), nmos 2e-16 and pmos 1e-16 F per um.

| Netlist | MOS | rppd | cap_cmim | Wiring capacitors | R to ground (1e15 ohm) |
|---|---|---|---|---|---|
| Magic's extraction | 182 (4 shorted dummies) | 44 | 6 | 540, 1,786.9 fF | 44 |
| Merged copy | 37 | 44 | 6 | 540, 1,786.9 fF, and 48 fringe restores of 119.8 fF in all | 44 |

The 37 devices were checked against their units in plain ngspice decks at tt (kit models
only, kept outside the project) for the pair (8 units, half of them mirrored), the tail
mirror (32 units) and MR (12 units). The DC drain, source and bulk currents agree to
seven digits, every terminal's AC current at 1 MHz and at 400 MHz agrees within 0.08%
(the gate's is the largest difference), and the pair's drain noise agrees to five digits
from 1 kHz to 100 MHz. The kit scales its gate tunnelling term iginvlw with 1/w of the
instance, so the DC gate current of a merged device differs by about 1% (tens to hundreds
of pA).

signoff accepts the copy. `signoff sim signoff/kaowake.toml load --corner tt --samples 20`
on commit bd088ff printed "Configured netlists" and the figures and nothing more about
kw_core, and netgen's report in the run folder (cells/kw_core/given/netgen.out) ends in
"Circuits match uniquely". A scratch copy with every capacitor removed was refused with
"is not an extraction of this cell: it holds 0 fF of wiring, under half of the 1787 fF
that Magic finds".

The op bench probes kw_core's devices by their extracted names, so `make netlists` now
writes its deck from the merged copy, where each probe maps to the merged device. At tt
(commit bd088ff) it gave op_edge 130.684 mV and op_load_vds 0.17509 mV on the copy,
against 130.684 mV and 0.17508 mV with its deck written from Magic's extraction.

## Mismatch

The kit draws the mismatch of w, l, delvto and factuo once per instance, so the units of
a merged device share one draw. The sigmas of delvto and factuo scale with
1/sqrt(w*l) of the instance, so a merged device spreads as the mean of its units would.
The sigmas of l (2 nm) and w (4 nm) are absolute, and a merged device keeps one unit's l
error where its units would average theirs. Every draw also moves, because the instances
are drawn in another order. load_error_mismatch (bench `load`, tt, 20 samples, commit
bd088ff, the same configurations as the chain runs below) on both netlists, with a second
draw of 20 (`--seed 2`):

| Netlist | Worst error_pct, seed 1 | Sigma, seed 1 | Worst, seed 2 | Sigma, seed 2 | 40 samples: mean, sigma |
|---|---|---|---|---|---|
| Merged copy | 5.187% (sample 5) | 1.32% | 4.825% | 1.21% | 2.27%, 1.25% |
| Magic's extraction | 4.967% (sample 10) | 1.22% | 3.445% | 0.89% | 1.95%, 1.06% |

Both meet the 6% limit. The merged copy reads the wider spread in both draws, which fits
the l error that its devices no longer average, though 40 samples do not settle it.
Without mismatch the
two agree: load_error is 0.14403% merged and 0.14404% unmerged, with MR's and the loads'
currents equal to five digits.

## Chain run, merged against unmerged

Both runs are `signoff sim CONFIG chain --corner tt --samples 0 -j 1 --out DIR` on
commit bd088ff (kw_core extracted, the other cells as schematics). CONFIG was
signoff/kaowake.toml for the merged copy and, for Magic's extraction, an uncommitted copy
of it without the `extracted` key. The two started 24 s apart (2026-12-26, 15:37) on an 8-core machine shared
with other simulations, with a load average of 5 to 11 over the runs, and the load runs
below took a third core in the first eight minutes. The time is run.log's modification
time less run.sp's.

| Netlist | Wall time | bit_errors | margin_mv | power_mw |
|---|---|---|---|---|
| Merged copy (build/sim-red-1) | 1,517 s | 0 | 3.45179 | 2.27160 |
| Magic's extraction (build/sim-unred-1) | 2,298 s | 0 | 3.45165 | 2.27160 |

The merged copy ran 1.52 times faster. A - B at the comparator inputs (cmpp - cmpn) of the
two runs differs by 12 uV at most over the 11 us, and DOUT is the same after the first
6 ns. Before that the unmerged run's operating point had left the comparator's latch
half-way (Q at 0.57 V) where the merged run's had set it, and the two operating points'
supply currents differ by 35 uA with it. The core's node voltages at the operating point
agree to five digits, except the pair's gates, which sit at 0.5 uV there and differ by
3 nV through the gate tunnelling current.

The same commands then ran the chain_strong row (-20 dBm at tt), each after its plain
run, so these two overlapped for only 20 minutes. The merged copy's took 2,033 s and
Magic's extraction's 2,763 s (1.36 times). Both gave 8 bit errors, the row's pending
failure, with margin_mv -399.59 merged and -400.18 unmerged and power_mw 2.36685 and
2.36680.

## Problems on the way

1. Cause: the first merge summed w and ng alone, and the merged pair lost 3.5 fF of fringe
   on each side of its gate, the tail mirror 12.4 fF. Fix: the fringe restores above.
2. Cause: with the `extracted` key in kaowake.toml, `signoff extract signoff/kaowake.toml
   kw_core` writes the project's copy to build/extracted/kw_core.spice, so the merge would
   have read its own output. Fix: the Makefile extracts through signoff/kw_core.toml,
   which has no such key and gives Magic's netlist byte for byte.
3. Cause: the planted fault mla_unit_dropped built the patched layout but not the merged
   copy, so its load bench would have read a stale or missing netlist. Fix: its build also makes
   build/extracted/kw_core_merged.spice. In a scratch copy with the patch, that build
   dropped five shorted dummies (the MLA unit drawn as one among them), and the load bench
   at tt read load_error 31.07% against 6%. The fault check of a whole run was not run.
