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
.nodeset v(xtdc.xrs.n1)=1.2 v(xtdc.xrs.b1)=1.2 v(xtdc.xrs.u1)=0 v(xtdc.xrs.m1)=0 v(xtdc.st1)=1.2 v(xtdc.xrs.n2)=0
+ v(xtdc.xrs.b2)=0 v(xtdc.xrs.u2)=1.2 v(xtdc.xrs.m2)=1.2 v(xtdc.st2)=0 v(xtdc.xrs.n3)=1.2 v(xtdc.xrs.b3)=1.2
+ v(xtdc.xrs.u3)=0 v(xtdc.xrs.m3)=0 v(xtdc.st3)=1.2 v(xtdc.xrs.n4)=0 v(xtdc.xrs.b4)=0 v(xtdc.xrs.u4)=1.2
+ v(xtdc.xrs.m4)=1.2 v(xtdc.st4)=0 v(xtdc.xrs.n5)=1.2 v(xtdc.xrs.b5)=1.2 v(xtdc.xrs.u5)=0 v(xtdc.xrs.m5)=0
+ v(xtdc.st5)=1.2 v(xtdc.xrs.n6)=0 v(xtdc.xrs.b6)=0 v(xtdc.xrs.u6)=1.2 v(xtdc.xrs.m6)=0 v(xtdc.st6)=1.2
+ v(xtdc.xrs.n7)=1.2 v(xtdc.xrs.b7)=1.2 v(xtdc.xrs.u7)=0 v(xtdc.xrs.m7)=1.2 v(xtdc.st7)=0 v(xtdc.xrf.n1)=1.2
+ v(xtdc.xrf.b1)=1.2 v(xtdc.xrf.u1)=0 v(xtdc.fu1)=0 v(xtdc.xrf.m1)=0 v(xtdc.ft1)=1.2 v(xtdc.xrf.n2)=0
+ v(xtdc.xrf.b2)=0 v(xtdc.xrf.u2)=1.2 v(xtdc.xrf.m2)=1.2 v(xtdc.ft2)=0 v(xtdc.xrf.n3)=1.2 v(xtdc.xrf.b3)=1.2
+ v(xtdc.xrf.u3)=0 v(xtdc.fu3)=0 v(xtdc.xrf.m3)=0 v(xtdc.ft3)=1.2 v(xtdc.xrf.n4)=0 v(xtdc.xrf.b4)=0
+ v(xtdc.xrf.u4)=1.2 v(xtdc.xrf.m4)=1.2 v(xtdc.ft4)=0 v(xtdc.xrf.n5)=1.2 v(xtdc.xrf.b5)=1.2 v(xtdc.xrf.u5)=0
+ v(xtdc.xrf.m5)=0 v(xtdc.ft5)=1.2 v(xtdc.xrf.n6)=0 v(xtdc.xrf.b6)=0 v(xtdc.xrf.u6)=1.2 v(xtdc.xrf.m6)=1.2
+ v(xtdc.ft6)=0 v(xtdc.xrf.n7)=1.2 v(xtdc.xrf.b7)=1.2 v(xtdc.xrf.u7)=0 v(xtdc.fu7)=0 v(xtdc.xrf.m7)=0
+ v(xtdc.ft7)=1.2 v(xtdc.sel0)=0 v(xtdc.xrs.sb0)=1.2 v(xtdc.sel1)=0 v(xtdc.xrs.sb1)=1.2 v(xtdc.sel2)=0
+ v(xtdc.xrs.sb2)=1.2 v(xtdc.sel3)=0 v(xtdc.xrs.sb3)=1.2 v(xtdc.sel4)=0 v(xtdc.xrs.sb4)=1.2 v(xtdc.sel5)=1.2
+ v(xtdc.xrs.sb5)=0 v(xtdc.sel6)=0 v(xtdc.xrs.sb6)=1.2 v(xtdc.sv1)=0 v(xtdc.xctl.a1)=1.2 v(xtdc.xctl.r1)=0
+ v(xtdc.sv2)=1.2 v(xtdc.xctl.a2)=0 v(xtdc.xctl.r2)=1.2 v(xtdc.sv3)=0 v(xtdc.xctl.a3)=1.2 v(xtdc.xctl.r3)=0
+ v(xtdc.sv4)=1.2 v(xtdc.xctl.a4)=0 v(xtdc.xctl.r4)=1.2 v(xtdc.sv5)=0 v(xtdc.xctl.a5)=1.2 v(xtdc.xctl.r5)=0
+ v(xtdc.sv6)=1.2 v(xtdc.xctl.a6)=0 v(xtdc.xctl.r6)=1.2 v(xtdc.sv7)=0 v(xtdc.xctl.a7)=1.2 v(xtdc.xctl.r7)=0
+ v(xtdc.xa1.h1)=0 v(xtdc.xa1.h2)=0 v(xtdc.xa1.za)=1.2 v(xtdc.xa1.zb)=1.2 v(xtdc.xa2.g1)=1.2 v(xtdc.xa2.g2)=1.2
+ v(xtdc.xa2.ya)=0 v(xtdc.xa2.yb)=0 v(xtdc.xa3.h1)=0 v(xtdc.xa3.h2)=0 v(xtdc.xa3.za)=1.2 v(xtdc.xa3.zb)=1.2
+ v(xtdc.xa4.g1)=1.2 v(xtdc.xa4.g2)=1.2 v(xtdc.xa4.ya)=0 v(xtdc.xa4.yb)=0 v(xtdc.xa5.h1)=0 v(xtdc.xa5.h2)=0
+ v(xtdc.xa5.za)=1.2 v(xtdc.xa5.zb)=1.2 v(xtdc.xa6.g1)=1.2 v(xtdc.xa6.g2)=1.2 v(xtdc.xa6.ya)=0 v(xtdc.xa6.yb)=0
+ v(xtdc.xa7.h1)=0 v(xtdc.xa7.h2)=0 v(xtdc.xa7.za)=1.2 v(xtdc.xa7.zb)=1.2 v(xtdc.xa8.g1)=1.2 v(xtdc.xa8.g2)=1.2
+ v(xtdc.xa8.ya)=0 v(xtdc.xa8.yb)=0 v(xtdc.xa9.h1)=0 v(xtdc.xa9.h2)=0 v(xtdc.xa9.za)=1.2 v(xtdc.xa9.zb)=1.2
+ v(xtdc.xa10.g1)=1.2 v(xtdc.xa10.g2)=1.2 v(xtdc.xa10.ya)=0 v(xtdc.xa10.yb)=0 v(xtdc.xa11.h1)=0 v(xtdc.xa11.h2)=0
+ v(xtdc.xa11.za)=1.2 v(xtdc.xa11.zb)=1.2 v(xtdc.xa12.g1)=1.2 v(xtdc.xa12.g2)=1.2 v(xtdc.xa12.ya)=0
+ v(xtdc.xa12.yb)=0 v(xtdc.xa13.h1)=0 v(xtdc.xa13.h2)=0 v(xtdc.xa13.za)=1.2 v(xtdc.xa13.zb)=1.2
+ v(xtdc.xa14.g1)=1.2 v(xtdc.xa14.g2)=1.2 v(xtdc.xa14.ya)=0 v(xtdc.xa14.yb)=0 v(xtdc.xctl.l3)=1.2
+ v(xtdc.xctl.l4)=1.2 v(xtdc.xctl.l5)=1.2 v(xtdc.arm3)=0 v(xtdc.arm4)=0 v(xtdc.fgo)=0 v(xtdc.xst.fgn)=0
+ v(xtdc.xctl.ed)=0 v(maxf)=0 v(xtdc.lc)=0 v(xtdc.lead_s)=0 v(xtdc.lag_s)=0 v(xtdc.edb)=1.2 v(xtdc.lcb)=1.2
+ v(xtdc.srst)=1.2 v(xtdc.fgob)=1.2 v(xtdc.xst.fgc)=1.2 v(xtdc.arm3b)=1.2 v(xtdc.arm4b)=1.2 v(xtdc.xst.sa)=1.2
+ v(xtdc.xst.sn)=0 v(xtdc.xst.sc)=1.2 v(xtdc.xst.fa)=1.2 v(xtdc.xst.fn)=0 v(xtdc.xst.ca)=1.2 v(xtdc.xst.cn)=0
+ v(xtdc.xst.cc)=1.2 v(xtdc.xst.cd)=0 v(xtdc.xst.fc)=1.2 v(xtdc.lx)=0 v(xtdc.xcnt.maxb)=1.2 v(xtdc.xpre.rgen)=0
+ v(xtdc.xpre.rgm)=1.2 v(xtdc.xpre.rgd)=0 v(xtdc.xpre.rpl)=0 v(xtdc.done)=0 v(tdc_en)=0 v(xtdc.xst.f1)=1.2
+ v(xtdc.xst.fb1)=1.2 v(xtdc.xst.fu1)=0 v(xtdc.xst.f2)=0 v(xtdc.xst.fb2)=0 v(xtdc.xst.fu2)=1.2 v(xtdc.xst.f3)=1.2
+ v(xtdc.xst.fb3)=1.2 v(xtdc.xst.fu3)=0 v(xtdc.xst.f4)=0 v(xtdc.xst.fb4)=0 v(xtdc.xst.fu4)=1.2 v(xtdc.xcnt.sas)=0
+ v(xtdc.xcnt.sam)=0 v(xtdc.xcnt.sax)=1.2 v(xtdc.xcnt.sbs)=0 v(xtdc.xcnt.sbm)=0 v(xtdc.xcnt.sbx)=1.2
+ v(xtdc.xcnt.scs)=0 v(xtdc.xcnt.scm)=0 v(xtdc.xcnt.scx)=1.2 v(xtdc.xcnt.sds)=0 v(xtdc.xcnt.sdm)=0
+ v(xtdc.xcnt.sdx)=1.2 v(xtdc.xcnt.ses)=0 v(xtdc.xcnt.sem)=0 v(xtdc.xcnt.sex)=1.2 v(xtdc.xcnt.fas)=0
+ v(xtdc.xcnt.fam)=0 v(xtdc.xcnt.fax)=1.2 v(xtdc.xcnt.fbs)=0 v(xtdc.xcnt.fbm)=0 v(xtdc.xcnt.fbx)=1.2
+ v(xtdc.xcnt.fcs)=0 v(xtdc.xcnt.fcm)=0 v(xtdc.xcnt.fcx)=1.2 v(xtdc.xcnt.fds)=0 v(xtdc.xcnt.fdm)=0
+ v(xtdc.xcnt.fdx)=1.2 v(xtdc.xcnt.fes)=0 v(xtdc.xcnt.fem)=0 v(xtdc.xcnt.fex)=1.2 v(xtdc.xsgn.n1)=1.2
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
