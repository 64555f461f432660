* ============================================================================
* tdc_ctl.sp  TDC window choice, freeze, tdc_en and done
* ============================================================================
.subckt tdc_ctl lag_b h4 h5 sr1 rst_n ncb2 ncb3 ncb4 clrb th0 th1 th2 th3 th4 th5 th6 th7 th8 th9
+ th10 th11 th12 th13 maxf run edgedet tdc_en done ren nfa0 nfa1 nfa2 nfa3 nfa4 nca0 nca1 nca2 nca3
+ nca4 nfb2 nfb3 nfb4 ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 vdd gnd

* ---- window: which slow node each tap races (ncb2 = shift 0, ncb3 = 6, ncb4 = 12) ---
* Flops sample NOT n4, NOT n5 and n1 at lag, eight stages before the fast ring starts, so
* the selects settle before any tap comparison. Arbiters here re-granted a window that had
* closed within ~0.15 ns of lag through their hold term, so flops are used.
Xwa   wqa wqan lag_b h4 rst_n vdd gnd sg13g2_dfrbp_1   ; wqan: slow ring in stages 4.5-11.5 at lag
Xwb   wqb wqbn lag_b h5 rst_n vdd gnd sg13g2_dfrbp_1   ; wqbn: stages 12.5-19.5
Xwc   wqc wqcn lag_b sr1 rst_n vdd gnd sg13g2_dfrbp_1  ; wqc: stages 8.5-15.5; shift 12 out of reset
Xs12  ncb4 wqa wqc vdd gnd sg13g2_nor2_1
Xs0   ncb2 wqcn wqbn vdd gnd sg13g2_nor2_1
Xs6   ncb3 wqb wqan vdd gnd sg13g2_nor2_1

* ---- freeze, edgedet, tdc_en, done -----------------------------------------
* run is a ratioed NOR of the 14 flags and maxf: one stage from the first resolved flag to the
* frozen taps, so the sticky flags stop before they wrap round a lap. The load draws ~25 uA
* from the freeze to the reset; the flags are clear whenever the restore device is on.
XMrl  run gnd vdd vdd sg13_lv_pmos w=0.5u l=0.5u       ; weak load: the flags' pull-downs win by ~10x
XMrc  run clrb vdd vdd sg13_lv_pmos w=2.0u l=0.13u     ; restores run during the clear (the load alone took 3 ns)
XMr0   run th0 gnd gnd sg13_lv_nmos w=1.5u l=0.13u      ; ~50 fF of tap enables falls in ~60 ps
XMr1   run th1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr2   run th2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr3   run th3 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr4   run th4 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr5   run th5 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr6   run th6 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr7   run th7 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr8   run th8 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr9   run th9 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr10  run th10 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr11  run th11 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr12  run th12 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMr13  run th13 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMrm  run maxf gnd gnd sg13_lv_nmos w=1.5u l=0.13u
Xedg  edgedet run vdd gnd sg13g2_inv_2                 ; no flag and no maxf in cal: the clear holds through it
Xten  tdc_en edgedet vdd gnd sg13g2_dlygate4sd3_1    ; counts frozen and flags resolved before the capture
Xdon  done tdc_en vdd gnd sg13g2_dlygate4sd3_1       ; the capture's hold, and then the reset
* The rings stop at edgedet, so no stage keeps kicking the frozen taps through the drivers, and
* edgedet stays high until the reset has taken lead and lag down, so a ring never restarts with
* its start still high.
Xren  renx edgedet rst_n vdd gnd sg13g2_nor2b_1
Xrbf  ren renx vdd gnd sg13g2_buf_8                   ; 14 static gates of 8 um, ~160 fF

* ---- lap counts out, unused word bits --------------------------------------
* ls and lf are the Gray counts themselves, strapped to their own pins.
XRl0  nfa0 ls0 gnd rsil w=0.5u l=0.5u
XRl1  nfa1 ls1 gnd rsil w=0.5u l=0.5u
XRl2  nfa2 ls2 gnd rsil w=0.5u l=0.5u
XRl3  nfa3 ls3 gnd rsil w=0.5u l=0.5u
XRl4  nfa4 ls4 gnd rsil w=0.5u l=0.5u
XRf0  nca0 lf0 gnd rsil w=0.5u l=0.5u
XRf1  nca1 lf1 gnd rsil w=0.5u l=0.5u
XRf2  nca2 lf2 gnd rsil w=0.5u l=0.5u
XRf3  nca3 lf3 gnd rsil w=0.5u l=0.5u
XRf4  nca4 lf4 gnd rsil w=0.5u l=0.5u
XRz2  nfb2 gnd gnd rsil w=0.5u l=0.5u
XRz3  nfb3 gnd gnd rsil w=0.5u l=0.5u
XRz4  nfb4 gnd gnd rsil w=0.5u l=0.5u

* ---- estimated wire loads --------------------------------------------------
Ccw_edge edgedet gnd 5f
Ccw_run  run     gnd 12f      ; to both rings and 15 drains, ~70 um
Ccw_ren  ren     gnd 10f
Ccw_ten  tdc_en  gnd 5f
Ccw_done done    gnd 5f
Ccw_lagb lag_b   gnd 3f
Ccw_sel0 ncb2    gnd 3f
Ccw_sel6 ncb3    gnd 3f
Ccw_sel12 ncb4   gnd 3f
.ends tdc_ctl
