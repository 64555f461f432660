* ============================================================================
* refbuf.sp  100 MHz reference buffer, four inverters
* ============================================================================
.subckt refbuf ref_in ref vdd gnd

* ---- inverter chain --------------------------------------------------------
XM1n r1 ref_in gnd gnd sg13_lv_nmos w=2u l=0.13u   ; wide, fast edge out of a 0.5 ns input edge (~50 uW crowbar)
XM1p r1 ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u   ; p/n 2, trip point near vdd/2 keeps the duty
XM2n r2 r1 gnd gnd sg13_lv_nmos w=2u l=0.13u       ; fan-out ~1.5
XM2p r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XM3n r3 r2 gnd gnd sg13_lv_nmos w=4u l=0.13u       ; fan-out ~2.5
XM3p r3 r2 vdd vdd sg13_lv_pmos w=8u l=0.13u
XM4n ref r3 gnd gnd sg13_lv_nmos w=8u l=0.13u      ; ~45 fF plus its own ~20 fF; 6u/12u gave 69 ps at slow
XM4p ref r3 vdd vdd sg13_lv_pmos w=16u l=0.13u

* ---- wire loads ------------------------------------------------------------
Ccw_r1 r1 gnd 1f      ; estimated wire load: ~5 um
Ccw_r2 r2 gnd 1f      ; estimated wire load: ~5 um
Ccw_r3 r3 gnd 1f      ; estimated wire load: ~5 um
Ccw_ref ref gnd 15f   ; estimated wire load: ~100 um to the TDC's prelogic
.ends refbuf
