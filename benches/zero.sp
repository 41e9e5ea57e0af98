kaowake zeroing delay: ZERO fall after EN rises, and again after a 1 us EN low

.include $ROOT/spice/kw_board.spice

* supplies
vdd vdd 0 {vdd}

* EN from the host through 100 ohm: high at 0.5 us, low from 10.5 us to 11.5 us
ven enr 0 PWL(0 0 0.5u 0 0.501u {vdd} 10.5u {vdd} 10.501u 0 11.5u 0 11.501u {vdd})
ren enr en 100

* detector outputs at V through 830 ohm and 0.1 pF, IB sink and threshold current
vcm cm 0 {v_host}
ra cm inp 830
rb cm inn 830
ca inp 0 0.1p
cb inn 0 0.1p
iib ib 0 20u
iith ith 0 {ith_host}

xbb inp inn outp outn ith ib en zero vdd 0 kw_bb

* the preamp's blanking gate on ZERO, the comparator held in reset
czero zero 0 0.3p
rclk clk 0 1k
xcmp outp outn clk en dout vdd 0 kw_cmp

.control
set num_threads=1
save v(en) v(zero)
tran 2n 20u
let vhalf = vecmax(v(en))/2
meas tran zero_at when v(zero)=vhalf fall=1 from=0.6u
meas tran again_at when v(zero)=vhalf fall=1 from=11.6u
meas tran high_at when v(zero)=vhalf rise=1 from=10.5u
let zero_us = 1e6*(zero_at - 0.5u)
let zero_again_us = 1e6*(again_at - 11.5u)
let zero_rise_ns = 1e9*(high_at - 10.5u)
print zero_us zero_again_us zero_rise_ns
.endc

.end
