* ============================================================================
* div_count.sp  dividers counted through restarts at each input frequency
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
.include ../spice/cml_div4.sp
.include ../spice/cmos_div678.sp
.include ../spice/bias.sp

* ---- supplies and bias -----------------------------------------------------
* The /4 and the /6/7/8 have supplies of their own, so that each one's power is read apart.
Vddb vddb 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd6 vdd6 0 {vdd}
Xb vddb ib_dco ib_div ib_ob ib_tdc vddb vddb 0 bias
XMl1 ib_dco ib_dco 0 0 sg13_lv_nmos w=2u l=1u
XMl2 ib_ob ib_ob 0 0 sg13_lv_nmos w=2u l=1u
XMl3 ib_tdc ib_tdc 0 0 sg13_lv_nmos w=2u l=1u

* ---- source ----------------------------------------------------------------
* The DCO buffer seen from its load: a sine behind its collector resistors and its route.
Vsp vsp 0 sin(1.3656 0.1750 3.2e9 0 0 0)
Vsn vsn 0 sin(1.3656 0.1750 3.2e9 0 0 180)
XRsp vsp inp 0 rppd w=1u l=2.8u
XRsn vsn inn 0 rppd w=1u l=2.8u
Ccw_inp inp 0 15f
Ccw_inn inn 0 15f

* ---- controls --------------------------------------------------------------
* /6 released once, 5.1 /4 periods after its restart rises
Vrs restart 0 pwl(0 1.2 3e-09 0 3.05e-09 1.2 9.28125e-09 1.2 9.33125e-09 0)
Vn1 nsel1 0 pwl(0 0)
Vn0 nsel0 0 pwl(0 0)

* ---- dividers --------------------------------------------------------------
Xd4 inp inn ib_div o0p o0n o90p o90n vdd4 0 cml_div4
Xdv o0p o0n nsel1 nsel0 restart div vdd6 0 cmos_div678
Cl div 0 20f

* ---- start -----------------------------------------------------------------
* A divider settles into one of its two phases from noise; a symmetric simulation needs a kick.
.ic v(xd4.m1p)=1.1 v(xd4.m1n)=0.9 v(o0p)=1.1 v(o0n)=0.9
.options method=trap

* ---- run -------------------------------------------------------------------
* Each further input frequency alters the source and the controls and runs its own transient here.
.control
set wr_singlescale
set wr_vecnames
save v(o0p) v(o0n) v(xdv.ck) v(div) v(restart) v(vdd4) i(vdd4) v(vdd6) i(vdd6) v(inp) v(inn)
tran 1.563e-11 3.1e-08 0 1.563e-11
wrdata div_count_0.txt v(o0p) v(o0n) v(xdv.ck) v(div) v(restart) v(vdd4) i(vdd4) v(vdd6) i(vdd6) v(inp) v(inn)
.endc
.end
