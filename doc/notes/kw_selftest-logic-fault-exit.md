# kw_selftest: the planted PRBS-tap fault gave no figure

**Seen.** In the whole sign-off run of 4dd3c02 the fault selftest_prbs_tap failed: its patched
copy's logic bench "gave no value", because `make logic` exited 2, and signoff reads a command
that exits non-zero as a simulation that failed. The check wants the row logic_bench to go
from met to missed, which needs a figure.

**Cause.** The logic target ended with `test $bench -eq 0 -a $reset -eq 0`, and the Verilator
bench exits 1 whenever it counts a failure. A counted failure is a figure, not a failed
simulation; the target turned it into one.

**Fix.** The target now fails only when a figure is missing or a bench ends with a code other
than 0 or 1 (a crash or a signal). On a patched copy, `signoff sim signoff/kaowake.toml logic`
prints failures=47 and the row logic_bench is missed; on the clean tree it prints 0 and 0.
