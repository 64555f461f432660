* ============================================================================
* ring_start.sp  ring start buffers and the fast ring's delay line
* ============================================================================
* smp rises five stages after lag: it releases the tap arbiters' clear after the window arbiters
* have settled and before the fast ring's first tap edge. Through cal it stays low.
.subckt ring_start lead_t lag_t en cal lead_s lag_s lag_b smp vdd gnd

* ---- rail switches of the line, as ring_slow's -----------------------------
XMh  vr gnd   vdd vdd sg13_lv_pmos w=16u l=0.26u       ; one edge in flight, as in the ring, so the same rail drop
XMf  gr vdd   gnd gnd sg13_lv_nmos w=16u l=0.26u

* ---- delay line: eight ring_slow stages, D = 8 t_s -------------------------
* Every node carries a ring node's load (next stage, a node buffer, wire),
* so D tracks t_s over corners and the decode can take 8 t_s out.
XMpi1 d1 lag_t vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg1 d1 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni1 d1 lag_t x1 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng1 x1 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun1 u1 d1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; the ring's node buffer
XMup1 u1 d1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d1 d1 gnd 1.5f

XMpi2 d2 d1 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg2 d2 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni2 d2 d1 x2 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng2 x2 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun2 u2 d2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup2 u2 d2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d2 d2 gnd 1.5f

XMpi3 d3 d2 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg3 d3 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni3 d3 d2 x3 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng3 x3 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun3 u3 d3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup3 u3 d3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d3 d3 gnd 1.5f

XMpi4 d4 d3 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg4 d4 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni4 d4 d3 x4 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng4 x4 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun4 u4 d4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup4 u4 d4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d4 d4 gnd 1.5f

XMpi5 d5 d4 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg5 d5 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni5 d5 d4 x5 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng5 x5 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun5 smp d5  gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; smp = NOR(d5, cal): the clear holds through cal
XMup5 smp d5  hc5 vdd sg13_lv_pmos w=1.0u l=0.13u
XMcn5 smp cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMcp5 hc5 cal vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d5 d5 gnd 1.5f

XMpi6 d6 d5 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg6 d6 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni6 d6 d5 x6 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng6 x6 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun6 u6 d6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup6 u6 d6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d6 d6 gnd 1.5f

XMpi7 d7 d6 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg7 d7 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni7 d7 d6 x7 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng7 x7 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun7 u7 d7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup7 u7 d7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d7 d7 gnd 1.5f

XMpi8 d8 d7 vr vdd sg13_lv_pmos w=0.9u l=0.13u
XMpg8 d8 en vr vdd sg13_lv_pmos w=0.5u l=0.13u
XMni8 d8 d7 x8 gnd sg13_lv_nmos w=0.72u l=0.13u
XMng8 x8 en gr gnd sg13_lv_nmos w=8.0u l=0.13u
XMun8 u8 d8 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMup8 u8 d8 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_d8 d8 gnd 1.5f

* ---- start buffers, equal on both sides ------------------------------------
XMa1n la  lead_t gnd gnd sg13_lv_nmos w=0.72u l=0.13u     ; a stage input's size: d8 then carries a ring node's load
XMa1p la  lead_t vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMa2n lead_s la  gnd gnd sg13_lv_nmos w=4.0u l=0.13u     ; ring start: 8 um static NMOS and wire
XMa2p lead_s la  vdd vdd sg13_lv_pmos w=8.0u l=0.13u
XMb1n lb  d8     gnd gnd sg13_lv_nmos w=0.72u l=0.13u
XMb1p lb  d8     vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMb2n lag_s lb   gnd gnd sg13_lv_nmos w=4.0u l=0.13u
XMb2p lag_s lb   vdd vdd sg13_lv_pmos w=8.0u l=0.13u

* ---- lag to the window flops -----------------------------------------------
XMg1n gx  lag_t gnd gnd sg13_lv_nmos w=0.5u l=0.13u     ; slow on purpose: the window opens ~0.6 t_s after its node edge
XMg1p gx  lag_t vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMg2n lag_b gx  gnd gnd sg13_lv_nmos w=1.0u l=0.13u     ; three flop clocks
XMg2p lag_b gx  vdd vdd sg13_lv_pmos w=2.0u l=0.13u

* ---- load twin on lead_t: the window buffer --------------------------------
XMe2n eb  lead_t gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMe2p eb  lead_t vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Ccw_eb eb gnd 1f

* ---- estimated wire loads --------------------------------------------------
Ccw_vr  vr  gnd 5f
Ccw_gr  gr  gnd 5f
Ccw_ls  lead_s gnd 5f      ; to ring_slow's start, ~30 um
Ccw_gs  lag_s  gnd 5f
Ccw_lb  lag_b  gnd 4f
Ccw_smp smp    gnd 2f
.ends ring_start
