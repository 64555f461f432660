* ============================================================================
* dco_ring.sp  three-stage npn13G2 CML ring with buffers
* ============================================================================
* vdd is unused inside this leaf and stays only for the level's port order.
.subckt dco_ring bandI bandIc fineI fineIc ibias outp outn bufp bufn vcc vdd gnd

* ---- bias mirrors ----------------------------------------------------------
XMb0  ibias  ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=8    ; 8 units of 50 uA, so the ~2.5 pF tail gate line settles in 2 ns
XMbd0 bandI  bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=1   ; 19-121 uA; L=0.5u, at 1u the gate line settled with tau 2-3 ns
XMbc0 bandIc bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=1   ; as XMbd0
XMfd0 fineI  fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=6     ; 6 units, each stage takes 1/6
XMfc0 fineIc fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=6     ; as XMfd0

* ---- stage 1, fed crossed from stage 3 -------------------------------------
XQa1 n1 n3 e1 gnd npn13G2 Nx=1                         ; pair 0.26-0.58 mA, well under ikf
XQb1 p1 p3 e1 gnd npn13G2 Nx=1
XQc1 n1 p1 x1 gnd npn13G2 Nx=1                         ; latch 0.06-0.38 mA, its share slows the stage
XQd1 p1 n1 x1 gnd npn13G2 Nx=1
XRp1 vcc p1 gnd rppd w=1u l=1.6u                       ; 450 ohm, 0.27 V swing keeps B-C under 0.3 V forward
XRn1 vcc n1 gnd rppd w=1u l=1.6u
XC1  p1 n1 cap_cmim w=5.8u l=5.8u                      ; 50 fF, band 0 at fast/-40 C stays below latch lock-up (2.09 GHz)
XMt1a e1 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=5    ; fixed 250 uA, so the latch share stays <= 0.57 (lock-up ~0.65 at fast/-40 C)
XMt1b e1 bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=3   ; 3 x bandIc
XMt1c e1 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=1     ; fineIc / 6
XMx1b x1 bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=3   ; 3 x bandI
XMx1c x1 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=1     ; fineI / 6
Ccw_p1 p1 gnd 5f                                       ; estimated wire load, 30 um
Ccw_n1 n1 gnd 5f                                       ; estimated wire load, 30 um
Ccw_e1 e1 gnd 2f                                       ; estimated wire load
Ccw_x1 x1 gnd 2f                                       ; estimated wire load

* ---- stage 2 ---------------------------------------------------------------
XQa2 n2 p1 e2 gnd npn13G2 Nx=1
XQb2 p2 n1 e2 gnd npn13G2 Nx=1
XQc2 n2 p2 x2 gnd npn13G2 Nx=1
XQd2 p2 n2 x2 gnd npn13G2 Nx=1
XRp2 vcc p2 gnd rppd w=1u l=1.6u                      ; as stage 1
XRn2 vcc n2 gnd rppd w=1u l=1.6u
XC2  p2 n2 cap_cmim w=5.8u l=5.8u                     ; as stage 1
XMt2a e2 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=5   ; as stage 1
XMt2b e2 bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=3
XMt2c e2 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=1
XMx2b x2 bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=3
XMx2c x2 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=1
Ccw_p2 p2 gnd 5f                                      ; estimated wire load, 30 um
Ccw_n2 n2 gnd 5f                                      ; estimated wire load, 30 um
Ccw_e2 e2 gnd 2f                                      ; estimated wire load
Ccw_x2 x2 gnd 2f                                      ; estimated wire load

* ---- stage 3 ---------------------------------------------------------------
XQa3 n3 p2 e3 gnd npn13G2 Nx=1
XQb3 p3 n2 e3 gnd npn13G2 Nx=1
XQc3 n3 p3 x3 gnd npn13G2 Nx=1
XQd3 p3 n3 x3 gnd npn13G2 Nx=1
XRp3 vcc p3 gnd rppd w=1u l=1.6u                      ; as stage 1
XRn3 vcc n3 gnd rppd w=1u l=1.6u
XC3  p3 n3 cap_cmim w=5.8u l=5.8u                     ; as stage 1
XMt3a e3 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=5   ; as stage 1
XMt3b e3 bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=3
XMt3c e3 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=1
XMx3b x3 bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=3
XMx3c x3 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=1
Ccw_p3 p3 gnd 5f                                      ; estimated wire load, 30 um
Ccw_n3 n3 gnd 5f                                      ; estimated wire load, 30 um
Ccw_e3 e3 gnd 2f                                      ; estimated wire load
Ccw_x3 x3 gnd 2f                                      ; estimated wire load

* ---- divider buffer on stage 1 ---------------------------------------------
XQba bufn p1 eb gnd npn13G2 Nx=1                     ; switched fully by the ring's ~0.5 V differential swing
XQbb bufp n1 eb gnd npn13G2 Nx=1
XRba vcc bufp gnd rppd w=1u l=2.8u                   ; ~900 ohm, 318-367 mV at typ against the divider's 200 mV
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
Ccw_bandI  bandI  gnd 10f   ; estimated wire load, 60 um from the band DAC
Ccw_bandIc bandIc gnd 10f   ; estimated wire load, 60 um from the band DAC
Ccw_fineI  fineI  gnd 10f   ; estimated wire load, 60 um from the fine DAC
Ccw_fineIc fineIc gnd 10f   ; estimated wire load, 60 um from the fine DAC
.ends dco_ring
