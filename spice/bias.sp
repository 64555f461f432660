* ============================================================================
* bias.sp  beta-multiplier bias, four 50 uA outputs
* ============================================================================
* vcc is unused in this cut and stays only for the port list.
.subckt bias en ib_dco ib_div ib_ob ib_tdc vdd vcc gnd

* ---- core ------------------------------------------------------------------
XMp3 pg pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2   ; L=2u for low CLM and matching to the outputs, W for Mn2 headroom at slow
XMp4 ng pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2   ; equal to Mp3
XMn1 ng ng gnd gnd sg13_lv_nmos w=4u l=1u         ; W/L 4 near moderate inversion, its mobility drift partly offsets rppd's
XMn2 pg ng s gnd sg13_lv_nmos w=4u l=1u m=8       ; K = 8 in 8 units for matching
XR1 s gnd gnd rppd w=1u l=22u b=0                 ; ~5.8 kOhm for 24 uA, 1 um wide against mismatch

* ---- outputs, 2 x core -----------------------------------------------------
XMpd ib_dco pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2   ; band DAC
XMpv ib_div pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2   ; cml_div4
XMpo ib_ob pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2    ; outbuf
XMpt ib_tdc pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2   ; TDC

* ---- enable ----------------------------------------------------------------
XMie enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; static control, minimum size
XMin enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMoffp pg en vdd vdd sg13_lv_pmos w=1u l=0.13u    ; en low: pg to vdd
XMoffn ng enb gnd gnd sg13_lv_nmos w=1u l=0.13u   ; en low: ng to gnd

* ---- start-up --------------------------------------------------------------
XMpu x enb vdd vdd sg13_lv_pmos w=0.15u l=20u    ; ~0.1 uA, loses to Mx once the core runs
XMx x ng gnd gnd sg13_lv_nmos w=1u l=0.5u        ; pulls x low once ng is up
XMxd x enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; en low: x held low
XMs pg x ng gnd sg13_lv_nmos w=0.5u l=0.5u       ; kick from pg into ng

* ---- wire loads ------------------------------------------------------------
Ccw_pg pg gnd 30f           ; estimated wire load: pg runs ~200 um along the four output mirrors
Ccw_ng ng gnd 3f            ; estimated wire load: ~20 um local
Ccw_x x gnd 2f              ; estimated wire load: ~10 um local
Ccw_ib_dco ib_dco gnd 20f   ; estimated wire load: ~150 um route to the DCO
Ccw_ib_div ib_div gnd 20f   ; estimated wire load: ~150 um route to the divider
Ccw_ib_ob ib_ob gnd 20f     ; estimated wire load: ~150 um route to the output buffer
Ccw_ib_tdc ib_tdc gnd 20f   ; estimated wire load: ~150 um route to the TDC
.ends bias
