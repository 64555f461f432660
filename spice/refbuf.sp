* refbuf: 100 MHz reference sharpener, four CMOS inverters on vdd.
* ref_in is a CMOS square wave at vdd with edges up to 0.5 ns; ref drives the TDC's prelogic (~30 fF)
* plus wire with edges under 60 ps at every corner. The first stage is wide so that its own output edge
* is fast even while the slow input edge passes through its trip point (the crowbar lasts only those
* ~0.25 ns, ~50 uW at 100 MHz); the next stages taper up to the load by about 3 a stage.
* Polarity: four inversions, so ref follows ref_in (the loop locks to ref_in's rising edge).
.subckt refbuf ref_in ref vdd gnd
XM1n r1 ref_in gnd gnd sg13_lv_nmos w=2u l=0.13u     ; wide first stage: fast output edge from a 0.5 ns input edge
XM1p r1 ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u     ; p/n 2: trip point near vdd/2, so the 50% input duty holds
XM2n r2 r1 gnd gnd sg13_lv_nmos w=2u l=0.13u         ; second stage: fan-out ~1.5, restores the edge
XM2p r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.13u         ; p/n 2
XM3n r3 r2 gnd gnd sg13_lv_nmos w=4u l=0.13u         ; pre-driver: fan-out ~2.5 into the driver's gates
XM3p r3 r2 vdd vdd sg13_lv_pmos w=8u l=0.13u         ; p/n 2
XM4n ref r3 gnd gnd sg13_lv_nmos w=8u l=0.13u        ; driver: ~45 fF load plus its own ~20 fF; 6u/12u gave 69 ps at slow
XM4p ref r3 vdd vdd sg13_lv_pmos w=16u l=0.13u       ; p/n 2
Ccw_r1 r1 gnd 1f       ; estimated wire load: ~5 um
Ccw_r2 r2 gnd 1f       ; estimated wire load: ~5 um
Ccw_r3 r3 gnd 1f       ; estimated wire load: ~5 um
Ccw_ref ref gnd 15f    ; estimated wire load: ~100 um to the TDC's prelogic
.ends refbuf
