* ============================================================================
* tdc_sign.sp  TDC front end, sign verdict and its zero by bisection
* ============================================================================
* Runs as it stands from benches/ at the typical corner. benches/tdc.py replaces the corner and
* leaves sections and keeps the rest.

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

* ---- inputs ------------------------------------------------------------------
* ref at 1.5 ns, div dt ps after it; the control block moves dt
.param dt=0
Vref  refs 0 PWL(0 0 1500p 0 1530p {vdd})
Rref  refs ref 200
Vdiv  divs 0 PWL(0 0 {1500p + dt * 1p} 0 {1530p + dt * 1p} {vdd})
Rdiv  divs div 200

* ---- front end: sampling flops, sign arbiter, the level's loads on lead and lag ---
Vdd   vdd 0 {vdd}
Vrstn rst_n 0 PWL(0 0 200p 0 230p {vdd})
Xpre  ref div rst_n sgn 0 0 s_ref s_div lead lag rst_tdc vdd 0 prelogic
Xsgn  s_ref s_div sgn sgn_b vdd 0 arbiter_a
Clead lead 0 15f
Clag  lag  0 15f

* ---- bisection ---------------------------------------------------------------
* Both ends first (div first must read 0, ref first 1), then a fixed count of halvings. Each run
* prints its verdict; the bench checks every one and redoes the bisection from them.
.control
pre_set num_threads=1
pre_set ng_nomodcheck
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set numdgt=10
let span  = 20
let steps = 7
let lo    = -span
let hi    = span
let k     = -2
while k < steps
  if k = -2
    let dt = lo
  else
    if k = -1
      let dt = hi
    else
      let dt = 0.5 * (lo + hi)
    end
  end
  alterparam dt = $&dt
  reset
  tran 2p 3700p 0 10p
  meas tran vq  find v(sgn)   at=3650p
  meas tran vqb find v(sgn_b) at=3650p
  meas tran vh  find v(vdd)   at=3650p
  echo sign_run $&k $&dt $&vq $&vqb $&vh
  if k >= 0
    if vq > 0.5 * vh
      let hi = dt
    else
      let lo = dt
    end
  end
  let k = k + 1
end
echo sign_zero $&lo $&hi
.endc
.end
