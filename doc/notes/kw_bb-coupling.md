# kw_bb: coupling, leaks, references and the ZERO delay

The baseband amplifies A - B by about 9 onto BBP and BBN, and two MIM capacitors C_c
carry that onto OUTP and OUTN, the inputs of kw_cmp. Each coupled node leaks to a
reference through a long nMOS string. OUTP rests on the lower reference REFL and OUTN on
the higher one REFH, so OUTP - OUTN rests at -8*ITH*Rth and a one must lift it by that
much before the comparator reads it. While ZERO is high, two switches tie the coupled
nodes to their references, so whatever DC offset the detector and the baseband carry
is stored on C_c. ZERO is EN delayed by an rppd-MIM time constant.

| Port | Direction | Use |
|---|---|---|
| INP, INN | in | detector outputs A and B, near V (125 mV) |
| OUTP, OUTN | out | coupled nodes, the comparator inputs, near 0.4 V |
| ITH | in | threshold current drawn out of the pin by the host, 2 uA |
| IB | in | 20 uA bias sunk by kw_core |
| EN | in | enable, active high |
| ZERO | out | high while EN is low and for 4.5 to 7.5 us after EN rises |
| VDD, VSS | supply | |

## Sizing

| Group | Size | Reason |
|---|---|---|
| C_c (CC1, CC2) | 115 x 116 um, 20 pF | 16 times kw_cmp's 1.26 pF input, and large enough that the leak can be as low as 20 Mohm |
| Leaks (MLP, MLN) | 28 units of 0.15/10 um in series each | about 25 Mohm near zero bias, saturating at ITH/560 = 3.6 nA |
| Leak replica (MLR) | 10 units in parallel, ITH/2 = 1 uA, source on REFL | sets the leaks' gate so their overdrive tracks the MOS corner |
| References (MIR, RTH, RCM) | 8 x ITH = 16 uA, Rth = 226 ohm (4/3.2 um), Rcm = 22 kohm (1/90 um) | threshold 3.6 mV at the comparator, level near 0.4 V |
| Switches (MZ1, MZ2) | nMOS 1/0.13 um | about 2 kohm, so C_c settles in 40 ns, and 0.5 fC of injection |
| Delay (RD1 to RD10, CD) | 1 Mohm of rppd (ten 0.5/192 um), 10.7 pF (84.5 um square) | RC 10.7 us, ZERO falls near 0.55 RC |
| ZERO buffer (MS1 to MS6) | sensing gate 1/1 and 0.5/1 um, then 1/0.5 and 6/3 um inverters | the long sensing gate keeps its current small while DLY ramps |

The leaks set the coupling's low corner. A word of 16 ones lasts 8 us, so a droop of 2%
or less needs a time constant of 400 us. On 20 pF plus the comparator's 1.3 pF that is
about 20 Mohm, which no rppd of sane length gives. A string of minimum-width nMOS units
with its gate held at the overdrive of a replica does. The replica carries ITH/2 through
ten units in parallel with its source on REFL, so each string of 28 units has the same
gate-to-source voltage and saturates at 1 uA/(10*28) = 3.6 nA. Near zero bias it is a
triode resistor whose overdrive follows the replica, about 25 Mohm at tt and within
about 20% over the corners, instead of the factor of hundreds that a subthreshold leak
with a fixed gate would move by. The leak's resistance at the four corners is in the
table below (bench `bbtrip`, leak_us, schematic).

The references are stiff because the mirror copies 8*ITH. While ZERO is high the
coupled nodes hang C_c on them, and the common mode settles through Rcm with about
0.9 us, so it has settled long before ZERO falls. The difference REFH - REFL sits
across 226 ohm and hardly moves. The trip point referred to A - B is 8*ITH*Rth over the
gain from A - B to OUTP - OUTN, and the gain depends on 1/gm as well as on RL/Rs
(kw_bb-gain.md), so it moves by about -8% and +10% over the corners, inside the bb_trip
window of 15%.

ZERO is EN delayed by charging CD from VDD through the rppd string, so the delay follows
RC and not the supply. The sensing gate trips near 0.42 VDD, so ZERO falls near
0.55 RC. EN low turns MDR on, which empties CD in about 50 ns, so an EN-low of 1 us
gives a full second delay. ZERO drives the preamp's blanking switch (0.3 pF) and one
logic input through a 6/3 um inverter.

## Leakage

Junction leakage is small at these impedances. The diffusions on each coupled node (one
switch drain and one leak unit) leak about 5 fA at tt and 50 fA at 85 C, 1 uV across
25 Mohm, so their mismatch between the two sides does not matter. Gate leakage does
(kw_cmp-gate-leakage.md). The preamp in kw_cmp draws a steady gate current that lifts
both coupled nodes above their references by a few mV at tt and about 18 mV at ff, 85 C,
1.08 V (bbtrip, shift_mv). That is common mode. Its differential part is the current's
mismatch times 25 Mohm plus the current times the leaks' mismatch, and it builds up with
the leaks' time constant, so bench `offset` (which reads the trip within 15 us of the
release) does not see it. At 10% current mismatch and 1% leak mismatch it stays under
about 0.2 mV at the comparator, 25 uV at A - B.

## Large ones

A one at -20 dBm gives tens of mV at A - B at ss_cold. We drove A - B with 50 mV, once
for one bit and then for 16 bits, after the zeroing at ss_cold (a one-off transient of
kw_bb and kw_cmp as in bench `offset`, schematic, not kept as a bench). The pair
steers its whole tail and OUTP - OUTN limits at 424 mV, with the comparator inputs at
0.67 V and 0.24 V, inside their range. The first clock after the one still read it,
and the second and every later one read zero, so the bit after the one is sliced
correctly at its last clock. During 16 ones the level drooped by 1.5%, and the leak
that carried the droop left the zero level 6.4 mV lower at the comparator (0.7 mV at
A - B), decaying with the leak's time constant. A large burst thus makes the next
bits harder to read as ones for about a millisecond, by the droop of the burst itself,
which at -58 dBm is 0.13 mV at the comparator.

## Figures

Schematic runs, `signoff sim signoff/kaowake.toml BENCH --corner C --samples 0`.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bbtrip gain | 8.69 | 8.64 | 9.53 | 8.56 |
| bbtrip threshold_mv (at the comparator) | 3.62 | 3.96 | 3.92 | 3.29 |
| bbtrip trip_mv (at A - B) | 0.416 | 0.458 | 0.412 | 0.385 |
| bbtrip pole_mhz | 4.59 | 4.36 | 4.34 | 4.83 |
| bbtrip leak_us | 560 | 776 | 594 | 426 |
| bbtrip shift_mv | 6.1 | 3.7 | 1.7 | 9.1 |
| bbtrip idd_ua | 129 | 128 | 127 | 131 |
| zero zero_us | 5.84 | 7.29 | 7.34 | 4.58 |
| zero zero_again_us | 5.84 | 7.29 | 7.34 | 4.58 |

At the crossings zero gives 4.67 us (ff_cold with 85 C and 1.08 V), 4.72 us (ff_cold
with 85 C), and 4.90, 6.82 and 6.95 us for ss MOS with bcs passives at 85 C and 1.08 V,
ff MOS with wcs passives at -20 C and 1.32 V, and the same at 85 C and 1.08 V. The last
three pair MOS and passive corners that no locked corner holds, so they were run from
copies of the signoff decks with the passive corner swapped, once. At ff_cold with
85 C and 1.08 V bbtrip gives a gain of 7.62, a trip point of 0.434 mV, a pole of
5.36 MHz and a leak of 543 us.
