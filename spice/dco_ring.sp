* dco_ring: three-stage npn13G2 CML ring oscillator with its two output buffers.
*
* Each stage is a differential pair (tail e) in parallel with a cross-coupled pair (tail x) on
* shared rppd loads. Their split a = I(x) / (I(e) + I(x)) sets the stage delay: more latch current,
* slower stage. The current-steering DACs move current between the two tails, so the total per
* stage stays at about 690 uA (250 fixed + 3 x 87 band units of 1.61 uA + 3 x 4.2 fine) and the
* swing near 0.3 V at every code; by these nominal currents a runs from ~0.57 (band 0, fine 0)
* to ~0.09 (band 63, fine 255).
* a stays below ~0.65, where the ring locks up at fast/-40 C (latch beats pair).
*   bandI  : current into this leaf for the latch tails (band DAC: (75 - b) units of 1.61 uA, of
*            which 12 units are standing: a latch tail of >= 58 uA a stage keeps the top band's
*            latch out of its flat, gainless end at fast/-40 C, and keeps the diode settling fast)
*   bandIc : current for the differential-pair tails (band DAC: (12 + b) units; 12 standing)
*   fineI, fineIc : the same for the fine DAC (0.39 uA units, 32 of them standing in each); mirrored
*            1:6 per stage against the band's 3:1, so the fine span (255 LSB, 16.6 uA a stage) is
*            3.4 band LSBs of current in every band
*   ibias  : 400 uA from the band DAC (8 units of 50 uA); sets the fixed pair tails and the buffers
* Outputs: bufp/bufn (divider buffer, from stage 1) and outp/outn (output buffer, from stage 2),
* each a CML pair with ~900 ohm loads: see spice/dco.sp for the measured common mode and swing.
* MOS devices sit only at the emitter nodes (drains at ~0.6 V) and in the mirrors (gates < 0.7 V).
* vdd is not used inside this leaf (the DACs are on vdd); kept for the port list.
.subckt dco_ring bandI bandIc fineI fineIc ibias outp outn bufp bufn vcc vdd gnd

* ---- bias mirrors (unit: W=10u L=1u carries 50 uA, Vov ~0.15 V; L=1u for output resistance
* ---- and lower flicker of the tail currents, which the ring up-converts)
XMb0  ibias  ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=8   ; diode for the 400 uA reference from the band DAC, 50 uA a unit: 8 units so that its gm holds the ~2.5 pF tail gate line against the emitters' ripple (settles in 2 ns, 4 units took 6 ns)
XMbd0 bandI  bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=1  ; diode for the band current into the latch tails (19-121 uA); each stage takes 3x. L=0.5u: at 1u the line's ~1.3 pF of gates settled with tau 2-3 ns at 19 uA (band 63), too slow after a code step
XMbc0 bandIc bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=1  ; diode for the band current into the pair tails (19-121 uA); each stage takes 3x; L=0.5u as the latch side
XMfd0 fineI  fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=6    ; fine diode, 6 units: each stage takes 1/6
XMfc0 fineIc fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=6    ; fine complement diode, same ratio

* ---- three stages; stage k takes (ip, in) from stage k-1, stage 1 takes stage 3 crossed (odd inversion)
* stage 1: inputs n3/p3 (crossed), outputs p1/n1
XQa1 n1 n3 e1 gnd npn13G2 Nx=1   ; pair: 0.26-0.58 mA; Nx=1 keeps it well under ikf (2.25 mA)
XQb1 p1 p3 e1 gnd npn13G2 Nx=1   ; pair, other side
XQc1 n1 p1 x1 gnd npn13G2 Nx=1   ; latch: 0.06-0.38 mA; its share slows the stage
XQd1 p1 n1 x1 gnd npn13G2 Nx=1   ; latch, other side
XRp1 vcc p1 gnd rppd w=1u l=1.6u   ; 450 ohm load: ~0.6 mA x 450 ohm ~ 0.27 V swing, base-collector stays reverse or < 0.3 V
XRn1 vcc n1 gnd rppd w=1u l=1.6u   ; 450 ohm load, other side
XC1  p1 n1 cap_cmim w=5.8u l=5.8u  ; 50 fF across the outputs (100 fF single-ended): slows the ring so that fast/-40 C reaches 2.09 GHz (band 0, fine 0) before the latch locks up
XMt1a e1 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=5   ; pair tail, fixed 250 uA; with the band's standing ~60 uA the pair keeps >= 310 uA, so a <= ~0.57, below lock-up (~0.65) at fast/-40 C
XMt1b e1 bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=3    ; pair tail, band part: 3 x bandIc (m=3 against the m=1 diode)
XMt1c e1 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=1    ; pair tail, fine part: fineIc / 6 (m=1 against the m=6 diode)
XMx1b x1 bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=3    ; latch tail, band part: 3 x bandI (m=3 against the m=1 diode)
XMx1c x1 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=1    ; latch tail, fine part: fineI / 6 (m=1 against the m=6 diode)
Ccw_p1 p1 gnd 5f   ; estimated wire load, 30 um
Ccw_n1 n1 gnd 5f   ; estimated wire load, 30 um
Ccw_e1 e1 gnd 2f   ; estimated wire load
Ccw_x1 x1 gnd 2f   ; estimated wire load

* stage 2: inputs p1/n1, outputs p2/n2
XQa2 n2 p1 e2 gnd npn13G2 Nx=1   ; pair
XQb2 p2 n1 e2 gnd npn13G2 Nx=1   ; pair
XQc2 n2 p2 x2 gnd npn13G2 Nx=1   ; latch
XQd2 p2 n2 x2 gnd npn13G2 Nx=1   ; latch
XRp2 vcc p2 gnd rppd w=1u l=1.6u   ; 450 ohm load, as stage 1
XRn2 vcc n2 gnd rppd w=1u l=1.6u   ; 450 ohm load, as stage 1
XC2  p2 n2 cap_cmim w=5.8u l=5.8u  ; 50 fF across the outputs
XMt2a e2 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=5   ; pair tail, fixed 250 uA; with the band's standing ~60 uA the pair keeps >= 310 uA, so a <= ~0.57, below lock-up (~0.65) at fast/-40 C
XMt2b e2 bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=3    ; pair tail, band part
XMt2c e2 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=1    ; pair tail, fine part
XMx2b x2 bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=3    ; latch tail, band part
XMx2c x2 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=1    ; latch tail, fine part
Ccw_p2 p2 gnd 5f   ; estimated wire load, 30 um
Ccw_n2 n2 gnd 5f   ; estimated wire load, 30 um
Ccw_e2 e2 gnd 2f   ; estimated wire load
Ccw_x2 x2 gnd 2f   ; estimated wire load

* stage 3: inputs p2/n2, outputs p3/n3
XQa3 n3 p2 e3 gnd npn13G2 Nx=1   ; pair
XQb3 p3 n2 e3 gnd npn13G2 Nx=1   ; pair
XQc3 n3 p3 x3 gnd npn13G2 Nx=1   ; latch
XQd3 p3 n3 x3 gnd npn13G2 Nx=1   ; latch
XRp3 vcc p3 gnd rppd w=1u l=1.6u   ; 450 ohm load, as stage 1
XRn3 vcc n3 gnd rppd w=1u l=1.6u   ; 450 ohm load, as stage 1
XC3  p3 n3 cap_cmim w=5.8u l=5.8u  ; 50 fF across the outputs
XMt3a e3 ibias  gnd gnd sg13_lv_nmos w=10u l=1u m=5   ; pair tail, fixed 250 uA; with the band's standing ~60 uA the pair keeps >= 310 uA, so a <= ~0.57, below lock-up (~0.65) at fast/-40 C
XMt3b e3 bandIc gnd gnd sg13_lv_nmos w=5u l=0.5u m=3    ; pair tail, band part
XMt3c e3 fineIc gnd gnd sg13_lv_nmos w=2u l=1u m=1    ; pair tail, fine part
XMx3b x3 bandI  gnd gnd sg13_lv_nmos w=5u l=0.5u m=3    ; latch tail, band part
XMx3c x3 fineI  gnd gnd sg13_lv_nmos w=2u l=1u m=1    ; latch tail, fine part
Ccw_p3 p3 gnd 5f   ; estimated wire load, 30 um
Ccw_n3 n3 gnd 5f   ; estimated wire load, 30 um
Ccw_e3 e3 gnd 2f   ; estimated wire load
Ccw_x3 x3 gnd 2f   ; estimated wire load

* ---- divider buffer on stage 1
XQba bufn p1 eb gnd npn13G2 Nx=1   ; buffer pair: 300 uA switched fully by the ring's ~0.5 V differential swing
XQbb bufp n1 eb gnd npn13G2 Nx=1   ; buffer pair, other side
XRba vcc bufp gnd rppd w=1u l=2.8u  ; ~900 ohm with heads: 300 uA gives 318-367 mV single-ended at typ; divider needs >= 200 mV
XRbb vcc bufn gnd rppd w=1u l=2.8u  ; ~900 ohm, other side
XMtb  eb ibias gnd gnd sg13_lv_nmos w=10u l=1u m=6   ; buffer tail, 300 uA
Ccw_bufp bufp gnd 15f   ; estimated wire load, 100 um route to the divider
Ccw_bufn bufn gnd 15f   ; estimated wire load, 100 um route to the divider
Ccw_eb eb gnd 2f        ; estimated wire load

* ---- output buffer on stage 2
XQoa outn p2 eo gnd npn13G2 Nx=1   ; output buffer pair, as the divider buffer
XQob outp n2 eo gnd npn13G2 Nx=1   ; output buffer pair, other side
XRoa vcc outp gnd rppd w=1u l=2.8u  ; ~900 ohm: 300 mV single-ended
XRob vcc outn gnd rppd w=1u l=2.8u  ; ~900 ohm, other side
XMto  eo ibias gnd gnd sg13_lv_nmos w=10u l=1u m=6   ; output buffer tail, 300 uA
Ccw_outp outp gnd 15f   ; estimated wire load, 100 um route to the output buffer
Ccw_outn outn gnd 15f   ; estimated wire load, 100 um route to the output buffer
Ccw_eo eo gnd 2f        ; estimated wire load

* ---- dummy buffer on stage 3, so that every stage sees the same load (equal delays, no skew)
XQda vcc p3 ed gnd npn13G2 Nx=1   ; dummy pair, collectors to vcc
XQdb vcc n3 ed gnd npn13G2 Nx=1   ; dummy pair, other side
XMtd  ed ibias gnd gnd sg13_lv_nmos w=10u l=1u m=6   ; dummy tail, 300 uA: same input capacitance as the others
Ccw_ed ed gnd 2f        ; estimated wire load

Ccw_ibias  ibias  gnd 10f   ; estimated wire load, 60 um from the band DAC
Ccw_bandI  bandI  gnd 10f   ; estimated wire load, 60 um from the band DAC
Ccw_bandIc bandIc gnd 10f   ; estimated wire load, 60 um from the band DAC
Ccw_fineI  fineI  gnd 10f   ; estimated wire load, 60 um from the fine DAC
Ccw_fineIc fineIc gnd 10f   ; estimated wire load, 60 um from the fine DAC
.ends dco_ring
