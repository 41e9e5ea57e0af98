v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_det: self-mixing multiplier with replica-tuned triode loads} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -180 -680 0 0 {name=p1 lab=RF}
C {iopin.sym} -180 -660 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -180 -640 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -180 -620 0 0 {name=p4 lab=VG}
C {iopin.sym} -180 -600 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -180 -580 0 0 {name=p6 lab=DMR}
C {iopin.sym} -180 -560 0 0 {name=p7 lab=SR}
C {iopin.sym} -180 -540 0 0 {name=p8 lab=SA}
C {iopin.sym} -180 -520 0 0 {name=p9 lab=SB}
C {iopin.sym} -180 -500 0 0 {name=p10 lab=VSS}

T {Input pair} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=SPA}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=DA}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=TAIL}
T {40/0.5: 160 uA at low Vov keeps the tail in saturation at ss_cold} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l5 lab=SPB}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 320 -570 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 320 -600 0 1 {name=l8 lab=TAIL}
T {matched to MPA} 340 -610 0 0 0.2 0.2 {}

T {Source degeneration} 600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=RSA w=2e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 600 -570 0 1 {name=l10 lab=SPA}
T {about 300 ohm, near 1/gm, so gm follows rppd more than mobility} 620 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RSB w=2e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 800 -570 0 1 {name=l12 lab=SPB}
T {matched to RSA} 820 -610 0 0 0.2 0.2 {}

T {Pair gates: AC coupled, DC at VSS through matched rppd} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CPA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l13 lab=RF}
C {lab_pin.sym} 0 -370 0 1 {name=l14 lab=GA}
T {0.6 pF, 4 times the pair gate, little loss of RF} 20 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=CPB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 200 -370 0 1 {name=l16 lab=GB}
T {matches CPA and grounds gate B at RF} 220 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RPA w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l17 lab=GA}
C {lab_pin.sym} 400 -370 0 1 {name=l18 lab=VSS}
T {10 kohm: its noise corner (26 MHz) lies above the baseband, so the band sees 4kTR, not kT/C} 420 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RPB w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l19 lab=GB}
C {lab_pin.sym} 600 -370 0 1 {name=l20 lab=VSS}
T {matched to RPA} 620 -410 0 0 0.2 0.2 {}

T {Load gates: AC coupled, DC at VG through matched rppd} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -220 0 0 {name=CGA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -250 0 1 {name=l21 lab=RF}
C {lab_pin.sym} 0 -190 0 1 {name=l22 lab=GLA}
T {2 pF, 12 times the load gate} 20 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -220 0 0 {name=CGB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 200 -190 0 1 {name=l24 lab=GLB}
T {matches CGA and grounds the MLB gate} 220 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -220 0 0 {name=RGA w=0.5e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -250 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 400 -190 0 1 {name=l26 lab=GLA}
T {5 kohm: noise corner 16 MHz, above the baseband band, and half the in-band noise of 10 kohm,
which the loads' higher gate sensitivity at V = 150 mV needs; about twice the gate reactance at 400 MHz} 420 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -220 0 0 {name=RGB w=0.5e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -250 0 1 {name=l27 lab=VG}
C {lab_pin.sym} 600 -190 0 1 {name=l28 lab=GLB}
T {matched to RGA} 620 -230 0 0 0.2 0.2 {}

T {Replica MR: twelve units at 12 I and Vds = V} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MR l=1u w=20.64u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l29 lab=DMR}
C {lab_pin.sym} -20 -40 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 20 -10 0 1 {name=l31 lab=SR}
C {lab_pin.sym} 20 -40 0 1 {name=l32 lab=VSS}
T {twelve tuned units, each 1.72/1 (one finger): at V = 150 mV, W/L 1.72 leaves the units 105 mV from the triode edge at ss_cold,
where op_edge allows 100. Twelve units, not four, give MR 2.6 times the area for the load error in mismatch} 40 -50 0 0 0.2 0.2 {}

T {Load MLA: eight units} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MLA l=1u w=13.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l33 lab=DA}
C {lab_pin.sym} -20 120 0 0 {name=l34 lab=GLA}
C {lab_pin.sym} 20 150 0 1 {name=l35 lab=SA}
C {lab_pin.sym} 20 120 0 1 {name=l36 lab=VSS}
T {eight units (fingers of 1.72 um) carry 8 I at Vds = V. L stays 1 um: a longer unit
loads the preamp output through CGA and costs more conversion than it saves in offset} 40 110 0 0 0.2 0.2 {}

T {Load MLB: eight units} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MLB l=1u w=13.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=DB}
C {lab_pin.sym} -20 280 0 0 {name=l66 lab=GLB}
C {lab_pin.sym} 20 310 0 1 {name=l67 lab=SB}
C {lab_pin.sym} 20 280 0 1 {name=l68 lab=VSS}
T {matched to MLA} 40 270 0 0 0.2 0.2 {}

T {Output isolation} 600 360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=RIA w=1e-6 l=15.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 410 0 1 {name=l120 lab=DA}
C {lab_pin.sym} 600 470 0 1 {name=l121 lab=OUTA}
T {4 kohm keeps the baseband's 4 pF input off the drain at 400 MHz, where the product forms;
with it the output pole is near 10 MHz} 620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 440 0 0 {name=RIB w=1e-6 l=15.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 410 0 1 {name=l122 lab=DB}
C {lab_pin.sym} 800 470 0 1 {name=l123 lab=OUTB}
T {matched to RIA} 820 430 0 0 0.2 0.2 {}
