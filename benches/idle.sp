* idle: kw_rx supply current with EN low, the clock and the references still applied
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_rx.spice

* supplies and references; the bench's logic loads have their own supply
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ren 0 en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* 8 MHz clock from 50 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clksrc clk 50

* quiet antenna
rant ant 0 50
xmatch ant rfin 0 kw_match
rtestin testin 0 50
xrx rfin testin ant dout clk en zero v vref ith 0 0 vdd 0 kw_rx

* DOUT and ZERO each into one logic input, DOUT with 20 fF
xinvp doutb dout vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cdout dout 0 20f
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
save i(vdd) v(zero)
tran 1n 4u 0 1n

* whole clock cycles after the start, so the clock's own charge averages out
meas tran idd avg i(vdd) from=1.001u to=4.001u
meas tran zero_v avg v(zero) from=3u to=4u
let idle_ua = -1e6*idd
print idle_ua zero_v
.endc
.end
