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

Every figure below comes from the netlists with kw_core as drawn and extracted
(capacitance only) and the other four cells as schematics; the Python model is not
built yet and the self-test logic has not been through the OpenROAD flow, so their rows
are not measured. Each line names its run, all on 2026-12-25 except the self-test runs
(2026-12-26). Every row not met stands on signoff/pending with its reason.
The last whole sign-off run, `.ci/run` on a clean clone of commit 671d154 (about 1 hour
50 minutes on 8 cores), ended SIGNOFF FAIL on one row outside signoff/pending:
cmp_decisions gave two wrong decisions at ss_hot, because the 80 fF neutralising
capacitors then in kw_cmp overcancel the preamp's Miller charge. Every other row of that
run was met or pending, and the planted fault passed. The capacitors are 60 fF since
(doc/notes/kw_bb-pole-spread.md), and the cmp bench gives no wrong decision with them at
the four corners and the four crossings; bbtrip was run again at every corner, chain58 at
every corner and wake at tt (with the EN restart) and ss_hot, with no bit error (runs on
3e43748); the other rows were not run again, and the verdict expected for this commit is
SIGNOFF OPEN.
The drawn core alone
(`signoff run signoff/kw_core.toml`: DRC, LVS, extraction and the load error on the
extracted netlist) gives SIGNOFF PASS, 73,058 um2.

| Figure | Result | Run (`signoff sim signoff/kaowake.toml ...`) |
|---|---|---|
| word at -58 dBm, bit errors | 0 at tt, ss_hot, ss_cold and ff_cold; smallest margin at the comparator inputs 3.04 mV (ff_cold), 3.45 to 3.84 mV at the others | chain58 at each corner on 3e43748 |
| supply power, enabled | 2.26 mW at tt (limit 2.4) | `.ci/run` on 671d154 |
| start-up, EN to ready | 4.87 to 7.75 us (limit 10) | `.ci/run` on 671d154 |
| ZERO after EN | 4.58 to 7.34 us, 4.58 us or more after A - B has settled | startup at each corner |
| comparator inputs settled after ZERO falls | 0.29 to 0.46 us (row 0.5 us) | `.ci/run` on 671d154 |
| wake: first whole word after 10 us, ZERO falling inside a one | no bit error at the four corners and after an EN restart at tt, ZERO inside a one at each (with the kick return and 80 fF neutralisation) | `.ci/run` on 671d154 |
| chain offset after zeroing, 3 sigma at A - B, 20 samples | 3 sigma about the mean -0.128 to 0.101 mV at ss_hot (row 0.15 mV) | `.ci/run` on 671d154 |
| baseband gain, pole, trip point at A - B | 8.46 to 9.46, 4.09 to 4.42 MHz, 0.389 to 0.461 mV at the four corners; pole 4.03 MHz at ss_cold and 1.32 V, 4.73 MHz at ff_cold, 85 C and 1.08 V | bbtrip at each corner, after the preamp's input was neutralised (doc/notes/kw_bb-pole-spread.md) |
| leak time constant of the coupling | 425 to 781 us (row 400 us) | bbtrip at each corner, with the neutralised preamp |
| every biased device from the edge of its region | 102.3 mV at ss_hot (row 100 mV) | op at each corner |
| noise at the comparator inputs, referred to A - B | 94 to 135 uV (row 40 uV, missed) | cmpnoise at each corner |
| word at -20 dBm, bit errors | 8 at tt and 8 at ss_cold, every one read as a zero (row 0, missed; doc/notes/kw_det-strong-signal.md); 0 at the two hot crossings | `.ci/run` on commit d094108; make crossings |
| self-test from EN rising, -10 dBm at TESTIN, kw_selftest in d_cosim | count 0 and ST_PASS at the four corners; smallest margin at the comparator inputs 3.40 mV (ff_cold), ST_DONE 16.4 to 19.1 us after EN (doc/notes/kw_rx-selftest-bench.md) | selftest at each corner on d30bc46 |
| detector output at -58 dBm | 0.982 mV at ss_hot with the kick return, 0.986 mV before it (row 1.0 mV, missed), 7.66 mV at ss_cold before it | det --corner ss_hot, ss_cold |

The crossings of the specification's ranges are in doc/crossings.md (`make crossings`),
with what they found in doc/notes/kw_rx-crossings.md; the 1010 and 1100 patterns with the
clock phase stepped are in doc/patterns.md (`make patterns`). One chain run (10.1 us of
simulated time) takes about 26 minutes on one core with the extracted core while seven
other runs share the machine (chain58 at each corner, four at once).

![kw_core as drawn](doc/kw_core_layout.png)

## Blocks

| Cell | Contents | Source |
|---|---|---|
| kw_lna | cascode common-source preamp, rppd load, about 1 mA; blanked by turning its cascode off while ZERO is high, and gives VG back the charge of its release | xschem/kw_lna.sch |
| kw_core | detector (kw_det), V-to-I and mirror bank (kw_bias), A1 and A2 (kw_opamp); drawn in Magic (layout/kw_core.tcl) | xschem/kw_det.sch, kw_bias.sch, kw_opamp.sch, spice/kw_core.spice |
| kw_bb | degenerated pMOS baseband amplifier, gain about 9 and a 4 to 5 MHz pole; output coupling C_c, leaks, the references whose difference is the threshold, zeroing switches and the ZERO delay | xschem/kw_bb.sch (generated by xschem/gen/kw_bb.py) |
| kw_cmp | StrongARM comparator and SR latch, DOUT held for each clock cycle | xschem/kw_cmp.sch (generated by xschem/gen/kw_cmp.py) |
| kw_att | test attenuator: switch, R2 and 300 tuned units | xschem/kw_att.sch |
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
module, Verilator, Icarus Verilog (the release whose libvvp ngspice's d_cosim loads) and
the IHP SG13G2 kit under PDK_ROOT. signoff's verdict is its last line; only
SIGNOFF PASS is signed off. While figures stand on signoff/pending the verdict is
SIGNOFF OPEN.

Build the netlists, draw kw_core and extract it:

    make netlists

Run the chain once at the typical corner:

    make chain

Run the tests (unit tests, then `signoff run signoff/kw_core.toml`, the drawn core's DRC,
LVS and load error, then `signoff run signoff/kaowake.toml`, the whole receiver with
kw_core as extracted):

    make test

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges into doc/crossings.md, and `make patterns` runs the chain with
the 1010 and 1100 patterns and four clock phases into doc/patterns.md.
