* dco: the digitally controlled oscillator level (dco_ring + band_dac + fine_dac).
*
* band b = b5..b0 and fine f = f7..f0 are CMOS bits at vdd; frequency rises with both.
* ibias: 50 uA sourced into this level by the bias block (ib_dco).
* Buffer outputs (bufp/bufn to the CML divider, outp/outn to the output buffer), each into 20 fF:
*   common mode 1.36-1.37 V (vcc - 0.13 V), measured on the first cut, whose buffers are unchanged;
*   least single-ended swing 323 mV peak to peak over all 128 codes of the dco bench (typ, 27 C).
* The common mode is above the 1.2 V blocks' gate limit: both loads take them AC-coupled.
* Tuning at typ, 27 C (dco bench, second pass): 1.65 GHz (band 0, fine 0) to 4.50 GHz (band 63,
* fine 255); adjacent bands overlap by 71-77% of a band; band step 0.7-3.6% of f; K_fine/f
* 107-492 ppm per LSB; 6.02-6.06 mW (vcc and vdd of this level).
.subckt dco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibias outp outn bufp bufn vcc vdd gnd
Xband b0 b1 b2 b3 b4 b5 ibias bandI bandIc ifine iring vdd gnd band_dac
Xfine f0 f1 f2 f3 f4 f5 f6 f7 ifine fineI fineIc vdd gnd fine_dac
Xring bandI bandIc fineI fineIc iring outp outn bufp bufn vcc vdd gnd dco_ring
.ends dco
