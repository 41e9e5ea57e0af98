* kw_rx: the receiver, every analog block
.subckt kw_rx RFIN TESTIN ATT DOUT CLK EN ZERO V VREF ITH ATT_ON TEST VDD VSS

* ZERO from the baseband blanks the preamp while the decision is zeroed, and the preamp
* gives VG back the charge that its release draws through the detector's CGA
xlna RFIN RF IBLNA EN ZERO VG VDD VSS kw_lna

* the tuned sources and R1 return to VSS here, VGO and PGO close their loops
xcore RF OUTA OUTB VG VG PG PG V VREF IBLNA IBBB VSS VSS VSS VSS EN VDD VSS kw_core

* A rises with the RF, so it drives the baseband's positive input
xbb OUTA OUTB CMPP CMPN ITH IBBB EN ZERO VDD VSS kw_bb
xcmp CMPP CMPN CLK EN DOUT VDD VSS kw_cmp
xatt TESTIN ATT VG ATT_ON TEST VDD VSS kw_att
.ends kw_rx
