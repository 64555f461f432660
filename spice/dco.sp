* dco: the digitally controlled oscillator level (dco_ring + band_dac + fine_dac).
*
* band b = b5..b0 and fine f = f7..f0 are CMOS bits at vdd; frequency rises with both.
* ibias: 50 uA sourced into this level by the bias block (ib_dco).
* Buffer outputs (bufp/bufn to the CML divider, outp/outn to the output buffer), measured at typ
* (27 C) over all 128 codes of the dco bench, each output into 20 fF:
*   common mode 1.36-1.37 V (vcc - 0.13 V); single-ended swing 318-367 mV peak to peak.
* The common mode is above the 1.2 V blocks' gate limit: both loads take them AC-coupled.
* Tuning at typ, 27 C: 1.48 GHz (band 0, fine 0) to 4.45 GHz (band 63, fine 255); 5.7 mW.
.subckt dco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibias outp outn bufp bufn vcc vdd gnd
Xband b0 b1 b2 b3 b4 b5 ibias bandI bandIc ifine iring vdd gnd band_dac
Xfine f0 f1 f2 f3 f4 f5 f6 f7 ifine fineI fineIc vdd gnd fine_dac
Xring bandI bandIc fineI fineIc iring outp outn bufp bufn vcc vdd gnd dco_ring
.ends dco
