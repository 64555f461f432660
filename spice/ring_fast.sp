* ============================================================================
* ring_fast.sp  fast Vernier ring, seven gated stages
* ============================================================================
.subckt ring_fast start en run ibias t1 t2 t3 t4 t5 t6 t7 r1 vdd gnd

* ---- bias current sink -----------------------------------------------------
XMdn ibias ibias gnd gnd sg13_lv_nmos w=0.5u l=1u       ; takes the TDC's share of ibias; no longer biases the rails

* ---- rail switches, shared by the seven stages -----------------------------
* Fully on: starving from ibias coupled the rings' switching into the shared bias node and moved
* t_s by ~8% over the first lap of a conversion.
XMh  vr gnd vdd vdd sg13_lv_pmos w=36u l=0.26u
XMf  gr vdd gnd gnd sg13_lv_nmos w=36u l=0.26u

* ---- stages ----------------------------------------------------------------
XMpi1 n1 n7 vr vdd sg13_lv_pmos w=1.4u l=0.13u   ; as ring_slow
XMpg1 n1 start vr vdd sg13_lv_pmos w=0.5u l=0.13u   ; restores rest only
XMni1 n1 n7 x1 gnd sg13_lv_nmos w=1.1u l=0.13u   ; 1.5x the slow ring's widths: t_f/t_s ~ 0.8
XMng1 x1 start gr gnd sg13_lv_nmos w=8.0u l=0.13u   ; static input at the bottom, 8 um in both rings: equal start loads

XMpi2 n2 n1 vr vdd sg13_lv_pmos w=1.4u l=0.13u
XMpg2 n2 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni2 n2 n1 x2 gnd sg13_lv_nmos w=1.1u l=0.13u
XMng2 x2 en gr gnd sg13_lv_nmos w=8.0u l=0.13u

XMpi3 n3 n2 vr vdd sg13_lv_pmos w=1.4u l=0.13u
XMpg3 n3 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni3 n3 n2 x3 gnd sg13_lv_nmos w=1.1u l=0.13u
XMng3 x3 en gr gnd sg13_lv_nmos w=8.0u l=0.13u

XMpi4 n4 n3 vr vdd sg13_lv_pmos w=1.4u l=0.13u
XMpg4 n4 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni4 n4 n3 x4 gnd sg13_lv_nmos w=1.1u l=0.13u
XMng4 x4 en gr gnd sg13_lv_nmos w=8.0u l=0.13u

XMpi5 n5 n4 vr vdd sg13_lv_pmos w=1.4u l=0.13u
XMpg5 n5 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni5 n5 n4 x5 gnd sg13_lv_nmos w=1.1u l=0.13u
XMng5 x5 en gr gnd sg13_lv_nmos w=8.0u l=0.13u

XMpi6 n6 n5 vr vdd sg13_lv_pmos w=1.4u l=0.13u
XMpg6 n6 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni6 n6 n5 x6 gnd sg13_lv_nmos w=1.1u l=0.13u
XMng6 x6 en gr gnd sg13_lv_nmos w=8.0u l=0.13u

XMpi7 n7 n6 vr vdd sg13_lv_pmos w=1.4u l=0.13u
XMpg7 n7 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni7 n7 n6 x7 gnd sg13_lv_nmos w=1.1u l=0.13u
XMng7 x7 en gr gnd sg13_lv_nmos w=8.0u l=0.13u

* ---- node buffers u = NOT n: the muxes switch behind them, never on a stage node ---
XMun1 u1 n1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; equal on every node; the window flops and r1 load u1, u4, u5
XMup1 u1 n1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMun2 u2 n2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup2 u2 n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMun3 u3 n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup3 u3 n3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMun4 u4 n4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup4 u4 n4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMun5 u5 n5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup5 u5 n5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMun6 u6 n6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup6 u6 n6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMun7 u7 n7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup7 u7 n7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- lap clock r1 = n1, buffered -------------------------------------------
XMr1n r1  u1  gnd gnd sg13_lv_nmos w=1.0u l=0.13u      ; two counter clock gates and the wire
XMr1p r1  u1  vdd vdd sg13_lv_pmos w=2.0u l=0.13u


* ---- freeze ----------------------------------------------------------------
XMrbn runb run  gnd gnd sg13_lv_nmos w=2.0u l=0.13u      ; seven 4 um tri-state gates
XMrbp runb run  vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- tap cells: the slow ring's, with the mux fixed on u(k) ----------------
XMts0n1 m1 vdd  u1 gnd sg13_lv_nmos w=0.3u l=0.13u   ; every node feeds three muxes, exactly one of them on
XMts0p1 m1 gnd u1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n1 m1 gnd  u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p1 m1 vdd u7 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n1 m1 gnd  u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p1 m1 vdd u6 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n1 b11 m1 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p1 b11 m1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon1 xo1 b11 gnd gnd sg13_lv_nmos w=2.0u l=0.13u   ; signal device at the rail: at the output its source node drifted the frozen tap
XMoe1 t1 run xo1 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop1 yo1 b11 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq1 t1 runb yo1 vdd sg13_lv_pmos w=4.0u l=0.13u

XMts0n2 m2 vdd  u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts0p2 m2 gnd u2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n2 m2 gnd  u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p2 m2 vdd u1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n2 m2 gnd  u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p2 m2 vdd u7 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n2 b12 m2 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p2 b12 m2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon2 xo2 b12 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMoe2 t2 run xo2 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop2 yo2 b12 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq2 t2 runb yo2 vdd sg13_lv_pmos w=4.0u l=0.13u

XMts0n3 m3 vdd  u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts0p3 m3 gnd u3 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n3 m3 gnd  u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p3 m3 vdd u2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n3 m3 gnd  u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p3 m3 vdd u1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n3 b13 m3 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p3 b13 m3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon3 xo3 b13 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMoe3 t3 run xo3 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop3 yo3 b13 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq3 t3 runb yo3 vdd sg13_lv_pmos w=4.0u l=0.13u

XMts0n4 m4 vdd  u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts0p4 m4 gnd u4 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n4 m4 gnd  u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p4 m4 vdd u3 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n4 m4 gnd  u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p4 m4 vdd u2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n4 b14 m4 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p4 b14 m4 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon4 xo4 b14 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMoe4 t4 run xo4 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop4 yo4 b14 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq4 t4 runb yo4 vdd sg13_lv_pmos w=4.0u l=0.13u

XMts0n5 m5 vdd  u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts0p5 m5 gnd u5 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n5 m5 gnd  u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p5 m5 vdd u4 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n5 m5 gnd  u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p5 m5 vdd u3 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n5 b15 m5 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p5 b15 m5 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon5 xo5 b15 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMoe5 t5 run xo5 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop5 yo5 b15 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq5 t5 runb yo5 vdd sg13_lv_pmos w=4.0u l=0.13u

XMts0n6 m6 vdd  u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts0p6 m6 gnd u6 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n6 m6 gnd  u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p6 m6 vdd u5 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n6 m6 gnd  u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p6 m6 vdd u4 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n6 b16 m6 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p6 b16 m6 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon6 xo6 b16 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMoe6 t6 run xo6 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop6 yo6 b16 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq6 t6 runb yo6 vdd sg13_lv_pmos w=4.0u l=0.13u

XMts0n7 m7 vdd  u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts0p7 m7 gnd u7 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts6n7 m7 gnd  u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts6p7 m7 vdd u6 vdd sg13_lv_pmos w=0.6u l=0.13u
XMts12n7 m7 gnd  u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMts12p7 m7 vdd u5 vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1n7 b17 m7 gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMb1p7 b17 m7 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon7 xo7 b17 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMoe7 t7 run xo7 gnd sg13_lv_nmos w=2.0u l=0.13u
XMop7 yo7 b17 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMoq7 t7 runb yo7 vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- estimated wire loads --------------------------------------------------
Ccw_n1  n1  gnd 1.5f
Ccw_n2  n2  gnd 1.5f
Ccw_n3  n3  gnd 1.5f
Ccw_n4  n4  gnd 1.5f
Ccw_n5  n5  gnd 1.5f
Ccw_n6  n6  gnd 1.5f
Ccw_n7  n7  gnd 1.5f
Ccw_t1  t1  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_t2  t2  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_t3  t3  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_t4  t4  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_t5  t5  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_t6  t6  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_t7  t7  gnd 3f           ; tap to two arbiters, ~20 um
Ccw_m1  m1  gnd 0.5f
Ccw_m2  m2  gnd 0.5f
Ccw_m3  m3  gnd 0.5f
Ccw_m4  m4  gnd 0.5f
Ccw_m5  m5  gnd 0.5f
Ccw_m6  m6  gnd 0.5f
Ccw_m7  m7  gnd 0.5f
Ccw_vr  vr   gnd 5f
Ccw_gr  gr   gnd 5f
Ccw_r1  r1   gnd 3f
Ccw_run runb gnd 3f
.ends ring_fast
