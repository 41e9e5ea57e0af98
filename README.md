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
The last whole sign-off run, `.ci/run` on a clean clone of commit 222d37a (1 hour 48 minutes on
8 cores, 2026-12-26), ended SIGNOFF OPEN: every row not met is on signoff/pending with its
reason, and the drawn core alone (`signoff run signoff/kw_core.toml`: DRC, LVS, extraction
and the load error on the extracted netlist) gave SIGNOFF PASS, 73,058 um2. The run makes
the link model at every corner, the self-test logic's bench and its flow, and the three
planted faults. The receiver's self-test bench takes 40 to 49 minutes a corner and runs
outside CI, whose 120 minutes the whole sign-off run nearly fills, from sweeps/long.toml
(`make selftest`); its pending row says so.

Figures of the CI run are from the netlists with kw_core as drawn and extracted
(capacitance only) and the other four cells as schematics.

| Figure | Result | Run |
|---|---|---|
| word at -50 dBm, bit errors | 0 at the four corners and in 8 mismatch samples at tt | CI run |
| word at -58 dBm, bit errors (no device noise in a transient) | 0 at the four corners; smallest margin at the comparator 3.04 mV (ff_cold) | CI run |
| wake: first whole word after 10 us from EN rising, host already sending | 0 bit errors at the four corners and after an EN restart at tt | CI run |
| supply power, enabled | 2.27 mW at tt (limit 2.4) | CI run |
| start-up, EN to ready | 4.99 to 7.75 us (limit 10) | CI run |
| ZERO after EN; comparator inputs settled after ZERO falls | 4.58 to 7.34 us; 0.41 to 0.46 us (row 0.5 us) | CI run |
| chain offset after zeroing, 3 sigma at A - B, 20 samples | -0.132 to 0.103 mV at ss_hot (row 0.15 mV) | CI run |
| each tuned load against V*R1/VREF | 0.19% or less at the corners, 4.97% worst of 20 mismatch samples (limit 6%) | CI run |
| phase margins of the replica and V-to-I loops | 58.4 deg or more (limit 55) | CI run |
| attenuation of the test path | 39.52 to 40.43 dB (limit 40 +- 1.5) | CI run |
| NF at ss_hot | 4.28 dB (limit 6), schematic | CI run |
| detector output at -58 dBm | 0.990 mV at ss_hot (row 1.0 mV, missed), 2.41 to 7.70 mV at the others | CI run |
| noise at the comparator inputs referred to A - B, and frozen at the release | 92 to 135 uV and 94 to 137 uV (rows 40 uV, missed) | CI run |
| word at -20 dBm | 8 bit errors at tt and ss_cold (row 0, missed) | CI run |
| missed wakes per word at -58 dBm | 0.37 (ss_hot) to 0.99 (ss_cold) against 1e-3, missed; 3.9e-8 or less with the noise at its 40 uV budget | model, CI run |
| false wakes per word, no signal | 1.2e-10 at ss_hot, 3.9e-7 to 1.3e-5 at the others, against 2.2e-9 | model, CI run |
| model against transistors, A - B at -50 dBm | 0.17 dB at tt (limit 1 dB) | model, CI run |
| comparator's own noise referred to A - B (estimate) | 7.8 to 13.1 uV | model, CI run |
| self-test logic | 0 failures and 0 unknown outputs; routed with 0 violations, setup slack 9.645 ns and hold slack 0.107 ns at slow and fast with 5% derate | CI run |
| self-test from EN rising, -10 dBm at TESTIN, kw_selftest in d_cosim | count 0 and ST_PASS at the four corners; smallest margin at the comparator inputs 3.40 mV (ff_cold), ST_DONE 16.4 to 19.1 us after EN (doc/notes/kw_rx-selftest-bench.md) | selftest at each corner on d30bc46, with MCB1 of kw_lna at 2.35 um |

The model blames every missed word on the noise: the chain offset at 3 sigma with the
noise frozen at the release brings the lowest trip point near zero, and the noise at each
decision is 92 to 135 uV, so the zeros err (doc/model.md). It would need 55 to 62 uV, and
no setting of ITH makes up for the noise at ss_hot (doc/notes/model-miss-rate.md). The crossings of the
specification's ranges are in doc/crossings.md (`make crossings`), the 1010 and 1100
patterns in doc/patterns.md (`make patterns`), and the chain at raised levels in
doc/strong.md (`make strong`). One chain run (10.1 us of simulated time) takes about 26
minutes on one core with the extracted core while seven other runs share the machine.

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
| EN | in | enable, active high; low opens every bias path |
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

Build the netlists, draw kw_core and extract it:

    make netlists

Then sign off, which runs the unit tests, then `signoff run signoff/kw_core.toml` (the
drawn core's DRC, LVS and load error) and `signoff run signoff/kaowake.toml` (the whole
receiver with kw_core as extracted, the self-test logic and its flow):

    make test

Outside CI, `make chain` runs the chain once at the typical corner, `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges into
doc/crossings.md, `make patterns` runs the chain with the 1010 and 1100 patterns and four
clock phases into doc/patterns.md, `make strong` runs the chain at -40, -30 and -20 dBm into
doc/strong.md, `make selftest` and `make idle` run the receiver in self-test and the
supply current with EN low at the four corners (sweeps/long.toml), `make model` runs the
link model alone, and `make datasheet-plots` draws the datasheet's plots from a whole
sign-off run.
