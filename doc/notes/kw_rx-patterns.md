# Chain patterns: what was run and what was stopped

`make patterns` ran the chain with the 1010 and 1100 patterns at ss_cold and ff_cold, the
clock's first edge at 1, 32, 63 and 94 ns (kw_core extracted, the other cells as
schematics). All 16 runs at -50 dBm sliced every bit (doc/patterns.md). The margin is
4.087 mV at ss_cold and 3.319 mV at ff_cold in every run: it is set by the zeros'
distance from the threshold, and it moved by less than 0.1 uV between the clock phases and
between the patterns, so a one leaves no measurable part of itself in the next zero at
the decision instant.

signoff sim also combined the patterns with the -20 dBm level of row chain_strong, at both
corners, 16 more runs. Those were stopped by hand before they ended, to leave the machine
to the sign-off run; the table lists them as stopped, with no figure. A one at -20 dBm is
run by chain_strong at tt and ss_cold in the sign-off run, with the word, not the patterns.
