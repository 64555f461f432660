* ============================================================================
* band_dac.sp  DCO reference currents and band switch drivers
* ============================================================================
.subckt band_dac b0 b1 b2 b3 b4 b5 ibias sw0 sw1 sw2 sw3 sw4 sw5 ifine iring vdd gnd

* ---- reference -------------------------------------------------------------
XMn0 ibias ibias gnd gnd sg13_lv_nmos w=10u l=1u m=1    ; 50 uA in, Vov ~0.15 V
XMn1 pref  ibias gnd gnd sg13_lv_nmos w=10u l=1u m=1
XMp0 pref  pref  vdd vdd sg13_lv_pmos w=2u l=2u m=31    ; 31 units of 1.61 uA, L=2u for matching and flicker
XMpf ifine pref  vdd vdd sg13_lv_pmos w=2u l=2u m=31    ; 50 uA to the fine DAC
XMpr iring pref  vdd vdd sg13_lv_pmos w=2u l=2u m=248   ; 400 uA to the ring's bias diode

* ---- band switch drivers ---------------------------------------------------
* A bit at 0 turns its switches on, so band 0 carries the whole bank.
XI0 sw0 b0 vdd gnd sg13g2_inv_1    ; 6 unit switches
XI1 sw1 b1 vdd gnd sg13g2_inv_1
XI2 sw2 b2 vdd gnd sg13g2_inv_1
XI3 sw3 b3 vdd gnd sg13g2_inv_2    ; 48 unit switches
XI4 sw4 b4 vdd gnd sg13g2_inv_4
XI5 sw5 b5 vdd gnd sg13g2_inv_8    ; 192 unit switches (~0.3 pF), edge well inside the sweep's settle

* ---- wire loads ------------------------------------------------------------
Ccw_pref   pref   gnd 20f   ; estimated wire load, gate line along the three mirrors
Ccw_ifine  ifine  gnd 10f   ; estimated wire load, 60 um to the fine DAC
Ccw_iring  iring  gnd 10f   ; estimated wire load, 60 um to the ring
.ends band_dac
