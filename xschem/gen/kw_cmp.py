"""Types out xschem/kw_cmp.sch: python3 xschem/gen/kw_cmp.py xschem/kw_cmp.sch"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Schematic, sizes  # noqa: E402

P = sizes(dict(pre_w="128u", pre_l="1.5u", pre_ng=16, pre_rl_l="230e-6", bias_r_l="290e-6", neut_w="6.3e-6",
               in_w="48u", in_l="1u", in_ng=8, tail_w="0.5u", tail_ng=1,
               xp_w="16u", xp_l="0.5u", xn_w="16u", xn_l="0.5u", rst_w="1u",
               sk_p="2u", sk_n="0.3u"), sys.argv[2:])

s = Schematic("xschem/gen/kw_cmp.py")
s.pins([("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"), ("ipin", "EN"),
        ("opin", "DOUT"), ("iopin", "VDD"), ("iopin", "VSS")])

# clock gate
s.mos("pmos", "MC1", 0, -900, d="CKB", g="CLK", s="VDD", b="VDD", w="2u", l="0.13u", reason="CKB = NAND(CLK, EN), 2 um drives the tail and four reset gates")
s.mos("pmos", "MC2", 300, -900, d="CKB", g="EN", s="VDD", b="VDD", w="2u", l="0.13u", reason="EN low holds CKB high, sized as MC1")
s.mos("nmos", "MC3", 0, -750, d="CKB", g="CLK", s="NC1", b="VSS", w="2u", l="0.13u", reason="stacked pull-down, sized as MC1")
s.mos("nmos", "MC4", 0, -650, d="NC1", g="EN", s="VSS", b="VSS", w="2u", l="0.13u", reason="stacked pull-down, sized as MC1")

# preamp bias from a resistor, off while EN is low
s.mos("pmos", "MGB", 0, -1300, d="PB", g="PB", s="VDD", b="VDD", w="2u", l="1u",
      reason="bias diode, about 5 uA through RB")
s.rppd("RB", 20, -1150, "PB", "NB", "0.5e-6", P["bias_r_l"], reason="RB = 150 kohm")
s.mos("nmos", "MGE", 0, -1000, d="NB", g="EN", s="VSS", b="VSS", w="1u", l="0.5u", reason="EN switch of the bias")

# preamp: holds the coupled inputs at a steady bias, so they see no clock kickback and a
# constant gate leakage
s.mos("pmos", "MGT", 300, -1300, d="PTAIL", g="PB", s="VDD", b="VDD", w="8u", l="1u", ng=4,
      reason="tail 4 x 5 uA, 2 um fingers as MPB")
s.mos("pmos", "MG1", 600, -1300, d="PN", g="INP", s="PTAIL", b="VDD", w=P["pre_w"], l=P["pre_l"], ng=P["pre_ng"],
      reason="192 um2 for 0.22 mV Vth mismatch sigma, the largest term of the offset; its input capacitance sits in the baseband pole")
s.mos("pmos", "MG2", 900, -1300, d="PP", g="INN", s="PTAIL", b="VDD", w=P["pre_w"], l=P["pre_l"], ng=P["pre_ng"],
      reason="matches MG1")
s.cmim("CNP", 1200, -1300, "INP", "PP", P["neut_w"], P["neut_w"],
       reason="about 60 fF from INP to the drain that swings with it cancels most of MG1's gate-drain Miller charge, so the input capacitance hardly follows the preamp's gain, which grows with VDD and the cold corners, and the baseband pole stays in its window. 80 fF overcancels it, and the preamp then keeps a memory of a 50 mV step (cmp bench, ss_hot)")
s.cmim("CNN", 1500, -1300, "INN", "PN", P["neut_w"], P["neut_w"], reason="matches CNP for MG2")
s.rppd("RG1", 620, -1150, "PP", "VSS", "2e-6", P["pre_rl_l"],
       reason="30 kohm, 0.3 V out at 10 uA, gain about 6 near weak inversion")
s.rppd("RG2", 920, -1150, "PN", "VSS", "2e-6", P["pre_rl_l"], reason="matches RG1")

# StrongARM on the preamp outputs
s.mos("pmos", "MT", 0, -500, d="TAILC", g="CKB", s="VDD", b="VDD", w=P["tail_w"], l="0.13u", ng=P["tail_ng"],
      reason="tail on while CLK is high, kept weak so the pair integrates with high gm/Id")
s.mos("pmos", "M1", 0, -350, d="X1", g="PP", s="TAILC", b="VDD", w=P["in_w"], l=P["in_l"], ng=P["in_ng"],
      reason="48 um2 with 8 um2 latch devices, about 0.6 mV sigma in all, divided by the preamp's gain")
s.mos("pmos", "M2", 300, -350, d="X2", g="PN", s="TAILC", b="VDD", w=P["in_w"], l=P["in_l"], ng=P["in_ng"],
      reason="matches M1")
s.mos("pmos", "M3", 0, -200, d="OUTA", g="OUTB", s="X1", b="VDD", w=P["xp_w"], l=P["xp_l"],
      reason="latch pMOS, 8 um2, its offset reaches the StrongARM input about four times smaller")
s.mos("pmos", "M4", 300, -200, d="OUTB", g="OUTA", s="X2", b="VDD", w=P["xp_w"], l=P["xp_l"],
      reason="matches M3")
s.mos("nmos", "M5", 0, -50, d="OUTA", g="OUTB", s="VSS", b="VSS", w=P["xn_w"], l=P["xn_l"],
      reason="latch nMOS, 8 um2, its offset reaches the StrongARM input about eight times smaller")
s.mos("nmos", "M6", 300, -50, d="OUTB", g="OUTA", s="VSS", b="VSS", w=P["xn_w"], l=P["xn_l"],
      reason="matches M5")
for i, net in enumerate(["X1", "X2", "OUTA", "OUTB"]):
    s.mos("nmos", f"MR{i + 1}", 600 + 250 * i, -200, d=net, g="CKB", s="VSS", b="VSS", w=P["rst_w"], l="0.13u",
          reason="small reset switch, low while CLK is low")

# skewed inverters keep the common-mode rise of OUTA and OUTB out of the latch
s.mos("pmos", "MA1", 0, 200, d="RB", g="OUTA", s="VDD", b="VDD", w=P["sk_p"], l="0.13u", reason="strong pull-up for a high switching point")
s.mos("nmos", "MA2", 0, 300, d="RB", g="OUTA", s="VSS", b="VSS", w=P["sk_n"], l="0.13u", reason="0.3 um weak pull-down for a high switching point")
s.mos("pmos", "MB1", 300, 200, d="SB", g="OUTB", s="VDD", b="VDD", w=P["sk_p"], l="0.13u", reason="matches MA1")
s.mos("nmos", "MB2", 300, 300, d="SB", g="OUTB", s="VSS", b="VSS", w=P["sk_n"], l="0.13u", reason="matches MA2")

# SR latch, Q = NAND(SB, QB), QB = NAND(RB, Q, EN)
s.mos("pmos", "MQ1", 600, 200, d="Q", g="SB", s="VDD", b="VDD", w="0.5u", l="0.13u", reason="minimum size, the latch only holds its state")
s.mos("pmos", "MQ2", 850, 200, d="Q", g="QB", s="VDD", b="VDD", w="0.5u", l="0.13u", reason="minimum size, the latch only holds its state")
s.mos("nmos", "MQ3", 600, 350, d="Q", g="SB", s="NQ1", b="VSS", w="0.5u", l="0.13u", reason="minimum size, the latch only holds its state")
s.mos("nmos", "MQ4", 600, 450, d="NQ1", g="QB", s="VSS", b="VSS", w="0.5u", l="0.13u", reason="minimum size, the latch only holds its state")
s.mos("pmos", "MP1", 1100, 200, d="QB", g="RB", s="VDD", b="VDD", w="0.5u", l="0.13u", reason="minimum size, the latch only holds its state")
s.mos("pmos", "MP2", 1350, 200, d="QB", g="Q", s="VDD", b="VDD", w="0.5u", l="0.13u", reason="minimum size, the latch only holds its state")
s.mos("pmos", "MP3", 1600, 200, d="QB", g="EN", s="VDD", b="VDD", w="0.5u", l="0.13u", reason="minimum size, EN low sets QB and so DOUT low")
s.mos("nmos", "MP4", 1100, 350, d="QB", g="RB", s="NP1", b="VSS", w="0.75u", l="0.13u", reason="three in series, 0.75 um to match the NAND2 pull-down")
s.mos("nmos", "MP5", 1100, 450, d="NP1", g="Q", s="NP2", b="VSS", w="0.75u", l="0.13u", reason="three in series, 0.75 um to match the NAND2 pull-down")
s.mos("nmos", "MP6", 1100, 550, d="NP2", g="EN", s="VSS", b="VSS", w="0.75u", l="0.13u", reason="three in series, 0.75 um to match the NAND2 pull-down")

# output buffer
s.mos("pmos", "MO1", 1900, 200, d="DOUT", g="QB", s="VDD", b="VDD", w="2u", l="0.13u", reason="drives a logic input and 20 fF")
s.mos("nmos", "MO2", 1900, 350, d="DOUT", g="QB", s="VSS", b="VSS", w="1u", l="0.13u", reason="drives a logic input and 20 fF")

s.wire_cap("Cw1", 2200, 200, "CLK", "VSS", "10f", "wire estimate, clock route")
s.wire_cap("Cw2", 2300, 200, "DOUT", "VSS", "10f", "wire estimate, DOUT route")
s.wire_cap("Cw3", 2400, 200, "PP", "VSS", "10f", "wire estimate, preamp to StrongARM")
s.wire_cap("Cw4", 2500, 200, "PN", "VSS", "10f", "wire estimate, preamp to StrongARM")

s.write(sys.argv[1])
