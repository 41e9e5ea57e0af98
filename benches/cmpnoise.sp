* cmpnoise: noise at the comparator inputs and the noise frozen by the zeroing, referred to A - B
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

* kw_bb's delay node, held at the supply (its level once ZERO has fallen) and later at 0 V,
* which holds ZERO high: the zeroing switches on, the preamp blanked
vdly xrx.xbb.dly 0 {vdd}

* the voltage across each coupling capacitor C_c
ecp ccp 0 xrx.xbb.bbp cmpp 1
ecn ccn 0 xrx.xbb.bbn cmpn 1

.control
set num_threads=1

* baseband gain from A - B to the comparator inputs, in its passband
ac dec 20 1k 100meg
let gain_all = mag(v(cmpp) - v(cmpn))/mag(v(outa) - v(outb))
meas ac gain find gain_all at=200k
print gain

* from 1 kHz over the band
noise v(cmpp, cmpn) iab dec 20 1k 100meg
setplot noise2
let noise_uv = 1e6*onoise_total/ac1.gain
print noise_uv

* ZERO high: what C_c holds when ZERO falls, from 10 Hz, with the switches' own kT/C.
* The figure stands only in that state.
alter vdly dc = 0
op
let zero_v = v(xrx.zero)
let cascode_v = v(xrx.xlna.vcg)
print zero_v cascode_v
if zero_v > 0.9*v(vdd) & cascode_v < 0.1
  set zero_held
end
noise v(ccp, ccn) iab dec 20 10 100meg
setplot noise4
let frozen_uv = 1e6*onoise_total/ac1.gain
if $?zero_held
  print frozen_uv
else
  echo "error: ZERO is not high or the preamp's cascode is not off"
end
.endc
.end
