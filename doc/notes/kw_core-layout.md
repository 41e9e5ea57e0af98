# kw_core layout

kw_core is drawn by one Magic Tcl script, layout/kw_core.tcl, from the kit's own
device generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). `make layout` runs it
into build/layout/, then layout/kw_core_gds.py adds the rppd EXTBlock that Magic leaves
out of its GDS and measures the substrate-tie distance and the wide-line spaces on the
written GDS. `make layout-png` draws doc/kw_core_layout.png from it.

## Floorplan

The core is a strip of 563 x 130 um (73,058 um2, LVS figure of `signoff run
signoff/kw_core.toml`). Two device rows face a routing channel between them:

| Region | Contents |
|---|---|
| Row A (below) | A1 and A2 (MT, M1 and M2, M3 and M4 with their dummy, RD3 and RD4 with their dummies, M7, M6, MOFF, RZ), the mirror bank (MP0, MPR, MPL, MPN, MPT, MND, MNO), the pair replicas (RX0, MX0, RXR, MXR), the enable and bias devices |
| Channel | one Metal4 or Metal5 track a net (VSS has two), 52 um high |
| Row B (above) | the Miller capacitors of A1 and A2, RPA and RPB, RSA and RSB, the input pair, the MR, MLA and MLB array, RGA, RGB, RIA, RIB, then RB and R1 with its dummies |
| Over row B | CPB and CPA over RSA, RSB and the pair, CGA and CGB over the array's first half |

The detector's four capacitors stand 12 um above row B's devices, on the pair and
on the array they feed, rather than in the row. Their plates come down on 0.5 um
Metal5 straps to the channel's edge and continue as Metal3 risers. That took 135 um
out of row B, which then had room for RB and R1, so the drain-source degeneration
of the op-amps cost no area. The strip was kept rather than folded, because a
second channel would lengthen RF, GA and GLA.

Every device has its own guard ring (substrate ring for nMOS and rppd, n-well ring for
pMOS), so the wells of MX0, MXR and the input pair are tied to their own bodies (X0,
XR and TAIL). Each terminal is strapped on Metal2 to a Metal3 riser beside its device,
and each riser ends with a Via3 on its net's track. The drain and source risers stand
0.3 um outside the device, the body and gate risers further out. The tracks are
ordered so that risers from the two rows can overlap in height only on the few nets
both rows use (row B's nets on top, shared nets, row A's nets below). VSS has a track
for each row, joined at the left end. Row B is moved along in 0.3 um steps until no
riser comes within 0.55 um of another where their heights, with the via pads, come
within 0.8 um; today it needs no move.

The supplies have 1.0 um tracks, the sources of MR, MLA and MLB and DMR 1.5 um
tracks, and the detector's RF nets 0.3 um tracks with 1 um gaps. These come first,
in the order GLA, DA, GA, GLB, RF, DB, GB, so that the two sides see alike loads
and DA and DB, which move in opposite phase, lie 5 um apart. DA and DB run on
Metal5 over empty Metal4 slots, and Metal5 in the channel is theirs alone. DAK, DBK
and DMRK are Kelvin taps: they carry no current and bring the drain voltage from the
middle of the array to RIA, RIB and A2's input. DMRK's tap stands between DAK's and
DBK's, and the DAK track lies next to the detector's tracks, far from DBK.

## Matching

| Devices | Arrangement |
|---|---|
| MR, MLA, MLB | 28 one-finger units of 1.72/1 in one row (12 MR, 8 MLA, 8 MLB), a dummy at each end; the half pattern R A B R A B R R B A R B A R is mirrored. Each half alone already puts the three groups on its own centre, so the mirror adds symmetry about the Kelvin taps. The units stand 1.8 um apart past the gate riser, against 3.2 um between other devices |
| MPA, MPB | each split in two halves of four fingers, placed A B B A |
| M1, M2 of A1 and A2 | each split in two halves, placed A B B A |
| M3, M4 of A1 and A2 | three one-finger units of 4/3 each about a dummy, placed A B B D A A B, which puts both centroids on the dummy |
| RD3, RD4 of A1 and A2 | each as two 19.25 um segments in series, placed dummy A B B A dummy. B's segments are joined on Metal2 at the far heads, A's on a Metal3 strap above that |
| RSA, RSB | each split in two halves of 1 um width, placed dummy A B B A dummy |
| R1 | three segments of 25.7 um in series between a dummy segment at each end |

The dummies are tied to VSS on every terminal.

## Checks and figures

`signoff run signoff/kw_core.toml` (extracted core, capacitance only) gives zero DRC
errors, an LVS match of 61 devices and 18 ports, 1,787 fF of wiring capacitance and
SIGNOFF PASS in about 9 s. The layout fault tests/faults/array_dummy_wired.patch
wires the two array dummies as MLA units, and LVS catches it (MLA's W = 17.2 um in
the layout against 13.76 um in the schematic).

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
strap, Via2, riser, Via3) is about 35 ohm in the 1.72 um units, most of it in the
three single vias, and it is nearly the same in every unit, so it cancels between MR
and the loads to first order. The track part is solved as a resistor line with the units' currents.
Each figure below is the group's mean drop over its total current:

| Group | Source (ohm) | Drain (ohm) |
|---|---|---|
| MR, 12 units | 2.732 | 2.761 |
| MLA, 8 units | 4.323 | 2.110 |
| MLB, 8 units | 4.700 | 2.520 |

benches/load.sp puts each source figure as a resistor in series with its probe (SR, SA,
SB). MR's drain drop is given to A2 as a current-controlled source that lowers its V by
rdr_series times MR's current, as A2 holds V at the Kelvin tap. The MLA and MLB drain
figures are added to the resistance read at OUTA and OUTB.

The series figures are typical ones. With the high-resistance figures of the same
rules (Metal1 135 and Metal2 to Metal4 103 mohm/sq, 22 ohm a contact, 20 ohm a via)
the groups roughly double (MR 5.3 and 6.2 ohm, MLA 8.3 and 7.0 ohm, MLB 9.1 and 7.5
ohm), and load_error moves to 0.374% at tt and 0.493% at ff_cold (run `signoff run
signoff/kw_core.toml --only spec` with those figures in a copy of the script,
extracted core), because the units' own paths are alike in MR and in the loads.

## Load error on the extracted core

Run `signoff run signoff/kw_core.toml`, extracted core with the series include:

| Corner | load_error |
|---|---|
| tt | 0.350% |
| ss_hot | 0.185% |
| ss_cold | 0.210% |
| ff_cold | 0.467% |

The limit is 6%. Mismatch is not part of the drawn core's row. With 20 mismatch
samples at tt the worst sample is 4.39% (sigma 1.13%) on the extracted core (run
`signoff sim signoff/kw_core.toml load --corner tt --samples 20`) and 5.42% (sigma
1.45%, mean 2.34%) on the schematic (run `signoff sim signoff/kaowake.toml load
--corner tt --samples 20`, the locked row load_error_mismatch). In the two worst
schematic samples both loads read high together: in sample 13 MR carried 2.1% less
current than at nominal and A2 held DMR 2.5 mV higher, so MR's resistance, which
the loads copy, was 3.9% high. That error comes from the replica's bias (the mirror
into MR and A2's offset), which the layout does not change. The schematic with the
series include gives 0.351% at tt without mismatch (same run, nominal point). R1
reads 10,057 ohm at tt on the extracted core against 9,985 ohm on the schematic,
because each segment adds its own heads; the load target follows R1, so load_error
does not see it, but the bias current is 0.7% lower.

## Detector output on the extracted core

The wiring of the nodes that carry RF takes detector output, so the layout was
judged with the detector bench as well: `signoff sim signoff/kaowake.toml det
--corner tt` in a copy of the project whose kaowake.toml gives kw_core its layout
(extracted core in the chain), against the same run on the schematic.

| Netlist | det_mv | rf_mv |
|---|---|---|
| Schematic, without wire estimates | 2.581 | 18.68 |
| Extracted, this layout | 2.077 | 18.05 |

The largest wiring loads on the detector's nodes are RF (17 fF), GA (28 fF), GLA
(71 fF), DA (74 fF) and DB (85 fF), from the extraction of `signoff run
signoff/kw_core.toml`. The array of 1.72 um units is 202 um long against 148 um
before the resize, so GLA and DA grew by 4 and 10 fF, and the loss grew from 15% of
det_mv (1.441 against 1.702 mV with the layout before the resize) to 20%. det_mv
stays twice the 1 mV of the row det_out. With the wiring capacitance of GA,
GLA and RF taken out of an earlier extraction, det_mv rose from 1.328 to 1.656 mV,
and without that of DA and DB from 1.167 to 1.424 mV; without that of TAIL it did
not rise. det_rf (rf_mv) is a row of signoff/kaowake.toml, still judged on the
schematic there.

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
10. Cause: after the schematic's resize LVS failed on sizes (run `signoff run
    signoff/kw_core.toml --only lvs` on the earlier script: M3 and M4 of A1 and A2
    W = 8 L = 2 in the layout against W = 12 L = 3, CC 1,296 against 2,025 um2, and
    more), because the script still drew every resized device at its old size. With
    LVS failing already, the array fault could no longer turn it from pass to fail.
    Fix: the new sizes in the script. M3 and M4 now have three fingers each, which two
    halves cannot split, so they are drawn as one-finger units about a dummy, and the
    array takes 12 + 8 + 8 units of 1.72/1 with a new half pattern.
