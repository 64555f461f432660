* ============================================================================
* model_isf.sp  DCO charge kicks for its impulse sensitivity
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

* ---- code ------------------------------------------------------------------
* band 40, fine 108: 3.2 GHz at typ
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc {vdd}
Vb4 b4 0 dc 0
Vb5 b5 0 dc {vdd}
Vf0 f0 0 dc 0
Vf1 f1 0 dc 0
Vf2 f2 0 dc {vdd}
Vf3 f3 0 dc {vdd}
Vf4 f4 0 dc 0
Vf5 f5 0 dc {vdd}
Vf6 f6 0 dc {vdd}
Vf7 f7 0 dc 0

* ---- DCO -------------------------------------------------------------------
Vccd vcc 0 dc {vcc}
Vddd vdd 0 dc {vdd}
Ven  en  0 dc {vdd}
Xbias en ibd ib_div ib_ob ib_tdc vdd vcc 0 bias
Vsdiv ib_div 0 dc 0.6  ; other bias outputs into their consumers' diodes
Vsob  ib_ob  0 dc 0.6
Vstdc ib_tdc 0 dc 0.6
Xdco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibd outp outn bufp bufn vcc vdd 0 dco
Cbp bufp 0 20f        ; divider and output buffer inputs (estimate)
Cbn bufn 0 20f
Cop outp 0 20f
Con outn 0 20f

* ---- kicks -----------------------------------------------------------------
* Differential triangles of 1 fC, 10 ps base, on stage 1 (here the first two of 20 at 3.2 GHz).
Ikp 0 xdco.xring.p1 pwl(0 0 6.870e-09 0 6.875e-09 0.0002 6.880e-09 0 9.563e-09 0 9.568e-09 0.0002 9.573e-09 0)
Ikn xdco.xring.n1 0 pwl(0 0 6.870e-09 0 6.875e-09 0.0002 6.880e-09 0 9.563e-09 0 9.568e-09 0.0002 9.573e-09 0)

* ---- run -------------------------------------------------------------------
.ic v(xdco.xring.p1)={vcc-0.05} v(xdco.xring.n1)={vcc-0.3}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xdco.xring.p1) v(xdco.xring.n1) v(xdco.xring.p2) v(xdco.xring.n2) v(xdco.xring.p3) v(xdco.xring.n3)
tran 1.563e-12 1.25e-08 0 1.563e-12
wrdata isf.txt v(xdco.xring.p1) v(xdco.xring.n1) v(xdco.xring.p2) v(xdco.xring.n2) v(xdco.xring.p3) v(xdco.xring.n3)
.endc
.end
