* kw_core_env: kw_core with its neighbours as in kw_rx, for the block benches (hand-written)
* The preamp drives RF and takes IBLNA, the baseband loads A and B, takes IBBB and blanks the preamp.
.subckt kw_core_env ANT OUTA OUTB VGO VG PGO PG V VREF SR SA SB R1N EN ITH VDD VSS
xmatch ANT RFIN VSS kw_match
xlna RFIN RF IBLNA EN ZERO VG VDD VSS kw_lna
xcore RF OUTA OUTB VGO VG PGO PG V VREF IBLNA IBBB SR SA SB R1N EN VDD VSS kw_core
xbb OUTA OUTB BBP BBN ITH IBBB EN ZERO VDD VSS kw_bb
.ends kw_core_env
