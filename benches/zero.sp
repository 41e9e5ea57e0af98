kaowake zeroing delay: ZERO fall after EN rises, and again after a 1 us EN low

.include $ROOT/spice/kw_board.spice

* supplies and references
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
xrefs v vref kw_refs
ith ith 0 {ith_host}

* EN from the host through 100 ohm: high at 0.5 us, low from 10.5 us to 11.5 us
ven enr 0 PWL(0 0 0.5u 0 0.501u {vdd} 10.5u {vdd} 10.501u 0 11.5u 0 11.501u {vdd})
ren enr en 100

* quiet antenna
rant ant 0 50

* kw_core_env with the comparator on the baseband as in kw_rx, its clock held low
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en zero vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
xbb outa outb outp outn ith ibbb en zero vdd 0 kw_bb
rclk clk 0 1k
xcmp outp outn clk en dout vdd 0 kw_cmp

* ZERO into the preamp and one logic input
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(en) v(zero)
* The largest step stays at the 2 ns print step: at 20 ns the run stopped at ff_cold with
* a time step too small at 5.08 us, just after ZERO fell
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
