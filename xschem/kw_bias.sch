v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_bias: V-to-I reference, mirror bank and enable} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -180 -480 0 0 {name=p1 lab=PG}
C {iopin.sym} -180 -460 0 0 {name=p2 lab=VG}
C {iopin.sym} -180 -440 0 0 {name=p3 lab=R1P}
C {iopin.sym} -180 -420 0 0 {name=p4 lab=R1N}
C {iopin.sym} -180 -400 0 0 {name=p5 lab=DMR}
C {iopin.sym} -180 -380 0 0 {name=p6 lab=TAIL}
C {iopin.sym} -180 -360 0 0 {name=p7 lab=IBLNA}
C {iopin.sym} -180 -340 0 0 {name=p8 lab=IBBB}
C {iopin.sym} -180 -320 0 0 {name=p9 lab=PB}
C {iopin.sym} -180 -300 0 0 {name=p10 lab=ENB}
C {ipin.sym} -180 -280 0 0 {name=p11 lab=EN}
C {iopin.sym} -180 -260 0 0 {name=p12 lab=VDD}
C {iopin.sym} -180 -240 0 0 {name=p13 lab=VSS}

T {Enable inverter} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -440 0 1 {name=l4 lab=VDD}
T {logic size} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 180 -440 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -410 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -440 0 1 {name=l8 lab=VSS}
T {logic size} 240 -450 0 0 0.2 0.2 {}

T {Op-amp bias: rppd into a pMOS diode} 500 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 0 {name=MPB0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -440 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 520 -410 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 520 -440 0 1 {name=l12 lab=VDD}
T {bias unit 2/1 at 5 uA} 540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -440 0 0 {name=RB w=0.5e-6 l=253e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -470 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 700 -410 0 1 {name=l14 lab=NB}
T {130 kohm: 5 uA from 0.65 V, no start-up state} 720 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -440 0 0 {name=MNEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l15 lab=NB}
C {lab_pin.sym} 880 -440 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 920 -410 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 920 -440 0 1 {name=l18 lab=VSS}
T {switch, a few mV drop against 130 kohm} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=MPUB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1080 -440 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 1120 -410 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 1120 -440 0 1 {name=l22 lab=VDD}
T {holds PB at VDD when disabled} 1140 -450 0 0 0.2 0.2 {}

T {V-to-I: A1 forces VREF across R1 through MP0} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MP0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l24 lab=PG}
C {lab_pin.sym} 20 -250 0 1 {name=l25 lab=X0}
C {lab_pin.sym} 20 -280 0 1 {name=l26 lab=VDD}
T {mirror unit 8/1: Vov near 0.12 V at 20 uA, leaves the tail headroom} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -280 0 0 {name=R1 w=2e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -310 0 1 {name=l27 lab=R1P}
C {lab_pin.sym} 300 -250 0 1 {name=l28 lab=R1N}
T {10 kohm: I = VREF/R1 = 20 uA, 2 um wide for matching} 320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=MPUG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 580 -280 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 620 -250 0 1 {name=l31 lab=PG}
C {lab_pin.sym} 620 -280 0 1 {name=l32 lab=VDD}
T {turns every mirror off when disabled} 640 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MNVG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l33 lab=VG}
C {lab_pin.sym} 880 -280 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 920 -250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 -280 0 1 {name=l36 lab=VSS}
T {pulls VG low when disabled} 940 -290 0 0 0.2 0.2 {}

T {Mirror bank} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPR l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 20 -90 0 1 {name=l39 lab=XR}
C {lab_pin.sym} 20 -120 0 1 {name=l40 lab=VDD}
T {12 I into the twelve MR units, matched to MP0} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPL l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 280 -120 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 320 -90 0 1 {name=l43 lab=IBLNA}
C {lab_pin.sym} 320 -120 0 1 {name=l44 lab=VDD}
T {I to the preamp} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MPN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 580 -120 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 620 -90 0 1 {name=l47 lab=NBB}
C {lab_pin.sym} 620 -120 0 1 {name=l48 lab=VDD}
T {I into the nMOS mirror} 640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MND l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l49 lab=NBB}
C {lab_pin.sym} 880 -120 0 0 {name=l50 lab=NBB}
C {lab_pin.sym} 920 -90 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l52 lab=VSS}
T {4/1 diode} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=MNO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l53 lab=IBBB}
C {lab_pin.sym} 1080 -120 0 0 {name=l54 lab=NBB}
C {lab_pin.sym} 1120 -90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 -120 0 1 {name=l56 lab=VSS}
T {sinks I from the baseband} 1140 -130 0 0 0.2 0.2 {}

T {Detector tail: sixteen mirror units, 16 I = 320 uA} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPT l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sixteen mirror units (8/1 each), for k = 8 per side} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 20 90 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 20 60 0 1 {name=l60 lab=VDD}

T {Pair replicas: MP0 and MPR see the tail's Vds} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=RX0 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 1 {name=l300 lab=X0}
C {lab_pin.sym} 0 310 0 1 {name=l301 lab=SX0}
T {2.5 kohm: the pair's source drop at 20 uA} 20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MX0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l302 lab=SX0}
C {lab_pin.sym} 180 280 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 220 310 0 1 {name=l304 lab=R1P}
C {lab_pin.sym} 220 280 0 1 {name=l305 lab=X0}
T {an eighth of a pair device at an eighth of its current} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 280 0 0 {name=RXR w=6e-6 l=4.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 250 0 1 {name=l306 lab=XR}
C {lab_pin.sym} 600 310 0 1 {name=l307 lab=SXR}
T {213 ohm: the pair's source drop at 240 uA} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=MXR l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l308 lab=SXR}
C {lab_pin.sym} 780 280 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 820 310 0 1 {name=l310 lab=DMR}
C {lab_pin.sym} 820 280 0 1 {name=l311 lab=XR}
T {one and a half pair devices at 1.5 times its current} 840 270 0 0 0.2 0.2 {}
