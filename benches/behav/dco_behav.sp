* dco_behav: behavioural stand-in for the level spice/dco.sp (loop benches only, never in spice/).
* Same ports as dco. The frequency is set by the CMOS code bits (threshold vdd/2):
*   f = f_mid (1 + step)^(band - b_mid) (1 + kf (fine - 128))
* and the phase (in cycles) is its integral (XSPICE integrator). The outputs are CML-like
* differential sines of the phase: common mode vcm, single-ended amplitude amp.
* One port more than dco: phase (V = cycles), for div_behav.
* Defaults follow the plan's first-cut targets (band step ~1.3 %, K_fine/f = 1.5e-4 per LSB).
.subckt dco_behav b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibias outp outn bufp bufn nphase
+ vcc vdd gnd
+ f_mid=3.2e9 b_mid=32 step=0.013 kf=1.5e-4 vcm=1.1 amp=0.25
Bband nband gnd V = u(v(b0)-v(vdd)/2) + 2*u(v(b1)-v(vdd)/2) + 4*u(v(b2)-v(vdd)/2)
+ + 8*u(v(b3)-v(vdd)/2) + 16*u(v(b4)-v(vdd)/2) + 32*u(v(b5)-v(vdd)/2)
Bfine nfine gnd V = u(v(f0)-v(vdd)/2) + 2*u(v(f1)-v(vdd)/2) + 4*u(v(f2)-v(vdd)/2)
+ + 8*u(v(f3)-v(vdd)/2) + 16*u(v(f4)-v(vdd)/2) + 32*u(v(f5)-v(vdd)/2)
+ + 64*u(v(f6)-v(vdd)/2) + 128*u(v(f7)-v(vdd)/2)
* frequency in GHz as a voltage
Bfreq nfreq gnd V = f_mid/1e9 * pwr(1+step, v(nband)-b_mid) * (1 + kf*(v(nfine)-128))
* phase in cycles: integral of 1e9 * f[GHz]
Aphase nfreq nphase dco_phase_int
.model dco_phase_int int(gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 out_ic=0.25)
Bp outp gnd V = vcm + amp*sin(2*pi*v(nphase))
Bn outn gnd V = vcm - amp*sin(2*pi*v(nphase))
Bbp bufp gnd V = vcm + amp*sin(2*pi*v(nphase))
Bbn bufn gnd V = vcm - amp*sin(2*pi*v(nphase))
Rib ibias gnd 10k
.ends dco_behav

* div_behav: behavioural stand-in for cml_div4 + cmos_div678 on dco_behav's phase (cycles).
* {nsel1,nsel0} = 00 /24, 01 /28, 1x /32; div rises where the phase passes a multiple of N, with a
* ~20 ps edge (tanh of the phase's sine). restart is not modelled: the loop benches place the
* reference on the divider's edges instead.
.subckt div_behav nphase nsel1 nsel0 restart div vdd gnd
Bn nn gnd V = u(v(nsel1)-v(vdd)/2) > 0.5 ? 32 : (u(v(nsel0)-v(vdd)/2) > 0.5 ? 28 : 24)
Bdiv div gnd V = v(vdd)/2 * (1 + tanh(150*sin(2*pi*v(nphase)/v(nn))))
.ends div_behav
