* ring_slow: the slow ring of the Vernier TDC, seven stages, t_s ~ 55 ps a stage-edge at typ.
*
* Ports: start (lead_t for ring_slow, lag_t for ring_fast), en (high runs the ring; low forces n2..n7
* high and stops it; the logic's reset), run (high: the taps follow the ring; low: every tap driver
* floats and holds its level, the freeze at edgedet), smp (the other ring's start: ring_slow gets lag_t,
* ring_fast lead_t, so lead_t and lag_t carry equal loads; the level gives them prelogic's lag and lead), ibias (nominal 50 uA into the diode Mdn; in
* the level the two rings share the TDC's one 50 uA, 25 uA each), t1..t7 (taps to the arbiters), r1, r2
* (raw taps NOT n1, NOT n2 to the lap counters: never muxed, never frozen), ph (the half-lap bit, input),
* hs, hf (the half-lap race's inputs), clr, clrb (the tap arbiters' clear, from smp), vdd, gnd.
*
* Half-lap bit (input ph, from an arbiter_a in the level that races ring_slow's hs against ring_fast's
* hf). hs = n1 . NOT n7 rises at stage-edge 8 and falls at 14 (low at rest); hf rises at stage-edge 1 and
* stays high until start falls. The race gives ph = 1 when the slow ring passed its stage-edge 8 before
* the fast ring passed its stage-edge 1, i.e. lag entered with the slow ring in the second half of its
* lap (t_in mod T_s above 7 t_s, less the first stages' difference). The arbiter holds ph while hf is
* high: the whole conversion. The taps' muxes then pass n_k instead of NOT n_k: the slow taps are inverted,
* so each arbiter compares the fast ring's stage-edge e with the slow ring's stage-edge e + 7, and the
* gap the fast ring has to close is always under half a lap (the arbiters' range: an arbiter lets go
* half a lap after its decision). ring_fast's ph is tied low; its hs and ring_slow's hf are load twins,
* and so is ring_fast's clear driver.
* clr = NOT (smp delayed by three inverters): in ring_slow it holds the tap arbiters cleared until
* ~50 ps after lag_t rises, before the fast ring's first tap edge (~80 ps), and from lag_t's fall on.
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
* Tap cell k (the same in both rings, so both rings' nodes carry equal fixed loads): u_k = NOT n_k (small
* inverter); a mux m_k = ph ? u_k : n_k (two transmission gates); two tapering inverters and a tri-state
* inverter t_k = NOT m_k enabled by run. The ph = 1 path has one more small inverter than the ph = 0 path (the decoded t_in of
* the second half-laps carries that delay difference). u_1, u_2 are the raw taps r1, r2 to the counters (nets r1, r2).
* Devices: 47 ring and bias MOSFETs, 98 in the tap cells, 10 in the controls, 18 in the half-lap detectors.
.subckt ring_slow start en run smp ph ibias t1 t2 t3 t4 t5 t6 t7 r1 r2 hs hf clr clrb vdd gnd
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
* --- controls: half-lap detectors, mux selects, freeze, arbiters' clear ---
* half-lap detectors (both rings alike; the level's ph arbiter races ring_slow's hs against ring_fast's hf)
XMh0n h1 n1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; h1 = NOT n1 for the detectors only: r1 carries the counters' unequal loads
XMh0p h1 n1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; (hs and hf taken from r1 raced 30 ps apart)
XMs1n hs h1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; hs = NOR(h1, n7) = n1 . NOT n7: high over stage-edges 8..13 only
XMs2n hs n7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; (low at rest, where n1 = n7 = 1): one gate after h1
XMs1p hsx h1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; series PMOS pair, 2 um each for a rising edge as fast as the NMOS
XMs2p hs n7 hsx vdd sg13_lv_pmos w=2.0u l=0.13u ;
XMf1n hfa h1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; hfa = NOR(h1, hfk): falls when h1 rises (stage-edge 1); a set-reset latch with
XMf2n hfa hfk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; hfk = NOR(hfa, NOT start) holds it low until start falls
XMf1p hfx h1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; series PMOS pair
XMf2p hfa hfk hfx vdd sg13_lv_pmos w=1.0u l=0.13u ;
XMg1n hfk hfa gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; hfk: small, it only holds the latch
XMg2n hfk stb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ;
XMg1p hgx hfa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ;
XMg2p hfk stb hgx vdd sg13_lv_pmos w=0.6u l=0.13u ;
XMg3n stb start gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; NOT start, minimum (one more small load on start, in both rings)
XMg3p stb start vdd vdd sg13_lv_pmos w=0.6u l=0.13u ;
XMh2n hf hfa gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; hf = NOT hfa: two gates after h1 against hs's one (h1 carries the same
XMh2p hf hfa vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; loads in both rings), so the race's bias of one gate falls on the safe side (ph = 1 early)
XMpbn phb ph gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; ph inverted for the transmission gates (14 gates, ~8 fF)
XMpbp phb ph vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; 2:1 P/N
XMrbn runb run gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; run inverted for the tri-state pull-ups (7 x 4 um, ~30 fF)
XMrbp runb run vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; 2:1 P/N
XMc1n cs1 smp gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; clear driver stage 1: ~3 fF on smp (matched by the twin on the other start)
XMc1p cs1 smp vdd vdd sg13_lv_pmos w=2.0u l=0.13u ;
XMc2n clrb cs1 gnd gnd sg13_lv_nmos w=4.0u l=0.13u ; clrb: 14 arbiters' clear gates (~30 fF), the clr driver and the wire; 2/4 um released the clear ~190 ps after smp
XMc2p clrb cs1 vdd vdd sg13_lv_pmos w=8.0u l=0.13u ;
XMc3n clr clrb gnd gnd sg13_lv_nmos w=4.0u l=0.13u ; clr: 14 arbiters' clear gates (~25 fF) and the wire
XMc3p clr clrb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ;
* --- tap cells: u = NOT n, m = ph ? u : n, t = NOT m while run (floats and holds while run is low) ---
XMun1 r1 n1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; small inverter: ~1.5 fF on the stage node
XMup1 r1 n1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; 2:1 P/N
XMt0n1 m1 phb n1 gnd sg13_lv_nmos w=0.3u l=0.13u ; ph = 0: passes n (tap = NOT n, as the taps of the first cut); minimum gates
XMt0p1 m1 ph n1 vdd sg13_lv_pmos w=0.6u l=0.13u ; 
XMt1n1 m1 ph r1 gnd sg13_lv_nmos w=0.3u l=0.13u ; ph = 1: passes u (tap = n: the slow taps inverted, a half-lap shift)
XMt1p1 m1 phb r1 vdd sg13_lv_pmos w=0.6u l=0.13u ; 
XMb1n1 b11 m1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; second-stage buffers: m carries only a 0.5 um inverter, so the transmission gates stay small
XMb1p1 b11 m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; 2:1 P/N
XMb2n1 b21 b11 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; taper x2 toward the driver
XMb2p1 b21 b11 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ;
XMon1 xo1 b21 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; tri-state driver: signal device at the rail, run device at the output (with the signal device at the output the frozen taps drifted: its switching source node shared charge with the tap); 2/4 um stacks act as the first cut's 1/2 um buffer
XMoe1 t1 run xo1 gnd sg13_lv_nmos w=2.0u l=0.13u ; run device at the output: off isolates the tap
XMop1 yo1 b21 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; 
XMoq1 t1 runb yo1 vdd sg13_lv_pmos w=4.0u l=0.13u ; 
XMun2 r2 n2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMup2 r2 n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; as tap 1
XMt0n2 m2 phb n2 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt0p2 m2 ph n2 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMt1n2 m2 ph r2 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt1p2 m2 phb r2 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMb1n2 b12 m2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMb1p2 b12 m2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMb2n2 b22 b12 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; as tap 1
XMb2p2 b22 b12 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon2 xo2 b22 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMoe2 t2 run xo2 gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMop2 yo2 b22 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMoq2 t2 runb yo2 vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMun3 u3 n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMup3 u3 n3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; as tap 1
XMt0n3 m3 phb n3 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt0p3 m3 ph n3 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMt1n3 m3 ph u3 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt1p3 m3 phb u3 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMb1n3 b13 m3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMb1p3 b13 m3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMb2n3 b23 b13 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; as tap 1
XMb2p3 b23 b13 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon3 xo3 b23 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMoe3 t3 run xo3 gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMop3 yo3 b23 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMoq3 t3 runb yo3 vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMun4 u4 n4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMup4 u4 n4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; as tap 1
XMt0n4 m4 phb n4 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt0p4 m4 ph n4 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMt1n4 m4 ph u4 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt1p4 m4 phb u4 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMb1n4 b14 m4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMb1p4 b14 m4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMb2n4 b24 b14 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; as tap 1
XMb2p4 b24 b14 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon4 xo4 b24 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMoe4 t4 run xo4 gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMop4 yo4 b24 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMoq4 t4 runb yo4 vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMun5 u5 n5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMup5 u5 n5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; as tap 1
XMt0n5 m5 phb n5 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt0p5 m5 ph n5 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMt1n5 m5 ph u5 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt1p5 m5 phb u5 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMb1n5 b15 m5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMb1p5 b15 m5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMb2n5 b25 b15 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; as tap 1
XMb2p5 b25 b15 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon5 xo5 b25 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMoe5 t5 run xo5 gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMop5 yo5 b25 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMoq5 t5 runb yo5 vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMun6 u6 n6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMup6 u6 n6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; as tap 1
XMt0n6 m6 phb n6 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt0p6 m6 ph n6 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMt1n6 m6 ph u6 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt1p6 m6 phb u6 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMb1n6 b16 m6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMb1p6 b16 m6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMb2n6 b26 b16 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; as tap 1
XMb2p6 b26 b16 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon6 xo6 b26 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMoe6 t6 run xo6 gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMop6 yo6 b26 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMoq6 t6 runb yo6 vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMun7 u7 n7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMup7 u7 n7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; as tap 1
XMt0n7 m7 phb n7 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt0p7 m7 ph n7 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMt1n7 m7 ph u7 gnd sg13_lv_nmos w=0.3u l=0.13u ; as tap 1
XMt1p7 m7 phb u7 vdd sg13_lv_pmos w=0.6u l=0.13u ; as tap 1
XMb1n7 b17 m7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as tap 1
XMb1p7 b17 m7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMb2n7 b27 b17 gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; as tap 1
XMb2p7 b27 b17 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMon7 xo7 b27 gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMoe7 t7 run xo7 gnd sg13_lv_nmos w=2.0u l=0.13u ; as tap 1
XMop7 yo7 b27 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
XMoq7 t7 runb yo7 vdd sg13_lv_pmos w=4.0u l=0.13u ; as tap 1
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
Ccw_ph ph gnd 4f ; estimated wire load: ph to 14 transmission gates and the hold bank, ~30 um
Ccw_h1 h1 gnd 1f ; estimated wire load: h1 to two gates, ~5 um
Ccw_hs hs gnd 2f ; estimated wire load: hs to the ph arbiter, ~15 um
Ccw_hf hf gnd 2f ; estimated wire load: hf to the ph arbiter, ~15 um
Ccw_clr clr gnd 8f ; estimated wire load: clr to 14 arbiters, ~60 um
Ccw_clrb clrb gnd 8f ; estimated wire load: clrb to 14 arbiters, ~60 um
Ccw_run runb gnd 3f ; estimated wire load: runb along seven tap cells, ~20 um
.ends ring_slow
