* band_dac: 6-bit current-steering band DAC for the DCO (coarse tuning).
*
* Every unit cell always conducts; its bit steers it either to bandIc (bit = 1: the ring's
* differential-pair tails, faster) or to bandI (bit = 0: the latch tails, slower), and two
* standing cells of 12 units feed the outputs always, so
*   bandIc = (12 + b) * u,  bandI = (75 - b) * u,  u = 50 uA / 31 = 1.61 uA,  b = band[5:0].
* The standing 12 units (19 uA, 58 uA a ring stage) are the ring's fixed latch tail: they keep the
* top band's latch out of its gainless end at fast/-40 C, track the band unit, and keep both of the
* ring's band diodes above 19 uA, so that a code step settles with tau < 1 ns at every band.
* The ring's total current, and so its swing, does not move with the code; frequency rises with b.
* Bits 3:0 are binary cells (1, 2, 4, 8 units); bits 5:4 drive three unary cells of 16 units
* (thermometer t1 = b4|b5, t2 = b5, t3 = b4&b5), so the largest carry (code 15 -> 16, 31 -> 32,
* 47 -> 48) switches one 16-unit cell against 15 units rather than 32 against 31.
* It also gives the DCO's other blocks their references: ifine (50 uA into the fine DAC's diode)
* and iring (400 uA into the ring's 8-unit bias diode), both copies of the PMOS reference.
* Inputs are CMOS levels at vdd. Outputs sit at the ring's NMOS diodes (~0.55-0.7 V).
.subckt band_dac b0 b1 b2 b3 b4 b5 ibias bandI bandIc ifine iring vdd gnd

* ---- reference: ibias (50 uA) -> NMOS diode -> NMOS mirror -> PMOS diode of 31 units
XMn0 ibias ibias gnd gnd sg13_lv_nmos w=10u l=1u m=1   ; diode for the 50 uA bias, Vov ~0.15 V
XMn1 pref  ibias gnd gnd sg13_lv_nmos w=10u l=1u m=1   ; 1:1 copy that feeds the PMOS diode
XMp0 pref  pref  vdd vdd sg13_lv_pmos w=2u l=2u m=31   ; PMOS diode, 31 units of 1.61 uA; L=2u for matching and flicker; 31 so that 63 band units + 12 standing keep the latch share at b=0 near 0.57
XMpf ifine pref  vdd vdd sg13_lv_pmos w=2u l=2u m=31   ; 50 uA to the fine DAC's reference diode
XMpr iring pref  vdd vdd sg13_lv_pmos w=2u l=2u m=248  ; 400 uA to the ring's 8-unit bias diode (its gm settles the tail gate line in ~2 ns)

* ---- control decode: true and complement of each cell's select, from kit cells at vdd
XIt1 t1  b4 b5 vdd gnd sg13g2_or2_1    ; thermometer t1 = b4 | b5
XIt3 t3  b4 b5 vdd gnd sg13g2_and2_1   ; thermometer t3 = b4 & b5
XIn0 s0n b0 vdd gnd sg13g2_inv_1       ; cell 0 select, complement
XIp0 s0p s0n vdd gnd sg13g2_inv_1      ; cell 0 select, buffered true
XIn1 s1n b1 vdd gnd sg13g2_inv_1
XIp1 s1p s1n vdd gnd sg13g2_inv_1
XIn2 s2n b2 vdd gnd sg13g2_inv_1
XIp2 s2p s2n vdd gnd sg13g2_inv_1
XIn3 s3n b3 vdd gnd sg13g2_inv_1
XIp3 s3p s3n vdd gnd sg13g2_inv_1
XIn4 s4n t1 vdd gnd sg13g2_inv_1
XIp4 s4p s4n vdd gnd sg13g2_inv_1
XIn5 s5n b5 vdd gnd sg13g2_inv_1
XIp5 s5p s5n vdd gnd sg13g2_inv_1
XIn6 s6n t3 vdd gnd sg13g2_inv_1
XIp6 s6p s6n vdd gnd sg13g2_inv_1

* ---- standing cells: always on, one into each output
XMsl bandI  pref vdd vdd sg13_lv_pmos w=2u l=2u m=12   ; 12 units (19 uA) always into the latch diode: fixed latch tail 58 uA a stage
XMsc bandIc pref vdd vdd sg13_lv_pmos w=2u l=2u m=12   ; 12 units always into the pair diode: keeps it biased at band 0 (fast settling)

* ---- unit cells: PMOS source (units as labelled) and a PMOS switch pair
* A cell's switch to bandIc is on when its select is 1 (gate = complement low), to bandI when 0.
XMu0 c0 pref vdd vdd sg13_lv_pmos w=2u l=2u m=1    ; bit 0: 1 unit
XMa0 bandIc s0n c0 vdd sg13_lv_pmos w=1u l=0.13u   ; switch to the pair tails; small, a few ohms is plenty at 2-30 uA
XMb0 bandI  s0p c0 vdd sg13_lv_pmos w=1u l=0.13u   ; switch to the latch tails
XMu1 c1 pref vdd vdd sg13_lv_pmos w=2u l=2u m=2    ; bit 1: 2 units
XMa1 bandIc s1n c1 vdd sg13_lv_pmos w=1u l=0.13u   ; switch, as cell 0
XMb1 bandI  s1p c1 vdd sg13_lv_pmos w=1u l=0.13u   ; switch, as cell 0
XMu2 c2 pref vdd vdd sg13_lv_pmos w=2u l=2u m=4    ; bit 2: 4 units
XMa2 bandIc s2n c2 vdd sg13_lv_pmos w=1u l=0.13u   ; switch, as cell 0
XMb2 bandI  s2p c2 vdd sg13_lv_pmos w=1u l=0.13u   ; switch, as cell 0
XMu3 c3 pref vdd vdd sg13_lv_pmos w=2u l=2u m=8    ; bit 3: 8 units
XMa3 bandIc s3n c3 vdd sg13_lv_pmos w=2u l=0.13u   ; switch, twice as wide for 13 uA
XMb3 bandI  s3p c3 vdd sg13_lv_pmos w=2u l=0.13u   ; switch, as above
XMu4 c4 pref vdd vdd sg13_lv_pmos w=2u l=2u m=16   ; unary cell t1: 16 units
XMa4 bandIc s4n c4 vdd sg13_lv_pmos w=4u l=0.13u   ; switch for 26 uA
XMb4 bandI  s4p c4 vdd sg13_lv_pmos w=4u l=0.13u   ; switch, as above
XMu5 c5 pref vdd vdd sg13_lv_pmos w=2u l=2u m=16   ; unary cell t2 = b5: 16 units
XMa5 bandIc s5n c5 vdd sg13_lv_pmos w=4u l=0.13u   ; switch for 26 uA
XMb5 bandI  s5p c5 vdd sg13_lv_pmos w=4u l=0.13u   ; switch, as above
XMu6 c6 pref vdd vdd sg13_lv_pmos w=2u l=2u m=16   ; unary cell t3: 16 units
XMa6 bandIc s6n c6 vdd sg13_lv_pmos w=4u l=0.13u   ; switch for 26 uA
XMb6 bandI  s6p c6 vdd sg13_lv_pmos w=4u l=0.13u   ; switch, as above

Ccw_pref   pref   gnd 20f   ; estimated wire load, gate line along the 7 cells (~120 um)
Ccw_bandI  bandI  gnd 5f    ; estimated wire load, output bus inside the DAC
Ccw_bandIc bandIc gnd 5f    ; estimated wire load, output bus inside the DAC
Ccw_ifine  ifine  gnd 10f   ; estimated wire load, 60 um to the fine DAC
Ccw_iring  iring  gnd 10f   ; estimated wire load, 60 um to the ring
.ends band_dac
