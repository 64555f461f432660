tdc_ta  time amplifier trim race and gain
* ============================================================================
* tdc_ta.sp  replica trim search and gain sweep of the time amplifier
* ============================================================================

* ---- corner -------------------------------------------------------------------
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

* ---- cells --------------------------------------------------------------------
.include ../spice/time_amp.sp
.include ../spice/ta_replica.sp
.include ../spice/arbiter_a.sp

* ---- circuit ------------------------------------------------------------------
* Keep the order of the instances: a mismatch seed gives each the draws of its place.
.csparam vsup = {vdd}
Vdd     vdd     0  {vdd}
Vtaen   ta_en   0  0
Vrepen  rep_en  0  {vdd}
Vchop   chop    0  0
Vtc0    tc0     0  0
Vtc1    tc1     0  0
Vtc2    tc2     0  0
Vtc3    tc3     0  0
Vtc4    tc4     0  0
Vtc5    tc5     0  0
Xtamain lead lag ta_en tc0 tc1 tc2 tc3 tc4 tc5 outp outn vdd 0 time_amp
Cop     outp    0  5f                               ; a ring start input on each output
Con     outn    0  5f
Xtarep  ref rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd 0 ta_replica
Xtacpy  rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd 0 time_amp
Xtaarb  rep_ra rep_rb rep_q rep_qb vdd 0 arbiter_a

* stimuli, set by each run
Vlead   lead    0  PWL(0 0 1u 0)
Vlag    lag     0  PWL(0 0 1u 0)
Vref    ref     0  PWL(0 0 1u 0)

* The verdict latch is held at 0 for the operating point; with a nodeset alone the point
* sometimes settled on the latch's metastable balance, which resolved later without a clock.
.ic v(xtarep.keep)=0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- run ----------------------------------------------------------------------
set out = ../build/tdc_ta/deck
set trim = 1
set code = 32
set repeat = 1
set gain_en = 1
set points = ( -100 -60 -30 -10 10 30 60 100 )
set power = 1

* ---- set-up -------------------------------------------------------------------
shell mkdir -p $out
shell rm -f $out/races.txt $out/race_*.txt $out/gain.txt $out/power.txt
setplot new
set scratch = $curplot
let vh = vsup/2
set half = "$&vh"

* Race: ref rises at 0.3 ns and stays high for the 5 ns high phase of the 100 MHz reference.
* The first race runs to the end of that phase and measures the verdict clock; every later
* race stops a quarter of the clock delay after the clock.
set refpwl = ( 0 0 300p 0 330p $&vsup 5300p $&vsup 5330p 0 )
let tstop = 5.3n
let tref = 315p

* Gain: lead and lag rise dt apart every 2.6 ns and fall 1.4 ns later (dt > 0: lead first).
set leadpwl = ( 0 0 )
set lagpwl = ( 0 0 )
let k = 0
foreach dt $points
  let base = 400p + k*2600p
  let d = $dt*1p
  let t1 = base + (d lt 0)*(-d)
  let t2 = base + (d gt 0)*d
  let tf = base + 1400p
  let t1e = t1 + 30p
  let t2e = t2 + 30p
  let tfe = tf + 30p
  set leadpwl = ( $leadpwl $&t1 0 $&t1e $&vsup $&tf $&vsup $&tfe 0 )
  set lagpwl = ( $lagpwl $&t2 0 $&t2e $&vsup $&tf $&vsup $&tfe 0 )
  let k = k + 1
end
let gainstop = 400p + k*2600p
set gainstop = "$&gainstop"

* ---- trim search --------------------------------------------------------------
* Six races a chop state, bit 5 first. In chop 0 ta_up = 1 reads gain low, so the bit
* stays; chop 1 swaps both ends of the race. A 13th race (repeat) runs the first again, and
* the same skew shows that the mismatch draws held through the search.
let applied = $code
if $trim = 1
  alter vrepen dc = vsup
  alter vtaen dc = 0
  alter @vlead[pwl] = [ 0 0 1u 0 ]
  alter @vlag[pwl] = [ 0 0 1u 0 ]
  alter @vref[pwl] = [ $refpwl ]
  let races = 12 + $repeat
  let race = 0
  let code = 0
  while race lt races
    if race lt 12
      let chop = floor(race/6)
      let bit = 5 - (race % 6)
      if bit = 5
        let code = 0
      end
      let trial = code + 2^bit
    else
      let chop = 0
      let trial = 32
    end
    alter vchop dc = vsup*chop
    alter vtc0 dc = vsup*(floor(trial/1) % 2)
    alter vtc1 dc = vsup*(floor(trial/2) % 2)
    alter vtc2 dc = vsup*(floor(trial/4) % 2)
    alter vtc3 dc = vsup*(floor(trial/8) % 2)
    alter vtc4 dc = vsup*(floor(trial/16) % 2)
    alter vtc5 dc = vsup*(floor(trial/32) % 2)
    set s_race = "$&race"
    set s_chop = "$&chop"
    set s_trial = "$&trial"
    set s_stop = "$&tstop"
    tran 5p $s_stop 0 5p

    let tra = -1
    let trb = -1
    let tclk = -1
    meas tran tra when v(rep_ra)=$half rise=1
    meas tran trb when v(rep_rb)=$half rise=1
    meas tran tclk when v(xtarep.clk)=$half rise=1
    let up = v(ta_up)[length(time) - 1] gt $half
    let skew = tra - trb
    set s_up = "$&up"
    set s_clk = "$&tclk"
    echo race $s_race $s_chop $s_trial $s_up $&skew $&tclk $&tra $&trb >> $out/races.txt
    wrdata $out/race_{$s_race}.txt v(ref) v(rep_ra) v(rep_rb) v(rep_q) v(ta_up) v(xtarep.clk)
    set tran_plot = $curplot
    setplot $scratch
    destroy $tran_plot

    let up = $s_up
    if race lt 12
      if up = (1 - chop)
        let code = trial
      end
      if bit = 0
        if chop = 0
          let code0 = code
        else
          let code1 = code
        end
      end
    end
    if race = 0
      let tstop = $s_clk + ($s_clk - tref)/4
    end
    let race = race + 1
  end
  let applied = floor((code0 + code1)/2 + 0.5)
  echo trim $&code0 $&code1 $&applied >> $out/races.txt
end

* ---- gain ---------------------------------------------------------------------
alter vrepen dc = 0
alter vtaen dc = vsup*$gain_en
alter vchop dc = 0
alter @vref[pwl] = [ 0 0 1u 0 ]
alter @vlead[pwl] = [ $leadpwl ]
alter @vlag[pwl] = [ $lagpwl ]
alter vtc0 dc = vsup*(floor(applied/1) % 2)
alter vtc1 dc = vsup*(floor(applied/2) % 2)
alter vtc2 dc = vsup*(floor(applied/4) % 2)
alter vtc3 dc = vsup*(floor(applied/8) % 2)
alter vtc4 dc = vsup*(floor(applied/16) % 2)
alter vtc5 dc = vsup*(floor(applied/32) % 2)
echo gain $&applied >> $out/races.txt
tran 1p $gainstop 0 4p
wrdata $out/gain.txt v(lead) v(lag) v(outp) v(outn)
set tran_plot = $curplot
setplot $scratch
destroy $tran_plot

* ---- power --------------------------------------------------------------------
* At code 32, the main converting 50 ps and the replica racing in each 10 ns cycle;
* the first cycle is dropped.
if $power = 1
  alter vrepen dc = vsup
  alter vtaen dc = vsup
  alter vtc0 dc = 0
  alter vtc1 dc = 0
  alter vtc2 dc = 0
  alter vtc3 dc = 0
  alter vtc4 dc = 0
  alter vtc5 dc = vsup
  alter @vlead[pwl] = [ 0 0 500p 0 530p $&vsup 5500p $&vsup 5530p 0 10500p 0 10530p $&vsup 15500p $&vsup 15530p 0 20500p 0 20530p $&vsup 25500p $&vsup 25530p 0 ]
  alter @vlag[pwl] = [ 0 0 550p 0 580p $&vsup 5500p $&vsup 5530p 0 10550p 0 10580p $&vsup 15500p $&vsup 15530p 0 20550p 0 20580p $&vsup 25500p $&vsup 25530p 0 ]
  alter @vref[pwl] = [ 0 0 300p 0 330p $&vsup 5300p $&vsup 5330p 0 10300p 0 10330p $&vsup 15300p $&vsup 15330p 0 20300p 0 20330p $&vsup 25300p $&vsup 25330p 0 ]
  tran 2p 30n 0 5p
  wrdata $out/power.txt v(vdd) i(vdd)
  set tran_plot = $curplot
  setplot $scratch
  destroy $tran_plot
end
echo done >> $out/races.txt
.endc

.end
