# Link model: the detector's curve and the agreement at -50 dBm

The first cut of the model took the detector as a pure square law, A - B = k RF^2, with k
fitted through the origin on the three weak levels of the levels deck (now benches/model/level.sp, a run a level; -64, -61
and -58 dBm). At tt with the extracted core it predicted 14.9 mV at -50 dBm against the
transistors' 18.6 mV, 1.9 dB short of the 1 dB that model_agreement allows.

Cause: the detector expands. A - B over RF^2 rises from 6.92 to 7.02 and 7.19 per volt
over the three weak levels (RF of 9.1, 12.9 and 18.2 mV) and reaches 8.87 per volt at
-50 dBm (45.8 mV). The .ac gain was not at fault: it predicts 45.9 mV of RF at -50 dBm
against 45.8 mV in the transient.

Fix: the curve is A - B = k2 RF^2 + k4 RF^4, fitted by least squares on the same three
levels, and -50 dBm is still left out of the fit. The agreement at tt is 0.18 dB (model
runs on af27654); at ss_cold and ff_cold, where the detector's output is largest, the
extrapolation to -50 dBm is off by 3.3 and 2.2 dB, which the row, held at tt, does not
judge. The model uses the curve at -58 and -64 dBm, inside or below the fitted range.

A second fault showed up when the datasheet's plot swept the level down to -72 dBm: the
chance that a bit is right was computed as log1p(-Q), which fails when Q rounds to 1 (a
one far under the trip). It is now log Phi(x) through scipy's log_ndtr, and a test keeps
a one far under the trip.
