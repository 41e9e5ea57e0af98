"""Types out xschem/kw_bb.sch: python3 xschem/gen/kw_bb.py xschem/kw_bb.sch"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Schematic, sizes  # noqa: E402

P = sizes(dict(
    pair_w="192u", pair_l="2u", pair_ng=32,
    bias_w="16u", tail_w="64u", bias_l="1u",
    sink_w="36u", sink_ng=6, sink_l="6u",
    ith_w="4u", ith_l="4u", ref_ng=8, replica_ng=1,
    rs_w="4e-6", rs_l="11.3e-6",
    rl_w="4e-6", rl_l="460e-6",
    cf_w="11.8e-6", cf_l="11.8e-6",
    cc_w="115e-6", cc_l="116e-6",
    rth_w="4e-6", rth_l="3.2e-6",
    rcm_w="1e-6", rcm_l="90e-6",
    leak_units=28,
    delay_w="0.5e-6", delay_l="192e-6", delay_segments=10,
    cd_w="84.5e-6", cd_l="84.5e-6",
), sys.argv[2:])

s = Schematic("xschem/gen/kw_bb.py")
s.pins([("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"),
        ("iopin", "ITH"), ("iopin", "IB"), ("ipin", "EN"), ("opin", "ZERO"),
        ("iopin", "VDD"), ("iopin", "VSS")])

# bias mirror from IB
s.mos("pmos", "MB", 0, -500, d="IB", g="IB", s="VDD", b="VDD", w=P["bias_w"], l=P["bias_l"], ng=2,
      reason="diode for the 20 uA that kw_core sinks, same 8 um fingers as MT")
s.mos("pmos", "MT", 300, -500, d="TAIL", g="IB", s="VDD", b="VDD", w=P["tail_w"], l=P["bias_l"], ng=8,
      reason="tail 4 x IB = 80 uA for gm, Vdsat 0.18 V leaves 0.3 V margin at ss_cold")
s.mos("pmos", "MBK", 600, -500, d="KG", g="IB", s="VDD", b="VDD", w="8u", l=P["bias_l"], ng=1,
      reason="IB/2 = 10 uA into the sink diode")
s.mos("nmos", "MKD", 900, -500, d="KG", g="KG", s="VSS", b="VSS", w="12u", l=P["sink_l"], ng=2,
      reason="sink diode, 6 um fingers as MK1 and MK2")

# degenerated pair
s.mos("pmos", "M1", 0, -200, d="BBN", g="INP", s="S1", b="VDD", w=P["pair_w"], l=P["pair_l"], ng=P["pair_ng"],
      reason="W/L = 96 for gm/Id, bulk at VDD lifts Vsg for Vsd headroom at fast and hot")
s.mos("pmos", "M2", 300, -200, d="BBP", g="INN", s="S2", b="VDD", w=P["pair_w"], l=P["pair_l"], ng=P["pair_ng"],
      reason="matches M1")
s.rppd("RS1", 20, -330, "TAIL", "S1", P["rs_w"], P["rs_l"], reason="Rs = 750 ohm, 4 um wide for matching")
s.rppd("RS2", 320, -330, "TAIL", "S2", P["rs_w"], P["rs_l"], reason="matches RS1")

# loads, current bleed and pole
s.rppd("RL1", 320, 0, "BBP", "VSS", P["rl_w"], P["rl_l"],
       reason="RL = 30 kohm carries 10 of the 40 uA, so 0.3 V out and a gain near 9")
s.rppd("RL2", 20, 0, "BBN", "VSS", P["rl_w"], P["rl_l"], reason="matches RL1")
s.mos("nmos", "MK1", 600, -200, d="BBP", g="KG", s="VSS", b="VSS", w=P["sink_w"], l=P["sink_l"], ng=P["sink_ng"],
      reason="bleeds 30 uA so RL can triple at the same output level, L = 6 um for 200 kohm beside RL, gm/Id 10 keeps its noise under the pair's")
s.mos("nmos", "MK2", 900, -200, d="BBN", g="KG", s="VSS", b="VSS", w=P["sink_w"], l=P["sink_l"], ng=P["sink_ng"],
      reason="matches MK1")
s.cmim("CF", 600, 0, "BBP", "BBN", P["cf_w"], P["cf_l"],
       reason="0.21 pF beside kw_cmp's neutralised input through C_c, pole 4.0 to 4.9 MHz over the corners and the rows' crossings")

# output coupling
s.cmim("CC1", 900, 0, "BBP", "OUTP", P["cc_w"], P["cc_l"], reason="C_c = 20 pF, over 15 times kw_cmp's input, so a 400 us leak needs only 20 Mohm")
s.cmim("CC2", 1200, 0, "BBN", "OUTN", P["cc_w"], P["cc_l"], reason="matches CC1")

# threshold references: OUTP rests on the lower one, so a one must lift OUTP - OUTN by 8*ITH*Rth
s.mos("pmos", "MI", 1200, -500, d="ITH", g="ITH", s="VDD", b="VDD", w=P["ith_w"], l=P["ith_l"],
      reason="ITH diode, L = 4 um for mirror accuracy at 2 uA")
s.mos("pmos", "MIR", 1500, -500, d="REFH", g="ITH", s="VDD", b="VDD", w=f"{4 * P['ref_ng']}u", l=P["ith_l"], ng=P["ref_ng"],
      reason="8 x ITH = 16 uA keeps the references stiff against C_c while ZERO is high")
s.rppd("RTH", 1520, -330, "REFH", "REFL", P["rth_w"], P["rth_l"], reason="Rth = 226 ohm, threshold 3.6 mV at the comparator, 0.42 mV at A - B")
s.rppd("RCM", 1820, -330, "REFL", "VSS", P["rcm_w"], P["rcm_l"], reason="Rcm = 22 kohm sets the comparator input level near 0.4 V")

# leak bias: a replica of the leak units at the references' level
s.mos("pmos", "MIL", 1800, -500, d="VGL", g="ITH", s="VDD", b="VDD", w="2u", l=P["ith_l"],
      reason="ITH/2 into the leak replica")
s.mos("nmos", "MLR", 2100, -500, d="VGL", g="VGL", s="REFL", b="VSS", w=f"{0.15 * 10 * P['replica_ng']:g}u", l="10u",
      ng=10 * P["replica_ng"],
      reason="ten leak units in parallel, so a leak of 28 units saturates at ITH/560")

# leaks, each a string of 0.15/10 units from the coupled node to its reference
units = P["leak_units"]
for side, node, reference in (("P", "OUTP", "REFL"), ("N", "OUTN", "REFH")):
    for i in range(units):
        drain = node if i == 0 else f"L{side}{i}"
        source = reference if i == units - 1 else f"L{side}{i + 1}"
        x = 1200 + 300 * (i % 8)
        y = 300 + 150 * (i // 8) + (500 if side == "N" else 0)
        s.mos("nmos", f"ML{side}{i + 1}", x, y, d=drain, g="VGL", s=source, b="VSS", w="0.15u", l="10u",
              reason="leak about 25 Mohm, 280 um of channel at the replica's overdrive" if i == 0 else "")

# zeroing switches
s.mos("nmos", "MZ1", 2400, -200, d="OUTP", g="ZERO", s="REFL", b="VSS", w="1u", l="0.13u",
      reason="2 kohm settles C_c in 40 ns, about 0.5 fC of injection, 25 uV on C_c")
s.mos("nmos", "MZ2", 2700, -200, d="OUTN", g="ZERO", s="REFH", b="VSS", w="1u", l="0.13u", reason="matches MZ1")

# ZERO: EN delayed by an rppd-MIM time constant
s.mos("pmos", "MEA", 0, 1300, d="ENB", g="EN", s="VDD", b="VDD", w="1u", l="0.13u", reason="EN inverter")
s.mos("nmos", "MEB", 0, 1450, d="ENB", g="EN", s="VSS", b="VSS", w="0.5u", l="0.13u", reason="EN inverter")
s.mos("pmos", "MDC", 300, 1300, d="DTOP", g="ENB", s="VDD", b="VDD", w="2u", l="0.13u",
      reason="charges the delay from VDD, so the delay is ratiometric")
s.mos("nmos", "MDR", 600, 1300, d="DLY", g="ENB", s="VSS", b="VSS", w="2u", l="0.13u",
      reason="EN low empties CD in about 50 ns")
for i in range(P["delay_segments"]):
    top = "DTOP" if i == 0 else f"D{i}"
    bottom = "DLY" if i == P["delay_segments"] - 1 else f"D{i + 1}"
    s.rppd(f"RD{i + 1}", 900 + 150 * i, 1300, top, bottom, P["delay_w"], P["delay_l"],
           reason="ten 100 kohm segments, 1 Mohm in all" if i == 0 else "")
s.cmim("CD", 2400, 1300, "DLY", "VSS", P["cd_w"], P["cd_l"], reason="10.7 pF, RC 10.7 us, ZERO falls near 0.55 RC at the sensing gate's threshold")
s.mos("pmos", "MS1", 0, 1700, d="ZA", g="DLY", s="VDD", b="VDD", w="1u", l="1u",
      reason="sensing gate, L = 1 um limits the current while DLY ramps through its threshold")
s.mos("nmos", "MS2", 0, 1850, d="ZA", g="DLY", s="VSS", b="VSS", w="0.5u", l="1u", reason="sensing gate")
s.mos("pmos", "MS3", 300, 1700, d="ZB", g="ZA", s="VDD", b="VDD", w="1u", l="0.13u", reason="restores the edge")
s.mos("nmos", "MS4", 300, 1850, d="ZB", g="ZA", s="VSS", b="VSS", w="0.5u", l="0.13u", reason="restores the edge")
s.mos("pmos", "MS5", 600, 1700, d="ZERO", g="ZB", s="VDD", b="VDD", w="6u", l="0.13u",
      reason="drives the blanking gate (0.3 pF) and a logic input with edges of a few ns")
s.mos("nmos", "MS6", 600, 1850, d="ZERO", g="ZB", s="VSS", b="VSS", w="3u", l="0.13u", reason="driver")

# enable
s.mos("pmos", "MEN1", 1800, -200, d="IB", g="EN", s="VDD", b="VDD", w="1u", l="0.5u",
      reason="EN low pulls the bias gates to VDD")
s.mos("pmos", "MEN2", 2100, -200, d="ITH", g="EN", s="VDD", b="VDD", w="1u", l="0.5u",
      reason="EN low turns off the references and the leak bias")
s.mos("nmos", "MEN3", 1200, -200, d="KG", g="ENB", s="VSS", b="VSS", w="1u", l="0.5u",
      reason="EN low turns off the sinks")

# wire estimates
s.wire_cap("Cw1", 0, 2200, "OUTP", "VSS", "20f", "wire estimate, OUTP to kw_cmp")
s.wire_cap("Cw2", 100, 2200, "OUTN", "VSS", "20f", "wire estimate, OUTN to kw_cmp")
s.wire_cap("Cw3", 200, 2200, "IB", "VSS", "30f", "wire estimate, IB line from kw_core")
s.wire_cap("Cw4", 300, 2200, "BBP", "VSS", "20f", "wire estimate, BBP across C_c")
s.wire_cap("Cw5", 400, 2200, "BBN", "VSS", "20f", "wire estimate, BBN across C_c")
s.wire_cap("Cw6", 500, 2200, "ZERO", "VSS", "30f", "wire estimate, ZERO to the preamp and out")
s.wire_cap("Cw7", 600, 2200, "DLY", "VSS", "10f", "wire estimate, delay node")

s.write(sys.argv[1])
