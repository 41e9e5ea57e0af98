# kw_selftest: operation and benches

kw_selftest runs the receiver's self-test. The tester applies its tone at TESTIN and the clock, and the host raises ST_EN together with EN. While the chain zeroes, TEST is already high and ATT_ON is held low, because the zeroing would otherwise store the tone's level. Once ZERO has fallen, ATT_ON gates the tone with one 16-bit word of a PRBS at 2 Mb/s (4 clocks of the 8 MHz CLK a bit), and DOUT is compared with each bit. The number of disagreements is then sent on ST_ERR, after which ST_DONE rises, with ST_PASS when all 16 bits agreed. The results are held until ST_EN falls.

| Port | Direction | Function |
|---|---|---|
| CLK | in | 8 MHz clock, the comparator's own |
| RST_N | in | reset, active low, asserted at once and released on a clock edge |
| ST_EN | in | starts the self-test when high, returns to idle when low |
| ZERO | in | ZERO from kw_bb; the PRBS starts only after it falls |
| DOUT | in | sliced output of kw_cmp, clocked in on CLK |
| ATT_ON | out | tone gate of kw_att |
| TEST | out | joins the attenuator's shunt gates to VG, high from ST_EN rising until it falls |
| ST_DONE | out | high once ST_ERR has been sent |
| ST_PASS | out | high with ST_DONE when no bit disagreed |
| ST_ERR | out | error count, serial |

ST_EN and ZERO are synchronized with two flip-flops each. DOUT is not, because the comparator is clocked by the same CLK.

## PRBS

The PRBS is x^16 + x^14 + x^13 + x^11 + 1 in Fibonacci form with seed 0xACE1 (the example of the article "Linear-feedback shift register", section Fibonacci LFSRs). The register shifts towards bit 0, and the new bit, bit 0 ^ bit 2 ^ bit 3 ^ bit 5, is both the bit sent and the bit shifted in at bit 15. Sending the new bit instead of bit 0 matters, since the first 16 bits shifted out of bit 0 are just the seed, and no tap would show in them. Every run starts from the seed, so the word sent is always the first one, 0x44E2 (first bit in the MSB, 6 ones and 10 zeros).

## Timing

Clocks are counted from the first rising edge of CLK that sees the input changed.

| Event | Clocks |
|---|---|
| ZERO falls to ATT_ON taking bit 0 | GUARD_CLOCKS + 2 (6, 0.75 us) |
| ST_EN rises to TEST high | 2 |
| ATT_ON takes bit n to DOUT being clocked in for it | LATENCY_CLOCKS (4) |
| bit 0 to the start bit on ST_ERR | 64 |
| start bit on ST_ERR to ST_DONE | 24 |
| ST_EN falls to every output low | 2 |
| ZERO rises in the run to ATT_ON low | 2 |

The latency follows from the comparator. It decides on the last clock of each bit, three clocks (375 ns) after ATT_ON took the bit, when A - B has settled under the 4 to 5 MHz baseband pole. The SR latch holds that decision on DOUT for the cycle, so we clock it in on the next edge, which is also the edge at which ATT_ON takes the next bit. Both parameters can be changed if the chain needs it.

If ZERO rises during the PRBS (EN restarted by the host), ATT_ON goes low and the test waits for ZERO to fall again, then starts over from the seed. A reset or ST_EN falling at any time returns to idle with every output low.

## ST_ERR

The count is 0 to 16 and is sent in a frame of 6 bits, 4 clocks each (2 Mb/s, like the PRBS): a start bit of 1, then the 5-bit count MSB first. ST_ERR is low before and after the frame, and ST_DONE rises on the clock after its last bit. For example, 3 errors are sent as 1 00011 and a pass as 1 00000.

## Benches

`make logic` builds and runs both benches on one core and prints their figures.

The Verilator bench (tb/kw_selftest_tb.cpp) runs the RTL beside a behavioural model in C++ and compares every output at every clock. A model of the chain drives DOUT from ATT_ON. It trusts a decision only when ATT_ON has held its level for the three cycles before the edge and does not change at the edge itself, and makes every other decision random, so a latency of 3 or 5 clocks fails. The runs are:

- one run for each error mask in tests/cases/selftest_errors.txt, with the decision at the last clock of each masked bit flipped, checking the count read back from ST_ERR and ST_PASS against the mask;
- ST_EN raised after the zeroing is over;
- ST_EN dropped in bit 9 (a one), then raised again;
- RST_N asserted in bit 8, with ST_EN still high after the release;
- ZERO raised in bit 5 for 40 clocks.

Every run also checks the word sent on ATT_ON against 0x44E2, and the model's PRBS is checked against the first 8 words in tests/cases/selftest_prbs_words.h, which tests/cases/selftest_prbs_words.py generates from the recurrence of the sequence.

The Icarus reset test (tb/kw_selftest_reset_tb.sv) starts with every input unknown, asserts RST_N with the other inputs still unknown, then releases it and runs one self-test with DOUT looped back from ATT_ON. It counts every output that is X or Z at a falling edge of CLK from 1 ns after RST_N fell.

| Run | failures | unknown_outputs |
|---|---|---|
| `make logic` | 0 | 0 |
| `make logic` in a copy with tests/faults/selftest_prbs_tap.patch | 47 | 0 |

benches/selftest.sp runs the RTL in the whole receiver on transistors through ngspice's d_cosim, from EN rising with the tester's tone at TESTIN, and reads the count off ST_ERR at each corner. Its runs, which confirm LATENCY_CLOCKS = 4 and the polarity of DOUT, are in doc/notes/kw_rx-selftest-bench.md.

Synthesis with Yosys (`synth -top kw_selftest`, generic cells, not mapped to sg13g2_stdcell) gives 225 cells, 65 of them flip-flops. Through the OpenROAD flow (`make flow`) it is 366 cells of sg13g2_stdcell, routed; doc/notes/kw_selftest-flow.md has its figures.
