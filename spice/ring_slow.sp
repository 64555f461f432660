* ============================================================================
* ring_slow.sp  slow Vernier ring and its window taps
* ============================================================================
* Each stage is an inverter into an rppd and the next stage's gate. The rppd sets most of the
* difference to ring_fast, so R follows the poly sheet (+/-10%) rather than the MOS corners.
* Tap k carries node k - j for the one window select sel_j that is high; the selects change
* once, after lag and before the fast ring starts, behind the node buffers u.
.subckt ring_slow start sel0 sel1 sel2 sel3 sel4 sel5 sel6 v1 v2 v3 v4 v5 v6 v7
+ t1 t2 t3 t4 t5 t6 t7 vdd gnd

* ---- stages ----------------------------------------------------------------
XMa1 n1 b7 x1 gnd sg13_lv_nmos w=2.6u l=0.13u       ; wider than the others: in series with the start device
XMs1 x1 start gnd gnd sg13_lv_nmos w=6.0u l=0.13u   ; static input at the bottom, as in ring_fast
XMp1 n1 b7 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMq1 n1 start vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; restores rest only
XMa2 n2 b1 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMp2 n2 b1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMa3 n3 b2 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMp3 n3 b2 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMa4 n4 b3 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMp4 n4 b3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMa5 n5 b4 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMp5 n5 b4 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMa6 n6 b5 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMp6 n6 b5 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMa7 n7 b6 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMp7 n7 b6 vdd vdd sg13_lv_pmos w=3.0u l=0.13u

* ---- stage resistors -------------------------------------------------------
XR1 n1 b1 gnd rppd w=0.5u l=3.3u                     ; 3.3 um against ring_fast's 1.2 um: R ~ 11-13 ps
XR2 n2 b2 gnd rppd w=0.5u l=3.3u
XR3 n3 b3 gnd rppd w=0.5u l=3.3u
XR4 n4 b4 gnd rppd w=0.5u l=3.3u
XR5 n5 b5 gnd rppd w=0.5u l=3.3u
XR6 n6 b6 gnd rppd w=0.5u l=3.3u
XR7 n7 b7 gnd rppd w=0.5u l=3.3u

* ---- node buffers u = NOT n ------------------------------------------------
* 0.8/1.6 um: a smaller buffer turned the two rings' different node slews into up to 7 ps of
* tap skew at slow.
XMun1 u1 n1 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup1 u1 n1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMun2 u2 n2 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup2 u2 n2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMun3 u3 n3 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup3 u3 n3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMun4 u4 n4 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup4 u4 n4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMun5 u5 n5 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup5 u5 n5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMun6 u6 n6 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup6 u6 n6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMun7 u7 n7 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMup7 u7 n7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* ---- sampler inputs v = NOT n, taken at the stage outputs for sharp edges -------
XMvn1 v1 n1 gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; one phase sampler; ring_fast carries the twin
XMvp1 v1 n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMvn2 v2 n2 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMvp2 v2 n2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMvn3 v3 n3 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMvp3 v3 n3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMvn4 v4 n4 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMvp4 v4 n4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMvn5 v5 n5 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMvp5 v5 n5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMvn6 v6 n6 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMvp6 v6 n6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMvn7 v7 n7 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMvp7 v7 n7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* ---- select complements ----------------------------------------------------
XMin0 sb0 sel0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; drives seven 0.5 um mux PMOS gates; settles before the fast ring starts
XMip0 sb0 sel0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMin1 sb1 sel1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMip1 sb1 sel1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMin2 sb2 sel2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMip2 sb2 sel2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMin3 sb3 sel3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMip3 sb3 sel3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMin4 sb4 sel4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMip4 sb4 sel4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMin5 sb5 sel5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMip5 sb5 sel5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMin6 sb6 sel6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMip6 sb6 sel6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- window mux: m_k = u(k - j) --------------------------------------------
XMg10 m1 sel0 u1 gnd sg13_lv_nmos w=0.3u l=0.13u   ; small: one gate of seven conducts, the other six load m_k
XMh10 m1 sb0  u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg11 m1 sel1 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh11 m1 sb1  u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg12 m1 sel2 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh12 m1 sb2  u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg13 m1 sel3 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh13 m1 sb3  u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg14 m1 sel4 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh14 m1 sb4  u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg15 m1 sel5 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh15 m1 sb5  u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg16 m1 sel6 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh16 m1 sb6  u2 vdd sg13_lv_pmos w=0.5u l=0.13u

XMg20 m2 sel0 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh20 m2 sb0  u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg21 m2 sel1 u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh21 m2 sb1  u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg22 m2 sel2 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh22 m2 sb2  u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg23 m2 sel3 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh23 m2 sb3  u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg24 m2 sel4 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh24 m2 sb4  u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg25 m2 sel5 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh25 m2 sb5  u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg26 m2 sel6 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh26 m2 sb6  u3 vdd sg13_lv_pmos w=0.5u l=0.13u

XMg30 m3 sel0 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh30 m3 sb0  u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg31 m3 sel1 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh31 m3 sb1  u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg32 m3 sel2 u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh32 m3 sb2  u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg33 m3 sel3 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh33 m3 sb3  u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg34 m3 sel4 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh34 m3 sb4  u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg35 m3 sel5 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh35 m3 sb5  u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg36 m3 sel6 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh36 m3 sb6  u4 vdd sg13_lv_pmos w=0.5u l=0.13u

XMg40 m4 sel0 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh40 m4 sb0  u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg41 m4 sel1 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh41 m4 sb1  u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg42 m4 sel2 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh42 m4 sb2  u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg43 m4 sel3 u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh43 m4 sb3  u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg44 m4 sel4 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh44 m4 sb4  u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg45 m4 sel5 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh45 m4 sb5  u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg46 m4 sel6 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh46 m4 sb6  u5 vdd sg13_lv_pmos w=0.5u l=0.13u

XMg50 m5 sel0 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh50 m5 sb0  u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg51 m5 sel1 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh51 m5 sb1  u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg52 m5 sel2 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh52 m5 sb2  u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg53 m5 sel3 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh53 m5 sb3  u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg54 m5 sel4 u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh54 m5 sb4  u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg55 m5 sel5 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh55 m5 sb5  u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg56 m5 sel6 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh56 m5 sb6  u6 vdd sg13_lv_pmos w=0.5u l=0.13u

XMg60 m6 sel0 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh60 m6 sb0  u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg61 m6 sel1 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh61 m6 sb1  u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg62 m6 sel2 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh62 m6 sb2  u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg63 m6 sel3 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh63 m6 sb3  u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg64 m6 sel4 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh64 m6 sb4  u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg65 m6 sel5 u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh65 m6 sb5  u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg66 m6 sel6 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh66 m6 sb6  u7 vdd sg13_lv_pmos w=0.5u l=0.13u

XMg70 m7 sel0 u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh70 m7 sb0  u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg71 m7 sel1 u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh71 m7 sb1  u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg72 m7 sel2 u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh72 m7 sb2  u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg73 m7 sel3 u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh73 m7 sb3  u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg74 m7 sel4 u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh74 m7 sb4  u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg75 m7 sel5 u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh75 m7 sb5  u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMg76 m7 sel6 u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh76 m7 sb6  u1 vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- taps: t = n(k - j) --------------------------------------------------------
XMtn1 t1 m1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u      ; a rising and a falling arbiter input
XMtp1 t1 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMtn2 t2 m2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMtp2 t2 m2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMtn3 t3 m3 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMtp3 t3 m3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMtn4 t4 m4 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMtp4 t4 m4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMtn5 t5 m5 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMtp5 t5 m5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMtn6 t6 m6 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMtp6 t6 m6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMtn7 t7 m7 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMtp7 t7 m7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ---- estimated wire loads --------------------------------------------------
Ccw_n1 n1 gnd 1f
Ccw_n2 n2 gnd 1f
Ccw_n3 n3 gnd 1f
Ccw_n4 n4 gnd 1f
Ccw_n5 n5 gnd 1f
Ccw_n6 n6 gnd 1f
Ccw_n7 n7 gnd 1f
Ccw_u1 u1 gnd 2f             ; to seven muxes, ~15 um
Ccw_u2 u2 gnd 2f
Ccw_u3 u3 gnd 2f
Ccw_u4 u4 gnd 2f
Ccw_u5 u5 gnd 2f
Ccw_u6 u6 gnd 2f
Ccw_u7 u7 gnd 2f
Ccw_m1 m1 gnd 1f
Ccw_m2 m2 gnd 1f
Ccw_m3 m3 gnd 1f
Ccw_m4 m4 gnd 1f
Ccw_m5 m5 gnd 1f
Ccw_m6 m6 gnd 1f
Ccw_m7 m7 gnd 1f
Ccw_t1 t1 gnd 1.5f           ; to its two arbiters, ~10 um
Ccw_t2 t2 gnd 1.5f
Ccw_t3 t3 gnd 1.5f
Ccw_t4 t4 gnd 1.5f
Ccw_t5 t5 gnd 1.5f
Ccw_t6 t6 gnd 1.5f
Ccw_t7 t7 gnd 1.5f
Ccw_sel0 sel0 gnd 3f         ; seven mux gates each, ~20 um
Ccw_sel1 sel1 gnd 3f
Ccw_sel2 sel2 gnd 3f
Ccw_sel3 sel3 gnd 3f
Ccw_sel4 sel4 gnd 3f
Ccw_sel5 sel5 gnd 3f
Ccw_sel6 sel6 gnd 3f
.ends ring_slow
