v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_att: test attenuator with a tuned shunt arm} -200 -560 0 0 0.4 0.4 {}
C {ipin.sym} -180 -480 0 0 {name=p1 lab=TESTIN}
C {opin.sym} -180 -460 0 0 {name=p2 lab=ATT}
C {ipin.sym} -180 -440 0 0 {name=p3 lab=VG}
C {ipin.sym} -180 -420 0 0 {name=p4 lab=ATT_ON}
C {ipin.sym} -180 -400 0 0 {name=p5 lab=TEST}
C {iopin.sym} -180 -380 0 0 {name=p6 lab=VDD}
C {iopin.sym} -180 -360 0 0 {name=p7 lab=VSS}

T {Series arm} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R2 w=2e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 1 {name=l1 lab=TESTIN}
C {lab_pin.sym} 0 -410 0 1 {name=l2 lab=MID}
T {about 1 kohm: with the switch, 100 times the 10 ohm shunt, centred
on 40 dB over the corners and the crossings. w = 2 um as R1, so that
R2/R1 tracks. TESTIN meets only this poly, so its -0.2 V swing
reaches no junction} 20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 380 -440 0 0 {name=l4 lab=ATT_ON}
C {lab_pin.sym} 420 -410 0 1 {name=l5 lab=ATT}
C {lab_pin.sym} 420 -440 0 1 {name=l6 lab=VSS}
T {20/0.13, 26 to 43 ohm at ATT_ON = VDD, 3 to 4% of the series arm.
On the ATT side of R2, where the swing is a few mV around 0 V,
so it stays linear and its junctions stay reverse-biased} 440 -460 0 0 0.2 0.2 {}

T {Shunt arm} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MSH l=1u w=516u ng=300 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l7 lab=ATT}
C {lab_pin.sym} -20 -280 0 0 {name=l8 lab=GSH}
C {lab_pin.sym} 20 -250 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l10 lab=VSS}
T {300 MR units as the fingers of one device (1.72 um each), 15 ohm at Vds = 0 (tt).
One device simulates far faster than 300, and no unit here is matched to another.
Against the 29 ohm of antenna and match the tuned arm carries two
thirds of the shunt conductance, which sets the rppd spread against
the (Vov - V/2)/Vov spread and keeps the attenuation flattest over
corners (250 to 400 units give the same spread)} 40 -300 0 0 0.2 0.2 {}

T {Shunt gate control} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -20 -140 0 0 {name=l12 lab=TEST}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=TESTB}
C {lab_pin.sym} 20 -140 0 1 {name=l14 lab=VDD}
T {minimum inverter} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=TESTB}
C {lab_pin.sym} 180 -140 0 0 {name=l16 lab=TEST}
C {lab_pin.sym} 220 -110 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 -140 0 1 {name=l18 lab=VSS}
T {minimum inverter} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MTGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=VG}
C {lab_pin.sym} 380 -140 0 0 {name=l20 lab=TEST}
C {lab_pin.sym} 420 -110 0 1 {name=l21 lab=GI}
C {lab_pin.sym} 420 -140 0 1 {name=l22 lab=VSS}
T {transmission gate: VG is 0.5 to 0.62 V,
too close to VDD - Vth for an nMOS alone} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MTGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=VG}
C {lab_pin.sym} 580 -140 0 0 {name=l24 lab=TESTB}
C {lab_pin.sym} 620 -110 0 1 {name=l25 lab=GI}
C {lab_pin.sym} 620 -140 0 1 {name=l26 lab=VDD}
T {pMOS half of the gate} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -140 0 0 {name=RISO w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -170 0 1 {name=l27 lab=GI}
C {lab_pin.sym} 800 -110 0 1 {name=l28 lab=GSH}
T {50 kohm against the shunt gates: VG's loop sees a resistor
above a few hundred kHz, and the gates' 400 MHz ripple stays off VG} 820 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -140 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l29 lab=GSH}
C {lab_pin.sym} 1180 -140 0 0 {name=l30 lab=TESTB}
C {lab_pin.sym} 1220 -110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -140 0 1 {name=l32 lab=VSS}
T {grounds the shunt gates while TEST is low} 1240 -150 0 0 0.2 0.2 {}

T {Wire estimates} 800 -520 0 0 0.3 0.3 {}
C {capa.sym} 800 -440 0 0 {name=CwATT m=1 value=5f}
C {lab_pin.sym} 800 -470 0 1 {name=l33 lab=ATT}
C {lab_pin.sym} 800 -410 0 1 {name=l34 lab=VSS}
T {wire estimate, ATT across the shunt array} 820 -450 0 0 0.2 0.2 {}
C {capa.sym} 1100 -440 0 0 {name=CwTESTIN m=1 value=3f}
C {lab_pin.sym} 1100 -470 0 1 {name=l35 lab=TESTIN}
C {lab_pin.sym} 1100 -410 0 1 {name=l36 lab=VSS}
T {wire estimate, TESTIN route} 1120 -450 0 0 0.2 0.2 {}
