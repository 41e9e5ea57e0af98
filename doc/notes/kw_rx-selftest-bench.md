# Self-test bench of the receiver

benches/selftest.sp runs the whole receiver in self-test mode on transistors, with the RTL of kw_selftest acting on it during the run. The logic runs in Icarus Verilog inside ngspice through the d_cosim code model, so ATT_ON and TEST come from the real state machine and the count on ST_ERR is the one that the logic itself makes from DOUT. In every run below kw_core is the extracted layout (capacitance only) and kw_lna, kw_bb, kw_cmp and kw_att are schematics.

## Bench

The deck follows benches/wake.sp. The antenna carries no signal, and the tone reaches ANT only through kw_att.

| Node | Drive or load |
|---|---|
| EN | rises at 0.5 us from 100 ohm |
| ST_EN | rises at 0.5 us, with EN |
| RST_N | released at 0.25 us |
| CLK | 8 MHz, rising edges at 1 ns + n * 125 ns, from 50 ohm |
| TESTIN | -10 dBm CW at 400 MHz from 50 ohm, from the start |
| ANT | 50 ohm to ground, the board match to RFIN, ATT joined |
| DOUT | one logic input (kit inverter) and 20 fF |
| ZERO | one logic input |
| ATT_ON, TEST | the logic's outputs, each through a dac_bridge into two kit inverters |

The buffer's first inverter is as small as a logic input and the second (1 um nMOS, 2 um pMOS) is about as strong as a small standard cell, so kw_att sees real edges and no ideal source stands between the analog blocks. CLK, ZERO and DOUT reach the logic through adc_bridge at VDD/2. ST_DONE, ST_PASS and ST_ERR come back through a dac_bridge to be written out, and drive nothing.

### Logic in d_cosim

`make cosim` compiles tb/kw_selftest_cosim.sv and rtl/kw_selftest.sv with iverilog into build/cosim/kw_selftest_cosim.vvp, and the deck loads it with `simulation="ivlng"`. The wrapper module gives the logic a timescale (1 ns / 1 ps) and packs its ports into one 5-bit input and one 5-bit output. ivlng maps each vector MSB first, so the first node of each list in the deck is bit 4:

| Bit | Input | Output |
|---|---|---|
| 4 | CLK | ATT_ON |
| 3 | RST_N | TEST |
| 2 | ST_EN | ST_DONE |
| 1 | ZERO | ST_PASS |
| 0 | DOUT | ST_ERR |

The .vvp runs in the libvvp that is installed with ngspice's code models, so it must be compiled by the same Icarus release. signoff links the file named in `sim_args` into each run folder, because ngspice lowers the case of that path.

### Bridge delays

Every XSPICE delay defaults to 1 ns, which is an eighth of a clock cycle, so each one is set in the deck:

| Element | Parameter | Default | Set |
|---|---|---|---|
| adc_bridge (CLK, RST_N, ST_EN, ZERO, DOUT) | rise_delay, fall_delay | 1 ns | 10 ps |
| adc_bridge | in_low, in_high | 0.1 V, 0.9 V | VDD/2 |
| d_cosim | delay | 1 ns | 100 ps |
| dac_bridge (ATT_ON, TEST, ST_*) | t_rise, t_fall | 1 ns | 50 ps |
| dac_bridge | out_high, out_undef | 1 V, 0.5 V | VDD, VDD/2 |

The input bridges share one delay, so the logic sees DOUT move after CLK exactly as the comparator drives it. kw_cmp's DOUT moves about 3 ns after CLK crosses VDD/2 (tt, read on the 1 ns grid), and the logic clocks in the level from before the edge. The 100 ps of d_cosim stands for the flip-flops' clock to output.

## Figures

kaowake/selftest.py reads selftest.dat (1 ns grid) and prints:

| Figure | Meaning |
|---|---|
| errors | count read off ST_ERR's frame at the middle of each 4-clock bit, MSB first after the start bit |
| st_pass | ST_PASS at the end of the run |
| st_done | ST_DONE at the end of the run |
| margin_mv | smallest (CMPP - CMPN) at the 16 decision edges, signed by the bit sent, in mV |
| zero_us | ZERO's fall after EN rises |
| done_us | ST_DONE's rise after EN rises |

The frame is found from the first rise of ST_ERR, and the clock edge before it is the start bit's. Bit 0 left on ATT_ON 64 clocks earlier, and bit n is decided by kw_cmp on the edge 4n + 3 clocks after it, where margin_mv is read. The script reads the 16 bits off ATT_ON and refuses a run whose word is not 0x44E2, which would mean it has found the wrong frame. It exits with an error and prints nothing when the file is missing or garbled, when ST_DONE never rose, or when ST_DONE did not rise on the clock after the frame.

The run ends at 20.5 us. ST_DONE rises 11.75 to 11.9 us after ZERO falls (6 clocks to bit 0, 64 to the start bit, 24 for the frame), so the record holds it for any ZERO delay up to the 7.5 us limit.

## Results

Each run is `signoff sim signoff/kaowake.toml selftest --corner CORNER --samples 0 --out /work/runs/selftest-CORNER` on the sources of commit d30bc46, with kw_core extracted and the other cells as schematics. tt ran first while runs of another configuration shared the machine, and the other three ran together after it.

| Corner | errors | st_pass | st_done | margin_mv | ones at the decisions | zero_us | done_us | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1 | 1 | 3.67 | 412 to 414 mV | 5.84 | 17.63 | 47 min |
| ss_hot | 0 | 1 | 1 | 4.04 | 189 to 190 mV | 7.28 | 19.13 | 40 min |
| ss_cold | 0 | 1 | 1 | 3.98 | 562 to 564 mV | 7.34 | 19.13 | 42 min |
| ff_cold | 0 | 1 | 1 | 3.40 | 472 to 475 mV | 4.58 | 16.38 | 42 min |

The smallest margin is always a zero, and it is set by the threshold. With no tone the comparator inputs sit 3.4 to 4.0 mV below the trip point, and a zero after several ones lies up to 6.9 mV below it (ff_cold), because the coupled nodes leak a little towards their references during the ones. The -10 dBm tone arrives at ANT 40 dB down, so the ones are those of a -50 dBm word. Bit 0 left 0.79 to 0.84 us after ZERO fell, after the release kick of the comparator inputs (99 mV on the first edge at tt, 19 mV on the second) had settled.

## Latency and polarity

The runs confirm the RTL's LATENCY_CLOCKS = 4 and the polarity of DOUT against ATT_ON (a one on ATT_ON drives CMPP above CMPN and DOUT high). The comparator inputs at the four edges of each bit, counted from the edge where ATT_ON takes it (tt, bits 1 to 3 of 0x44E2):

| Bit | Sent | Edge 0 | Edge 1 | Edge 2 | Edge 3 (decision) |
|---|---|---|---|---|---|
| 1 | 1 | -3.66 mV | 406.62 mV | 414.07 mV | 413.87 mV |
| 2 | 0 | 413.62 mV | 20.40 mV | -2.75 mV | -4.07 mV |
| 3 | 0 | -4.17 mV | -4.18 mV | -4.17 mV | -4.16 mV |

A one is there one clock after ATT_ON rises, but a zero after a one is still on the wrong side one clock after ATT_ON falls, by 9.9 mV (ss_hot) to 43.3 mV (ss_cold), and only 1.32 mV on the right side after two clocks at ss_cold. The decision on the last clock of the bit is the one to compare, which is what a latency of 4 does. A latency of 3 would leave 1.32 mV of margin, and 2 would fail on every zero after a one.

## Run time

ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices. In a 4.6 us debug run at tt (a copy of the deck with EN high from the operating point, run through a copy of signoff/kaowake.toml pointing at it), `set xtrtol=7` saved 14% of the wall time and moved the ones by 0.4%, so the bench keeps ngspice's choice. The debug runs served only to check the wiring and the latency before the whole runs.

The bench and its two rows have since moved from signoff/kaowake.toml to sweeps/long.toml
(`make selftest`), outside CI: four runs of 40 to 47 minutes do not fit beside the whole
sign-off run in CI's 120 minutes.
