# Link model: its time in the whole sign-off run

The model bench first took about 19 minutes a corner on two cores, most of it one levels
transient of 7 us at a 25 ps step (1.5 us a level). That did not fit beside the rest of the
whole run in CI's 120 minutes, so the bench stood outside CI.

A tt waveform of that transient showed A - B within 0.1% of its level 0.3 us after each
step, so each level now lasts 0.6 us and A - B is read over its last 0.3 us. With 0.6 us a
level in one transient the figures at tt agreed with the 1.5 us run to 0.02% (det58 2.3902
against 2.3899 mV), and the bench took 7.6 minutes on four cores.

In a whole run that was stopped after 71 minutes (ea7acc5) the model's four runs each
held one of signoff's eight places for about 25 minutes while the one levels transient
ran on, and the wake runs, which come after the locked rows, started only 40 minutes in.
Each level is therefore its own run now, from the operating point with the tone from
0.1 us, so the four levels run side by side. At tt and ss_hot the figures are the same
to four digits as with one transient, and the bench at the two corners together took
5.8 minutes on eight cores (2026-12-26).

The whole run of 222d37a (`.ci/run` on a clean clone, 8 cores, nothing else running)
took 108 minutes, against 83 for the landing try of 4dd3c02 without the model: the spec
check 101 minutes and the three planted faults 6 minutes, the CF slip's model run at
ss_hot among them. The wake runs still started 40 minutes in, behind the locked rows.
