* ============================================================================
* dco_ring.sp  three-stage npn13G2 CML ring, switched-capacitor bands
* ============================================================================
* The band bank keeps the latch share at 0.10-0.14 in every band, because a high share
* made the ISF and the band mirror chain's noise set L(1 MHz). The swN gates are the band
* bits inverted, so band 0 switches in the most capacitance. An open switch leaves its
* bottom plate on the off drain junction, which sets the top band.
* vdd is unused inside this leaf and stays only for the level's port order.
.subckt dco_ring sw0 sw1 sw2 sw3 sw4 sw5 fineI fineIc ibias outp outn bufp bufn vcc vdd gnd

* ---- bias mirrors ----------------------------------------------------------
XMb0  ibias  ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=8    ; 8 units of 50 uA from the 400 uA reference
XMfd0 fineI  fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=6     ; 6 units, each stage takes 2
XMfc0 fineIc fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=6     ; as XMfd0

* ---- stage 1, fed crossed from stage 3 -------------------------------------
XQa1 n1 n3 e1 gnd npn13G2 Nx=1                       ; pair 0.85-0.89 mA, under ikf
XQb1 p1 p3 e1 gnd npn13G2 Nx=1
XQc1 n1 p1 x1 gnd npn13G2 Nx=1                       ; latch 0.10-0.14 mA, enough for fine gain in band 63
XQd1 p1 n1 x1 gnd npn13G2 Nx=1
XRp1 vcc p1 gnd rppd w=1u l=1.6u                     ; 450 ohm
XRn1 vcc n1 gnd rppd w=1u l=1.6u
XC1  p1 n1 cap_cmim w=3.7u l=3.7u                    ; 21 fF, fixed part of the top band's load
XMt1a e1 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=17  ; fixed 850 uA, the bulk of the stage
XMt1c e1 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=2    ; fineIc / 3
XMx1a x1 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=2   ; fixed 100 uA latch tail, share 0.10 on its own
XMx1c x1 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=2    ; fineI / 3, a fine span of 4-8 % of f
XCbp10 p1 bp10 cap_cmim w=1.65u l=1.65u m=1          ; 4.3 fF unit, m = bit weight
XSbp10 bp10 sw0 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=1   ; ~800 ohm on, 3.5 ps with its unit
XCbp11 p1 bp11 cap_cmim w=1.65u l=1.65u m=2
XSbp11 bp11 sw1 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=2
XCbp12 p1 bp12 cap_cmim w=1.65u l=1.65u m=4
XSbp12 bp12 sw2 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=4
XCbp13 p1 bp13 cap_cmim w=1.65u l=1.65u m=8
XSbp13 bp13 sw3 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=8
XCbp14 p1 bp14 cap_cmim w=1.65u l=1.65u m=16
XSbp14 bp14 sw4 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=16
XCbp15 p1 bp15 cap_cmim w=1.65u l=1.65u m=32
XSbp15 bp15 sw5 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=32
XCbn10 n1 bn10 cap_cmim w=1.65u l=1.65u m=1
XSbn10 bn10 sw0 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=1
XCbn11 n1 bn11 cap_cmim w=1.65u l=1.65u m=2
XSbn11 bn11 sw1 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=2
XCbn12 n1 bn12 cap_cmim w=1.65u l=1.65u m=4
XSbn12 bn12 sw2 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=4
XCbn13 n1 bn13 cap_cmim w=1.65u l=1.65u m=8
XSbn13 bn13 sw3 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=8
XCbn14 n1 bn14 cap_cmim w=1.65u l=1.65u m=16
XSbn14 bn14 sw4 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=16
XCbn15 n1 bn15 cap_cmim w=1.65u l=1.65u m=32
XSbn15 bn15 sw5 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=32
Ccw_p1 p1 gnd 8f         ; estimated wire load, 30 um and the bank's top plates
Ccw_n1 n1 gnd 8f         ; estimated wire load, 30 um and the bank's top plates
Ccw_e1 e1 gnd 2f         ; estimated wire load
Ccw_x1 x1 gnd 2f         ; estimated wire load
Ccw_bp15 bp15 gnd 1f     ; estimated wire load, MSB bottom plate
Ccw_bn15 bn15 gnd 1f

* ---- stage 2 ---------------------------------------------------------------
XQa2 n2 p1 e2 gnd npn13G2 Nx=1
XQb2 p2 n1 e2 gnd npn13G2 Nx=1
XQc2 n2 p2 x2 gnd npn13G2 Nx=1
XQd2 p2 n2 x2 gnd npn13G2 Nx=1
XRp2 vcc p2 gnd rppd w=1u l=1.6u                     ; as stage 1
XRn2 vcc n2 gnd rppd w=1u l=1.6u
XC2  p2 n2 cap_cmim w=3.7u l=3.7u                    ; as stage 1
XMt2a e2 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=17  ; as stage 1
XMt2c e2 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=2
XMx2a x2 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=2
XMx2c x2 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=2
XCbp20 p2 bp20 cap_cmim w=1.65u l=1.65u m=1
XSbp20 bp20 sw0 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=1
XCbp21 p2 bp21 cap_cmim w=1.65u l=1.65u m=2
XSbp21 bp21 sw1 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=2
XCbp22 p2 bp22 cap_cmim w=1.65u l=1.65u m=4
XSbp22 bp22 sw2 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=4
XCbp23 p2 bp23 cap_cmim w=1.65u l=1.65u m=8
XSbp23 bp23 sw3 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=8
XCbp24 p2 bp24 cap_cmim w=1.65u l=1.65u m=16
XSbp24 bp24 sw4 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=16
XCbp25 p2 bp25 cap_cmim w=1.65u l=1.65u m=32
XSbp25 bp25 sw5 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=32
XCbn20 n2 bn20 cap_cmim w=1.65u l=1.65u m=1
XSbn20 bn20 sw0 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=1
XCbn21 n2 bn21 cap_cmim w=1.65u l=1.65u m=2
XSbn21 bn21 sw1 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=2
XCbn22 n2 bn22 cap_cmim w=1.65u l=1.65u m=4
XSbn22 bn22 sw2 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=4
XCbn23 n2 bn23 cap_cmim w=1.65u l=1.65u m=8
XSbn23 bn23 sw3 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=8
XCbn24 n2 bn24 cap_cmim w=1.65u l=1.65u m=16
XSbn24 bn24 sw4 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=16
XCbn25 n2 bn25 cap_cmim w=1.65u l=1.65u m=32
XSbn25 bn25 sw5 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=32
Ccw_p2 p2 gnd 8f         ; estimated wire load, 30 um and the bank's top plates
Ccw_n2 n2 gnd 8f         ; estimated wire load, 30 um and the bank's top plates
Ccw_e2 e2 gnd 2f         ; estimated wire load
Ccw_x2 x2 gnd 2f         ; estimated wire load
Ccw_bp25 bp25 gnd 1f
Ccw_bn25 bn25 gnd 1f

* ---- stage 3 ---------------------------------------------------------------
XQa3 n3 p2 e3 gnd npn13G2 Nx=1
XQb3 p3 n2 e3 gnd npn13G2 Nx=1
XQc3 n3 p3 x3 gnd npn13G2 Nx=1
XQd3 p3 n3 x3 gnd npn13G2 Nx=1
XRp3 vcc p3 gnd rppd w=1u l=1.6u                     ; as stage 1
XRn3 vcc n3 gnd rppd w=1u l=1.6u
XC3  p3 n3 cap_cmim w=3.7u l=3.7u                    ; as stage 1
XMt3a e3 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=17  ; as stage 1
XMt3c e3 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=2
XMx3a x3 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=2
XMx3c x3 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=2
XCbp30 p3 bp30 cap_cmim w=1.65u l=1.65u m=1
XSbp30 bp30 sw0 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=1
XCbp31 p3 bp31 cap_cmim w=1.65u l=1.65u m=2
XSbp31 bp31 sw1 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=2
XCbp32 p3 bp32 cap_cmim w=1.65u l=1.65u m=4
XSbp32 bp32 sw2 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=4
XCbp33 p3 bp33 cap_cmim w=1.65u l=1.65u m=8
XSbp33 bp33 sw3 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=8
XCbp34 p3 bp34 cap_cmim w=1.65u l=1.65u m=16
XSbp34 bp34 sw4 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=16
XCbp35 p3 bp35 cap_cmim w=1.65u l=1.65u m=32
XSbp35 bp35 sw5 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=32
XCbn30 n3 bn30 cap_cmim w=1.65u l=1.65u m=1
XSbn30 bn30 sw0 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=1
XCbn31 n3 bn31 cap_cmim w=1.65u l=1.65u m=2
XSbn31 bn31 sw1 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=2
XCbn32 n3 bn32 cap_cmim w=1.65u l=1.65u m=4
XSbn32 bn32 sw2 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=4
XCbn33 n3 bn33 cap_cmim w=1.65u l=1.65u m=8
XSbn33 bn33 sw3 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=8
XCbn34 n3 bn34 cap_cmim w=1.65u l=1.65u m=16
XSbn34 bn34 sw4 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=16
XCbn35 n3 bn35 cap_cmim w=1.65u l=1.65u m=32
XSbn35 bn35 sw5 gnd gnd sg13_lv_nmos w=0.9u l=0.13u m=32
Ccw_p3 p3 gnd 8f         ; estimated wire load, 30 um and the bank's top plates
Ccw_n3 n3 gnd 8f         ; estimated wire load, 30 um and the bank's top plates
Ccw_e3 e3 gnd 2f         ; estimated wire load
Ccw_x3 x3 gnd 2f         ; estimated wire load
Ccw_bp35 bp35 gnd 1f
Ccw_bn35 bn35 gnd 1f
* ---- divider buffer on stage 1 ---------------------------------------------
XQba bufn p1 eb gnd npn13G2 Nx=1                     ; switched fully by the ring's differential swing
XQbb bufp n1 eb gnd npn13G2 Nx=1
XRba vcc bufp gnd rppd w=1u l=2.8u                   ; ~900 ohm against the divider's 200 mV
XRbb vcc bufn gnd rppd w=1u l=2.8u
XMtb  eb ibias gnd gnd sg13_lv_nmos w=10u l=1u m=6   ; 300 uA
Ccw_bufp bufp gnd 15f                                ; estimated wire load, 100 um route to the divider
Ccw_bufn bufn gnd 15f                                ; estimated wire load, 100 um route to the divider
Ccw_eb eb gnd 2f                                     ; estimated wire load

* ---- output buffer on stage 2 ----------------------------------------------
XQoa outn p2 eo gnd npn13G2 Nx=1                     ; as the divider buffer
XQob outp n2 eo gnd npn13G2 Nx=1
XRoa vcc outp gnd rppd w=1u l=2.8u                   ; ~900 ohm, 300 mV
XRob vcc outn gnd rppd w=1u l=2.8u
XMto  eo ibias gnd gnd sg13_lv_nmos w=10u l=1u m=6   ; 300 uA
Ccw_outp outp gnd 15f                                ; estimated wire load, 100 um route to the output buffer
Ccw_outn outn gnd 15f                                ; estimated wire load, 100 um route to the output buffer
Ccw_eo eo gnd 2f                                     ; estimated wire load

* ---- dummy buffer on stage 3 -----------------------------------------------
* Stage 3 carries a dummy pair so that all three stages see the same load and delay.
XQda vcc p3 ed gnd npn13G2 Nx=1                      ; collectors to vcc
XQdb vcc n3 ed gnd npn13G2 Nx=1
XMtd  ed ibias gnd gnd sg13_lv_nmos w=10u l=1u m=6   ; 300 uA, as the other buffers
Ccw_ed ed gnd 2f                                     ; estimated wire load

* ---- input lines -----------------------------------------------------------
Ccw_ibias  ibias  gnd 10f   ; estimated wire load, 60 um from the band DAC
Ccw_fineI  fineI  gnd 10f   ; estimated wire load, 60 um from the fine DAC
Ccw_fineIc fineIc gnd 10f   ; estimated wire load, 60 um from the fine DAC
Ccw_sw5    sw5    gnd 20f   ; estimated wire load, gate line along the six banks (~150 um)
Ccw_sw4    sw4    gnd 20f   ; estimated wire load, as sw5
.ends dco_ring
