* cmpnoise: noise at the comparator inputs after the zeroing, referred to A - B
.include $ROOT/spice/kw_board.spice

* The receiver as kw_rx wires it, with A and B brought out so that a test current can
* measure the baseband's gain in the same operating point. The clock is held low, so the
* comparator shows its reset input capacitance.
.subckt noise_rx ANT OUTA OUTB CMPP CMPN V VREF ITH EN VDD VSS
xmatch ANT RFIN VSS kw_match
xlna RFIN RF IBLNA EN ZERO VG VDD VSS kw_lna
xcore RF OUTA OUTB VG VG PG PG V VREF IBLNA IBBB VSS VSS VSS VSS EN VDD VSS kw_core
xbb OUTA OUTB CMPP CMPN ITH IBBB EN ZERO VDD VSS kw_bb
xcmp CMPP CMPN VSS EN DOUT VDD VSS kw_cmp
.ends noise_rx

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* quiet antenna, test current between A and B
rant ant 0 50
iab outa outb dc 0 ac 1
xrx ant outa outb cmpp cmpn v vref ith en vdd 0 noise_rx

* Estimate: the switches sample the baseband's whole output noise when ZERO falls, and
* .noise cannot see the switches' own kT/C, so the kT/C of the two 20 pF coupling
* capacitors is added, taken at 85 C for every corner.
.csparam ktc_uv={1e6*sqrt(2*1.380649e-23*358/20e-12)}

.control
set num_threads=1

* baseband gain from A - B to the comparator inputs, in its passband
ac dec 20 1k 100meg
let gain_all = mag(v(cmpp) - v(cmpn))/mag(v(outa) - v(outb))
meas ac gain find gain_all at=200k
print gain

* from 1 kHz over the band, and from 10 Hz for the part that the zeroing freezes
noise v(cmpp, cmpn) iab dec 20 1k 100meg
setplot noise2
let band_uv = 1e6*onoise_total
noise v(cmpp, cmpn) iab dec 20 10 100meg
setplot noise4
let wide_uv = 1e6*onoise_total
let noise_uv = noise2.band_uv/ac1.gain
print noise_uv

* frozen noise, an estimate
let frozen_uv = sqrt(wide_uv^2 + ktc_uv^2)/ac1.gain
print frozen_uv
.endc
.end
