* kw_board: antenna match on the board and the host's threshold current, outside the IP
* (hand-written)

* threshold current the host draws out of ITH: kw_bb copies 8*ITH through Rth, so the
* comparator's references differ by about 3.6 mV and the trip lies near 0.4 mV at A - B at tt
* (bbtrip, doc/notes/kw_bb-coupling.md)
.param ith_host=2u

* references V and VREF from the host, each through 1 kohm of source resistance.
* V at 150 mV: the loads' conversion grows with their Vds, and at 175 mV the baseband's
* input devices come within 90 mV of their edge at ss_hot (doc/notes/kw_det-conversion-attempts.md)
.param v_host=0.15 vref_host=0.2

.subckt kw_refs V VREF
vvsrc vsrc 0 {v_host}
rv vsrc V 1k
vrsrc vrsrc 0 {vref_host}
rvref vrsrc VREF 1k
.ends kw_refs

.subckt kw_match ANT RFIN VSS

* series C_m: with the coil it tunes out the pad and kw_lna's input (about 190 fF with the
* blanking switch, and 31 kohm at 400 MHz, tt); 0.68 pF gives the highest RFIN/ANT at
* ff_cold, the worst corner (doc/notes/kw_lna-match.md)
cm ANT RFIN 0.68p

* shunt coil at the low end of 150 to 220 nH: a larger coil needs less capacitance at
* RFIN, and the pad and kw_lna already hold 0.37 pF of it
lsh RFIN coil 150n

* coil loss for Q = 15 at 400 MHz, w*L/Q
rsh coil VSS 25.13

* pad and ESD estimate
cpad RFIN VSS 0.2p

.ends kw_match
