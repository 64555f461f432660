* ============================================================================
* outbuf.sp  CML-to-CMOS output buffer
* ============================================================================
.subckt outbuf inp inn ibias out vdd gnd

* ---- bias ------------------------------------------------------------------
XRck ibias vb gnd rppd w=0.5u l=5.4u b=0   ; ~3 kOhm, pair gates at vb + 0.15 V, tail keeps ~0.2 V
XMb vb vb gnd gnd sg13_lv_nmos w=1u l=0.26u
XCvb vb gnd cap_cmim w=6u l=6u             ; ~55 fF

* ---- AC-coupled CML amplifier ----------------------------------------------
XCi1 inp g1 cap_cmim w=10u l=10u              ; ~150 fF against ~10 fF of gate, 95% of the swing
XCi2 inn g2 cap_cmim w=10u l=10u
XRi1 g1 ibias gnd rppd w=0.5u l=19u b=0       ; ~10 kOhm, corner ~100 MHz
XRi2 g2 ibias gnd rppd w=0.5u l=19u b=0
XMa1 da g1 ta gnd sg13_lv_nmos w=6u l=0.13u   ; switches 0.4 mA fully on 0.2 V a side
XMa2 db g2 ta gnd sg13_lv_nmos w=6u l=0.13u   ; db in phase with inp
XMt ta vb gnd gnd sg13_lv_nmos w=8u l=0.26u   ; 8 x Mb, 0.4 mA
XRla vdd db gnd rppd w=2u l=7.5u b=0          ; ~1 kOhm, 0.4 V a side, R C ~25 ps
XRlb vdd da gnd rppd w=2u l=7.5u b=0
XCd da gnd cap_cmim w=3u l=3u                 ; ~15 fF, matches the load XCa puts on db

* ---- self-biased first inverter --------------------------------------------
* The feedback resistor holds the input at the inverter's own trip point, which
* keeps the output duty near 50% at every process corner.
XCa db ia cap_cmim w=8u l=8u                   ; ~100 fF against ~12 fF of gate
XRa ia ya gnd rhigh w=0.5u l=20u b=0           ; ~55 kOhm, 5 ns (30 MHz corner)
XM1n ya ia gnd gnd sg13_lv_nmos w=3u l=0.13u   ; 2u/4u did not carry 3.2 GHz at slow
XM1p ya ia vdd vdd sg13_lv_pmos w=6u l=0.13u   ; p/n 2

* ---- tapered chain ---------------------------------------------------------
XM2n za ya gnd gnd sg13_lv_nmos w=3u l=0.13u
XM2p za ya vdd vdd sg13_lv_pmos w=6u l=0.13u
XM3n w3 za gnd gnd sg13_lv_nmos w=9u l=0.13u     ; duty 52/49/50% slow/typ/fast (8u: 45% at slow; 10u: out short of the rail at slow)
XM3p w3 za vdd vdd sg13_lv_pmos w=10u l=0.13u    ; taper ~2
XM4n out w3 gnd gnd sg13_lv_nmos w=14u l=0.13u   ; 100 fF plus its own ~50 fF, taper ~2.3
XM4p out w3 vdd vdd sg13_lv_pmos w=28u l=0.13u   ; p/n 2

* ---- wire loads ------------------------------------------------------------
Ccw_g1 g1 gnd 2f      ; estimated wire load
Ccw_g2 g2 gnd 2f      ; estimated wire load
Ccw_da da gnd 3f      ; estimated wire load: ~20 um
Ccw_db db gnd 3f      ; estimated wire load: ~20 um
Ccw_ya ya gnd 1f      ; estimated wire load
Ccw_za za gnd 2f      ; estimated wire load
Ccw_w3 w3 gnd 2f      ; estimated wire load
Ccw_out out gnd 10f   ; estimated wire load: ~60 um to the pad driver or user
.ends outbuf
