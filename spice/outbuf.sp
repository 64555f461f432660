* outbuf: CML-to-CMOS output buffer, DCO (near vcc) in, rail-to-rail clk_out at vdd into 100 fF.
*
* 1. An AC-coupled NMOS CML amplifier (tail 8 x the bias block's 50 uA, rppd loads): isolates the DCO's
*    buffer and gives ~0.4 V a side whatever the DCO's common mode. Its gates sit at vb + 0.15 V
*    (ibias through Rck into the diode Mb), as in cml_div4.
* 2. Each side AC-coupled into an inverter held at its own trip point by a rhigh feedback resistor: the
*    swing is centred on the trip point whatever the process, which is what sets the duty near 50%.
* 3. A second inverter on each side, with a weak cross-coupled pair that keeps the sides complementary.
* 4. Two tapered inverters on the in-phase side drive out; the other side ends in a matched dummy.
* Polarity: out is in phase with inp - inn.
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
* --- AC coupling into self-biased inverters ---
XCa db ia cap_cmim w=8u l=8u                              ; ~100 fF against ~8 fF of inverter gate
XCb da ib cap_cmim w=8u l=8u                              ; as XCa
XRa ia ya gnd rhigh w=0.5u l=20u b=0                      ; ~55 kOhm feedback: input held at the inverter's trip point (5 ns, 30 MHz corner)
XRb ib yb gnd rhigh w=0.5u l=20u b=0                      ; as XRa
XM1an ya ia gnd gnd sg13_lv_nmos w=2u l=0.13u             ; self-biased inverter: sized for ~60 ps stage delay at 3.2 GHz; ~0.4 mA crowbar at its trip point
XM1ap ya ia vdd vdd sg13_lv_pmos w=4u l=0.13u             ; p/n 2
XM1bn yb ib gnd gnd sg13_lv_nmos w=2u l=0.13u             ; as XM1an
XM1bp yb ib vdd vdd sg13_lv_pmos w=4u l=0.13u             ; as XM1ap
* --- second inverters, cross-coupled ---
XM2an za ya gnd gnd sg13_lv_nmos w=2u l=0.13u             ; squares the swing to rail
XM2ap za ya vdd vdd sg13_lv_pmos w=4u l=0.13u             ; p/n 2
XM2bn zb yb gnd gnd sg13_lv_nmos w=2u l=0.13u             ; as XM2an
XM2bp zb yb vdd vdd sg13_lv_pmos w=4u l=0.13u             ; as XM2ap
XMxan zb za gnd gnd sg13_lv_nmos w=0.6u l=0.13u           ; weak cross-coupled pair, ~1/3 of the drive: keeps za, zb complementary
XMxap zb za vdd vdd sg13_lv_pmos w=1.2u l=0.13u           ; weak, as XMxan
XMxbn za zb gnd gnd sg13_lv_nmos w=0.6u l=0.13u           ; weak, as XMxan
XMxbp za zb vdd vdd sg13_lv_pmos w=1.2u l=0.13u           ; weak, as XMxan
* --- driver (za is in phase with inp: db, ya inverted, za) ---
XM3n w3 za gnd gnd sg13_lv_nmos w=8u l=0.13u              ; strong pull-down: w3 falls (out rises) as fast as it rises (5u gave 41% duty)
XM3p w3 za vdd vdd sg13_lv_pmos w=10u l=0.13u              ; p/n 2
XM4n out w3 gnd gnd sg13_lv_nmos w=14u l=0.13u             ; driver: 100 fF plus its own ~50 fF with ~35 ps edges, taper x2.8
XM4p out w3 vdd vdd sg13_lv_pmos w=28u l=0.13u            ; p/n 2
XM3dn w3d zb gnd gnd sg13_lv_nmos w=8u l=0.13u            ; dummy load on zb, as XM3n
XM3dp w3d zb vdd vdd sg13_lv_pmos w=10u l=0.13u            ; dummy, as XM3p
* --- estimated wire loads ---
Ccw_g1 g1 gnd 2f        ; estimated wire load
Ccw_g2 g2 gnd 2f        ; estimated wire load
Ccw_da da gnd 3f        ; estimated wire load: ~20 um
Ccw_db db gnd 3f        ; estimated wire load: ~20 um
Ccw_za za gnd 2f        ; estimated wire load
Ccw_zb zb gnd 2f        ; estimated wire load
Ccw_w3 w3 gnd 2f        ; estimated wire load
Ccw_out out gnd 10f     ; estimated wire load: ~60 um to the pad driver or user
.ends outbuf
