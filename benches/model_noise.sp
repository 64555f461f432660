* ============================================================================
* model_noise.sp  DCO stage noise at bias points of its cycle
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

* ---- held stage ------------------------------------------------------------
* Stage 1's input (stage 3's output) is held by sources at one bias point of the cycle and its own
* nodes start from nodesets. The unit AC current across its output makes the input-referred noise
* the differential noise current there, so no .ac (and no second operating point) is needed.
Vh3p xdco.xring.p3 0 dc 1.248705
Vh3n xdco.xring.n3 0 dc 1.380933
Iz xdco.xring.n1 xdco.xring.p1 dc 0 ac 1
.nodeset v(xdco.xring.p1)=1.490083 v(xdco.xring.n1)=1.235766 v(xdco.xring.p2)=1.335034 v(xdco.xring.n2)=1.193159

* ---- point -----------------------------------------------------------------
.control
noise v(xdco.xring.p1,xdco.xring.n1) iz lin 1 2e8 2e8
print onoise_spectrum inoise_spectrum
.endc
.end
