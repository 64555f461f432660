* ============================================================================
* dco_sweep.sp  DCO codes stepped through one transient
* ============================================================================

* ---- corner ----------------------------------------------------------------
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
.endc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.param vcc=1.5

* ---- leaves ----------------------------------------------------------------
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dco_ring.sp
.include ../spice/band_dac.sp
.include ../spice/fine_dac.sp
.include ../spice/bias.sp
.include ../spice/dco.sp

* ---- supplies --------------------------------------------------------------
* The DCO has sources of its own, so that its power is read apart from the bias block.
Vccd vcc  0 dc {vcc}
Vddd vdd  0 dc {vdd}
Vddb vddb 0 dc {vdd}
Ven  en   0 dc {vdd}

* ---- bias ------------------------------------------------------------------
* The other outputs go into 0.6 V sinks, as into their consumers' diodes.
Xbias en ibd ib_div ib_ob ib_tdc vddb vcc 0 bias
Vsdiv ib_div 0 dc 0.6
Vsob  ib_ob  0 dc 0.6
Vstdc ib_tdc 0 dc 0.6

* ---- DCO and loads ---------------------------------------------------------
Xdco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibd outp outn bufp bufn vcc vdd 0 dco
Cbp bufp 0 20f        ; divider and output buffer coupling caps and inputs (estimate)
Cbn bufn 0 20f
Cop outp 0 20f
Con outn 0 20f

* ---- start -----------------------------------------------------------------
* p1 at vcc failed the operating point at fast, 125 C, band 63, fine 255, and 50 mV below it
* failed there at band 0 once the pair carried 0.8 mA: start 100 mV and 400 mV below vcc.
.ic v(xdco.xring.p1)={vcc-0.1} v(xdco.xring.n1)={vcc-0.4}
.options method=trap

* ---- codes -----------------------------------------------------------------
* plan pass: bands 0, 8, 20, 36 and 63 at fine 255
Vb0 b0 0 pwl(0 0 1.53e-08 0 1.532e-08 1.2)
Vb1 b1 0 pwl(0 0 1.53e-08 0 1.532e-08 1.2)
Vb2 b2 0 pwl(0 0 8.9e-09 0 8.92e-09 1.2)
Vb3 b3 0 pwl(0 0 5.7e-09 0 5.72e-09 1.2 8.9e-09 1.2 8.92e-09 0 1.53e-08 0 1.532e-08 1.2)
Vb4 b4 0 pwl(0 0 8.9e-09 0 8.92e-09 1.2 1.21e-08 1.2 1.212e-08 0 1.53e-08 0 1.532e-08 1.2)
Vb5 b5 0 pwl(0 0 1.21e-08 0 1.212e-08 1.2)
Vf0 f0 0 pwl(0 1.2)
Vf1 f1 0 pwl(0 1.2)
Vf2 f2 0 pwl(0 1.2)
Vf3 f3 0 pwl(0 1.2)
Vf4 f4 0 pwl(0 1.2)
Vf5 f5 0 pwl(0 1.2)
Vf6 f6 0 pwl(0 1.2)
Vf7 f7 0 pwl(0 1.2)

* ---- sweep -----------------------------------------------------------------
* Each further deck alters the code sources' PWL and runs its own transient here.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(bufp) v(bufn) i(vccd) i(vddd)
tran 6.154e-12 1.85e-08 0 6.154e-12
wrdata dco_sweep_0.txt v(outp) v(outn) v(bufp) v(bufn) i(vccd) i(vddd)
.endc
.end
