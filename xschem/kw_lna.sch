v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_lna: cascode common-source preamp with an rppd load} -200 -760 0 0 0.4 0.4 {}
C {ipin.sym} -180 -680 0 0 {name=p1 lab=RFIN}
C {opin.sym} -180 -660 0 0 {name=p2 lab=OUT}
C {ipin.sym} -180 -640 0 0 {name=p3 lab=IB}
C {ipin.sym} -180 -620 0 0 {name=p4 lab=EN}
C {ipin.sym} -180 -600 0 0 {name=p5 lab=ZERO}
C {iopin.sym} -180 -540 0 0 {name=p8 lab=VG}
C {iopin.sym} -180 -580 0 0 {name=p6 lab=VDD}
C {iopin.sym} -180 -560 0 0 {name=p7 lab=VSS}
T {Amplifier} 0 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RL w=5e-6 l=10.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -430 0 1 {name=l2 lab=OUT}
T {about 540 ohm, so I*RL is 0.54 V at 1 mA (tt), which leaves MCS and MCAS 100 mV each at ss_hot.
An rppd like R1 in kw_core, so I*RL holds over corners.
5 um wide for the 1 mA it carries} 120 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MCAS l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=VCG}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=CSD}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=VSS}
T {same size as MCS, so the Miller gain at CSD is about 1.
A narrower cascode needs more Vds at 1.08 V than the
stack has beside I*RL. Its gate VCG is switched for the blanking} 120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MCS l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=CSD}
C {lab_pin.sym} -20 -140 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l10 lab=VSS}
T {50 fingers of 2 um, 50 times MREF: about 1 mA, gm 12.8 mS at tt and 10.8 mS at ss_hot.
A wider device has more gm/Id, but its Cgs + 2 Cgd on RFIN take
about the same gain back from the match} 120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=CIN model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 1 {name=l11 lab=GATE}
C {lab_pin.sym} 0 50 0 1 {name=l12 lab=RFIN}
T {3 pF, 40 times the 73 fF Cgs of MCS, so the gate keeps 95% of RFIN.
Bottom plate on RFIN, the side driven from the board.
With RBIAS, a 0.35 us time constant at start-up} 120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RBIAS w=0.5e-6 l=220e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 0 210 0 1 {name=l14 lab=GATE}
T {113 kohm (102 kohm at the low rppd corner), 0.5 um wide:
at RFIN it adds 0.01 mS beside the 0.18 mS of the coil,
so its noise stays small} 120 160 0 0 0.2 0.2 {}
T {Current mirror, 20 uA from IB} 1000 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 -460 0 0 {name=RDROP w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -490 0 1 {name=l15 lab=IB}
C {lab_pin.sym} 1000 -430 0 1 {name=l16 lab=REFD}
T {about 13 kohm: drops MREF's drain by 0.25 V to the Vds of MCS,
so the L = 0.13 um mirror keeps its ratio despite DIBL} 1120 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=REFD}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=VSS}
T {one finger of MCS, so MCS carries about 48 times IB} 1120 -320 0 0 0.2 0.2 {}
T {Cascode gate} 1000 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 lab=FEED}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 lab=VDD}
T {switch: opens the bias stack when EN is low} 1120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 60 0 0 {name=RCAS w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 30 0 1 {name=l25 lab=FEED}
C {lab_pin.sym} 1000 90 0 1 {name=l26 lab=VCAS}
T {about 15.6 kohm from VDD: 9 uA at ss_cold, 29 uA at ff_cold.
A resistor needs no headroom where VCAS sits 0.15 V below VDD} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MCB2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=VCAS}
C {lab_pin.sym} 980 220 0 0 {name=l28 lab=VCAS}
C {lab_pin.sym} 1020 250 0 1 {name=l29 lab=CBM}
C {lab_pin.sym} 1020 220 0 1 {name=l30 lab=VSS}
T {two stacked diodes make VCAS = 2 Vgs, which follows the Vgs
of MCAS over process and temperature and moves little with VDD.
Sized so that MCS and MCAS both keep 0.1 V over Vdsat} 1120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MCB1 l=0.5u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l31 lab=CBM}
C {lab_pin.sym} 980 380 0 0 {name=l32 lab=CBM}
C {lab_pin.sym} 1020 410 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 380 0 1 {name=l34 lab=VSS}
T {lower diode, narrower than MCB2 to split the headroom evenly at ss_hot and at ss MOS with bcs passives} 1120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 540 0 0 {name=CCAS model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l35 lab=VCAS}
C {lab_pin.sym} 1000 570 0 1 {name=l36 lab=VSS}
T {4 pF: holds the cascode gate at 400 MHz against the
Cgd of MCAS, which would otherwise lift it with OUT} 1120 520 0 0 0.2 0.2 {}
T {Enable} 2000 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -460 0 0 {name=MINVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -490 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1980 -460 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 2020 -430 0 1 {name=l39 lab=ENB}
C {lab_pin.sym} 2020 -460 0 1 {name=l40 lab=VDD}
T {inverter} 2120 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 1980 -300 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 2020 -270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l44 lab=VSS}
T {inverter} 2120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -140 0 0 {name=MOFFIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l45 lab=IB}
C {lab_pin.sym} 1980 -140 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 2020 -110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 -140 0 1 {name=l48 lab=VSS}
T {EN low: pulls IB and through RBIAS the gate to VSS} 2120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 20 0 0 {name=MOFFCAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l49 lab=VCAS}
C {lab_pin.sym} 1980 20 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 2020 50 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 20 0 1 {name=l52 lab=VSS}
T {EN low: pulls the cascode gate to VSS} 2120 0 0 0 0.2 0.2 {}
T {RF blanking while ZERO is high} 3000 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -460 0 0 {name=MZP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -490 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2980 -460 0 0 {name=l61 lab=ZERO}
C {lab_pin.sym} 3020 -430 0 1 {name=l62 lab=ZEROB}
C {lab_pin.sym} 3020 -460 0 1 {name=l63 lab=VDD}
T {buffer, first inverter: one small gate load on ZERO} 3120 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MZN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l64 lab=ZEROB}
C {lab_pin.sym} 2980 -300 0 0 {name=l65 lab=ZERO}
C {lab_pin.sym} 3020 -270 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -460 0 0 {name=MZP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -490 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 3380 -460 0 0 {name=l69 lab=ZEROB}
C {lab_pin.sym} 3420 -430 0 1 {name=l70 lab=BLANK}
C {lab_pin.sym} 3420 -460 0 1 {name=l71 lab=VDD}
T {buffer, second inverter: drives the switch gate} 3520 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -300 0 0 {name=MZN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l72 lab=BLANK}
C {lab_pin.sym} 3380 -300 0 0 {name=l73 lab=ZEROB}
C {lab_pin.sym} 3420 -270 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 3420 -300 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -140 0 0 {name=MBLANK l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l76 lab=RFIN}
C {lab_pin.sym} 2980 -140 0 0 {name=l77 lab=BLANK}
C {lab_pin.sym} 3020 -110 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 3020 -140 0 1 {name=l79 lab=VSS}
T {shorts RFIN, which the coil holds at 0 V, so the release moves no operating point.
About 100 ohm against the 580 ohm of C_m: RFIN keeps 1/35 of its swing while blanked,
which keeps MCS small-signal at -20 dBm. 15 fF off, which the match absorbs} 3120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 60 0 0 {name=MPCAS l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l80 lab=VCAS}
C {lab_pin.sym} 2980 60 0 0 {name=l81 lab=BLANK}
C {lab_pin.sym} 3020 90 0 1 {name=l82 lab=VCG}
C {lab_pin.sym} 3020 60 0 1 {name=l83 lab=VDD}
T {passes VCAS to the cascode gate. At 20 um the Cgd of MCAS moved VCG enough to
cost 0.03 dB of NF; at 80 um NF, gain and RF at the detector are within 0.02 dB of a
cascode gate tied to VCAS} 3120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=MNCAS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l84 lab=VCG}
C {lab_pin.sym} 2980 220 0 0 {name=l85 lab=BLANK}
C {lab_pin.sym} 3020 250 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3020 220 0 1 {name=l87 lab=VSS}
T {turns MCAS off while ZERO is high, so no RF current reaches OUT} 3120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 60 0 0 {name=MZP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 3380 60 0 0 {name=l89 lab=BLANK}
C {lab_pin.sym} 3420 90 0 1 {name=l90 lab=BLANKB}
C {lab_pin.sym} 3420 60 0 1 {name=l91 lab=VDD}
T {third inverter: the dummy turns off one gate delay after MCAS turns on,
so CSD never loses its current} 3520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 220 0 0 {name=MZN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 190 0 1 {name=l92 lab=BLANKB}
C {lab_pin.sym} 3380 220 0 0 {name=l93 lab=BLANK}
C {lab_pin.sym} 3420 250 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 3420 220 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MDUM l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l96 lab=DUMD}
C {lab_pin.sym} 2980 400 0 0 {name=l97 lab=VDG}
C {lab_pin.sym} 3020 430 0 1 {name=l98 lab=CSD}
C {lab_pin.sym} 3020 400 0 1 {name=l99 lab=VSS}
T {dummy cascode: takes the current of MCS while ZERO is high. Same size and gate
level as MCAS, so CSD and the gate charge of MCS are those of normal operation and
the gate, which RBIAS holds for 0.35 us, gets no step at release} 3120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 560 0 0 {name=RLD w=5e-6 l=10.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 530 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 3000 590 0 1 {name=l101 lab=DUMD}
T {copy of RL: gives MDUM the Vds of MCAS. With its drain at VDD, DIBL lifted CSD
by 30 mV and left 25 uV at A - B 0.5 us after the release} 3120 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 400 0 0 {name=MPDUM l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l102 lab=VCAS}
C {lab_pin.sym} 3380 400 0 0 {name=l103 lab=BLANKB}
C {lab_pin.sym} 3420 430 0 1 {name=l104 lab=VDG}
C {lab_pin.sym} 3420 400 0 1 {name=l105 lab=VDD}
T {passes VCAS to the dummy's gate while ZERO is high} 3520 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 560 0 0 {name=MNDUM l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 530 0 1 {name=l106 lab=VDG}
C {lab_pin.sym} 3380 560 0 0 {name=l107 lab=BLANKB}
C {lab_pin.sym} 3420 590 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 3420 560 0 1 {name=l109 lab=VSS}
T {holds the dummy off in normal operation} 3520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 720 0 0 {name=CKICK model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 690 0 1 {name=l110 lab=KICK}
C {lab_pin.sym} 3000 750 0 1 {name=l111 lab=DUMD}
T {2 pF, a copy of the detector's CGA. When ZERO falls, DUMD rises by I*RLD while OUT
falls by I*RL, so this puts back into VG the charge that CGA draws out of it through RGA,
which the VG loop would take 0.4 us to restore. Bottom plate on DUMD, the driven side} 3120 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 720 0 0 {name=RKICK w=0.5e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 690 0 1 {name=l112 lab=KICK}
C {lab_pin.sym} 3400 750 0 1 {name=l113 lab=VG}
T {about 20 kohm: the charge arrives over some 40 ns, well within the response of the VG loop.
A copy of RGA loads VG near the loop's unity-gain frequency and cost 4.4 deg of phase margin
at ss_cold. Also keeps the dummy's RF while ZERO is high off VG} 3520 710 0 0 0.2 0.2 {}

T {Wire estimates} 2000 160 0 0 0.3 0.3 {}
C {capa.sym} 2000 260 0 0 {name=CwRFIN m=1 value=5f}
C {lab_pin.sym} 2000 230 0 1 {name=l53 lab=RFIN}
C {lab_pin.sym} 2000 290 0 1 {name=l54 lab=VSS}
T {wire estimate, pad to CIN} 2040 250 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=CwCSD m=1 value=3f}
C {lab_pin.sym} 2000 370 0 1 {name=l55 lab=CSD}
C {lab_pin.sym} 2000 430 0 1 {name=l56 lab=VSS}
T {wire estimate, MCS drain to MCAS source} 2040 390 0 0 0.2 0.2 {}
C {capa.sym} 2000 540 0 0 {name=CwOUT m=1 value=5f}
C {lab_pin.sym} 2000 510 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 2000 570 0 1 {name=l58 lab=VSS}
T {wire estimate, OUT to the detector} 2040 530 0 0 0.2 0.2 {}
