kaowake comparator: decisions at +-1 mV and 50 mV, delay and supply current of kw_cmp

* supplies, EN asserted at 60 ns after a reset
vdd vdd 0 {vdd}
ven enr 0 PWL(0 0 60n 0 60.2n {vdd})
ren enr en 50

* 8 MHz clock with 0.2 ns edges, first rising edge at 125 ns
vclk clkr 0 PULSE(0 {vdd} 125n 0.2n 0.2n 62.3n 125n)
rclk clkr clk 50

* inputs around 0.4 V, the level of kw_bb's references, through 1 kohm, changed 40 ns before
* each rising edge (the PWLs are typed out by benches/gen/cmp_sequence.py)
* decision k (rising edge k+1) sees INP - INN in mV:
* +1 -1 +1 +1 -1 -1 +1 -1 +50 -1 -50 +1 +1 -1 +1 -1 -50 -1 +50 +1
vp ap 0 PWL(
+ 0n 0.4005 210n 0.4005 211n 0.3995 335n 0.3995 336n 0.4005 460n 0.4005
+ 461n 0.4005 585n 0.4005 586n 0.3995 710n 0.3995 711n 0.3995 835n 0.3995
+ 836n 0.4005 960n 0.4005 961n 0.3995 1085n 0.3995 1086n 0.4250 1210n 0.4250
+ 1211n 0.3995 1335n 0.3995 1336n 0.3750 1460n 0.3750 1461n 0.4005 1585n 0.4005
+ 1586n 0.4005 1710n 0.4005 1711n 0.3995 1835n 0.3995 1836n 0.4005 1960n 0.4005
+ 1961n 0.3995 2085n 0.3995 2086n 0.3750 2210n 0.3750 2211n 0.3995 2335n 0.3995
+ 2336n 0.4250 2460n 0.4250 2461n 0.4005)
vn an 0 PWL(
+ 0n 0.3995 210n 0.3995 211n 0.4005 335n 0.4005 336n 0.3995 460n 0.3995
+ 461n 0.3995 585n 0.3995 586n 0.4005 710n 0.4005 711n 0.4005 835n 0.4005
+ 836n 0.3995 960n 0.3995 961n 0.4005 1085n 0.4005 1086n 0.3750 1210n 0.3750
+ 1211n 0.4005 1335n 0.4005 1336n 0.4250 1460n 0.4250 1461n 0.3995 1585n 0.3995
+ 1586n 0.3995 1710n 0.3995 1711n 0.4005 1835n 0.4005 1836n 0.3995 1960n 0.3995
+ 1961n 0.4005 2085n 0.4005 2086n 0.4250 2210n 0.4250 2211n 0.4005 2335n 0.4005
+ 2336n 0.3750 2460n 0.3750 2461n 0.3995)
rp ap inp 1k
rn an inn 1k

xcmp inp inn clk en dout vdd 0 kw_cmp

* DOUT load: one logic input (inverter of the kit's smallest size) and 20 fF
xlp lo dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xln lo dout 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
cl dout 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(dout) i(vdd)
tran 0.05n 2.65u

* DOUT 100 ns after each rising edge, read from a uniform time grid
let vhalf = vecmax(v(vdd))/2
linearize v(dout)
let level = tran1.vhalf
compose expect values 1 0 1 1 0 0 1 0 1 0 0 1 1 0 1 0 0 0 1 1
let errors = 0
let k = 0
while k < 20
  let index = (125e-9*(k + 1) + 100e-9)/0.05e-9
  if (v(dout)[index] gt level) ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
setplot tran1

* 1 mV decisions that move DOUT: edge 2 falls, edge 3 rises
meas tran delay_fall trig v(clk) val=vhalf rise=2 targ v(dout) val=vhalf fall=1
meas tran delay_rise trig v(clk) val=vhalf rise=3 targ v(dout) val=vhalf rise=2
let delay_ns = 1e9*delay_rise
if delay_fall gt delay_rise
  let delay_ns = 1e9*delay_fall
end
print delay_ns

meas tran idd_a avg i(vdd) from=125n to=2.625u
let idd_ua = -1e6*idd_a
print idd_ua
.endc

.end
