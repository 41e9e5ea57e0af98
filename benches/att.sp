* att: tuned test attenuator at 400 MHz, TESTIN from 50 ohm, ATT on the board's antenna node
.include $ROOT/spice/kw_board.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* replica loop and preamp, wired as in the receiver
* The preamp is RFIN's load because the match is tuned against its input, and a
* lumped stand-in of the wrong size detunes the match and changes the load on ATT.
xlna rfin rf iblna en 0 vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
ith ith 0 {ith_host}
xbb outa outb bbp bbn ith ibbb en bbzero vdd 0 kw_bb

* self-test levels from logic
vatton attonin 0 {vdd}
ratton attonin att_on 100
vtest testlvl 0 {vdd}
rtest testlvl test 100

* tester tone, -10 dBm available from 50 ohm
vtone tone 0 dc 0 sin(0 0.2 400meg) ac 1
rtone tone testin 50

xatt testin att vg att_on test vdd 0 kw_att

* antenna and match on the board
rant att 0 50
xmatch att rfin 0 kw_match

.control
set num_threads=1
save v(testin) v(att) v(xatt.mid)

ac lin 1 400meg 400meg
let atten_ac_db = db(v(testin)/v(att))
print atten_ac_db

* The match rings for about 10 ns, so the amplitudes are taken from 70 ns on.
tran 5p 80n 0 10p
meas tran in_max max v(testin) from=70n to=80n
meas tran in_min min v(testin) from=70n to=80n
meas tran att_max max v(att) from=70n to=80n
meas tran att_min min v(att) from=70n to=80n
meas tran att_low min v(att)
meas tran mid_low min v(xatt.mid)
let atten_db = 20*log10((in_max - in_min)/(att_max - att_min))
let junction_min_mv = 1000*min(att_low, mid_low)
print atten_db
print junction_min_mv
.endc
.end
