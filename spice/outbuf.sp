* outbuf: CML-to-CMOS output buffer, DCO (near vcc) in, rail-to-rail clk_out at vdd into 100 fF.
*
* 1. An AC-coupled NMOS CML amplifier (tail 8 x the bias block's 50 uA, rppd loads): isolates the DCO's
*    buffer and gives ~0.4 V a side whatever the DCO's common mode. Its gates sit at vb + 0.15 V
*    (ibias through Rck into the diode Mb), as in cml_div4.
* 2. The in-phase side (db) AC-coupled into an inverter held at its own trip point by a rhigh feedback
*    resistor: the swing is centred on the trip point whatever the process, which sets the duty near
*    50%. The other side (da) carries a matched capacitive load only.
* 3. Three more inverters, tapered, drive out.
* Polarity: out is in phase with inp - inn (db, ya inverted, za, w3 inverted, out).
.subckt outbuf inp inn ibias out vdd gnd
* --- bias: 50 uA in ---
XRck ibias vb gnd rppd w=0.5u l=5.4u b=0                  ; ~3 kOhm: gates of the pair at vb + 0.15 V, tail keeps ~0.2 V
XMb vb vb gnd gnd sg13_lv_nmos w=1u l=0.26u               ; tail reference
XCvb vb gnd cap_cmim w=6u l=6u                            ; ~55 fF: quiet tail gate
* --- AC-coupled CML amplifier ---
XCi1 inp g1 cap_cmim w=10u l=10u                          ; ~150 fF against ~10 fF of gate: ~95% of the swing
XCi2 inn g2 cap_cmim w=10u l=10u                          ; as XCi1
XRi1 g1 ibias gnd rppd w=0.5u l=19u b=0                   ; ~10 kOhm to vb + 0.15 V: corner ~100 MHz
XRi2 g2 ibias gnd rppd w=0.5u l=19u b=0                   ; as XRi1
XMa1 da g1 ta gnd sg13_lv_nmos w=6u l=0.13u               ; input pair: switches 0.4 mA fully with 0.2 V amplitude a side
XMa2 db g2 ta gnd sg13_lv_nmos w=6u l=0.13u               ; as XMa1 (db is in phase with inp)
XMt ta vb gnd gnd sg13_lv_nmos w=8u l=0.26u               ; tail 8 x Mb: 0.4 mA
XRla vdd db gnd rppd w=2u l=7.5u b=0                      ; ~1 kOhm: 0.4 V swing a side at 0.4 mA; R C ~25 ps
XRlb vdd da gnd rppd w=2u l=7.5u b=0                      ; as XRla
XCd da gnd cap_cmim w=3u l=3u                             ; ~15 fF: the load XCa and the inverter put on db, so the pair stays balanced
* --- self-biased first inverter ---
XCa db ia cap_cmim w=8u l=8u                              ; ~100 fF against ~12 fF of inverter gate
XRa ia ya gnd rhigh w=0.5u l=20u b=0                      ; ~55 kOhm feedback: input held at the inverter's trip point (5 ns, 30 MHz corner)
XM1n ya ia gnd gnd sg13_lv_nmos w=3u l=0.13u              ; 3u/6u: at the slow corner 2u/4u did not carry 3.2 GHz through the chain
XM1p ya ia vdd vdd sg13_lv_pmos w=6u l=0.13u              ; p/n 2
* --- tapered chain ---
XM2n za ya gnd gnd sg13_lv_nmos w=3u l=0.13u              ; squares the swing to rail
XM2p za ya vdd vdd sg13_lv_pmos w=6u l=0.13u              ; p/n 2
XM3n w3 za gnd gnd sg13_lv_nmos w=9u l=0.13u              ; strong pull-down so w3 falls (out rises) as fast as it rises: duty 52/49/50% slow/typ/fast (8u: 45% at slow; 10u: out short of the rail at slow)
XM3p w3 za vdd vdd sg13_lv_pmos w=10u l=0.13u             ; taper ~2 from the 3u/6u stage
XM4n out w3 gnd gnd sg13_lv_nmos w=14u l=0.13u            ; driver: 100 fF plus its own ~50 fF, taper ~2.3
XM4p out w3 vdd vdd sg13_lv_pmos w=28u l=0.13u            ; p/n 2
* --- estimated wire loads ---
Ccw_g1 g1 gnd 2f        ; estimated wire load
Ccw_g2 g2 gnd 2f        ; estimated wire load
Ccw_da da gnd 3f        ; estimated wire load: ~20 um
Ccw_db db gnd 3f        ; estimated wire load: ~20 um
Ccw_ya ya gnd 1f        ; estimated wire load
Ccw_za za gnd 2f        ; estimated wire load
Ccw_w3 w3 gnd 2f        ; estimated wire load
Ccw_out out gnd 10f     ; estimated wire load: ~60 um to the pad driver or user
.ends outbuf
