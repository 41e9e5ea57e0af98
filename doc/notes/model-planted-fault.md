# Link model: choice of the planted circuit fault

The planted fault for the model must turn a passing model row into a failing one. At
every corner miss_rate and, but for ss_hot, false_wake already fail on the noise (they are
on signoff/pending), so neither can be the row that the fault fails. model_agreement
passes at tt with 0.18 dB, but it compares the model's composition of the .ac gain and the
detector's curve with a transient of the same circuit, and a slip in a schematic cell
moves both alike. One trial, kw_lna's RL drawn 15.2 um long in place of 10.2 um, drives
MCAS 69 mV into triode (op bench) and still left the agreement at 0.12 dB (nf and the
model's levels deck with the patched netlist, schematic core, tt); the preamp stays close
to linear at the 46 mV of -50 dBm.

The fault is therefore aimed at a figure that the model makes from the pulse response,
the intersymbol interference, which the project row model_isi holds at 1% or less at
ss_hot, the corner with the lowest baseband pole. tests/faults/bb_pole_cap_slip.patch gives
kw_bb's pole capacitor CF a side of 118 um in place of 11.8 um. On the schematic at tt this
moves the pole from 4.28 MHz to 0.22 MHz and the interference from 0.14% to 60 to 78%
over the four clock phases (bbtrip and benches/model/step.sp).

With the patch applied to a copy of commit fb7d6db, `signoff sim signoff/kaowake.toml model
--corner ss_hot` (extracted core) gives isi_pct 85.2 and miss_rate 1, so model_isi fails;
the bench itself runs to the end, with every block run and figure.
