* ============================================================================
* time_amp.sp  2x time amplifier with static gain trim
* ============================================================================
.subckt time_amp inp inn en c0 c1 c2 c3 c4 c5 outp outn vdd gnd

* ---- local bias ---------------------------------------------------------------
XMrp   vbn  gnd  vdd  vdd  sg13_lv_pmos w=0.3u  l=2u   ; ~4 uA reference at full drive, no resistor
XMrn   vbn  vbn  gnd  gnd  sg13_lv_nmos w=0.25u l=1u   ; diode: tails and DAC units mirror it
XCvbn  vbn  gnd  cap_cmim  w=10u l=10u                 ; holds the tail gates still against the tails' kicks

* ---- trim DAC -----------------------------------------------------------------
* vtr = vdd - R1 I_dac: a higher code weakens the dummies, so the gain rises.
XR1    vdd  vtr  gnd  rhigh    w=1u  l=20u
XCvtr  vtr  gnd  cap_cmim  w=10u l=10u
XMks0  vtr  c0   mk0  gnd  sg13_lv_nmos w=0.3u  l=0.13u m=1
XMku0  mk0  vbn  gnd  gnd  sg13_lv_nmos w=0.15u l=10u  m=1  ; unit sink, long and narrow
XMks1  vtr  c1   mk1  gnd  sg13_lv_nmos w=0.3u  l=0.13u m=2
XMku1  mk1  vbn  gnd  gnd  sg13_lv_nmos w=0.15u l=10u  m=2
XMks2  vtr  c2   mk2  gnd  sg13_lv_nmos w=0.3u  l=0.13u m=4
XMku2  mk2  vbn  gnd  gnd  sg13_lv_nmos w=0.15u l=10u  m=4
XMks3  vtr  c3   mk3  gnd  sg13_lv_nmos w=0.3u  l=0.13u m=8
XMku3  mk3  vbn  gnd  gnd  sg13_lv_nmos w=0.15u l=10u  m=8
XMks4  vtr  c4   mk4  gnd  sg13_lv_nmos w=0.3u  l=0.13u m=16
XMku4  mk4  vbn  gnd  gnd  sg13_lv_nmos w=0.15u l=10u  m=16
XMks5  vtr  c5   mk5  gnd  sg13_lv_nmos w=0.3u  l=0.13u m=32
XMku5  mk5  vbn  gnd  gnd  sg13_lv_nmos w=0.15u l=10u  m=32

* Each side takes vtr through its own RC, so one tail's kick never reaches the other side's dummy.
XRva   vtr  vtr_a gnd rhigh    w=1u  l=8u
XCva   vtr_a gnd  cap_cmim  w=5u  l=5u
XRvb   vtr  vtr_b gnd rhigh    w=1u  l=8u
XCvb   vtr_b gnd  cap_cmim  w=5u  l=5u

* ---- both arrived -------------------------------------------------------------
* The crosses of both sides open on the second input only, so the late side's tail is at rest
* until its own edge and its delay does not depend on the spacing.
XMn1   nb   inp  nb1  gnd  sg13_lv_nmos w=2u    l=0.13u
XMn2   nb1  inn  nb3  gnd  sg13_lv_nmos w=2u    l=0.13u
XMn4   nb   inn  nb2  gnd  sg13_lv_nmos w=2u    l=0.13u
XMn5   nb2  inp  nb3  gnd  sg13_lv_nmos w=2u    l=0.13u
XMn3   nb3  en   gnd  gnd  sg13_lv_nmos w=4u    l=0.13u
XMp1   nb   inp  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMp2   nb   inn  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMp3   nb   en   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u

* ---- side a -------------------------------------------------------------------
XMa1n  qa    inp   gnd  gnd  sg13_lv_nmos w=1.5u  l=0.13u
XMa1p  qa    inp   vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
XMa7n  pf_a  qa    gnd  gnd  sg13_lv_nmos w=0.5u  l=0.13u ; precharge and standby drive
XMa7p  pf_a  qa    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XMa2n  p_a   qa    gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ; own gate
XMa2p  p_a   qa    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ; fast rise: the own branch opens on the edge
XMa6n  pb_a  pf_a  gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ; standby gate
XMa6p  pb_a  pf_a  vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
XMaxn  x_a   nb    gnd  gnd  sg13_lv_nmos w=2u    l=0.13u ; cross gate of side a
XMaxp  x_a   nb    vdd  vdd  sg13_lv_pmos w=24u   l=0.13u ; cross must open as fast as the late side's own branch

XMapre n_a   pf_a  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMao   n_a   p_a   t_a  gnd  sg13_lv_nmos w=1.1u  l=1.4u  ; own branch
XMas   vdd   pb_a  t_a  gnd  sg13_lv_nmos w=1.1u  l=1.4u  ; standby: twin of the own branch, off when it opens, so the tail does not move
XMad   vdd   vtr_a t_a  gnd  sg13_lv_nmos w=2u    l=1.4u  ; dummy on the trim voltage: its share sets G
XMax   vdd   x_a   t_a  gnd  sg13_lv_nmos w=1.7u  l=1.4u  ; cross: takes its share once both inputs are in
XMat   t_a   vbn   gnd  gnd  sg13_lv_nmos w=4u    l=2u    ; tail sink, saturated, 8 um2 for matching

XMadp  d_a   n_a   vdd  vdd  sg13_lv_pmos w=4u    l=0.2u  ; detector, 0.8 um2 for matching
XMadn  d_a   qa    gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u ; reset while the input is low
XMa3n  ra    d_a   gnd  gnd  sg13_lv_nmos w=1.5u  l=0.13u ; trips early on the slow rise of d
XMa3p  ra    d_a   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XMa4n  outp  ra    gnd  gnd  sg13_lv_nmos w=1u    l=0.13u
XMa4p  outp  ra    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* ---- side b -------------------------------------------------------------------
XMb1n  qb    inn   gnd  gnd  sg13_lv_nmos w=1.5u  l=0.13u
XMb1p  qb    inn   vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
XMb7n  pf_b  qb    gnd  gnd  sg13_lv_nmos w=0.5u  l=0.13u
XMb7p  pf_b  qb    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XMb2n  p_b   qb    gnd  gnd  sg13_lv_nmos w=1u    l=0.13u
XMb2p  p_b   qb    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
XMb6n  pb_b  pf_b  gnd  gnd  sg13_lv_nmos w=1u    l=0.13u
XMb6p  pb_b  pf_b  vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
XMbxn  x_b   nb    gnd  gnd  sg13_lv_nmos w=2u    l=0.13u
XMbxp  x_b   nb    vdd  vdd  sg13_lv_pmos w=24u   l=0.13u

XMbpre n_b   pf_b  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMbo   n_b   p_b   t_b  gnd  sg13_lv_nmos w=1.1u  l=1.4u
XMbs   vdd   pb_b  t_b  gnd  sg13_lv_nmos w=1.1u  l=1.4u
XMbd   vdd   vtr_b t_b  gnd  sg13_lv_nmos w=2u    l=1.4u
XMbx   vdd   x_b   t_b  gnd  sg13_lv_nmos w=1.7u  l=1.4u
XMbt   t_b   vbn   gnd  gnd  sg13_lv_nmos w=4u    l=2u

XMbdp  d_b   n_b   vdd  vdd  sg13_lv_pmos w=4u    l=0.2u
XMbdn  d_b   qb    gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u
XMb3n  rb    d_b   gnd  gnd  sg13_lv_nmos w=1.5u  l=0.13u
XMb3p  rb    d_b   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XMb4n  outn  rb    gnd  gnd  sg13_lv_nmos w=1u    l=0.13u
XMb4p  outn  rb    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* ---- wire loads (cell ~40 x 35 um) ---------------------------------------------
Ccw_qa    qa    gnd 2f
Ccw_qb    qb    gnd 2f
Ccw_pf_a  pf_a  gnd 1f
Ccw_pf_b  pf_b  gnd 1f
Ccw_p_a   p_a   gnd 3f
Ccw_p_b   p_b   gnd 3f
Ccw_pb_a  pb_a  gnd 2f
Ccw_pb_b  pb_b  gnd 2f
Ccw_x_a   x_a   gnd 2f
Ccw_x_b   x_b   gnd 2f
Ccw_nb    nb    gnd 2f
Ccw_n_a   n_a   gnd 1.5f
Ccw_n_b   n_b   gnd 1.5f
Ccw_t_a   t_a   gnd 1f
Ccw_t_b   t_b   gnd 1f
Ccw_d_a   d_a   gnd 0.5f
Ccw_d_b   d_b   gnd 0.5f
Ccw_outp  outp  gnd 1.5f
Ccw_outn  outn  gnd 1.5f
Ccw_vbn   vbn   gnd 1f
Ccw_vtr   vtr   gnd 1f
Ccw_vtr_a vtr_a gnd 1f
Ccw_vtr_b vtr_b gnd 1f
.ends time_amp
