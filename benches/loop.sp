* loop: replica loop gain of A2 and MR, broken between VGO and VG, self-test off and on
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice

* One copy of kw_core, its neighbours and kw_att with its bench. The probe goes in series from
* VGO to VG, with a current injection into VG. Each injection needs its own
* copy, so both AC runs share one plot.
.subckt replica_copy vgo vg vdd vset test vinj=0 iinj=0
ven enin 0 {vdd}
ren enin en 100
rv vset v 1k
vrsrc vrsrc 0 {vref_host}
rvref vrsrc vref 1k
vprobe vgo vg dc 0 ac {vinj}
iprobe 0 vg dc 0 ac {iinj}
ith ith 0 {ith_host}
xenv att outa outb vgo vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env
rtest test testg 100
rtin tin 0 50
rant att 0 50
xatt tin att vg testg testg vdd 0 kw_att
.ends

vdd vdd 0 {vdd}
vnominal vnom 0 {v_host}
vzero vzero 0 0
vtestlow tlow 0 0
vtesthigh thigh 0 {vdd}

* self-test off and on, voltage and current injection
xoffv vgo1 vg1 vdd vnom tlow replica_copy vinj=1 iinj=0
xoffi vgo2 vg2 vdd vnom tlow replica_copy vinj=0 iinj=1
xonv vgo3 vg3 vdd vnom thigh replica_copy vinj=1 iinj=0
xoni vgo4 vg4 vdd vnom thigh replica_copy vinj=0 iinj=1

* V at 0 rails A2 at its highest output
xrail vgo5 vg5 vdd vzero tlow replica_copy vinj=0 iinj=0

.control
set num_threads=1
op
let vg_v = v(vg1)
let vg_max = v(vgo5)
let vg_headroom_mv = 1000*(vg_max - vg_v)
print vg_v vg_max vg_headroom_mv

ac dec 20 1e3 1e9

* Middlebrook's double injection
let tv_off = -v(vgo1)/v(vg1)
let ti_off = -i(v.xoffi.vprobe)/(i(v.xoffi.vprobe) + 1)
let gain_off = (tv_off*ti_off - 1)/(tv_off + ti_off + 2)
let tv_on = -v(vgo3)/v(vg3)
let ti_on = -i(v.xoni.vprobe)/(i(v.xoni.vprobe) + 1)
let gain_on = (tv_on*ti_on - 1)/(tv_on + ti_on + 2)
let db_off = db(gain_off)
let db_on = db(gain_on)
let phase_off = 180*cph(gain_off)/pi
let phase_on = 180*cph(gain_on)/pi
meas ac ugf_off when db_off=0 fall=1
meas ac ugf_on when db_on=0 fall=1
meas ac phase_ugf_off find phase_off at=ugf_off
meas ac phase_ugf_on find phase_on at=ugf_on
let pm_off = 180 + phase_ugf_off
let pm_on = 180 + phase_ugf_on
let pm_deg = pm_off
if pm_on < pm_off
  let pm_deg = pm_on
end
print pm_off pm_on pm_deg
.endc
.end
