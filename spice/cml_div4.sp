* cml_div4: MOS CML divide-by-4 on vdd (1.2 V), two master-slave divide-by-2 stages, quadrature out.
*
* Each stage is a master-slave pair of CML D-latches (rppd loads, data pair, cross-coupled pair, clock
* pair, NMOS tail), the slave's output fed back inverted into the master. Stage 1 runs at fin (up to
* 4.1 GHz), stage 2 at fin/2.
* Both clock pairs are AC-coupled (cap_cmim) and biased at vck through rppd: the DCO's buffers sit near
* vcc = 1.5 V and stage 1's outputs near 1.05 V, both above what a clock pair on a tail can take.
* Bias: the bias block's 50 uA flows through rppd Rck (~0.25 V) into the diode Mb: vb = Vgs(Mb) sets
* the tails by W ratio, vck = vb + 0.25 V leaves the tails ~0.25 V of Vds under the clock pairs.
* Headroom (typ): load drop <= 0.4 V, data pair sources ~0.45 V, clock pair sources ~0.3 V, tails ~0.2 V.
* Latch: transparent while its clock-pair side is on, q follows d (the master inverts, the slave follows);
* the cross-coupled pair holds it while the other side is on.
* Outputs: o0 = stage 2 master, o90 = stage 2 slave (a quarter of the /4 period later), each side
* ~0.4 V swing under vdd. Only o0 drives cmos_div678; o90 is for a user's quadrature.
.subckt cml_div4 inp inn ibias o0p o0n o90p o90n vdd gnd
* --- bias: 50 uA in ---
XRck ibias vb gnd rppd w=0.5u l=5.4u b=0                          ; ~3 kOhm: 50 uA x 3 k = 0.15 V from vb up to vck = ibias node (more starves the clock pairs at slow)
XMb vb vb gnd gnd sg13_lv_nmos w=1u l=0.26u                       ; tail reference: the tails are W multiples of it at equal L
XCvb vb gnd cap_cmim w=8u l=8u                                    ; ~100 fF: keeps the tails' gates quiet against kickback
XCvck ibias gnd cap_cmim w=8u l=8u                                ; ~100 fF: keeps the clock pairs' bias quiet
* --- stage 1 clock: AC coupling from the DCO buffer to vck ---
XCi1 inp c1p cap_cmim w=12u l=12u                                 ; ~220 fF against ~30 fF of clock-pair gates (2 x 8u): ~88% of the swing arrives
XCi2 inn c1n cap_cmim w=12u l=12u                                 ; as XCi1
XRi1 c1p ibias gnd rppd w=0.5u l=19u b=0                          ; ~10 kOhm to vck: corner ~70 MHz with 220 fF, far below 1.85 GHz
XRi2 c1n ibias gnd rppd w=0.5u l=19u b=0                          ; as XRi1
* --- stage 1 master latch (transparent on c1p) ---
XR1mp vdd m1p gnd rppd w=2u l=5.2u b=0                            ; ~680 Ohm: 0.4 V swing at 0.6 mA (gm R of the cross pair ~2 at slow); R C ~45 ps
XR1mn vdd m1n gnd rppd w=2u l=5.2u b=0                            ; as XR1mp
XM1md1 m1n s1n a1m gnd sg13_lv_nmos w=10u l=0.13u                 ; data pair: tracks within a quarter period at 4.1 GHz (slow corner)
XM1md2 m1p s1p a1m gnd sg13_lv_nmos w=10u l=0.13u                  ; (m1p follows s1n: the divide-by-2 inversion)
XM1ml1 m1n m1p a1h gnd sg13_lv_nmos w=21u l=0.13u                 ; cross pair: wide for gm/I at 125 C, holds at 1.85 GHz from 0.1 V; 24u slows 4.1 GHz at slow
XM1ml2 m1p m1n a1h gnd sg13_lv_nmos w=21u l=0.13u                  ; as XM1ml1
XM1c1 a1m c1p t1m gnd sg13_lv_nmos w=8u l=0.13u                   ; clock pair: wide (Vov ~0.1 V) so 0.1 V amplitude a side switches the tail
XM1c2 a1h c1n t1m gnd sg13_lv_nmos w=8u l=0.13u                   ; as XM1c1
XM1t t1m vb gnd gnd sg13_lv_nmos w=12u l=0.26u                    ; tail 12 x Mb: 0.6 mA
* --- stage 1 slave latch (transparent on c1n) ---
XR1sp vdd s1p gnd rppd w=2u l=5.2u b=0                            ; as XR1mp
XR1sn vdd s1n gnd rppd w=2u l=5.2u b=0                            ; as XR1mp
XM1sd1 s1n m1p a1s gnd sg13_lv_nmos w=10u l=0.13u                  ; data pair: s1p follows m1p
XM1sd2 s1p m1n a1s gnd sg13_lv_nmos w=10u l=0.13u                  ; as XM1sd1
XM1sl1 s1n s1p a1g gnd sg13_lv_nmos w=21u l=0.13u                  ; cross pair, as the master's
XM1sl2 s1p s1n a1g gnd sg13_lv_nmos w=21u l=0.13u                  ; as XM1sl1
XM1c3 a1s c1n t1s gnd sg13_lv_nmos w=8u l=0.13u                   ; clock pair, as XM1c1
XM1c4 a1g c1p t1s gnd sg13_lv_nmos w=8u l=0.13u                   ; as XM1c1
XM1ts t1s vb gnd gnd sg13_lv_nmos w=12u l=0.26u                    ; tail, as XM1t
* --- stage 2 clock: stage 1 master output AC-coupled to vck ---
XCi3 m1p c2p cap_cmim w=8u l=8u                                   ; ~100 fF against ~30 fF of clock-pair gates: ~77% of the swing
XCi4 m1n c2n cap_cmim w=8u l=8u                                   ; as XCi3
XRi3 c2p ibias gnd rppd w=0.5u l=19u b=0                          ; ~10 kOhm: corner ~160 MHz, below 0.9 GHz
XRi4 c2n ibias gnd rppd w=0.5u l=19u b=0                          ; as XRi3
XCd1 s1p c2d1 cap_cmim w=8u l=8u                                  ; dummy: loads the slave like the master, so stage 1's two latches match
XCd2 s1n c2d2 cap_cmim w=8u l=8u                                  ; dummy, as XCd1
XRd1 c2d1 ibias gnd rppd w=0.5u l=19u b=0                         ; dummy's bias, as XRi3
XRd2 c2d2 ibias gnd rppd w=0.5u l=19u b=0                         ; as XRd1
* --- stage 2 master latch (transparent on c2p): o0 ---
XR2mp vdd o0p gnd rppd w=2u l=10.5u b=0                           ; ~1.37 kOhm: 0.4 V swing at 0.3 mA; half the rate of stage 1
XR2mn vdd o0n gnd rppd w=2u l=10.5u b=0                         ; as XR2mp
XM2md1 o0n o90n a2m gnd sg13_lv_nmos w=4u l=0.13u                 ; data pair (o0p follows o90n: the inversion)
XM2md2 o0p o90p a2m gnd sg13_lv_nmos w=4u l=0.13u                 ; as XM2md1
XM2ml1 o0n o0p a2h gnd sg13_lv_nmos w=16u l=0.13u                 ; cross pair: 16u for gm/I at 125 C (8u lost the hold at slow)
XM2ml2 o0p o0n a2h gnd sg13_lv_nmos w=16u l=0.13u                  ; as XM2ml1
XM2c1 a2m c2p t2m gnd sg13_lv_nmos w=8u l=0.13u                   ; clock pair: switches 0.3 mA from stage 1's ~0.13 V amplitude a side
XM2c2 a2h c2n t2m gnd sg13_lv_nmos w=8u l=0.13u                   ; as XM2c1
XM2t t2m vb gnd gnd sg13_lv_nmos w=6u l=0.26u                     ; tail 6 x Mb: 0.3 mA
* --- stage 2 slave latch (transparent on c2n): o90 ---
XR2sp vdd o90p gnd rppd w=2u l=10.5u b=0                        ; as XR2mp
XR2sn vdd o90n gnd rppd w=2u l=10.5u b=0                        ; as XR2mp
XM2sd1 o90n o0p a2s gnd sg13_lv_nmos w=4u l=0.13u                 ; data pair: o90p follows o0p
XM2sd2 o90p o0n a2s gnd sg13_lv_nmos w=4u l=0.13u                 ; as XM2sd1
XM2sl1 o90n o90p a2g gnd sg13_lv_nmos w=16u l=0.13u                ; cross pair
XM2sl2 o90p o90n a2g gnd sg13_lv_nmos w=16u l=0.13u                ; as XM2sl1
XM2c3 a2s c2n t2s gnd sg13_lv_nmos w=8u l=0.13u                   ; clock pair, as XM2c1
XM2c4 a2g c2p t2s gnd sg13_lv_nmos w=8u l=0.13u                   ; as XM2c1
XM2ts t2s vb gnd gnd sg13_lv_nmos w=6u l=0.26u                    ; tail, as XM2t
* --- estimated wire loads ---
Ccw_c1p c1p gnd 3f     ; estimated wire load: ~20 um to the stage 1 clock pairs
Ccw_c1n c1n gnd 3f     ; estimated wire load
Ccw_m1p m1p gnd 4f     ; estimated wire load: ~25 um, latch to slave and coupling cap
Ccw_m1n m1n gnd 4f     ; estimated wire load
Ccw_s1p s1p gnd 4f     ; estimated wire load: ~25 um feedback to the master
Ccw_s1n s1n gnd 4f     ; estimated wire load
Ccw_c2p c2p gnd 2f     ; estimated wire load
Ccw_c2n c2n gnd 2f     ; estimated wire load
Ccw_o0p o0p gnd 8f     ; estimated wire load: ~50 um to cmos_div678
Ccw_o0n o0n gnd 8f     ; estimated wire load
Ccw_o90p o90p gnd 4f   ; estimated wire load: ~25 um
Ccw_o90n o90n gnd 4f   ; estimated wire load
Ccw_vb vb gnd 5f       ; estimated wire load: ~30 um to the four tails
Ccw_ibias ibias gnd 5f ; estimated wire load: ~30 um along the clock bias resistors
.ends cml_div4
