* ============================================================================
* cml_div4.sp  MOS CML divide-by-4, quadrature out
* ============================================================================
.subckt cml_div4 inp inn ibias o0p o0n o90p o90n vdd gnd

* ---- bias ------------------------------------------------------------------
XRck ibias vb gnd rppd w=0.5u l=5.4u b=0      ; ~3 kOhm, vck = vb + 0.15 V (more starves the clock pairs at slow)
XMb vb vb gnd gnd sg13_lv_nmos w=1u l=0.26u   ; tails are W multiples at equal L
XCvb vb gnd cap_cmim w=8u l=8u                ; ~100 fF against kickback
XCvck ibias gnd cap_cmim w=8u l=8u            ; ~100 fF

* ---- stage 1 clock ---------------------------------------------------------
* Couple the clock in through cap_cmim and bias it at vck, because the DCO's buffers
* sit near vcc, above what a clock pair on a tail can take.
XCi1 inp c1p cap_cmim w=12u l=12u          ; ~220 fF against ~30 fF of gates, 88% of the swing
XCi2 inn c1n cap_cmim w=12u l=12u
XRi1 c1p ibias gnd rppd w=0.5u l=19u b=0   ; ~10 kOhm, corner ~70 MHz
XRi2 c1n ibias gnd rppd w=0.5u l=19u b=0

* ---- stage 1 master, transparent on c1p ------------------------------------
XR1mp vdd m1p gnd rppd w=2u l=5.2u b=0              ; ~680 Ohm, 0.4 V at 0.6 mA, R C ~45 ps
XR1mn vdd m1n gnd rppd w=2u l=5.2u b=0
XM1md1 m1n s1n a1m gnd sg13_lv_nmos w=10u l=0.13u   ; tracks in a quarter period at 4.1 GHz, slow
XM1md2 m1p s1p a1m gnd sg13_lv_nmos w=10u l=0.13u   ; m1p follows s1n, the divide-by-2 inversion
XM1ml1 m1n m1p a1h gnd sg13_lv_nmos w=21u l=0.13u   ; gm/I at 125 C holds 1.85 GHz from 0.1 V; 24u slows 4.1 GHz at slow
XM1ml2 m1p m1n a1h gnd sg13_lv_nmos w=21u l=0.13u
XM1c1 a1m c1p t1m gnd sg13_lv_nmos w=8u l=0.13u     ; Vov ~0.1 V, switches on 0.1 V a side
XM1c2 a1h c1n t1m gnd sg13_lv_nmos w=8u l=0.13u
XM1t t1m vb gnd gnd sg13_lv_nmos w=12u l=0.26u      ; 12 x Mb, 0.6 mA

* ---- stage 1 slave, transparent on c1n -------------------------------------
XR1sp vdd s1p gnd rppd w=2u l=5.2u b=0              ; as the master
XR1sn vdd s1n gnd rppd w=2u l=5.2u b=0
XM1sd1 s1n m1p a1s gnd sg13_lv_nmos w=10u l=0.13u   ; s1p follows m1p
XM1sd2 s1p m1n a1s gnd sg13_lv_nmos w=10u l=0.13u
XM1sl1 s1n s1p a1g gnd sg13_lv_nmos w=21u l=0.13u   ; as the master
XM1sl2 s1p s1n a1g gnd sg13_lv_nmos w=21u l=0.13u
XM1c3 a1s c1n t1s gnd sg13_lv_nmos w=8u l=0.13u     ; as the master
XM1c4 a1g c1p t1s gnd sg13_lv_nmos w=8u l=0.13u
XM1ts t1s vb gnd gnd sg13_lv_nmos w=12u l=0.26u     ; as the master

* ---- stage 2 clock ---------------------------------------------------------
XCi3 m1p c2p cap_cmim w=8u l=8u            ; ~100 fF, 77% of the swing
XCi4 m1n c2n cap_cmim w=8u l=8u
XRi3 c2p ibias gnd rppd w=0.5u l=19u b=0   ; ~10 kOhm, corner ~160 MHz
XRi4 c2n ibias gnd rppd w=0.5u l=19u b=0
XCd1 s1p c2d1 cap_cmim w=8u l=8u           ; dummy, loads the slave like the master
XCd2 s1n c2d2 cap_cmim w=8u l=8u
XRd1 c2d1 ibias gnd rppd w=0.5u l=19u b=0
XRd2 c2d2 ibias gnd rppd w=0.5u l=19u b=0

* ---- stage 2 master, transparent on c2p ------------------------------------
XR2mp vdd o0p gnd rppd w=2u l=10.5u b=0             ; ~1.37 kOhm, 0.4 V at 0.3 mA
XR2mn vdd o0n gnd rppd w=2u l=10.5u b=0
XM2md1 o0n o90n a2m gnd sg13_lv_nmos w=4u l=0.13u   ; o0p follows o90n, the inversion
XM2md2 o0p o90p a2m gnd sg13_lv_nmos w=4u l=0.13u
XM2ml1 o0n o0p a2h gnd sg13_lv_nmos w=16u l=0.13u   ; gm/I at 125 C, 8u lost the hold at slow
XM2ml2 o0p o0n a2h gnd sg13_lv_nmos w=16u l=0.13u
XM2c1 a2m c2p t2m gnd sg13_lv_nmos w=8u l=0.13u     ; switches on ~0.13 V a side
XM2c2 a2h c2n t2m gnd sg13_lv_nmos w=8u l=0.13u
XM2t t2m vb gnd gnd sg13_lv_nmos w=6u l=0.26u       ; 6 x Mb, 0.3 mA

* ---- stage 2 slave, transparent on c2n -------------------------------------
XR2sp vdd o90p gnd rppd w=2u l=10.5u b=0            ; as the master
XR2sn vdd o90n gnd rppd w=2u l=10.5u b=0
XM2sd1 o90n o0p a2s gnd sg13_lv_nmos w=4u l=0.13u   ; o90p follows o0p
XM2sd2 o90p o0n a2s gnd sg13_lv_nmos w=4u l=0.13u
XM2sl1 o90n o90p a2g gnd sg13_lv_nmos w=16u l=0.13u
XM2sl2 o90p o90n a2g gnd sg13_lv_nmos w=16u l=0.13u
XM2c3 a2s c2n t2s gnd sg13_lv_nmos w=8u l=0.13u     ; as the master
XM2c4 a2g c2p t2s gnd sg13_lv_nmos w=8u l=0.13u
XM2ts t2s vb gnd gnd sg13_lv_nmos w=6u l=0.26u      ; as the master

* ---- wire loads ------------------------------------------------------------
Ccw_c1p c1p gnd 3f       ; estimated wire load: ~20 um to the stage 1 clock pairs
Ccw_c1n c1n gnd 3f       ; estimated wire load
Ccw_m1p m1p gnd 4f       ; estimated wire load: ~25 um, latch to slave and coupling cap
Ccw_m1n m1n gnd 4f       ; estimated wire load
Ccw_s1p s1p gnd 4f       ; estimated wire load: ~25 um feedback to the master
Ccw_s1n s1n gnd 4f       ; estimated wire load
Ccw_c2p c2p gnd 2f       ; estimated wire load
Ccw_c2n c2n gnd 2f       ; estimated wire load
Ccw_o0p o0p gnd 8f       ; estimated wire load: ~50 um to cmos_div678
Ccw_o0n o0n gnd 8f       ; estimated wire load
Ccw_o90p o90p gnd 4f     ; estimated wire load: ~25 um
Ccw_o90n o90n gnd 4f     ; estimated wire load
Ccw_vb vb gnd 5f         ; estimated wire load: ~30 um to the four tails
Ccw_ibias ibias gnd 5f   ; estimated wire load: ~30 um along the clock bias resistors
.ends cml_div4
