# The whole run's cost

A machine here may have only 2 cores, and CI allows 120 minutes, so the whole sign-off run
(`make test`: the unit tests, kw_core.toml and kaowake.toml) has to fit about 200
core-minutes. `python3 -m kaowake.runcost` (`make cost`, and the last step of `make test`)
reads every run folder under build/signoff/kw_core and build/signoff/kaowake, takes each
run's wall time from its files (run.sp to run.log for a deck, command.log.cmd to
command.log for a command), and prints them with the bench and corner, the sum a bench
and the total in core-minutes. Where a command runs ngspice itself (the model bench, four
runs at a time), its runs' own times are added up instead of its wall time. DRC, LVS,
extraction and the flow's tools have no run folder and are not in the sum.

## Baseline

A clean-clone run of 34299b3 (117 minutes, its first 40 minutes on a machine shared with
other runs), summed by run-folder times, gave: chain 353 core-minutes (14 runs), the model
bench 256 (68 runs, its offset samples and level transients most of it), wake 173 (5),
offset 77 (40), chain58 75 (4), blank 57 (4), det 38 (4), the planted faults 27, startup
21, and every other bench under 15. Those run folders are not on this machine; the
figures are quoted as they were recorded. The whole run of 222d37a, with the same
benches, took 108 minutes on 8 cores.

## Levers

Each figure below names its runs. Every run was one ngspice thread, on the 8-core machine
shared with six to ten other simulations, so wall times compare only within a pair that
ran side by side.

| Lever | Run | Before | After |
|---|---|---|---|
| merged copy of the extracted core (doc/notes/kw_core-reduced-netlist.md) | chain at tt, -50 dBm, commit bd088ff | 2,298 s, margin 3.45165 mV | 1,517 s, margin 3.45179 mV |
| the same | chain at tt, -20 dBm | 2,763 s, 8 bit errors | 2,033 s, 8 bit errors |
| reltol 1e-3 in the chain deck (doc/notes/kw_rx-chain-tolerance.md) | chain58 at ss_hot | 1,742 s, margin 3.9815 mV | 1,604 s, margin 3.9114 mV; not kept |
| gear at a 100 ps maximum step | chain58 at ss_hot | 1,742 s, 3.9815 mV | 1,163 s, 3.3132 mV (the ones 17% low); not kept |
| trapezoidal integration at 100 ps | chain at ss_hot, -58 dBm, merged core | 1,127 s, 3.9815 mV | 560 s, 3.9819 mV; kept |
| the same | chain at tt, -58 dBm, merged core | 1,062 s, 3.6307 mV | 581 s, 3.6301 mV; kept |
| the same, blank deck | blank at ss_cold | 1,412 s (gear, 25 ps) | 139 s, figures within 0.3%; kept |
| the same, model level deck | level at ss_hot, -58 dBm | 134 s, det_mv 0.99127 | 46 s, det_mv 0.99936 (0.8%); not kept |
| offset ramp at 12 uV a clock, on the detector (doc/notes/kw_bb-benches-on-detector.md) | offset at tt, 2 samples | 265 and 255 s (kw_bb alone, 21.6 us) | 103 s each (merged core, 8.35 us) |
| the det row from the model's -58 dBm run | det bench, 4 corners | 38 core-minutes | none |
| long rows at their bounding corners | wake, chain58, chain_strong, blank | 5, 4, 2 and 4 runs | 1, 2, 1 and 2 runs; the rest in `make long` and `make strong` |

The chain deck now also starts inside its zeroing (doc/notes/kw_rx-chain-release.md),
which adds no run time: its 10.1 us hold the release in the first microsecond, where the
two zeros before the word already were.

## The whole run of 61c8e1a

`.ci/run` on a clean clone of 61c8e1a (8 cores, 2026-12-26) with every lever above but
the later offset start: the spec check of kaowake.toml took 65 minutes (3,900 s), and
`make cost` on its run folders gave 685 core-minutes:

| Bench | Runs | Core-minutes |
|---|---|---|
| chain (4 corners, 8 mismatch samples, chain_strong at ss_cold) | 13 | 255.3 |
| model (4 corners, 17 ngspice runs each) | 4 | 250.1 |
| offset (20 samples at tt and at ss_hot) | 40 | 82.0 |
| startup | 4 | 23.0 |
| chain58 (ss_hot, ff_cold) | 2 | 22.3 |
| wake (ss_hot) | 1 | 21.6 |
| att (4 corners, 8 samples) | 12 | 11.2 |
| blank (ss_cold, tt at -20 dBm) | 2 | 7.6 |
| every other bench | 68 | 12.2 |

The figure overstates the work. The model bench runs four ngspice processes at a time
inside one of signoff's eight places, and three chain runs of another measurement shared
the machine for the first half of the run, so up to twenty simulations ran on eight cores
and each run's wall time stretched. The 65 minutes on 8 cores bound the work at 520
core-minutes. The eight chain runs that started together took 16 to 18 minutes each, and
the four mismatch samples and the run at -20 dBm that ran beside the model bench 22 to 24,
where one chain run took 10 minutes beside six other runs.

It is still far over the 200 core-minutes that let CI pass on 2 cores, and over the 30
minutes that the specification aims at, so signoff/pending keeps the row ci_time. What is
left is mostly the chain's 400 MHz transient (12 locked runs of 10.1 us at a 100 ps step,
about 100,000 points each) and the model's and the offset bench's 72 offset samples.

## The whole run of 5a8468a

The same run on 5a8468a (the zero deck back at 2 ns, the offset ramp from 4 us), with no
other simulation on the machine: the spec check took 53 minutes (3,192 s) and `make cost`
gave 605 core-minutes (the model 257, chain 179, offset 82, chain58 22, wake 20, startup
15, every other bench under 11). The model's four runs at a time still oversubscribed the
cores, and the 53 minutes bound the work at 424 core-minutes. That run ended SIGNOFF FAIL
on its own bench: the offset sample of seed 6 at tt stopped on a time step too small at a
clock edge (6.251 us), in chain_offset and in the model at tt. The offset deck's largest
step is now 2 ns, with which the six samples at tt ran (`signoff sim ... offset --corner tt
--samples 6`, 149 to 169 s each beside other runs); the whole run was not repeated on it.


## The whole run of eafd1fc

`.ci/run` on a clean clone of eafd1fc, which carries the 2 ns offset step and changes
only documents after it, with an empty HOME and no other simulation on the machine (8
cores), took 57 minutes and ended with both checks as expected: kw_core.toml SIGNOFF PASS,
kaowake.toml SIGNOFF OPEN on its pending rows, with the three planted faults caught in
385 s. The spec check took 49.5 minutes (2,968 s). `make cost` gave 633 core-minutes
(the model 288, chain 156, offset 79, the planted faults 25, chain58 24, wake 20, startup
12, every other bench under 8). All 40 offset samples ran, each in 1.7 to 2.3 minutes.
