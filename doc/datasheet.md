# kaowake datasheet

kaowake is a 400 MHz on-off-keyed wake-up receiver IP for IHP SG13G2. It takes the
antenna signal through a board match, amplifies it, squares it in a multiplier detector
whose triode loads are tuned by a replica loop, filters and amplifies the envelope, and
slices it with a clocked comparator. The sliced stream leaves on DOUT at 2 Mb/s, and the
host matches its 16-bit wake-up word (0xB2C6 in every figure here). Nothing is trimmed.
At EN rising the comparator inputs are zeroed for 4.5 to 7.5 us, so every offset ahead of
the comparator leaves the decision. A self-test path gates a tester's tone through a
tuned attenuator with a PRBS and counts the comparator's agreements.

Each figure below names the run that made it and says whether it comes from the model,
from the schematics (kw_lna, kw_bb, kw_cmp, kw_att) with kw_core as drawn and extracted
(capacitance only, its parallel units merged), or from the layout alone. "CI run" is
`.ci/run` on a clean clone of commit 61c8e1a (2026-12-26), which makes the model at every
corner as well; its circuits are the ones described here. That run ended SIGNOFF FAIL on
two faults of its benches, mended after it (README, Results): the zero bench stopped at
ff_cold, and the planted CF slip left the model no offset figure. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the passives at wcs for
slow and bcs for fast MOS.

## Block diagram

```
 ANT --[C_m]--+-- RFIN -->[kw_lna]--RF-->[kw_core: detector]--A,B-->[kw_bb]--[C_c]--+-->[kw_cmp]--> DOUT
  |        [L, Q=15]       cascode        pMOS pair, triode          gain ~9,       |    StrongARM
  |         board          preamp,        loads MLA, MLB             4-5 MHz pole   |    + SR latch
  |                        blanked by ZERO       ^ VG                 refs 8*ITH*Rth, leaks,    ^ CLK 8 MHz
 ATT <--[kw_att]<-- TESTIN          [kw_core: A1 + R1 -> I,      zeroing switches, ZERO = EN delayed
        R2 + tuned shunt             A2 + MR -> VG]  <- V, VREF   --> ZERO

 kw_selftest (sg13g2_stdcell): ST_EN, ZERO, DOUT, CLK in; ATT_ON, TEST, ST_DONE, ST_PASS, ST_ERR out
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF from the board match (series C_m 0.68 pF, shunt 150 nH with Q = 15, 0.2 pF of pad) |
| DOUT | out | sliced bit, updated on each rising CLK and held for the cycle; drives one logic input and 20 fF |
| CLK | in | 8 MHz decision clock |
| EN | in | enable, active high; low restarts the zeroing, resets the latch and opens every bias path but the ITH mirror, which carries the host's ITH from VDD for as long as the host draws it. EN must rise only after VDD is within 1.08 to 1.32 V. The zeroing is timed from EN alone, so with EN high while the supply ramps, ZERO falls before the chain is biased and the receiver misreads with no signal (DOUT stays high at ss_cold). |
| V, VREF | in | references, 150 mV and 200 mV, each from 1 kohm |
| ITH | in | threshold current drawn out of the pin by the host, 2 uA |
| ZERO | out | high while EN is low and for 4.5 to 7.5 us after EN rises |
| TESTIN | in | tester tone, -10 dBm CW from 50 ohm |
| ATT | out | attenuated tone, joined to ANT on the board (about 25 ohm) |
| ATT_ON, TEST | in | tone gate and shunt enable of the attenuator, driven by kw_selftest |
| VDD, VSS | supply | 1.08 to 1.32 V |

kw_selftest's own pins are CLK, RST_N, ST_EN, ZERO and DOUT in, and ATT_ON, TEST,
ST_DONE, ST_PASS and ST_ERR out (doc/notes/kw_selftest-operation.md).

## Operating conditions

| Quantity | Value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| V, VREF | 150 mV and 200 mV from 1 kohm each, the same at every corner |
| ITH | 2 uA drawn out of the pin |
| CLK | 8 MHz; the comparator decides four times a bit |
| data rate | 2 Mb/s, OOK, the host's word sent MSB first |
| EN and the listening window | the host raises EN; ZERO falls 4.5 to 7.5 us later and the chain is ready by 10 us. EN must rise only after VDD is within 1.08 to 1.32 V. The zeroing is timed from EN alone, so with EN high while the supply ramps, ZERO falls before the chain is biased and the receiver misreads with no signal (DOUT stays high at ss_cold). The leaks hold the zeroed level for as long as EN stays high (leak time constant 425 us or more), and each EN rising starts a new zeroing |
| self-test | TESTIN -10 dBm CW from 50 ohm and CLK from the tester, ST_EN raised with EN |

## Electrical characteristics

Worst corner first where a row holds at every corner. "Limit" is the specification's or
the project's row; a figure that misses its limit is marked, and signoff/pending gives the
reason.

### Sensitivity (model)

| Quantity | Limit | Result | Source |
|---|---|---|---|
| missed wakes per word, -58 dBm | 1e-3 or less | 0.45 (ss_cold), 0.41 (ff_cold), 0.22 (tt), 0.015 (ss_hot): missed | model |
| the same with the noise and frozen noise at their 40 uV budgets | | 3.2e-7 (tt) or less | model |
| false wakes per word, no signal | 2.2e-9 or less | 1.1e-8 (ff_cold), 9.7e-9 (ss_cold): missed; 4.7e-12 (tt), 5.5e-22 (ss_hot) | model |
| missed wakes per word, -64 dBm (stretch) | 1e-3 or less | 1.0 at tt and ss_hot, 0.57 at ss_cold and ff_cold | model |
| level for 1e-3 missed wakes per word | | -43.9 dBm (ss_hot), -44.5 (tt), -45.8 (ss_cold), -47.6 (ff_cold) | model |
| noise at A - B that would give 1e-3 missed wakes, -58 dBm | | 52.6 (tt) to 63.1 uV (ss_hot) | model |
| model against transistors, A - B at -50 dBm | 1 dB or less at tt | 0.17 dB at tt (0.15 at ss_hot, 2.2 at ff_cold, 3.4 at ss_cold) | model and extracted |
| intersymbol interference, largest share of a one at another decision | 1% or less | 0.10% (ss_hot) to 0.20% (ff_cold), from a step between the detector's drains | model |

Most missed words at -58 dBm come from the zeros. The chain offset at 3 sigma together
with the noise frozen when ZERO falls (0.20 to 0.25 mV at A - B, the frozen part now from
a .noise with ZERO held high) brings the lowest trip point to 0.14 to 0.27 mV, while the
noise at each decision is 92 to 135 uV. At ss_hot, where the ones are weakest, the model
misses 1.5% of the words; at the cold corners the zeros sit only about 1.3 sigma of their
noise under the lowest trip. The level for 1e-3 is therefore not a sensitivity in the usual
sense: the zeros' errors hardly depend on the level. With the noise and the frozen noise
at their 40 uV budgets the model gives 3.2e-7 or less at every corner. A higher ITH would
help tt and the cold corners, whose ones stand far above the trip, but ITH is one setting
for every corner and ss_hot bounds it. There the best trip point, 0.49 mV at A - B, still
misses 7.7e-3 of the words (doc/notes/model-miss-rate.md).

### Receiver on transistors (CI run, extracted core)

| Quantity | Limit | Result |
|---|---|---|
| 16-bit word at -50 dBm, from the release of the zeroing, bit errors (no device noise in a transient) | 0 at every corner and over mismatch | 0 at the four corners and in 8 mismatch samples at tt; smallest margin 3.37 mV (ff_cold) |
| word at -58 dBm, bit errors (no device noise in a transient) | 0 | 0 at ss_hot and ff_cold, the bounding corners; margins 3.98 and 3.37 mV |
| word at -20 dBm, bit errors | 0 | 8 at ss_cold: missed |
| largest level of -40, -30 and -20 dBm at which the word is still sliced | | -40 dBm at ss_cold and ff_cold, -30 dBm at tt, -20 dBm at ss_hot (`make strong` on af27654, with MCB1 of kw_lna at 2.35 um, doc/strong.md) |
| first whole word after 10 us from EN rising, host already sending at -50 dBm | 0 | 0 at ss_hot (the other corners and the restart last ran on 222d37a, 0 each) |
| supply power, enabled, tt and 1.2 V | 2.4 mW or less | 2.27 mW |
| supply power, enabled, other corners | | 1.73 mW (ss_cold) to 2.91 mW (ff_cold) |
| start-up, EN to the chain settled | 10 us or less | 7.75 us (ss_hot, ss_cold), 5.00 us (ff_cold) |
| ZERO after EN rising, and after a 1 us low | 4.5 to 7.5 us | 4.58 (ff_cold) to 7.34 us (ss_cold) |
| comparator inputs settled after ZERO falls | 0.5 us or less | 0.46 us (ss_hot) |
| supply current, EN low | | 2.05 uA (ss_hot), of which 2.00 uA is the host's ITH through kw_bb's ITH mirror; the IP's own current is 0.4 nA (ss_cold) to 47 nA (ss_hot) (idle bench at each corner, `signoff sim ... idle` on af27654, with MCB1 of kw_lna at 2.35 um) |

### Blocks (CI run, extracted core)

| Quantity | Limit | Result |
|---|---|---|
| NF of the preamp with its match, ss_hot, 400 MHz | 6 dB or less | 4.28 dB (schematic) |
| preamp gain into the detector | 16 dB or more | 12.70 dB (ss_hot): missed |
| match gain RFIN/ANT | 20 dB or more | 18.26 dB (ff_cold): missed |
| RF at the detector, -58 dBm | 24 mV or more | 16.75 mV (ss_hot): missed |
| detector output A - B, -58 dBm | 1.0 mV or more | 0.990 mV (ss_hot): missed; 2.41 (tt), 5.34 (ff_cold), 7.70 mV (ss_cold) |
| noise at A - B over 7 MHz | 150 uV or less | 143.4 uV (ss_cold) |
| noise at the comparator inputs referred to A - B, from 1 kHz | 40 uV or less | 134.8 uV (ss_cold): missed |
| noise frozen when ZERO falls, .noise with ZERO high across both C_c | 40 uV or less | 74.3 uV (ss_cold), 57.0 (tt): missed |
| comparator's own noise referred to A - B (estimate from .noise) | | 7.4 to 13.3 uV (model runs) |
| trip point referred to A - B, on the detector | 0.363 to 0.491 mV | 0.367 (ff_cold) to 0.469 mV (ss_hot) |
| chain offset after zeroing, 3 sigma about the mean, 20 samples | 0.15 mV or less | -0.112 to 0.103 mV (tt), -0.106 to 0.111 mV (ss_hot) |
| baseband pole, with the detector as its source | 4 to 5 MHz | 4.14 (ss_hot) to 4.70 MHz (ff_cold) |
| detector's output pole; both poles together | | 9.2 (ss_cold) to 11.2 MHz; 3.31 (ss_cold) to 3.72 MHz (ff_cold) |
| coupling leak time constant | 400 us or more | 425 us (ff_cold) |
| each tuned load against V*R1/VREF, extracted core | 6% or less | 0.19% (ff_cold); 5.19% worst of 20 mismatch samples at tt (merged core) |
| replica loop and V-to-I loop phase margin | 55 deg or more | 58.4 deg (replica, ss_cold), 63.5 deg (V-to-I, ff_cold) |
| attenuation of the test path, 400 MHz | 38.5 to 41.5 dB | 39.52 (tt) to 40.43 dB (ss_cold); 39.45 to 39.61 dB in 8 mismatch samples at tt |
| every biased device from the edge of its region | 100 mV or more | 102.5 mV (ss_cold) |

### Layout and logic

| Quantity | Limit | Result | Run |
|---|---|---|---|
| kw_core area | | 73,058 um2 | `signoff run signoff/kw_core.toml` in the CI run: DRC clean, LVS match, SIGNOFF PASS |
| kw_selftest cells and area | | 366 cells of sg13g2_stdcell, 5,998 um2 | `make flow` on bf1982f |
| kw_selftest setup and hold slack, slow and fast, 5% derate | 0 ns or more | 9.645 ns and 0.107 ns | `make flow` |
| detailed routing violations | 0 | 0 | `make flow` |
| self-checking bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | `make logic` |
| self-test in the receiver: error count, ST_PASS | 0, 1 at every corner | 0, 1 at the four corners | selftest bench on d30bc46 (`make selftest`), extracted core, with MCB1 of kw_lna at 2.35 um |

## Curves

Detector output against the level at the antenna at the four corners: the transistors'
A - B in one transient with kw_core extracted (dots) and the model's curve fitted at -64
to -58 dBm (lines). CI run.

![detector output](datasheet/detector_output.png)

Missed wakes per word from the model, with the chain offset at the worse 3 sigma, and
dashed with the noise at its budget. CI run.

![miss rate](datasheet/miss_rate.png)

Attenuation of the test path at 400 MHz (CI run, schematic of kw_att, extracted core for
VG), and each tuned load's error over 20 mismatch samples at tt (CI run, extracted core).

![attenuation](datasheet/attenuation.png) ![load error](datasheet/load_error.png)

The drawn core (layout/kw_core.tcl, `make layout-png`):

![kw_core](kw_core_layout.png)

The plots are drawn by `make datasheet-plots` (kaowake/datasheet_plots.py) from a
sign-off run's values.csv and the model's records; the ones here were drawn from the CI
run's.

## Self-test

With TESTIN at -10 dBm and CLK from the tester, the host raises EN and ST_EN together.
kw_selftest raises TEST, waits until ZERO has fallen and 0.75 us more, and sends one
16-bit PRBS word (0x44E2) on ATT_ON at 2 Mb/s. The tone reaches ANT about 40 dB down, near
-50 dBm. DOUT is compared with each bit four clocks after ATT_ON took it, the error count
leaves serially on ST_ERR (a start bit and 5 bits, MSB first, 4 clocks each), and ST_DONE
rises, with ST_PASS when no bit disagreed. In the receiver on transistors, with the RTL
of kw_selftest in ngspice's d_cosim, the count is 0 with ST_PASS at the four corners, and
ST_DONE rises 16.4 us (ff_cold) to 19.1 us (ss_hot, ss_cold) after EN; the smallest
decision margin at the comparator is 3.40 mV (ff_cold) (selftest bench, `signoff sim` at
each corner on d30bc46, extracted core; now `make selftest`).
