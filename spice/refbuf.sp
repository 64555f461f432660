* refbuf: 100 MHz reference sharpener, three CMOS inverters on vdd.
* ref_in is a CMOS square wave at vdd with edges up to 0.5 ns; ref drives the TDC's prelogic (~30 fF)
* plus wire with edges under 60 ps. The first stage is wide so that its own output edge is fast even
* while the slow input edge passes through its trip point (the crowbar lasts only those ~0.25 ns,
* ~50 uW at 100 MHz); the next two stages taper up to the load.
* Polarity: three inversions, so ref = NOT ref_in (ref rises on ref_in's falling edge).
.subckt refbuf ref_in ref vdd gnd
XM1n r1 ref_in gnd gnd sg13_lv_nmos w=2u l=0.13u     ; wide first stage: fast output edge from a 0.5 ns input edge
XM1p r1 ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u     ; p/n 2: trip point near vdd/2, so the 50% input duty holds
XM2n r2 r1 gnd gnd sg13_lv_nmos w=2u l=0.13u         ; second stage: fan-out 3 into the driver
XM2p r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.13u         ; p/n 2
XM3n ref r2 gnd gnd sg13_lv_nmos w=6u l=0.13u        ; driver: ~45 fF (prelogic ~30 fF + wire) plus its own ~15 fF, 10-90% edges < 60 ps (3u gave 73 ps)
XM3p ref r2 vdd vdd sg13_lv_pmos w=12u l=0.13u       ; p/n 2
Ccw_r1 r1 gnd 1f       ; estimated wire load: ~5 um
Ccw_r2 r2 gnd 1f       ; estimated wire load: ~5 um
Ccw_ref ref gnd 15f    ; estimated wire load: ~100 um to the TDC's prelogic
.ends refbuf
