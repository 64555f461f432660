* ============================================================================
* tdc_conv.sp  TDC level conversions, one a reference period
* ============================================================================
* Runs as it stands from benches/ at the typical corner. benches/tdc.py replaces the corner,
* leaves, inputs and operating-point sections and keeps the rest.

* ---- corner ------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
.param vcc=1.5

* ---- leaves ------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/prelogic.sp
.include ../spice/arbiter_a.sp
.include ../spice/arbiter_b.sp
.include ../spice/arbiter_c.sp
.include ../spice/ring_slow.sp
.include ../spice/ring_fast.sp
.include ../spice/ring_start.sp
.include ../spice/ring_counter.sp
.include ../spice/tdc_ctl.sp
.include ../spice/time_amp.sp
.include ../spice/ta_replica.sp
.include ../spice/bias.sp
.include ../spice/tdc.sp

* ---- supplies ----------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iib   vdd ib 50u

* ---- inputs ------------------------------------------------------------------
* ref at 2 ns + k 10 ns, div t_in after it (div first for t_in < 0): the inputs of the slow
* settling run after its reference step, -5 -5 -5 -99 -68 -53 -40 -30 ps.
Vref  refs 0 PWL( 0 0 2000.000p 0 2030.000p {vdd} 7000.000p {vdd} 7030.000p 0 12000.000p 0 12030.000p {vdd} 17000.000p {vdd}
+ 17030.000p 0 22000.000p 0 22030.000p {vdd} 27000.000p {vdd} 27030.000p 0 32000.000p 0 32030.000p {vdd}
+ 37000.000p {vdd} 37030.000p 0 42000.000p 0 42030.000p {vdd} 47000.000p {vdd} 47030.000p 0 52000.000p 0
+ 52030.000p {vdd} 57000.000p {vdd} 57030.000p 0 62000.000p 0 62030.000p {vdd} 67000.000p {vdd} 67030.000p 0
+ 72000.000p 0 72030.000p {vdd} 77000.000p {vdd} 77030.000p 0)
Rref  refs ref 200
Vdiv  divs 0 PWL( 0 0 1995.000p 0 2025.000p {vdd} 6995.000p {vdd} 7025.000p 0 11995.000p 0 12025.000p {vdd} 16995.000p {vdd}
+ 17025.000p 0 21995.000p 0 22025.000p {vdd} 26995.000p {vdd} 27025.000p 0 31901.000p 0 31931.000p {vdd}
+ 36901.000p {vdd} 36931.000p 0 41932.000p 0 41962.000p {vdd} 46932.000p {vdd} 46962.000p 0 51947.000p 0
+ 51977.000p {vdd} 56947.000p {vdd} 56977.000p 0 61960.000p 0 61990.000p {vdd} 66960.000p {vdd} 66990.000p 0
+ 71970.000p 0 72000.000p {vdd} 76970.000p {vdd} 77000.000p 0)
Rdiv  divs div 200
.tran 10p 82000p 0 20p

* ---- level -------------------------------------------------------------------
Vrstn rst_n 0 PWL(0 0 200p 0 230p {vdd})
Vcal  cal 0 0
Vtaen ta_en 0 0
Vz    z 0 0
Rtaup ta_up 0 1meg
* middle mode, trim code 32, replica idle
Xtdc ref div rst_n cal ta_en z z z z z z z vdd ib nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1
+ nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf
+ tdc_en ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 ta_up vdd 0 tdc

* ---- capture loads: one flop input a bit -------------------------------------
Cld_nca0   nca0   0 2f
Cld_nca1   nca1   0 2f
Cld_nca2   nca2   0 2f
Cld_nca3   nca3   0 2f
Cld_nca4   nca4   0 2f
Cld_ncb0   ncb0   0 2f
Cld_ncb1   ncb1   0 2f
Cld_ncb2   ncb2   0 2f
Cld_ncb3   ncb3   0 2f
Cld_ncb4   ncb4   0 2f
Cld_nfa0   nfa0   0 2f
Cld_nfa1   nfa1   0 2f
Cld_nfa2   nfa2   0 2f
Cld_nfa3   nfa3   0 2f
Cld_nfa4   nfa4   0 2f
Cld_nfb0   nfb0   0 2f
Cld_nfb1   nfb1   0 2f
Cld_nfb2   nfb2   0 2f
Cld_nfb3   nfb3   0 2f
Cld_nfb4   nfb4   0 2f
Cld_th0    th0    0 2f
Cld_th1    th1    0 2f
Cld_th2    th2    0 2f
Cld_th3    th3    0 2f
Cld_th4    th4    0 2f
Cld_th5    th5    0 2f
Cld_th6    th6    0 2f
Cld_th7    th7    0 2f
Cld_th8    th8    0 2f
Cld_th9    th9    0 2f
Cld_th10   th10   0 2f
Cld_th11   th11   0 2f
Cld_th12   th12   0 2f
Cld_th13   th13   0 2f
Cld_sgn    sgn    0 2f
Cld_maxf   maxf   0 2f
Cld_tdc_en tdc_en 0 2f
Cld_ls0    ls0    0 2f
Cld_ls1    ls1    0 2f
Cld_ls2    ls2    0 2f
Cld_ls3    ls3    0 2f
Cld_ls4    ls4    0 2f
Cld_lf0    lf0    0 2f
Cld_lf1    lf1    0 2f
Cld_lf2    lf2    0 2f
Cld_lf3    lf3    0 2f
Cld_lf4    lf4    0 2f
.option rshunt=1e8
.options klu

* ---- operating point ---------------------------------------------------------
.nodeset v(xtdc.xrs.n1)=1.2 v(xtdc.xrs.u1)=0 v(xtdc.xrs.n2)=0 v(xtdc.xrs.u2)=1.2 v(xtdc.xrs.n3)=1.2
+ v(xtdc.xrs.u3)=0 v(xtdc.xrs.n4)=0 v(xtdc.xrs.u4)=1.2 v(xtdc.xrs.n5)=1.2 v(xtdc.xrs.u5)=0 v(xtdc.xrs.n6)=0
+ v(xtdc.xrs.u6)=1.2 v(xtdc.xrs.n7)=1.2 v(xtdc.xrs.u7)=0 v(xtdc.xrs.runb)=0 v(xtdc.xrf.n1)=1.2 v(xtdc.xrf.u1)=0
+ v(xtdc.xrf.n2)=0 v(xtdc.xrf.u2)=1.2 v(xtdc.xrf.n3)=1.2 v(xtdc.xrf.u3)=0 v(xtdc.xrf.n4)=0 v(xtdc.xrf.u4)=1.2
+ v(xtdc.xrf.n5)=1.2 v(xtdc.xrf.u5)=0 v(xtdc.xrf.n6)=0 v(xtdc.xrf.u6)=1.2 v(xtdc.xrf.n7)=1.2 v(xtdc.xrf.u7)=0
+ v(xtdc.xrf.runb)=0 v(xtdc.s1)=1.2 v(xtdc.f1)=0 v(xtdc.xrs.m1)=1.2 v(xtdc.xa1.n1)=0 v(xtdc.xa1.n2)=1.2
+ v(xtdc.xb1.m1)=1.2 v(xtdc.xb1.m2)=0 v(xtdc.s2)=0 v(xtdc.f2)=1.2 v(xtdc.xrs.m2)=0 v(xtdc.xa2.n1)=0
+ v(xtdc.xa2.n2)=1.2 v(xtdc.xb2.m1)=1.2 v(xtdc.xb2.m2)=0 v(xtdc.s3)=0 v(xtdc.f3)=0 v(xtdc.xrs.m3)=0
+ v(xtdc.xa3.n1)=1.2 v(xtdc.xa3.n2)=1.2 v(xtdc.xb3.m1)=1.2 v(xtdc.xb3.m2)=0 v(xtdc.s4)=1.2 v(xtdc.f4)=1.2
+ v(xtdc.xrs.m4)=1.2 v(xtdc.xa4.n1)=0 v(xtdc.xa4.n2)=1.2 v(xtdc.xb4.m1)=0 v(xtdc.xb4.m2)=0 v(xtdc.s5)=0
+ v(xtdc.f5)=0 v(xtdc.xrs.m5)=0 v(xtdc.xa5.n1)=1.2 v(xtdc.xa5.n2)=1.2 v(xtdc.xb5.m1)=1.2 v(xtdc.xb5.m2)=0
+ v(xtdc.s6)=1.2 v(xtdc.f6)=1.2 v(xtdc.xrs.m6)=1.2 v(xtdc.xa6.n1)=0 v(xtdc.xa6.n2)=1.2 v(xtdc.xb6.m1)=0
+ v(xtdc.xb6.m2)=0 v(xtdc.s7)=0 v(xtdc.f7)=0 v(xtdc.xrs.m7)=0 v(xtdc.xa7.n1)=1.2 v(xtdc.xa7.n2)=1.2
+ v(xtdc.xb7.m1)=1.2 v(xtdc.xb7.m2)=0 v(xtdc.xst.d1)=1.2 v(xtdc.xst.d2)=0 v(xtdc.xst.d3)=1.2 v(xtdc.xst.d4)=0
+ v(xtdc.xst.d5)=1.2 v(xtdc.xst.d6)=0 v(xtdc.xst.d7)=1.2 v(xtdc.xst.d8)=0 v(xtdc.xsgn.n1)=1.2
+ v(xtdc.xsgn.n2)=1.2 v(xtdc.xpre.clr)=1.2 v(xtdc.xpre.clr_n)=0 v(xtdc.xpre.rpw)=0 v(xtdc.xpre.dpw)=0
+ v(xtdc.xpre.rx)=1.2 v(xtdc.xpre.dx)=1.2 v(xtdc.xpre.rxp)=1.2 v(xtdc.xpre.dxp)=1.2 v(xtdc.xpre.qr)=0
+ v(xtdc.xpre.qd)=0

* ---- run ---------------------------------------------------------------------
.save v(nca0) v(nca1) v(nca2) v(nca3) v(nca4) v(ncb0) v(ncb1) v(ncb2) v(ncb3) v(ncb4) v(nfa0) v(nfa1) v(nfa2)
+ v(nfa3) v(nfa4) v(nfb0) v(nfb1) v(nfb2) v(nfb3) v(nfb4) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
+ v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(sgn) v(maxf) v(tdc_en)
.control
pre_set num_threads=1
pre_set ng_nomodcheck
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata tdc_conv.txt v(nca0) v(nca1) v(nca2) v(nca3) v(nca4) v(ncb0) v(ncb1) v(ncb2) v(ncb3) v(ncb4) v(nfa0)
+ v(nfa1) v(nfa2) v(nfa3) v(nfa4) v(nfb0) v(nfb1) v(nfb2) v(nfb3) v(nfb4) v(th0) v(th1) v(th2) v(th3) v(th4)
+ v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(sgn) v(maxf) v(tdc_en)
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end
