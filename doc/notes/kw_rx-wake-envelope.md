# Wake bench: the last bits of the host's word were not the word

The first wake runs (kw_core extracted, the other cells as schematics) gave one bit
error in the first whole word after 10 us at ss_cold (lag 4.34 us) and at ff_cold (lag
4.58 us). Every other bit was right, ones at about +400 mV and zeros at about -6 mV at
the comparator inputs, and ZERO fell inside a one at both.

Cause: the deck's envelope source picked each bit of the word as
floor(word/2^(15-pos)) - 2*floor(word/2^(16-pos)). ngspice's pow() in a B source is not
exact, and a quotient a hair under an integer loses one in floor(). For 0xB2C6 the
envelope sent 0 in place of the 1 of bit 14 and -1 for bit 15: -1 is a carrier of the
opposite phase, which the detector squares into a one. The receiver sliced what was on
the air; the bench compared it with a word that was not sent. The post-processor read
the -1 of the envelope column as a zero.

Fix: the source divides word + 0.5, which keeps every quotient at least half a step of
its last bit away from an integer. tests/test_wake.py runs the deck's own envelope
sources in ngspice at three lags and checks the 32 bits of two copies against the word,
and fails on the old sources. kaowake/wake.py now refuses an envelope that leaves 0 and 1.
The wake rows were not run again on the fixed deck before the sign-off run; its figures
are the first on it.

Read against the bits that were on the air (the envelope's magnitude, 1011 0010 1100
0101), with the bench's own measure functions in a short script run by hand, the five
runs on the old deck (tt, ss_hot, ss_cold and ff_cold at their lags, and tt with the
restart) had no bit error, with the smallest margin at the comparator inputs 4.31 mV
at ss_hot, 4.84 mV at tt and with the restart, 5.52 mV at ss_cold and 6.88 mV at ff_cold.
