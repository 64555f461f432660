* ring_slow: the slow ring of the Vernier TDC, seven stages, t_s ~ 55 ps a stage-edge at typ.
*
* Ports: start (lead for ring_slow, lag for ring_fast), en (high runs the ring; low forces n2..n7 high
* and stops it), ibias (nominal 50 uA from the bias block into the diode Mdn; in the level the two rings
* share the TDC's one 50 uA, 25 uA each), t1..t7 (buffered taps), vdd, gnd.
*
* Stages (source thesis, section 3.2.2): stage 1 is NAND2(n7, start), stages 2..7 are NAND2(n[k-1], en):
* all seven have the same structure and sizes, so only the signal decides a delay. The moving input is
* the upper NMOS (drain on the output); the static input (start, en) is the lower one, 8 um in both
* rings, so the stack costs little and lead and lag see equal start loads (with widths scaled per ring
* the fast ring's start was 2.3x heavier); its PMOS is minimum width (off while the ring runs).
* Rest state (start low): n1 = 1, n2 = 0, ..., n7 = 1. start rising makes n1 fall, then one edge runs
* round, passing 14 stage-edges a lap. Taps tk = NOT nk through equal buffers, so t1 RISES at stage-edge 1,
* t2 falls at 2, t3 rises at 3, ... t7 rises at 7; t1 falls at 8, ... t7 falls at 14.
* Stage-edge j (1..14) is tap ((j-1) mod 7)+1; rising when j is odd for j <= 7 and even for j >= 8.
*
* Light starving: one header PMOS (gate vbp) and one footer NMOS (gate ibias) per ring feed all seven
* stages through the rails vr and gr. Only one edge is in flight at a time, so the rails carry a nearly
* constant current; they drop ~60 mV (header) and ~15 mV (footer) at typ. The starve devices set the
* current's tail and carry the ring's flicker, so they are long (2 x Lmin); the switching devices are
* at Lmin, since at 2 x Lmin the stage was 2.5x too slow (docs/failures.md).
* The buffers decouple the taps' loads (an arbiter_a and an arbiter_b input, ~10 fF, and the counters
* on t1 and t2) from the ring: every stage node sees the same buffer input, in both rings, and both
* rings' taps see the same loads (ring_counter loads s1, s2 and f1, f2 alike).
* Devices: 47 MOSFETs.
.subckt ring_slow start en ibias t1 t2 t3 t4 t5 t6 t7 vdd gnd
* --- bias: ibias diode, copied once into a PMOS diode for the header ---
XMdn ibias ibias gnd gnd sg13_lv_nmos w=0.5u l=1u ; diode: narrow and long, so its Vgs (~0.75 V at 25-50 uA) turns the footer well on
XMmn vbp ibias gnd gnd sg13_lv_nmos w=0.5u l=1u ; 1:1 copy of the diode current into the PMOS diode
XMdp vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ; PMOS diode: vbp ~ vdd - 0.8 V, the header's gate
* --- starve devices shared by the seven stages ---
XMh vr vbp vdd vdd sg13_lv_pmos w=16u l=0.26u ; header: wide enough to drop only ~60 mV at the ring's peak current (light starving); 2 x Lmin for flicker
XMf gr ibias gnd gnd sg13_lv_nmos w=16u l=0.26u ; footer: as the header, drops ~15 mV; 2 x Lmin for flicker
* stage 1: n1 = NAND(n7, start)
XMpi1 n1 n7 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; moving input, pull-up: narrow stage: the slow ring; 1.3 um sets t_f/t_s ~ 0.81 against ring_fast
XMpg1 n1 start vr vdd sg13_lv_pmos w=0.5u l=0.13u ; static input, minimum width: only restores the rest state
XMni1 n1 n7 x1 gnd sg13_lv_nmos w=1.3u l=0.13u ; moving input, upper NMOS: its drain alone sits on the output
XMng1 x1 start gr gnd sg13_lv_nmos w=8.0u l=0.13u ; static input, lower NMOS, 8 um in both rings: the stack costs little delay, and lead and lag see equal start loads
* stage 2: n2 = NAND(n1, en)
XMpi2 n2 n1 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; as stage 1
XMpg2 n2 en vr vdd sg13_lv_pmos w=0.5u l=0.13u ; as stage 1
XMni2 n2 n1 x2 gnd sg13_lv_nmos w=1.3u l=0.13u ; as stage 1
XMng2 x2 en gr gnd sg13_lv_nmos w=8.0u l=0.13u ; as stage 1
* stage 3: n3 = NAND(n2, en)
XMpi3 n3 n2 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; as stage 1
XMpg3 n3 en vr vdd sg13_lv_pmos w=0.5u l=0.13u ; as stage 1
XMni3 n3 n2 x3 gnd sg13_lv_nmos w=1.3u l=0.13u ; as stage 1
XMng3 x3 en gr gnd sg13_lv_nmos w=8.0u l=0.13u ; as stage 1
* stage 4: n4 = NAND(n3, en)
XMpi4 n4 n3 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; as stage 1
XMpg4 n4 en vr vdd sg13_lv_pmos w=0.5u l=0.13u ; as stage 1
XMni4 n4 n3 x4 gnd sg13_lv_nmos w=1.3u l=0.13u ; as stage 1
XMng4 x4 en gr gnd sg13_lv_nmos w=8.0u l=0.13u ; as stage 1
* stage 5: n5 = NAND(n4, en)
XMpi5 n5 n4 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; as stage 1
XMpg5 n5 en vr vdd sg13_lv_pmos w=0.5u l=0.13u ; as stage 1
XMni5 n5 n4 x5 gnd sg13_lv_nmos w=1.3u l=0.13u ; as stage 1
XMng5 x5 en gr gnd sg13_lv_nmos w=8.0u l=0.13u ; as stage 1
* stage 6: n6 = NAND(n5, en)
XMpi6 n6 n5 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; as stage 1
XMpg6 n6 en vr vdd sg13_lv_pmos w=0.5u l=0.13u ; as stage 1
XMni6 n6 n5 x6 gnd sg13_lv_nmos w=1.3u l=0.13u ; as stage 1
XMng6 x6 en gr gnd sg13_lv_nmos w=8.0u l=0.13u ; as stage 1
* stage 7: n7 = NAND(n6, en)
XMpi7 n7 n6 vr vdd sg13_lv_pmos w=1.62u l=0.13u ; as stage 1
XMpg7 n7 en vr vdd sg13_lv_pmos w=0.5u l=0.13u ; as stage 1
XMni7 n7 n6 x7 gnd sg13_lv_nmos w=1.3u l=0.13u ; as stage 1
XMng7 x7 en gr gnd sg13_lv_nmos w=8.0u l=0.13u ; as stage 1
* --- tap buffers, equal in both rings: ~10 fF of arbiter inputs and ~3 fF of wire a tap ---
XMbn1 t1 n1 gnd gnd sg13_lv_nmos w=1u l=0.13u ; 1 um / 2 um: ~35 ps edges into a tap's ~15 fF, ~4 fF on the stage node
XMbp1 t1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2:1 P/N for equal rise and fall
XMbn2 t2 n2 gnd gnd sg13_lv_nmos w=1u l=0.13u ; as t1
XMbp2 t2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as t1
XMbn3 t3 n3 gnd gnd sg13_lv_nmos w=1u l=0.13u ; as t1
XMbp3 t3 n3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as t1
XMbn4 t4 n4 gnd gnd sg13_lv_nmos w=1u l=0.13u ; as t1
XMbp4 t4 n4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as t1
XMbn5 t5 n5 gnd gnd sg13_lv_nmos w=1u l=0.13u ; as t1
XMbp5 t5 n5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as t1
XMbn6 t6 n6 gnd gnd sg13_lv_nmos w=1u l=0.13u ; as t1
XMbp6 t6 n6 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as t1
XMbn7 t7 n7 gnd gnd sg13_lv_nmos w=1u l=0.13u ; as t1
XMbp7 t7 n7 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as t1
* --- estimated wire loads ---
Ccw_n1 n1 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_n2 n2 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_n3 n3 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_n4 n4 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_n5 n5 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_n6 n6 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_n7 n7 gnd 1.5f ; estimated wire load: stage to next stage and buffer, ~10 um
Ccw_t1 t1 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_t2 t2 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_t3 t3 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_t4 t4 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_t5 t5 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_t6 t6 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_t7 t7 gnd 3f ; estimated wire load: tap to its two arbiters, ~20 um
Ccw_vr vr gnd 5f ; estimated wire load: header rail along the seven stages, ~35 um
Ccw_gr gr gnd 5f ; estimated wire load: footer rail along the seven stages, ~35 um
.ends ring_slow
