* bias: beta-multiplier bias for mill-vernier, with start-up, enable and four 50 uA PMOS outputs.
*
* Core: Mn1 (diode) and Mn2 (8 x Mn1, source resistor R) under the PMOS mirror Mp3/Mp4 set
*   I = 2 / (un Cox (W/L)1 R^2) * (1 - 1/sqrt(8))^2  (strong inversion; ~24 uA here).
* Mn1 sits near moderate inversion (W/L 4 at ~24 uA): its falling mobility with temperature and the
* rising rppd resistance partly cancel, so the current stays near 50 uA out over typ, slow (ss, 125 C,
* rppd wcs) and fast (ff, -40 C, rppd bcs).
* Outputs: each ib_* is a PMOS mirror (2 x Mp3) to vdd that sources ~50 uA into a consumer's
* diode-connected NMOS to gnd (consumer node 0.5-0.9 V, e.g. cml_div4 puts 3 kOhm above its diode; the
* mirror keeps >= 0.25 V of Vsd at the slow corner).
* en high runs the bias; en low pulls pg to vdd and ng to gnd: every output off, ~0 current.
* Start-up: a weak PMOS (Mpu) charges x while the core is off; Ms then pushes current from pg into ng.
* Once the core conducts, Mx (gate on ng) pulls x to gnd and Ms turns off.
* vcc is not used in this cut (the DCO mirrors its ib_dco on vcc itself); kept for the port list.
.subckt bias en ib_dco ib_div ib_ob ib_tdc vdd vcc gnd
* --- core ---
XMp3 pg pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2      ; diode; L = 2u for low CLM and matching to the output mirrors, W for Vsd headroom on Mn2 at slow
XMp4 ng pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2      ; equal to Mp3: equal currents in both branches
XMn1 ng ng gnd gnd sg13_lv_nmos w=4u l=1u            ; W/L 4 at ~24 uA; W/L 2-4 spread alike over the corners (slow ~+17%, fast ~-7% against typ)
XMn2 pg ng s gnd sg13_lv_nmos w=4u l=1u m=8          ; K = 8: sets I together with R; m = 8 units for matching
XR1 s gnd gnd rppd w=1u l=22u b=0                    ; ~5.8 kOhm: 24 uA core current; 1 um wide to hold mismatch and edge effects down
* --- output mirrors: 2 x core current each ---
XMpd ib_dco pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2   ; 2 x Mp3: 50 uA to the DCO's band DAC
XMpv ib_div pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2   ; 2 x Mp3: 50 uA to cml_div4
XMpo ib_ob pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2    ; 2 x Mp3: 50 uA to outbuf
XMpt ib_tdc pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=2   ; 2 x Mp3: 50 uA to the TDC (time amplifier, ring bias)
* --- enable ---
XMie enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; enable inverter, minimum size: a static control
XMin enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u      ; enable inverter
XMoffp pg en vdd vdd sg13_lv_pmos w=1u l=0.13u       ; en low: pg to vdd, all PMOS off
XMoffn ng enb gnd gnd sg13_lv_nmos w=1u l=0.13u      ; en low: ng to gnd, Mn1/Mn2 off
* --- start-up ---
XMpu x enb vdd vdd sg13_lv_pmos w=0.15u l=20u        ; weak pull-up, ~0.1 uA: loses easily to Mx once the core runs
XMx x ng gnd gnd sg13_lv_nmos w=1u l=0.5u            ; core on (ng ~0.45 V): sinks far more than Mpu, x to ~0
XMxd x enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u       ; en low: hold x low so start-up stays off
XMs pg x ng gnd sg13_lv_nmos w=0.5u l=0.5u           ; start-up kick from pg into ng while x is high
* --- estimated wire loads ---
Ccw_pg pg gnd 30f     ; estimated wire load: pg runs ~200 um along the four output mirrors
Ccw_ng ng gnd 3f      ; estimated wire load: ~20 um local
Ccw_x x gnd 2f        ; estimated wire load: ~10 um local
Ccw_ib_dco ib_dco gnd 20f   ; estimated wire load: ~150 um route to the DCO
Ccw_ib_div ib_div gnd 20f   ; estimated wire load: ~150 um route to the divider
Ccw_ib_ob ib_ob gnd 20f     ; estimated wire load: ~150 um route to the output buffer
Ccw_ib_tdc ib_tdc gnd 20f   ; estimated wire load: ~150 um route to the TDC
.ends bias
