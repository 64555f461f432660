* fine_dac: 8-bit current-steering fine DAC for the DCO.
*
* As the band DAC: every unit cell conducts and its bit steers it to fineIc (bit = 1, faster) or
* fineI (bit = 0, slower), and a standing cell of 32 units feeds each output always:
*   fineIc = (32 + f) * v,  fineI = (287 - f) * v,  v = 50 uA / 128 = 0.39 uA.
* The standing 12.5 uA keeps the ring's fine diodes biased at codes 0 and 255, where one of them
* would otherwise carry nothing and settle over tens of nanoseconds after a dither step.
* The reference iref is a copy of the band DAC's own reference (50 uA), so the fine unit is tied
* to the band unit: the ring mirrors band current 3:1 and fine current 1:6 per stage, so the
* fine span is 255 * 0.39 / 6 = 16.6 uA per stage, 3.1 band LSBs (5.36 uA) at every band and corner,
* and the overlap of adjacent bands does not hang on the corner.
* Bits 5:0 are binary cells; bits 7:6 drive three unary cells of 64 units (t1 = f6|f7, t2 = f7,
* t3 = f6&f7), so the mid-scale carry switches 64 units against 63 rather than 128 against 127.
.subckt fine_dac f0 f1 f2 f3 f4 f5 f6 f7 iref fineI fineIc vdd gnd

XMn0 iref iref gnd gnd sg13_lv_nmos w=10u l=1u m=1     ; diode for the 50 uA reference from the band DAC
XMn1 pref iref gnd gnd sg13_lv_nmos w=10u l=1u m=1     ; 1:1 copy that feeds the PMOS diode
XMp0 pref pref vdd vdd sg13_lv_pmos w=1u l=4u m=128    ; PMOS diode, 128 units of 0.39 uA; L=4u: Vov ~0.25 V at 0.39 uA, better matching

XMsl fineI  pref vdd vdd sg13_lv_pmos w=1u l=4u m=32   ; standing 12.5 uA into the latch-side fine diode (settling at code 255)
XMsc fineIc pref vdd vdd sg13_lv_pmos w=1u l=4u m=32   ; standing 12.5 uA into the pair-side fine diode (settling at code 0)

XIt1 t1  f6 f7 vdd gnd sg13g2_or2_1    ; thermometer t1 = f6 | f7
XIt3 t3  f6 f7 vdd gnd sg13g2_and2_1   ; thermometer t3 = f6 & f7
XIn0 s0n f0 vdd gnd sg13g2_inv_1       ; cell 0 select, complement
XIp0 s0p s0n vdd gnd sg13g2_inv_1      ; cell 0 select, buffered true
XIn1 s1n f1 vdd gnd sg13g2_inv_1
XIp1 s1p s1n vdd gnd sg13g2_inv_1
XIn2 s2n f2 vdd gnd sg13g2_inv_1
XIp2 s2p s2n vdd gnd sg13g2_inv_1
XIn3 s3n f3 vdd gnd sg13g2_inv_1
XIp3 s3p s3n vdd gnd sg13g2_inv_1
XIn4 s4n f4 vdd gnd sg13g2_inv_1
XIp4 s4p s4n vdd gnd sg13g2_inv_1
XIn5 s5n f5 vdd gnd sg13g2_inv_1
XIp5 s5p s5n vdd gnd sg13g2_inv_1
XIn6 s6n t1 vdd gnd sg13g2_inv_1
XIp6 s6p s6n vdd gnd sg13g2_inv_1
XIn7 s7n f7 vdd gnd sg13g2_inv_1
XIp7 s7p s7n vdd gnd sg13g2_inv_1
XIn8 s8n t3 vdd gnd sg13g2_inv_1
XIp8 s8p s8n vdd gnd sg13g2_inv_1

* unit cells: PMOS source and a PMOS switch pair (switch to fineIc on when the select is 1)
XMu0 c0 pref vdd vdd sg13_lv_pmos w=1u l=4u m=1     ; bit 0: 1 unit
XMa0 fineIc s0n c0 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch; minimum-ish, it carries under 1 uA
XMb0 fineI  s0p c0 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMu1 c1 pref vdd vdd sg13_lv_pmos w=1u l=4u m=2     ; bit 1: 2 units
XMa1 fineIc s1n c1 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMb1 fineI  s1p c1 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMu2 c2 pref vdd vdd sg13_lv_pmos w=1u l=4u m=4     ; bit 2: 4 units
XMa2 fineIc s2n c2 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMb2 fineI  s2p c2 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMu3 c3 pref vdd vdd sg13_lv_pmos w=1u l=4u m=8     ; bit 3: 8 units
XMa3 fineIc s3n c3 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMb3 fineI  s3p c3 vdd sg13_lv_pmos w=0.5u l=0.13u  ; switch
XMu4 c4 pref vdd vdd sg13_lv_pmos w=1u l=4u m=16    ; bit 4: 16 units
XMa4 fineIc s4n c4 vdd sg13_lv_pmos w=1u l=0.13u    ; switch for 6 uA
XMb4 fineI  s4p c4 vdd sg13_lv_pmos w=1u l=0.13u    ; switch
XMu5 c5 pref vdd vdd sg13_lv_pmos w=1u l=4u m=32    ; bit 5: 32 units
XMa5 fineIc s5n c5 vdd sg13_lv_pmos w=1u l=0.13u    ; switch for 12.5 uA
XMb5 fineI  s5p c5 vdd sg13_lv_pmos w=1u l=0.13u    ; switch
XMu6 c6 pref vdd vdd sg13_lv_pmos w=1u l=4u m=64    ; unary cell t1: 64 units
XMa6 fineIc s6n c6 vdd sg13_lv_pmos w=2u l=0.13u    ; switch for 25 uA
XMb6 fineI  s6p c6 vdd sg13_lv_pmos w=2u l=0.13u    ; switch
XMu7 c7 pref vdd vdd sg13_lv_pmos w=1u l=4u m=64    ; unary cell t2 = f7: 64 units
XMa7 fineIc s7n c7 vdd sg13_lv_pmos w=2u l=0.13u    ; switch for 25 uA
XMb7 fineI  s7p c7 vdd sg13_lv_pmos w=2u l=0.13u    ; switch
XMu8 c8 pref vdd vdd sg13_lv_pmos w=1u l=4u m=64    ; unary cell t3: 64 units
XMa8 fineIc s8n c8 vdd sg13_lv_pmos w=2u l=0.13u    ; switch for 25 uA
XMb8 fineI  s8p c8 vdd sg13_lv_pmos w=2u l=0.13u    ; switch

Ccw_pref   pref   gnd 25f   ; estimated wire load, gate line along the 9 cells (~150 um)
Ccw_fineI  fineI  gnd 5f    ; estimated wire load, output bus inside the DAC
Ccw_fineIc fineIc gnd 5f    ; estimated wire load, output bus inside the DAC
.ends fine_dac
