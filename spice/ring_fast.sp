* ============================================================================
* ring_fast.sp  fast Vernier ring and its taps
* ============================================================================
* The stages and taps are ring_slow's. Its shorter rppd gives R = t_s - t_f. Each tap path
* passes one closed gate and carries the load of ring_slow's open mux gates, so the two rings'
* taps lag their nodes equally. The lap clock, the arming latches and edgedet take nodes 1, 3
* and 7 through their own inverters: on the tap buffers they slowed those taps by up to 18 ps.
.subckt ring_fast start v1 v3 v7 t1 t2 t3 t4 t5 t6 t7 vdd gnd

* ---- stages ----------------------------------------------------------------
XMa1 n1 b7 x1 gnd sg13_lv_nmos w=2.6u l=0.13u       ; wider than the others: in series with the start device
XMs1 x1 start gnd gnd sg13_lv_nmos w=6.0u l=0.13u   ; static input at the bottom, as in ring_slow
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
XR1 n1 b1 gnd rppd w=0.5u l=1.2u
XR2 n2 b2 gnd rppd w=0.5u l=1.2u
XR3 n3 b3 gnd rppd w=0.5u l=1.2u
XR4 n4 b4 gnd rppd w=0.5u l=1.2u
XR5 n5 b5 gnd rppd w=0.5u l=1.2u
XR6 n6 b6 gnd rppd w=0.5u l=1.2u
XR7 n7 b7 gnd rppd w=0.5u l=1.2u

* ---- node buffers u = NOT n, as ring_slow ---------------------------------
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

* ---- ring_slow's sampler inputs: gate loads, and inverters where used ---------
XMvn1 v1 n1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; lap clock in cal
XMvp1 v1 n1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMv2 gnd n2 gnd gnd sg13_lv_nmos w=1.4u l=0.13u   ; a sampler input's gate; a MIM here slowed the ring at wcs
XMvn3 v3 n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; arms taps 8-10
XMvp3 v3 n3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMv4 gnd n4 gnd gnd sg13_lv_nmos w=1.4u l=0.13u
XMv5 gnd n5 gnd gnd sg13_lv_nmos w=1.4u l=0.13u
XMv6 gnd n6 gnd gnd sg13_lv_nmos w=1.4u l=0.13u
XMvn7 v7 n7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; arms taps 11-14, edgedet
XMvp7 v7 n7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* ---- tap gate: closed, with ring_slow's six open mux gates as loads ----------
XMg1 m1 vdd u1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh1 m1 gnd u1 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd1 m1 gnd cap_cmim w=1.9u l=1.9u   ; the six off gates' junctions and overlaps
XCe1 u1 gnd cap_cmim w=1.5u l=1.5u
XMg2 m2 vdd u2 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh2 m2 gnd u2 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd2 m2 gnd cap_cmim w=1.9u l=1.9u
XCe2 u2 gnd cap_cmim w=1.5u l=1.5u
XMg3 m3 vdd u3 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh3 m3 gnd u3 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd3 m3 gnd cap_cmim w=1.9u l=1.9u
XCe3 u3 gnd cap_cmim w=1.5u l=1.5u
XMg4 m4 vdd u4 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh4 m4 gnd u4 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd4 m4 gnd cap_cmim w=1.9u l=1.9u
XCe4 u4 gnd cap_cmim w=1.5u l=1.5u
XMg5 m5 vdd u5 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh5 m5 gnd u5 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd5 m5 gnd cap_cmim w=1.9u l=1.9u
XCe5 u5 gnd cap_cmim w=1.5u l=1.5u
XMg6 m6 vdd u6 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh6 m6 gnd u6 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd6 m6 gnd cap_cmim w=1.9u l=1.9u
XCe6 u6 gnd cap_cmim w=1.5u l=1.5u
XMg7 m7 vdd u7 gnd sg13_lv_nmos w=0.3u l=0.13u
XMh7 m7 gnd u7 vdd sg13_lv_pmos w=0.5u l=0.13u
XCd7 m7 gnd cap_cmim w=1.9u l=1.9u
XCe7 u7 gnd cap_cmim w=1.5u l=1.5u

* ---- taps: t = n(k - j) --------------------------------------------------------
XMtn1 t1 m1 gnd gnd sg13_lv_nmos w=0.8u l=0.13u      ; rising tap edges ~5 ps later, falling ~7 ps earlier: the
XMtp1 t1 m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u      ; rising-edge arbiters flagged 0.8 R early (typ)
XMtn2 t2 m2 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMtp2 t2 m2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMtn3 t3 m3 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMtp3 t3 m3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMtn4 t4 m4 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMtp4 t4 m4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMtn5 t5 m5 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMtp5 t5 m5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMtn6 t6 m6 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMtp6 t6 m6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMtn7 t7 m7 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMtp7 t7 m7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- estimated wire loads --------------------------------------------------
Ccw_n1 n1 gnd 1f
Ccw_n2 n2 gnd 1f
Ccw_n3 n3 gnd 1f
Ccw_n4 n4 gnd 1f
Ccw_n5 n5 gnd 1f
Ccw_n6 n6 gnd 1f
Ccw_n7 n7 gnd 1f
Ccw_u1 u1 gnd 2f             ; as ring_slow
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
.ends ring_fast
