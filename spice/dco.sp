* ============================================================================
* dco.sp  DCO level, ring and both DACs
* ============================================================================
* The buffer outputs sit near vcc - 0.13 V, above the 1.2 V blocks' gate limit,
* so every load must take them AC-coupled.
.subckt dco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibias outp outn bufp bufn vcc vdd gnd
Xband b0 b1 b2 b3 b4 b5 ibias sw0 sw1 sw2 sw3 sw4 sw5 ifine iring vdd gnd band_dac
Xfine f0 f1 f2 f3 f4 f5 f6 f7 ifine fineI fineIc vdd gnd fine_dac
Xring sw0 sw1 sw2 sw3 sw4 sw5 fineI fineIc iring outp outn bufp bufn vcc vdd gnd dco_ring
.ends dco
