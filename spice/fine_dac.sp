* ============================================================================
* fine_dac.sp  8-bit current-steering fine DAC
* ============================================================================
* iref is a copy of the band DAC's reference, so the fine current tracks the ring's
* fixed tails at every corner.
.subckt fine_dac f0 f1 f2 f3 f4 f5 f6 f7 iref fineI fineIc vdd gnd

* ---- reference -------------------------------------------------------------
XMn0 iref iref gnd gnd sg13_lv_nmos w=10u l=1u m=1    ; 50 uA in
XMn1 pref iref gnd gnd sg13_lv_nmos w=10u l=1u m=1
XMp0 pref pref vdd vdd sg13_lv_pmos w=1u l=4u m=128   ; 128 units of 0.39 uA, L=4u for Vov ~0.25 V and matching

* ---- standing cells --------------------------------------------------------
* Without the standing 12.5 uA, one ring fine diode carries nothing at code 0 or 255
* and settles over tens of ns after a dither step.
XMsl fineI  pref vdd vdd sg13_lv_pmos w=1u l=4u m=32   ; settling at code 255
XMsc fineIc pref vdd vdd sg13_lv_pmos w=1u l=4u m=32   ; settling at code 0

* ---- select decode ---------------------------------------------------------
XIt1 t1  f6 f7 vdd gnd sg13g2_or2_1    ; t1 = f6 | f7
XIt3 t3  f6 f7 vdd gnd sg13g2_and2_1   ; t3 = f6 & f7
XIn0 s0n f0 vdd gnd sg13g2_inv_1
XIp0 s0p s0n vdd gnd sg13g2_inv_1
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

* ---- binary cells, bits 5:0 ------------------------------------------------
XMu0 c0 pref vdd vdd sg13_lv_pmos w=1u l=4u m=1      ; 1 unit
XMa0 fineIc s0n c0 vdd sg13_lv_pmos w=0.5u l=0.13u   ; to fineIc when the bit is 1, under 1 uA
XMb0 fineI  s0p c0 vdd sg13_lv_pmos w=0.5u l=0.13u
XMu1 c1 pref vdd vdd sg13_lv_pmos w=1u l=4u m=2      ; 2 units
XMa1 fineIc s1n c1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMb1 fineI  s1p c1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMu2 c2 pref vdd vdd sg13_lv_pmos w=1u l=4u m=4      ; 4 units
XMa2 fineIc s2n c2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMb2 fineI  s2p c2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMu3 c3 pref vdd vdd sg13_lv_pmos w=1u l=4u m=8      ; 8 units
XMa3 fineIc s3n c3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMb3 fineI  s3p c3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMu4 c4 pref vdd vdd sg13_lv_pmos w=1u l=4u m=16     ; 16 units
XMa4 fineIc s4n c4 vdd sg13_lv_pmos w=1u l=0.13u     ; 6 uA
XMb4 fineI  s4p c4 vdd sg13_lv_pmos w=1u l=0.13u
XMu5 c5 pref vdd vdd sg13_lv_pmos w=1u l=4u m=32     ; 32 units
XMa5 fineIc s5n c5 vdd sg13_lv_pmos w=1u l=0.13u     ; 12.5 uA
XMb5 fineI  s5p c5 vdd sg13_lv_pmos w=1u l=0.13u

* ---- unary cells, bits 7:6 -------------------------------------------------
* Three 64-unit cells on t1, f7 and t3, so the mid-scale carry moves 64 units against 63.
XMu6 c6 pref vdd vdd sg13_lv_pmos w=1u l=4u m=64   ; t1
XMa6 fineIc s6n c6 vdd sg13_lv_pmos w=2u l=0.13u   ; 25 uA
XMb6 fineI  s6p c6 vdd sg13_lv_pmos w=2u l=0.13u
XMu7 c7 pref vdd vdd sg13_lv_pmos w=1u l=4u m=64   ; t2 = f7
XMa7 fineIc s7n c7 vdd sg13_lv_pmos w=2u l=0.13u
XMb7 fineI  s7p c7 vdd sg13_lv_pmos w=2u l=0.13u
XMu8 c8 pref vdd vdd sg13_lv_pmos w=1u l=4u m=64   ; t3
XMa8 fineIc s8n c8 vdd sg13_lv_pmos w=2u l=0.13u
XMb8 fineI  s8p c8 vdd sg13_lv_pmos w=2u l=0.13u

* ---- wire loads ------------------------------------------------------------
Ccw_pref   pref   gnd 25f   ; estimated wire load, gate line along the 9 cells (~150 um)
Ccw_fineI  fineI  gnd 5f    ; estimated wire load, output bus inside the DAC
Ccw_fineIc fineIc gnd 5f    ; estimated wire load, output bus inside the DAC
.ends fine_dac
