* noise: detector noise at A - B over the baseband's noise bandwidth
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* antenna, quiet
vs antsrc 0 dc 0 ac 1
rant antsrc ant 50
ith ith 0 {ith_host}
xenv ant outa outb vg vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.control
set num_threads=1

* 7 MHz is the noise bandwidth of the baseband's 4.5 MHz pole
noise v(outa,outb) vs dec 20 1k 7meg
setplot noise2
let noise_uv = 1e6*onoise_total
print noise_uv
.endc
.end
