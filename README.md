# kaowake

kaowake is a 400 MHz on-off-keyed wake-up receiver IP for IHP SG13G2, made for a
body-worn medical sensor patch that duty-cycles it through its EN pin. The IP turns the
antenna signal into a sliced bit stream on DOUT at 2 Mb/s. The host matches the 16-bit
wake-up word.

The receiver is built around a triode MOS resistor tuned by a replica loop. An op-amp
(A2) holds a reference nMOS (MR) at Vds = V while it carries I = VREF/R1, so its
on-resistance is V*R1/VREF. Matched copies of the same unit device, with their gates on
the same VG, are the loads of a multiplier that squares the RF, and further copies form
the shunt arm of a test attenuator. Their DC resistance follows the ratio of two rppd
resistors and the bench's V and VREF, not the raw MOS parameters, and nothing is trimmed.

The decision is AC-coupled. The baseband amplifies the detector output A - B by about 9,
coupling capacitors C_c carry it to the comparator, and the threshold is the DC
difference of the two references that the comparator inputs leak to (8*ITH through
rppd). At EN rising, switches tie the comparator inputs to the references until ZERO,
EN delayed by an rppd-MIM time constant inside the IP, falls 4.5 to 7.5 us later. While
ZERO is high the preamp is blanked, so the zeroing stores the quiet level whatever is
on the air. Every DC offset ahead of the comparator is stored on C_c and leaves the
decision; nothing is measured or trimmed.

```
 ANT --[C_m]--+-- RFIN -->[kw_lna]--RF-->[kw_core: detector]--A,B-->[kw_bb]--[C_c]--+-->[kw_cmp]--> DOUT
  |        [L, Q=15]       cascode        pMOS pair, triode          gain ~9,       |    StrongARM
  |         board          preamp,        loads MLA, MLB             4-5 MHz pole   |    + SR latch
  |                        blanked by ZERO       ^ VG                 refs 8*ITH*Rth, leaks,    ^ CLK 8 MHz
 ATT <--[kw_att]<-- TESTIN          [kw_core: A1 + R1 -> I,      zeroing switches, ZERO = EN delayed
        R2 + tuned shunt             A2 + MR -> VG]  <- V, VREF   --> ZERO (to the self-test logic)
```

## Results

The datasheet (doc/datasheet.md) gives every figure with its limit, worst corner and run.
The figures below come from the whole sign-off run, `.ci/run` on a clean clone of commit
61c8e1a (2026-12-26, 8 cores). Its spec check of kaowake.toml took 65 minutes and its run
folders add up to 685 core-minutes by wall time (`make cost`), with three other
simulations on the machine for its first half. The drawn core alone (`signoff run
signoff/kw_core.toml`: DRC, LVS, extraction and the load error on the extracted netlist)
gave SIGNOFF PASS, 73,058 um2. That run ended SIGNOFF FAIL on two faults of its own
benches, mended in the commits after it: the zero bench stopped at ff_cold on a 20 ns
step (zero_delay there is 4.58 us on the mended deck, `signoff sim` at ff_cold), and the
planted CF slip left no model figure, because the offset ramp started before a slow
baseband had settled. The same run on 5a8468a, with both mended, caught the three planted
faults and took 53 minutes for the spec check, but ended SIGNOFF FAIL too: one offset
sample (seed 6, tt) stopped on a time step too small, and the offset deck's largest step
is now 2 ns (doc/notes/run-cost.md). The run costs far more than the 30 minutes that the specification
aims at; signoff/pending says so (ci_time), and doc/notes/run-cost.md gives each lever.

Figures of the CI run are from the netlists with kw_core as drawn, extracted (capacitance
only) and merged (doc/notes/kw_core-reduced-netlist.md), and the other four cells as
schematics.

| Figure | Result | Run |
|---|---|---|
| word at -50 dBm, from the release of the zeroing, bit errors (no device noise in a transient) | 0 at the four corners and in 8 mismatch samples at tt; smallest margin 3.37 mV (ff_cold) | CI run |
| word at -58 dBm, bit errors (no device noise in a transient) | 0 at ss_hot and ff_cold, the bounding corners; margins 3.98 and 3.37 mV | CI run |
| wake: first whole word after 10 us from EN rising, host already sending | 0 bit errors at ss_hot, the corner of the smallest margin | CI run |
| supply power, enabled | 2.27 mW at tt (limit 2.4) | CI run |
| start-up, EN to ready | 5.00 to 7.75 us (limit 10) | CI run |
| ZERO after EN; comparator inputs settled after ZERO falls | 5.84 to 7.34 us at tt, ss_hot and ss_cold, 4.58 us at ff_cold from the startup bench; 0.41 to 0.46 us (row 0.5 us) | CI run |
| chain offset after zeroing, 3 sigma at A - B, 20 samples | -0.112 to 0.103 mV at tt, -0.106 to 0.111 mV at ss_hot (row 0.15 mV) | CI run |
| each tuned load against V*R1/VREF | 0.19% or less at the corners, 5.19% worst of 20 mismatch samples (limit 6%) | CI run |
| phase margins of the replica and V-to-I loops | 58.4 deg or more (limit 55) | CI run |
| attenuation of the test path | 39.52 to 40.43 dB at the corners, 39.45 to 39.61 dB in 8 mismatch samples (limit 40 +- 1.5) | CI run |
| NF at ss_hot | 4.28 dB (limit 6), schematic | CI run |
| detector output at -58 dBm | 0.991 mV at ss_hot (row 1.0 mV, missed), 2.41 to 7.70 mV at the others | model's level run, CI run |
| baseband pole with the detector as its source; the detector's own pole | 4.14 to 4.70 MHz; 9.2 to 11.2 MHz | CI run |
| noise at the comparator inputs referred to A - B, and frozen with ZERO high | 92 to 135 uV and 49 to 74 uV (rows 40 uV, missed) | CI run |
| word at -20 dBm | 8 bit errors at ss_cold (row 0, missed) | CI run |
| missed wakes per word at -58 dBm | 0.015 (ss_hot), 0.22 (tt), 0.41 (ff_cold), 0.45 (ss_cold) against 1e-3, missed | model, CI run |
| false wakes per word, no signal | 5.5e-22 (ss_hot) and 4.7e-12 (tt), met; 9.7e-9 (ss_cold) and 1.1e-8 (ff_cold), missed against 2.2e-9 | model, CI run |
| model against transistors, A - B at -50 dBm | 0.17 dB at tt (limit 1 dB) | model, CI run |
| comparator's own noise referred to A - B (estimate) | 7.4 to 13.3 uV | model, CI run |
| self-test logic | 0 failures and 0 unknown outputs; routed with 0 violations, setup slack 9.645 ns and hold slack 0.107 ns at slow and fast with 5% derate | CI run |
| self-test from EN rising, -10 dBm at TESTIN, kw_selftest in d_cosim | count 0 and ST_PASS at the four corners; smallest margin at the comparator inputs 3.40 mV (ff_cold), ST_DONE 16.4 to 19.1 us after EN (doc/notes/kw_rx-selftest-bench.md) | selftest at each corner on d30bc46, unmerged core, with MCB1 of kw_lna at 2.35 um |

The model blames every missed word on the noise at the decision. With the frozen noise
taken in its own state (ZERO high, doc/notes/kw_rx-frozen-noise.md) the 3 sigma chain
offset is 0.20 to 0.25 mV at A - B, half of the earlier estimate, and ss_hot misses 1.5%
of the words, but the zeros of the cold corners still err, because the noise at each
decision is 109 to 135 uV there. The model would need 53 to 63 uV (doc/model.md,
doc/notes/model-miss-rate.md). The crossings of the
specification's ranges are in doc/crossings.md (`make crossings`), the 1010 and 1100
patterns in doc/patterns.md (`make patterns`), and the chain at raised levels in
doc/strong.md (`make strong`). None of these three was run again on the merged core or
the chain's new release and integration. With both, one chain run (10.1 us of simulated
time) took 10 to 18 minutes on one core while seven to ten other runs shared the machine.

![kw_core as drawn](doc/kw_core_layout.png)

## Blocks

| Cell | Contents | Source |
|---|---|---|
| kw_lna | cascode common-source preamp, rppd load, about 1 mA; blanked by turning its cascode off while ZERO is high, and gives VG back the charge of its release | xschem/kw_lna.sch |
| kw_core | detector (kw_det), V-to-I and mirror bank (kw_bias), A1 and A2 (kw_opamp); drawn in Magic (layout/kw_core.tcl) | xschem/kw_det.sch, kw_bias.sch, kw_opamp.sch, spice/kw_core.spice |
| kw_bb | degenerated pMOS baseband amplifier, gain about 9 and a 4 to 5 MHz pole; output coupling C_c, leaks, the references whose difference is the threshold, zeroing switches and the ZERO delay | xschem/kw_bb.sch (generated by xschem/gen/kw_bb.py) |
| kw_cmp | StrongARM comparator and SR latch, DOUT held for each clock cycle | xschem/kw_cmp.sch (generated by xschem/gen/kw_cmp.py) |
| kw_att | test attenuator: switch, R2 and 300 tuned units | xschem/kw_att.sch |
| kw_selftest | self-test logic: a PRBS word on ATT_ON, DOUT compared with it, the error count on ST_ERR; simulated by `make logic`, routed on sg13g2_stdcell and timed at slow and fast by `make flow` (366 cells, 5,998 um2; doc/notes/kw_selftest-flow.md) | rtl/kw_selftest.sv |
| kw_rx | the receiver, every block wired (hand-written) | spice/kw_rx.spice |

The board match (series C_m, 150 nH shunt coil with Q = 15, 0.2 pF pad estimate) lives in
spice/kw_board.spice and is used only by the benches.

## Pins

| Pin | Direction | Use |
|---|---|---|
| RFIN | in | RF from the board match |
| TESTIN, ATT | in, out | tester tone in, attenuated tone out to the antenna node |
| DOUT | out | sliced bit, updated on each rising CLK |
| CLK | in | 8 MHz decision clock |
| EN | in | enable, active high; low opens every bias path but the ITH mirror, which carries the host's ITH from VDD for as long as the host draws it. EN must rise only after VDD is within 1.08 to 1.32 V. The zeroing is timed from EN alone, so with EN high while the supply ramps, ZERO falls before the chain is biased and the receiver misreads with no signal (DOUT stays high at ss_cold). |
| V, VREF | in | references, 150 mV and 200 mV, from 1 kohm |
| ITH | in | threshold current drawn out of the pin, 2 uA for about 0.43 mV at A - B (tt) |
| ZERO | out | high while EN is low and for 4.5 to 7.5 us after EN rises; the self-test tone must stay off while it is high |
| ATT_ON, TEST | in | self-test gate and shunt enable |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Use

The project needs the `signoff` command, ngspice, xschem, Magic, KLayout with its Python
module, Verilator, Icarus Verilog (the release whose libvvp ngspice's d_cosim loads), OpenROAD with OpenROAD-flow-scripts, Python with numpy,
scipy and pytest (matplotlib for the datasheet's plots), and the IHP SG13G2 kit under
PDK_ROOT. signoff's verdict is its last line; only SIGNOFF PASS is signed off.
While figures stand on signoff/pending the verdict is SIGNOFF OPEN.

Build the netlists, draw kw_core, extract it and merge its parallel units
(kaowake/reduce.py writes build/extracted/kw_core_merged.spice, which kaowake.toml
simulates):

    make netlists

Then sign off, which runs the unit tests, then `signoff run signoff/kw_core.toml` (the
drawn core's DRC, LVS and load error) and `signoff run signoff/kaowake.toml` (the whole
receiver with kw_core as extracted and merged, the self-test logic and its flow), and
prints each run's wall time and their sum in core-minutes (`make cost` prints it again):

    make test

Outside CI, `make chain` runs the chain once at the typical corner, `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges into
doc/crossings.md, `make patterns` runs the chain with the 1010 and 1100 patterns and four
clock phases into doc/patterns.md, `make strong` runs the chain at -40, -30 and -20 dBm into
doc/strong.md, `make long` runs wake, chain58 and the blanking at the four corners and
wake after a restart into doc/long.md (the whole run keeps their bounding corners),
`make selftest` and `make idle` run the receiver in self-test and the supply current with
EN low at the four corners (sweeps/long.toml), `make model` runs the
link model alone, and `make datasheet-plots` draws the datasheet's plots from a whole
sign-off run.
