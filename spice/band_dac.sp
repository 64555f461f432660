* ============================================================================
* band_dac.sp  6-bit current-steering band DAC
* ============================================================================
.subckt band_dac b0 b1 b2 b3 b4 b5 ibias bandI bandIc ifine iring vdd gnd

* ---- reference -------------------------------------------------------------
XMn0 ibias ibias gnd gnd sg13_lv_nmos w=10u l=1u m=1    ; 50 uA in, Vov ~0.15 V
XMn1 pref  ibias gnd gnd sg13_lv_nmos w=10u l=1u m=1
XMp0 pref  pref  vdd vdd sg13_lv_pmos w=2u l=2u m=31    ; 31 units of 1.61 uA, L=2u for matching and flicker
XMpf ifine pref  vdd vdd sg13_lv_pmos w=2u l=2u m=31    ; 50 uA to the fine DAC
XMpr iring pref  vdd vdd sg13_lv_pmos w=2u l=2u m=248   ; 400 uA to the ring's bias diode

* ---- select decode ---------------------------------------------------------
XIt1 t1  b4 b5 vdd gnd sg13g2_or2_1    ; t1 = b4 | b5
XIt3 t3  b4 b5 vdd gnd sg13g2_and2_1   ; t3 = b4 & b5
XIn0 s0n b0 vdd gnd sg13g2_inv_1
XIp0 s0p s0n vdd gnd sg13g2_inv_1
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

* ---- standing cells --------------------------------------------------------
* The standing latch current keeps the top band's latch out of its gainless end at fast/-40 C.
XMsl bandI  pref vdd vdd sg13_lv_pmos w=2u l=2u m=12   ; 19 uA, 58 uA of latch tail a stage
XMsc bandIc pref vdd vdd sg13_lv_pmos w=2u l=2u m=12   ; keeps the pair diode biased at band 0

* ---- binary cells, bits 3:0 ------------------------------------------------
XMu0 c0 pref vdd vdd sg13_lv_pmos w=2u l=2u m=1    ; 1 unit
XMa0 bandIc s0n c0 vdd sg13_lv_pmos w=1u l=0.13u   ; to the pair tails when the bit is 1
XMb0 bandI  s0p c0 vdd sg13_lv_pmos w=1u l=0.13u   ; to the latch tails
XMu1 c1 pref vdd vdd sg13_lv_pmos w=2u l=2u m=2    ; 2 units
XMa1 bandIc s1n c1 vdd sg13_lv_pmos w=1u l=0.13u
XMb1 bandI  s1p c1 vdd sg13_lv_pmos w=1u l=0.13u
XMu2 c2 pref vdd vdd sg13_lv_pmos w=2u l=2u m=4    ; 4 units
XMa2 bandIc s2n c2 vdd sg13_lv_pmos w=1u l=0.13u
XMb2 bandI  s2p c2 vdd sg13_lv_pmos w=1u l=0.13u
XMu3 c3 pref vdd vdd sg13_lv_pmos w=2u l=2u m=8    ; 8 units
XMa3 bandIc s3n c3 vdd sg13_lv_pmos w=2u l=0.13u   ; twice as wide for 13 uA
XMb3 bandI  s3p c3 vdd sg13_lv_pmos w=2u l=0.13u

* ---- unary cells, bits 5:4 -------------------------------------------------
* Three 16-unit cells on t1, b5 and t3, so the largest carry moves 16 units against 15.
XMu4 c4 pref vdd vdd sg13_lv_pmos w=2u l=2u m=16   ; t1
XMa4 bandIc s4n c4 vdd sg13_lv_pmos w=4u l=0.13u   ; 26 uA
XMb4 bandI  s4p c4 vdd sg13_lv_pmos w=4u l=0.13u
XMu5 c5 pref vdd vdd sg13_lv_pmos w=2u l=2u m=16   ; t2 = b5
XMa5 bandIc s5n c5 vdd sg13_lv_pmos w=4u l=0.13u
XMb5 bandI  s5p c5 vdd sg13_lv_pmos w=4u l=0.13u
XMu6 c6 pref vdd vdd sg13_lv_pmos w=2u l=2u m=16   ; t3
XMa6 bandIc s6n c6 vdd sg13_lv_pmos w=4u l=0.13u
XMb6 bandI  s6p c6 vdd sg13_lv_pmos w=4u l=0.13u

* ---- wire loads ------------------------------------------------------------
Ccw_pref   pref   gnd 20f   ; estimated wire load, gate line along the 7 cells (~120 um)
Ccw_bandI  bandI  gnd 5f    ; estimated wire load, output bus inside the DAC
Ccw_bandIc bandIc gnd 5f    ; estimated wire load, output bus inside the DAC
Ccw_ifine  ifine  gnd 10f   ; estimated wire load, 60 um to the fine DAC
Ccw_iring  iring  gnd 10f   ; estimated wire load, 60 um to the ring
.ends band_dac
