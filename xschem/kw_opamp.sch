v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_opamp: two-stage Miller op-amp, pMOS input} -200 -560 0 0 0.4 0.4 {}
C {ipin.sym} -180 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} -180 -460 0 0 {name=p2 lab=INN}
C {opin.sym} -180 -440 0 0 {name=p3 lab=OUT}
C {ipin.sym} -180 -420 0 0 {name=p4 lab=PB}
C {ipin.sym} -180 -400 0 0 {name=p5 lab=ENB}
C {iopin.sym} -180 -380 0 0 {name=p6 lab=VDD}
C {iopin.sym} -180 -360 0 0 {name=p7 lab=VSS}

T {Tail} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MT l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=CSRC}
C {lab_pin.sym} 20 -440 0 1 {name=l4 lab=VDD}
T {two bias units give 10 uA} 40 -450 0 0 0.2 0.2 {}

T {Input pair} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l9 lab=CSRC}
C {lab_pin.sym} -20 -280 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=VDD}
T {16/2 in weak inversion: 32 um2 keeps the offset sigma near 0.5 mV} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=M2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l13 lab=CSRC}
C {lab_pin.sym} 180 -280 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 220 -250 0 1 {name=l15 lab=X}
C {lab_pin.sym} 220 -280 0 1 {name=l16 lab=VDD}
T {matched to M1} 240 -290 0 0 0.2 0.2 {}

T {Mirror load} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M3 l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=D1}
C {lab_pin.sym} -20 -140 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 20 -110 0 1 {name=l19 lab=S3}
C {lab_pin.sym} 20 -140 0 1 {name=l20 lab=VSS}
T {12/3: W/L 4 keeps Vgs low for the 0.15 V input, 36 um2 for offset.
Longer L lowers Vgs and leaves the diode under 100 mV from its edge at ss_hot} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=M4 l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l21 lab=X}
C {lab_pin.sym} 180 -140 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 220 -110 0 1 {name=l23 lab=S4}
C {lab_pin.sym} 220 -140 0 1 {name=l24 lab=VSS}
T {matched to M3} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=RD3 w=2e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 1 {name=l53 lab=S3}
C {lab_pin.sym} 0 -10 0 1 {name=l54 lab=VSS}
T {5 kohm, 25 mV at 5 uA: divides the mirror's share of the offset by about 1.7,
which was most of A2's offset and so of the load error in mismatch} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=RD4 w=2e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -70 0 1 {name=l55 lab=S4}
C {lab_pin.sym} 200 -10 0 1 {name=l56 lab=VSS}
T {matched to RD3} 240 -50 0 0 0.2 0.2 {}

T {Second stage} 500 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 0 {name=M7 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -440 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 520 -410 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 520 -440 0 1 {name=l28 lab=VDD}
T {four bias units give 20 uA} 540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M6 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 480 -280 0 0 {name=l42b lab=X}
C {lab_pin.sym} 520 -250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=l44 lab=VSS}
T {four times M4's W/L at four times its current. M4's 25 mV source drop is not copied,
which leaves under 0.2% of load error at the corners} 540 -290 0 0 0.2 0.2 {}

T {Miller compensation} 500 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 -140 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -170 0 1 {name=l45 lab=X}
C {lab_pin.sym} 500 -110 0 1 {name=l46 lab=CZ}
T {3 pF sets the unity-gain frequency below the PG load pole and the mirror pole of M3} 520 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -140 0 0 {name=RZ w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -170 0 1 {name=l47 lab=CZ}
C {lab_pin.sym} 700 -110 0 1 {name=l48 lab=OUT}
T {3 kohm, near 1/gm of M6, moves the zero off the right half plane} 720 -150 0 0 0.2 0.2 {}

T {Disable} 500 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l49 lab=X}
C {lab_pin.sym} 480 20 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 520 50 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 20 0 1 {name=l52 lab=VSS}
T {minimum size: holds M6 off while the tail is dark} 540 10 0 0 0.2 0.2 {}
