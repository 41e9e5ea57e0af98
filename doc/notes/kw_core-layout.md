# kw_core layout

kw_core is drawn by one Magic Tcl script, layout/kw_core.tcl, from the kit's own
device generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). `make layout` runs it
into build/layout/, then layout/kw_core_gds.py adds the rppd EXTBlock that Magic leaves
out of its GDS and measures the substrate-tie distance and the wide-line spaces on the
written GDS. `make layout-png` draws doc/kw_core_layout.png from it.

## Floorplan

The core is a strip of 466 x 121 um (56,544 um2). Two device rows face a routing
channel between them:

| Region | Contents |
|---|---|
| Row A (below) | A1 and A2 (MT, M1 and M2, M3 and M4, M7, M6, MOFF, RZ), the mirror bank (MP0, MPR, MPL, MPN, MPT, MND, MNO) with MPT under the input pair, the pair replicas (RX0, MX0, RXR, MXR), the enable and bias devices with RB, R1 with its dummies |
| Channel | one Metal4 track a net (VSS has two), 49 tracks, 49 um high |
| Row B (above) | the Miller capacitors of A1 and A2, CGB, CGA, CPA and CPB side by side, RPA and RPB, RSA and RSB, the input pair, the MR, MLA and MLB array, RGA, RGB, RIA, RIB |

Every device has its own guard ring (substrate ring for nMOS and rppd, n-well ring for
pMOS), so the wells of MX0, MXR and the input pair are tied to their own bodies (X0,
XR and TAIL). Each terminal is strapped on Metal2 to a Metal3 riser beside its device,
and each riser ends with a Via3 on its net's track. The tracks are ordered so that
risers from the two rows can overlap in height only on the few nets both rows use
(row B's nets on top, shared nets, row A's nets below). VSS has a track for each row,
joined at the left end. Row B is moved along in 0.3 um steps until no riser meets
another; today it is moved by 1.2 um.

The supplies have 1.0 um tracks, the sources of MR, MLA and MLB and DMR 1.5 um
tracks, DA and DB 0.6 um tracks with 1 um gaps. RF, GA and GLA, which carry the
signal into the detector, are the top three tracks, side by side. DAK, DBK and DMRK
are Kelvin taps: they carry no current and bring the drain voltage from the middle
of the array to RIA, RIB and A2's input.

## Matching

| Devices | Arrangement |
|---|---|
| MR, MLA, MLB | 20 one-finger units of 2/1 in one row, a dummy at each end; the half pattern A B A B R B A B A R is mirrored, so the three groups share one centroid |
| MPA, MPB | each split in two halves of four fingers, placed A B B A |
| M1, M2 and M3, M4 of A1 and A2 | each split in two halves, placed A B B A |
| RSA, RSB | each split in two halves of 1 um width, placed dummy A B B A dummy |
| R1 | three segments of 25.7 um in series between a dummy segment at each end |

The dummies are tied to VSS on every terminal.

## Checks and figures

`signoff run signoff/kw_core.toml` (extracted core, capacitance only) gives zero DRC
errors, an LVS match, 1,378 fF of wiring capacitance and SIGNOFF PASS in about 8 s.
The layout fault tests/faults/array_dummy_wired.patch wires the two array dummies as
MLA units, and LVS catches it (W = 20 um against 16 um).

`make layout` prints these figures, measured on the written GDS:

| Figure | Value | Rule |
|---|---|---|
| Largest distance from N+ outside a well to a substrate tie | 2.44 um | 20 um (LU.b) |
| Smallest space beside a wide Metal4 line (run above 1 um) | 0.400 um | 0.24 um |
| Smallest space beside a wide Metal5 line (run above 1 um) | 1.800 um | 0.24 um |
| Metal1 to Metal3, and Metal5 wider than 10 um | no neighbour within 2 um | 0.22, 0.24, 0.6 um |

## Series resistance of the tuned devices

A capacitance-only extraction keeps the schematic's DC solution, so the script adds up
the resistance of the drain and source paths of MR, MLA and MLB from its own geometry
and writes build/kw_core_series.spice. It uses the typical figures of the kit's Magic
extraction rules (Metal1 110 mohm/sq, Metal2 to Metal4 88 mohm/sq, 17 ohm a
diffusion contact, 9 ohm a via cut). A unit's own path (contacts, stripe, Via1,
strap, Via2, riser, Via3) is about 31 to 37 ohm, most of it in the three single vias,
and it is nearly the same in every unit, so it cancels between MR and the loads to
first order. The track part is solved as a resistor line with the units' currents.
Each figure below is the group's mean drop over its total current:

| Group | Source (ohm) | Drain (ohm) |
|---|---|---|
| MR, 4 units | 8.476 | 8.822 |
| MLA, 8 units | 4.125 | 3.265 |
| MLB, 8 units | 4.794 | 3.691 |

benches/load.sp puts each source figure as a resistor in series with its probe (SR, SA,
SB). MR's drain drop is given to A2 as a current-controlled source that lowers its V by
rdr_series times MR's current, as A2 holds V at the Kelvin tap. The MLA and MLB drain
figures are added to the resistance read at OUTA and OUTB.

The series figures are typical ones. With the high-resistance figures of the same
rules (Metal1 135 and Metal2 to Metal4 103 mohm/sq, 22 ohm a contact, 20 ohm a via)
the groups roughly double (MR 17.1 and 17.5 ohm, MLA 8.4 and 7.4 ohm), and load_error
moves to 0.448% at tt and 0.618% at ff_cold (run `signoff run signoff/kw_core.toml
--only spec` with those figures in a copy of the script, extracted core), because the
units' own paths are alike in MR and in the loads.

## Load error on the extracted core

Run `signoff run signoff/kw_core.toml`, extracted core with the series include:

| Corner | load_error |
|---|---|
| tt | 0.422% |
| ss_hot | 0.202% |
| ss_cold | 0.334% |
| ff_cold | 0.587% |

The limit is 6%. Mismatch is not part of the drawn core's row. With 20 mismatch
samples at tt the worst sample is 4.76% on the extracted core (run `signoff sim
signoff/kw_core.toml load --corner tt --samples 20`) and 9.02% on the schematic (run
`signoff sim signoff/kaowake.toml load --corner tt --samples 20`). The worst samples
are those where A2's offset holds DMR furthest from V (about 120 mV against 125 mV),
a mechanism of the circuit that the layout does not change; another set of 20
samples of an earlier cut of this layout reached 6.70%. The schematic with the
series include gives 0.331% at tt without mismatch (run `signoff sim
signoff/kaowake.toml load --corner tt`, schematic). R1 reads 10,057 ohm at tt on the
extracted core against 9,985 ohm on the schematic, because each segment adds its own
heads; the load target follows R1, so load_error does not see it, but the bias current
is 0.7% lower.

## Detector output on the extracted core

The wiring of the nodes that carry RF takes detector output, so the layout was
judged with the detector bench as well: `signoff sim signoff/kaowake.toml det
--corner tt` in a copy of the project whose kaowake.toml gives kw_core its layout
(extracted core in the chain), against the same run on the schematic.

| Netlist | det_mv | rf_mv |
|---|---|---|
| Schematic, without wire estimates | 1.702 | 19.18 |
| Extracted, this layout | 1.441 | 18.54 |

The remaining loss is the wiring of RF (16 fF), GA (28 fF), GLA (67 fF) and DA
(64 fF). With the wiring capacitance of GA, GLA and RF taken out of an earlier
extraction, det_mv rose from 1.328 to 1.656 mV, and without that of DA and DB from
1.167 to 1.424 mV; without that of TAIL it did not rise. det_rf (rf_mv) is a row of
signoff/kaowake.toml, still judged on the schematic there.

## Resizing the detector

The detector's sizes stand in variables at the head of row B's section: pair_w,
pair_l and pair_fingers; unit_w, unit_l, mr_units and ml_units with
array_half_pattern (which must hold half of each count); rs_w, rs_l, rp_w, rp_l,
rg_w, rg_l, ri_w, ri_l; cp_size and cg_size. The series include and the riser
placement follow the new geometry by themselves.

## Failures on the way

1. Cause: LVS found no rppd, as Magic writes rppd without EXTBlock (111/0). Covering the
   heads only, as the kit's PCell does, was not enough, because Magic reads a
   resistor body only under EXTBlock. Fix: EXTBlock over each resistor's poly, 0.18 um
   beyond it.
2. Cause: VG and VSS were shorted where a VSS riser of row B lay on a VG riser of row A.
   With every track open to both rows, no shift of row B in 40 steps was free of
   clashes. Fix: the track order by row, a VSS track for each row, and the stepped
   placement of row B with a clash check.
3. Cause: LVS counted 22 nMOS and 39 pMOS against 16 and 21. The generator labels every
   source and drain stripe but the last, so the straps missed the last stripe of every
   multi-finger device. Fix: the stripes are taken from the first stripe and the pitch.
4. Cause: LVS found A2's D1 and X wired differently. A2 was drawn with its inputs
   swapped: kw_opamp's ports are INP INN, and A2 is DMR V. Fix: A2's M2 gate on DMR.
5. Cause: 99 pSD.i and 45 pSD.j errors. With gate contacts on the channel side only,
   the guard ring comes too close to the gate ends on the other side. Fix: gate
   contacts on both ends, the far row strapped for Metal2's minimum area.
6. Cause: M2.b, M2.c1, M2.d, M1.b and M1.d errors at the 0.5 um logic devices and at
   some pads. Two rows of the kit's gate pads leave 0.54 um, too little for a source
   and drain strap. Fix: under 1.6 um of finger width the gate via is our own, 0.2 um
   high, and the straps are 0.2 um high; via pads are long along their strap; the body
   tab is as wide as its via pad.
7. Cause: load_error on the extracted core was 1.03% at tt and 1.48% at ff_cold (run
   `signoff run signoff/kw_core.toml`). The drains were read at the far ends of their
   tracks (RIA, RIB and A2's input), up to 30 ohm a unit away from the units near the
   feed, and MR's drain path was lumped with its source resistor, which took 0.7 mV
   from MR's gate drive. Fix: Kelvin taps from the middle of the array (1.35% at
   ff_cold), then MR's drain drop on A2's V (0.49% at ff_cold).
8. Cause: with seven segments, R1 read 10,195 ohm at tt on the extracted core, 2.1%
   over the schematic. Fix: three segments, as tall as RB's, give 10,057 ohm.
9. Cause: the first layout gave det_mv = 1.127 mV at tt on the extracted core against
   1.702 mV on the schematic (run `signoff sim signoff/kaowake.toml det --corner tt`
   with the layout). DA and DB were neighbouring 1.5 um tracks (38 fF between them,
   in opposite phase), RF ran 330 um from CPA to CGA (60 fF), and GA and GLA were
   long tracks. Fix, one step at a time: the four detector capacitors side by side
   and MPT under the pair (1.167 mV), DA and DB apart between quiet tracks (1.309
   mV), RPA, RPB, RSA and RSB ahead of the pair so that DA runs straight into the
   array, DA and DB 0.6 um wide (1.328 mV), and RF, GA and GLA together at the top
   of the channel (1.441 mV). Wider gaps round GLA, DA and DB (2 and 1.5 um) gave
   1.441 mV as well and were not kept.
