# kw_bb benches on the real detector

The baseband's benches (bbtrip, zero, offset, and the model's step and comparator-noise
decks) used to drive kw_bb from an ideal source behind 830 ohm and 0.1 pF on each input,
with an ideal 20 uA into IB. The detector's output is now about 5 kohm at its pole (a
load and RIA in series), and IBBB follows VREF/R1 over the corners, so those benches
missed the detector's own pole and bias in the trip, gain, pole, offset and pulse
response.

Each of these decks now places the match, the preamp, kw_core and kw_bb as kw_core_env
wires them, with V and VREF from kw_refs, EN and ITH as in the det bench, and kw_cmp on
the baseband's outputs as in kw_rx. Where a bench needs a signal at A - B, it drives a
current between the detector's drains (xcore.xdet.da and xcore.xdet.db), so A - B comes
through the loads, RIA and RIB and the input of kw_bb as the detector's own current does.

| Bench | Test source between the drains |
|---|---|
| bbtrip | AC current for the gain and the pole, 0 A at DC |
| offset | current that follows the ramp at A - B, scaled to the detector's transresistance |
| model step | current step of 1 mV at A - B, scaled the same way |
| zero, model cmpown | none |

## Probes inside kw_core

kw_core is placed on a top-level line of each deck, not inside a wrapper. signoff
renames a path that begins with the drawn cell's instance name, such as xcore.xdet.da,
to the extracted core's flat net (xcore.xdet_da in the run's deck). A path through a
wrapper (xenv.xcore.xdet.da) does not begin with it, is left as written and names no net
of the extracted core. The same decks run with `--schematic`: the offset deck ran that
way at tt (two samples), and cmpnoise as well. The model bench runs its decks through its
own runner, which renames such a path in the same way when the netlist's kw_core has no
instance of that name, and stops when the flat net is missing.

## A - B in volts from a current

The offset ramp and the model's step are written in volts at A - B, as before. A VCCS
between the drains (gd, gstep) turns that voltage into a current. Before the transient,
an .ac at 1 kHz reads the detector's transresistance (A - B per ampere between the
drains, 3.2 to 3.4 kohm in the two samples at tt) and the deck sets the VCCS to its
inverse. The ramp keeps its span (0.15 mV to 0.75 mV above the stored level), and offset.py
reads A - B itself. The model bench divides the
step response by the step of A - B read from its record (1 mV within the small-signal
error), since A - B now reaches it through the detector's pole.

## The offset deck starts with ZERO high

The offset deck no longer simulates the zeroing. EN is high from the start, and an .ic
holds kw_bb's delay node at 0.4 of the supply in the operating point, under the sensing
inverter's threshold (in a scratch deck of kw_bb alone, 0.45 of the supply left ZERO low
in the operating point at all four corners). The operating point thus holds ZERO high
and C_c at the zeroed level, and the run keeps the switches' charge, the release of the
preamp's blanking and the release kick. A step of 0.15 mV follows at 1.5 us and the ramp runs from 2 us to 14.5 us, so a
run is 14.6 us where it was 21.6 us. (The ramp was later made 12 uV per clock, from 2 us
to 8.25 us, see "The ramp at 12 uV per clock" below.) offset.py requires ZERO to fall at least 1 us before
the ramp and prints the instant (zero_fall_us).

ZERO's fall with that preset, from short runs of the deck's first 1.5 us (kw_core
extracted, sources of the commit that adds this note):

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ZERO falls at (us) | 0.41 | 0.65 | 0.83 | 0.21 |

The transient's largest step is 5 ns (the print step stays 0.5 ns). Two samples at tt
with the 0.5 ns step gave offsets within 0.3 uV of those with 5 ns (0.0187 against
0.0189 mV and -0.0028 against -0.0025 mV) for 40.8 thousand time points against 18.9
thousand. Those two earlier runs also had the test source at 0 A in the operating point
(see below), which moved neither figure.

## Figures before and after

Before: the decks of 34299b3, kw_bb and kw_cmp as schematics, no kw_core. After: the
sources of the commit that adds this note, kw_core extracted and the other cells as
schematics. `signoff sim signoff/kaowake.toml BENCH --corner C`, one thread a run.

bbtrip:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ss_hot after | ff_cold after |
|---|---|---|---|---|---|---|
| gain | 8.616 | 8.836 | 9.463 | 9.344 | 8.434 | 8.965 |
| trip_mv | 0.4200 | 0.4095 | 0.4143 | 0.4195 | 0.4695 | 0.3673 |
| pole_mhz | 4.279 | 3.570 | 4.185 | 3.312 | 3.409 | 3.716 |
| det_pole_mhz | | 11.00 | | 9.21 | 11.18 | 10.81 |
| bb_pole_mhz | | 4.43 | | 4.25 | 4.14 | 4.70 |
| leak_us | 562.1 | 562.2 | 598.1 | 598.3 | 781.4 | 424.9 |
| idd_ua | 129.3 | 140.3 | 127.0 | 121.4 | 121.8 | 163.4 |

zero:

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| zero_us | 5.840 | 5.838 | 7.343 | 7.340 |
| zero_again_us | 5.840 | 5.838 | 7.343 | 7.340 |
| zero_rise_ns | 5.44 | 5.27 | 6.41 | 6.15 |

offset at tt, two mismatch samples (`--samples 2`):

| Figure | sample 1 before | sample 1 after | sample 2 before | sample 2 after |
|---|---|---|---|---|
| offset_mv | -0.0647 | 0.0189 | 0.0224 | -0.0025 |
| trip_mv | 0.3630 | 0.4411 | 0.4530 | 0.4163 |
| gain | 8.385 | 8.598 | 8.329 | 8.641 |
| stored_mv | 5.000 | 5.700 | 5.000 | 2.986 |
| kick_uv | 2.43 | 2.27 | 2.50 | 2.14 |
| zero_fall_us | | 0.453 | | 0.410 |

A sample of one deck is not the same draw for kw_bb and kw_cmp as the sample of the
same seed in the other, because the new deck holds the detector's and the preamp's
devices as well, so the two columns of a sample do not compare one by one. The stored
level now carries the detector's own mismatch beside the 5 mV that the test source adds.

## What moved and why

The trip point and the gain follow IBBB. The ideal source gave kw_bb 20 uA at every
corner, and kw_core's mirror gives more at tt and ff_cold and less at the slow corners,
as kw_bb's supply current shows (140 uA against 129 at tt, 121 against 127 at ss_cold).
The ff_cold trip point is 0.367 mV, 1% over bb_trip's lower limit of 0.363 mV.

pole_mhz is now taken from the drains' current, so it holds the detector's output pole
(det_pole_mhz, 9.2 to 11.2 MHz at the four corners) as well as the baseband's. It is 3.31
to 3.72 MHz, and bb_pole_low (4 MHz or more) and bb_pole_low_crossing (3.23 MHz at
ss_cold with 1.32 V) would miss at every corner run if they read it. The bench also
prints each pole on its own: det_pole_mhz from the drains to A - B, and bb_pole_mhz from
A - B to the comparator inputs with the detector as the source (4.14 to 4.70 MHz, 4.12 MHz
at ss_cold with 1.32 V). The plan holds two poles of 4 MHz or more, the detector's and the
baseband's own, and two poles of 4 MHz give 2.6 MHz together, so the pole rows
(bb_pole_low, bb_pole_high and their crossings) read bb_pole_mhz, the baseband's own pole
with its real source, and pole_mhz stays printed for the chain's band. The pulse response
that the model takes from the drains holds both poles, so model_isi judges them together.
The leaks and the ZERO delay do not depend on the detector and stay within 0.1% and 3 ns.

## The model at tt

The model bench ran once at tt on the sources of the commit that adds this note, but for
the largest step in zero.sp, a deck that the model does not run (`signoff sim
signoff/kaowake.toml model --corner tt --samples 0`, its four workers held to two cores). The whole run of 222d37a
gave the figures before.

| Figure | 222d37a | now |
|---|---|---|
| miss_rate | 0.76 | 0.120 |
| false_wake | 3.9e-7 | 3.5e-14 |
| sensitivity_dbm | -43.3 | -45.2 |
| agreement_db | 0.17 | 0.169 |
| trip_mv | | 0.410 |
| offset_mean_mv, offset_3sigma_mv | | 0.017, 0.225 |
| isi_pct | | 0.141 |

The 3 sigma offset holds the frozen noise (57.0 uV) and the spread of the eight offset
samples (0.049 mV sigma). The bench took 29.7 min of wall time on two cores: 464 to
543 s for each detector level, 542 to 769 s for each offset sample, 73 s for the step and
under 45 s for each other run, every run sharing its core with another.

## Run times

Wall time of each run from its run folder (run.log less run.sp, or less the end of the
run before it where runs of one command queued), on a machine shared with other runs:

| Run | before | after |
|---|---|---|
| bbtrip tt | 34 s | 25 s |
| bbtrip ss_cold | 24 s | 21 s |
| zero tt | 36 s | 60 s |
| zero ss_cold | 23 s | 62 s |
| cmpnoise tt | 9 s | 14 s |
| cmpnoise ss_cold | 9 s | 14 s |
| offset tt, sample 1 | 265 s | 350 s |
| offset tt, sample 2 | 255 s | 266 s |

bbtrip reads kw_bb's supply current from a 2 us transient instead of 12 us, because EN
is high in its operating point and ZERO is already low there (idd_ua 140.25 uA at tt
either way). zero takes a largest step of 20 ns instead of the 2 ns print step: at tt and
ss_cold zero_us moved by 0.1 ns, zero_rise_ns not at all, and the runs took 11.4 thousand
time points and 113 to 137 s with the 2 ns step. The model's step deck has its step at
1 us instead of 9 us for the same reason as bbtrip (ZERO is low in its operating point,
and the record shows it low throughout), so it runs 10.1 us instead of 18 us.

The offset run holds a third fewer microseconds and about a third of the time points (18.9 thousand against
59.4 thousand), but each point costs about three times as much with the extracted core,
the preamp and the match in the circuit: on the schematic core the same deck took 178
and 183 s. The same deck took 312 and 461 s in an earlier pair of runs on the extracted
core, so the machine's load moves these figures by a third.

## Failures on the way

- The offset deck at reltol = 1e-3 (an .options line in a scratch copy) read a stored
  level of 7.32 mV and a trip point of -3.92 mV in sample 2 at tt, against 2.99 and
  0.416 mV at 1e-4. Cause: the tolerance, the only change between the two decks. Fix:
  the deck keeps the configuration's reltol of 1e-4.
- The first offset deck gave the test source a DC value of 0, which ngspice took for
  the operating point in place of the PWL's first value, so A - B stepped by 5 mV at the
  start of the transient. ZERO was still high and stored the new level, so no figure
  moved. Fix: the source has no DC value.
- The first cmpnoise deck checked the frozen analysis's operating point by its plot name
  (op1), which ngspice had numbered op2, and stopped with its own error although ZERO was
  high. Fix: the check sets a variable right after the op.
- The first offset deck had a largest step of 0.5 ns and ran 9 min at tt. Fix: 5 ns, as
  above.
- The first model run at tt failed. Its runner passed xcore.xdet.da to the extracted core
  unchanged, ngspice took the two paths for new nodes joined only by the test source, and
  the offset and step runs found no operating point. Fix: the runner renames the paths
  into a flat cell as signoff does.

## The ramp at 12 uV per clock

Each offset run still took 4 to 6 minutes on the extracted core, and the whole run holds
72 of them (20 samples at tt and at ss_hot for chain_offset, and 8 at each corner for the
model). The ramp now climbs 12 uV per clock over the same span, from 2 us to 8.25 us, and
the run ends at 8.35 us. The trip is then read to 6 uV either way, which adds 3.5 uV rms to
a spread of 40 to 50 uV a sample and lengthens the 3 sigma figure by well under 1%. Two
samples at tt on the merged copy of the extracted core (`signoff sim signoff/kaowake.toml
offset --corner tt --samples 2 -j 2`, commit 61c8e1a's deck before it was committed) took
103 s each, with zero_fall_us 0.43 and 0.47 us and kick_uv 2.1 and 2.4 uV. Their offsets
(-0.061 and -0.025 mV) are other draws than the samples above, because the merged copy
holds fewer instances.
