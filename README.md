# mill-vernier

mill-vernier is an integer-N all-digital PLL for a memory PHY whose clock is forwarded with the data. It takes a
100 MHz reference and gives 2.4, 2.8 or 3.2 GHz (N = 24, 28, 32) on IHP SG13G2, from 1.2 V CMOS and 1.5 V HBT
supplies over -40 to 125 C. The phase detector is a Vernier-ring time-to-digital converter with a replica-trimmed
2x time amplifier for a narrow mode, the mode the IP locks in. The oscillator is a three-stage npn13G2 CML ring
tuned by a switched-capacitor band bank and a fine current DAC. The loop filter is SystemVerilog clocked at the reference. The analog blocks are hand-written ngspice
subcircuits of the kit's devices and standard cells.

This revision is not signed off: `signoff run` ends SIGNOFF OPEN (CI run of commit d35ca49, 18 of 26 spec items
passed). Section 6 and `signoff/pending` list what is open.

## 1. Block diagram

```
ref_in -> refbuf -> ref ------------------------------------------------------------> logic clock
                     |
div ----------> prelogic (pulsed sampling flops, sign arbiter, lead/lag mux, reset) -> time_amp (x2 narrow, x1 middle)
                     -> ring_start (fast ring starts four slow stages after lag)
                     -> ring_slow / ring_fast (7 stages, inverter into rppd) -> 14 tap arbiters -> th
                     -> ring_counter (slow Gray lap count; both lap counts in cal)
                     -> tdc_ctl (phase samplers at lag, window choice, arming, edgedet -> tdc_en -> done)
                     |   ta_replica + time_amp copy + arbiter -> ta_up
logic (rtl/, clk = ref): tdc_capture (on tdc_en) -> tdc_calc (read register, decode) -> dlf -> dsm2 -> fine[7:0]
                     |   lap_count, ta_trim, band_search, gain_norm, band_track, lock_detect,   band[5:0]
                     |   sequencer, regs (register bus)
bias -> band_dac (switch drivers), fine_dac -> dco_ring (3 CML stages, capacitor bank, vcc) --+--> outbuf -> clk_out (CMOS)
                                                             +--> cml_div4 -> cmos_div678 -> div
```

The loop delay is d = 4 reference cycles (read register at k+1, e at k+2, fine code at k+3, divider edge at k+4),
and the filter gains are Kp = 0.118 and Ki = 0.0016 a cycle for that delay.

## 2. TDC word

The TDC level (`spice/tdc.sp`, 1,280 MOSFETs with the kit cells expanded, `tdc_core.device_count`) hands the logic
the word below. At lag the slow ring's seven node buffers are sampled, which gives the slow ring's position P in
stage-edges since its start. P picks a pair of slow stage-edges for every tap, so that the fast ring, started four
slow stages after lag, catches up within 14 of its stage-edges. The logic captures the word on the rising edge of
tdc_en and toggles its valid bit. The word must be settled before tdc_en rises and must hold 0.2 ns after it.

| bits | meaning |
|---|---|
| th[e-1], e = 1..14 | 1 when fast stage-edge e came before the slow stage-edge it races, held to the next arming |
| nfb[4:0], ncb[1:0] | the slow ring's node buffers u1..u7 (u = NOT n) sampled at lag, giving the position p (0-13) |
| nfa[1:0] | slow lap count at the lag sample, Gray, stepping at slow stage-edges 6 and 20 |
| sgn | 1 when ref came first |
| maxf | lag sampled at P = 29 or later, or a third lap count (no div edge), off in cal |
| ls[4:0], lf[4:0] | slow and fast Gray lap counts on their own pins while cal is high |
| nca[4:0], nfa[4:2], ncb[4:2] | not used by the decode |

With P = p + 14 (laps - [p >= 6]), P0 = P rounded down to odd, q = P0 + 3 and n the first flag, `rtl/tdc_calc.sv`
decodes t_in = (q - 4) t_s + (n - 1) R, with t_s = R + T_f/14 from the calibration, in signed 11-bit units of R/2.
A saturated sample reads as the edge of the linear range (1.28 ns) with its sign.

## 3. Logic and registers

The logic runs at the reference clock. After reset the sequencer stays in IDLE, where the loop runs on the preset
ports (the loop benches use this). A write of START to CTRL runs the calibration and lock sequence below. Times are
reference cycles of 10 ns, from the logic bench and the Icarus benches of `tests/test_logic_cal.py`.

| code | state | what runs | ends | limit |
|---|---|---|---|---|
| 0 | IDLE | preset closed loop | START | none |
| 1 | BIAS | loop open, band 32, fine 128 | 50 cycles | 50 |
| 2 | RING_CAL | rings free-running (cal high), lap sums over 128 periods; time-amplifier trim with chop 0, then chop 1, mean applied | laps, trim and R done | 400, else ERROR 1 |
| 3 | BAND_SEARCH | band bisection from band 14, 27 or 38 (N = 24, 28, 32), band b against b+1, 8-bit fine search; a fine result within 10% of an end steps the band | done, also at band 63 or 0 when no band reaches N x 100 MHz | 600, else ERROR 2, also for a measurement without a usable sample |
| 4 | GAIN_NORM | drift at three points below the lock point, each the median of three segments that end before max, divided by the cycles counted; G, alpha, beta, band step | done | 800, else ERROR 3 |
| 5 | ACQUIRE | closed loop with the measured gains, integrator preset to the fine result | 16 samples within the loss window | 1000-cycle lock timer |
| 6 | NARROW | ta_en follows NARROW_EN, lock detector restarted | 64 samples within 20 ps | lock timer |
| 7 | LOCKED | band tracking (TRACK) | loss of lock | none |
| 8 | LOST | loss of lock with RELOCK low | START | none |
| 9 | ERROR | loop open, integrator held | START or reset | none |

A lock timer that expires returns to BAND_SEARCH and sets TIMEOUT, and the fourth expiry in a row ends in ERROR 4.
Loss of lock is four cycles of a saturated sample or of no valid toggle, or 16 samples beyond 100 ps. A new N in
any state from BAND_SEARCH on returns to BAND_SEARCH with the ring calibration kept.

The calibration blocks (ta_trim, lap_count, band_search and gain_norm) take their clock through the kit's clock
gate cell (sg13g2_lgcp_1), which is closed from ACQUIRE to LOST, because they are idle there. Every way out of
those states changes the state at the edge that starts the block, so the block's clock runs again when it is
needed.

The register block sits on a synchronous bus at the reference clock (reg_addr[3:0], reg_wdata[15:0], reg_we,
reg_rdata[15:0]). A write takes effect at the rising edge where reg_we is high, and read data follows reg_addr in
the same cycle. The registers are listed below.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | ID | RO | 0x4D01 | identifier |
| 0x1 | CTRL | RW | 0x0078 | [0] START (reads 0), [1] MANUAL, [3:2] NSEL (0: N = 24, 1: 28, 2: 32, 3 refused), [4] NARROW_EN, [5] RELOCK, [6] TRACK |
| 0x2 | STATUS | RO, W1C | 0x0000 | [3:0] state, [4] LOCKED, [5] LOSS (W1C), [6] N_REFUSED (W1C), [7] ERROR, [10:8] ERR_CODE, [11] TA_CLAMP, [12] NARROW, [13] TIMEOUT (W1C) |
| 0x3 | BAND | RO | 0x0000 | [5:0] band now, [13:8] band found |
| 0x4 | FINE | RO | 0x0000 | [7:0] fine code now, [15:8] fine code found |
| 0x5 | TDC_STEP | RO | 0x0A00 | R in ps, Q8.8 |
| 0x6 | GAIN | RO | 0x0000 | [7:0] ALPHA_M, [12:8] ALPHA_S |
| 0x7 | TA_CAL | RO | 0x0000 | [5:0] trim code applied, [13:8] code at the end of chop 0, [14] TA_CLAMP, [15] done |
| 0x8 | LOCK_CFG | RW | 0x1404 | [5:0] lock window, [13:8] loss window, in R/2 codes, written by the calibration |
| 0x9 | PHASE | RO | 0x0000 | last phase error e in R/2 codes, sign-extended |
| 0xA | GAIN_BETA | RO | 0x0000 | [7:0] BETA_M, [12:8] BETA_S |
| 0xB | TF_R | RO | 0x0000 | T_f/R, Q8.8 |
| 0xC | BAND_STEP | RO | 0x0000 | band step in fine LSB, Q8.8 |

An NSEL of 3 is refused: N keeps its value and N_REFUSED is set. ERR_CODE is 1 for the ring calibration, 2 for a
band search that gets no usable sample or passes its limit, 3 for the gain normalisation and 4 for no lock after
four lock timers.

The band search does not flag a DCO that cannot reach N x 100 MHz. It ends done at band 63 when the DCO is too slow
and at band 0 when it is too fast, and the error comes from a later state. Far outside the range the gain
normalisation fails and ERR_CODE is 3. Near the range's edge the gain normalisation can pass and the loop then
fails to lock, so the lock timers send it back to the band search, and the sequence ends with TIMEOUT set and
ERR_CODE 2, 3 or 4. A found band of 63 or 0 in BAND with any of these codes points to a DCO out of range.

The bring-up code in `c/` (`make bringup`) checks ID, writes CTRL with START, NARROW_EN, RELOCK, TRACK and the N
select, and polls STATUS through a read and a write callback.

## 4. Results

Every figure names the run that made it. All runs are of 2026-12-20 and 2026-12-21 on this repository's schematics.
"standalone" means `CORNER=c [TEMP=t] [SEED=k] PYTHONPATH=. python3 benches/X.py`, one ngspice thread, on a machine
shared with other runs.

Table 1 gives the block figures.

| block | figure | typ | slow | fast | target | run |
|---|---|---|---|---|---|---|
| DCO | lowest / highest frequency, GHz | 1.791 / 4.208 (27 C); 1.788 / 4.241 (-40); 1.807 / 4.210 (125) | 1.435 / 3.592 (-40); 1.460 / 3.529 (125) | 2.283 / 5.035 (-40); 2.298 / 5.122 (125) | <= 2.4 / >= 3.2 | dco standalone, switched-capacitor bands |
| DCO | least overlap of adjacent bands, % | 70.6 (27), 71.1 (-40), 70.5 (125) | 67.3 (-40), 68.3 (125) | 74.4 (-40), 75.4 (125) | >= 25 | same |
| DCO | band step, smallest to largest, % | 0.43-1.78 (27) | 0.70-1.89 (-40) | 0.10-1.67 (-40) | | same |
| DCO | power, mW | 7.38 | 4.30 (-40) to 7.60 (125) | 7.98 (-40) to 12.91 (125) | <= 8 (typ) | same |
| DCO | drift at band 32, fine 128, -40 to 125 C | -0.066% of f | | | band tracking | dco standalone --drift |
| cml_div4 + cmos_div678 | wrong periods and restarts over /6, /7, /8 at 1.85-4.1 GHz | 0 | 0 | 0 | 0 | div standalone (DCO-buffer source), on the switched-capacitor DCO |
| cml_div4 / cmos_div678 | power, mW | 1.900 / 0.322 | 1.990 / 0.279 | 1.809 / 0.386 | <= 3 / <= 0.5 | same |
| cml_div4 + cmos_div678 | delay, input to div, ps | 845.2 | 1123.7 | 646.5 | | same |
| refbuf | 10-90% edge, ps | 39.3 | 55.2 | 28.5 | < 60 | div standalone (typ); first session (slow, fast) |
| outbuf | duty at 3.2 GHz into 100 fF, %; power, mW | 47.86; 1.840 | 52.4; 1.51 | 49.8; 2.25 | 50 +/- 5; <= 2.5 | div standalone (typ); first session (slow, fast) |
| bias | output current, uA; power, mW | 47.6; 0.286 | 55.8; 0.320 | 44.3; 0.280 | 50 +/- 20%; <= 0.4 | div standalone |
| time_amp (attempt 3) | segment gains after trim, no mismatch | 1.953-2.012 | 1.980-2.044 | 1.916-2.036 | 1.85-2.15 | tdc_ta standalone |
| time_amp (attempt 3) | segment gains, seeds 1-10 at each corner | 1 of 210 outside, 1.849-2.140 | | | 1.85-2.15 | CI run of commit 5214d58 (replica of 99 MOSFETs), 30 runs |
| time_amp (attempt 3) | offset, seeds 1-10 at each corner, ps | -16.64 to +6.27, 21 of 30 beyond 2 | | | +/-2 | same |
| time_amp + replica | power, mW | 0.443 | 0.318 | 0.614 | <= 0.4 | tdc_ta standalone, replica of 99 MOSFETs |
| TDC | R, ps | 11.97 | 12.87 | 10.82 | 7-14 | CI run of commit 5214d58 (signoff run) |
| TDC | R from lap counts against direct, % | 0.15 | 0.07 | 0.02 | <= 3 | same |
| TDC | wrong conversions of the fixed set | 9 of 44 | 16 of 36 | 3 of 44 | 0 | same |
| TDC | largest jump across the slow lap count's steps, steps R | 1.96 | 6.27 | 1.00 | <= 1 | same |
| TDC | latest tdc_en after ref, ns | 4.76 | 6.55 (no div edge) | 3.56 | <= 6.5 | same |
| TDC | least hold of the word after tdc_en, ps | 1,574 | 2,250 | 2,378 | >= 200 | same |
| TDC | front-end offset without mismatch, ps | -0.16 | -0.16 | -0.16 | | same, 7-step bisection |
| TDC | front-end offset, seeds 1-10, ps | -2.66 to +0.78 | | | | loop standalone (offsets of the loop bench) |
| TDC | MOSFETs, kit cells expanded | 1,280 | | | <= 1,500 | tdc_core.device_count |
| logic | setup slack at 100 MHz, ns (slow with a 1.05 late derate) | +1.68 | +0.53 | +2.30 | >= 0 | make -C rtl synth timing (Yosys netlist, OpenSTA, ideal clocks), whole logic, commit d35ca49 |
| logic | hold slack, ns | +0.03 | +0.05 | +0.02 | >= 0 | same |
| logic | clock gate enable setup / hold, ns | +8.77 / +0.29 | +7.99 / +0.46 | +9.17 / +0.19 | >= 0 | same |
| logic | area at the typical Liberty, um^2 | 288,285 | | | | same |
| logic | power in lock, mW | 5.04 | | | | benches/logic_power.py, the lock of the logic bench's cold start at N = 32 replayed on the netlist (loop bench at typ, CI run of commit d35ca49) |

The benches rewritten for time give the figures of their old form within the accuracy each states. The dco bench in
plain decks (50 steps a period of each deck's fastest code) gave a lowest frequency of 2.0965 GHz (fast), a highest
of 3.623 GHz (slow) and a least overlap of 70.25% in the CI run of commit 5214d58, against 2.099 GHz, 3.621 GHz and
70.8% from the old bench, whose time step read codes 0.2-0.5% high (doc/failures.md). The div bench in one deck a
corner gave figures identical to the old bench at typ. The time-amplifier bench in one ngspice process a sample
trims within one code of the old bench (typ 21, slow 47, fast 14). The model bench in plain decks gives bandwidth
and jitter within 2% of its old form on the same R.

Table 2 gives the phase-domain model's figures (`model/`, bench `model`). R, T_f/R and K_DCO at the 3.2 GHz code are
measured on each corner's transistors by the bench itself, and the DCO noise comes from its impulse sensitivity
(20 kicks of 1 fC in one transient) and .noise at the cycle's bias points. The DCO noise and so the jitter are
estimates. The lock time is the step form's cold start, which runs the RTL's blocks state by state, and the row
takes the largest of N = 24, 28 and 32. The figures are from standalone runs of the bench on this revision
(2026-12-21), 161, 276 and 269 s of bench time at typ, slow and fast.

| figure | typ | slow | fast | target |
|---|---|---|---|---|
| R, ps; T_f/R | 11.973; 54.96 | 12.870; 67.81 | 10.826; 47.14 | |
| band, fine at 3.2 GHz; K_fine, kHz/LSB; band step, % | 40, 107.62; 701.3; 1.444 | 55, 105.69; 595.6; 1.087 | 23, 105.82; 860.7; 1.369 | |
| closed-loop bandwidth, MHz | 3.934 | 3.971 | 3.930 | 3-5 |
| peaking, dB | 0.883 | 0.885 | 0.881 | <= 2 |
| rms jitter at 3.2 GHz, 10 kHz-50 MHz, ps (estimate) | 4.23 | 3.62 | 4.70 | <= 8 (stretch 6) |
| of which TDC / DCO quantisation / dither / DCO noise, ps | 1.11 / 0.006 / 0.60 / 4.04 | 1.20 / 0.005 / 0.51 / 3.37 | 1.00 / 0.008 / 0.73 / 4.53 | |
| DCO L(1 MHz) free-running, dBc/Hz (estimate) | -86.0 | -87.6 | -85.0 | <= -83 |
| lock time from cold start at N = 24 / 28 / 32, us (step form) | 10.47 / 11.13 / 12.75 | 10.88 / 12.38 / 12.30 | 11.34 / 11.77 / 13.47 | <= 15 |

Before the switched-capacitor bands, 3.2 GHz needed band 26, 50 and 10 of the latch-share DCO, and its L(1 MHz) of
-81.7, -85.5 and -76.7 dBc/Hz gave 6.73, 4.44 and 11.89 ps. The step form then followed the sequencer's first
description and gave 7.75, 8.46 and 7.98 us, 40% short of the RTL. It now agrees with the logic bench's nine cold
starts within 0.3% (`tests/test_model_sequence.py`). `doc/plots/phase_noise_typ.png` shows the phase noise by
source at typ from the run above.

Table 3 gives the logic bench (`benches/logic.py`, cocotb 2.1 on Icarus). It closes the logic's loops around the
behavioural TDC and a DCO and divider whose frequency comes from `model/plant.py`, with the divider's restart as
cmos_div678 makes it (first div edge 20 DCO periods, a random /4 phase and 810 ps after the release). The plants are
the typ, slow and fast corners, with R and T_f/R of the rebuilt TDC level (`tdc_core.measure_r`, standalone). The C
bring-up code drives the cold starts, the error case, the reserved N and the N changes through register callbacks.
Beyond +/-1.28 ns the bench takes every sample as saturated with the sign of the phase error (section 6).

| case | passes when |
|---|---|
| reset, register_reset | no x or z on any output after reset; every register reads its reset value |
| cold_start_n24, _n28, _n32 | the bring-up code returns locked within 15 us, phase error within 20 ps over 64 cycles, DCO within 0.2% of N x 100 MHz |
| band_search_0, _0p5, _0p9, _1p0 | targets 0, 0.5, 0.9 and 1.0 band steps above a band lock with a fine code inside 26-229 |
| gain_norm | over five restart-phase seeds and K_fine/f from 1.07e-4 to 4.92e-4, Kp and Ki within 5% of 0.118 and 0.0016, bandwidth 3-5 MHz |
| loop_delay | the first div edge moved by a reference step comes d = 4 cycles later |
| stopped_divider | locked falls at most 4 cycles after the first saturated sample |
| relock, n_change | lock again within 15 us after a stopped divider and after each new N |
| temperature_ramp | lock held over -40 to 125 C and back with a -4.61% drift (the first DCO's, since the present DCO's -0.066% never steps a band), phase within 20 ps |
| narrow_mode | ta_en follows NARROW_EN in lock, lock held |
| cal_error | rings that never stop or never run end in a flagged ERROR and no lock |
| reserved_n | NSEL = 3 is refused and flagged, lock held |
| acquire_phases | from 20 start phases of -4.75 to +4.75 ns at N = 32, lock within 10 us each |

All cases run on the typ plant, and the cold starts and acquire_phases also on the slow and fast plants (27 cases).
All 27 pass in a standalone run of the bench on this revision (119 s, 121 s of CPU), with the plants of the
switched-capacitor DCO (3.2 GHz in band 40, 55 and 23 at typ, slow and fast). The cold starts lock in 10.06,
10.66 and 12.75 us at typ (N = 24, 28, 32), 10.62, 12.69 and 12.59 us at slow and 11.51, 11.83 and 13.50 us at
fast. With the planted fault
`tests/faults/loss_of_lock_late.patch` applied to a copy, stopped_divider and relock fail (failures = 2).

Table 4 gives the loop bench's figures, from standalone runs of the whole bench on this revision (`CORNER=c
PYTHONPATH=. python3 benches/loop.py`, 2026-12-21). The settling run starts 52 ps off in phase with the integrator
at the fitted lock code, carries the time amplifier in narrow mode from cycle 1 on (its trim code found at the
corner without mismatch), judges lock over cycles 10-19 and takes the 100 ps step at cycle 20. The transistor run
keeps middle mode and carries the step for 10 cycles. The static error adds to the settling run's mean the seed
whose front-end and amplifier offsets, added with their signs, are largest in magnitude (seeds 1-10, the
amplifier trimmed by its own replica).

| figure | typ | slow | fast |
|---|---|---|---|
| settling run (narrow, trim code): start, ps; locked over cycles 10-19 | -52.67; 1 (within 9.21 ps) | -51.96; 1 (within 10.23 ps) | -52.11; 1 (within 12.66 ps) |
| settling run's mean over cycles 10-19, ps; trim code | +1.175; 21 | +4.325; 47 | -0.837; 14 |
| worst seed (10): front end + amplifier, ps | -1.41 - 14.719 | -1.41 - 16.637 | -1.09 - 11.735 |
| static_phase_error_ps | -14.951 | -13.718 | -13.665 |
| step_error_pct against the model in narrow mode | 6.853 | 17.446 | 6.281 |
| transistor run (middle): start, ps; divider periods of 32; sign of the correction | +0.07; right; right | +0.30; right; right | 0.00; right; right |
| power_mw (analog over the transistor run + logic from the lock activity) | 17.59 (12.56 + 5.04) | 17.42 (12.38 + 5.04) | 18.67 (13.63 + 5.04) |
| locked | 1 | 1 | 1 |
| settling run / transistor run with its align, s | 655 / 815 | 601 / 760 | 594 / 884 |

The amplifier's seed 10 sets the static figure at every corner. The amplifier sits behind the sign mux and sees
|t_in|, so its offset acts on the size of a reading on both sides of zero. The sum with signs is the bench's
definition and the larger figure. In middle mode (the second landing's settling runs) the static errors were
+2.58, +7.30 and -8.34 ps and the step errors 20.7, 32.8 and 7.7%, from the TDC's misreads of small inputs, which
the doubled input of narrow mode moves out of the way. `make loop-full` (the whole 40-cycle transistor deck at
typ, middle mode, on the latch-share DCO) locked within 16.02 ps with a static error of +12.30 ps and a step error
of 5.49% in the second landing and has not run on this revision.

Table 4a gives the power at 3.2 GHz by block at typ. The analog blocks come from their benches at typ and the TDC
from the difference to the transistor run's total. The logic's share comes from OpenSTA at the typical Liberty on
the Yosys netlist with the activity of the logic bench's cold start at N = 32 replayed from lock on, with four
calibration blocks clock-gated (run build/P_power, whose total was 4.59 mW against 5.04 mW in the loop bench's run).

| block | mW | run |
|---|---|---|
| DCO (ring, band switch drivers, fine DAC, buffers) | 7.38 | dco standalone |
| cml_div4 / cmos_div678 | 1.90 / 0.32 | div standalone |
| outbuf | 1.84 | div standalone |
| bias, refbuf | 0.29, 0.03 | div standalone |
| time amplifier and replica | 0.44 | tdc_ta standalone |
| rest of the TDC (by difference) | 0.36 | loop standalone |
| analog, total over the transistor run | 12.56 | loop standalone |
| logic: filter and dither / sequencer, lock and band tracking / tdc_calc and capture / registers / gated calibration blocks / other | 1.42 / 2.08 / 0.57 / 0.13 / 0.06 / 0.32 | logic_power standalone |
| logic, total in the loop bench | 5.04 | loop standalone |
| total | 17.59 | loop standalone |

Table 5 gives the shortest benches at the specification's crossings, each run once standalone on 2026-12-21 with
the overrides of `millv/ngspice.py` (MOS, PASSIVES, VDD, VCC with CORNER and TEMP). The passives crossings keep the
named corner's transistors, supplies and temperature and move res, cap and hbt to the other extreme. The div
figures at the first two crossings are from the third session's runs.

| bench | ss, -40 C | ff, 125 C, 1.14 / 1.425 V | ss, bcs passives, 125 C | ff, wcs passives, -40 C |
|---|---|---|---|---|
| dco (switched-capacitor bands): lowest / highest GHz, least overlap | 1.435 / 3.592, 67.3% | 2.303 / 4.878, 75.2% | 2.279 / 4.713, 74.4% | 1.465 / 3.799, 70.2% |
| tdc_ta without mismatch: segment gains, offset | exit 1 (a race deck's operating point) | exit 1 (race window too short) | 1.931-1.978, -0.155 ps, trim at code 63 | 1.913-2.034, -0.104 ps |
| tdc, rebuilt level: R, lap error, wrong conversions, latest tdc_en | 14.58 ps, 0.54%, 18 of 36, 5.83 ns | 10.38 ps, 0.10%, 14 of 44, 4.76 ns | 10.47 ps, 0.11%, 20 of 36, 6.50 ns | 13.16 ps, 0.19%, 8 of 44, 3.68 ns |
| div: wrong periods and restarts; bias current | stops above 3.2 GHz, 1 at 3.2 GHz; 30.6 uA | 0; 76.2 uA | 0; 71.1 uA | 0; 33.9 uA |

Every DCO row holds at every crossing on the switched-capacitor DCO (dco standalone, this revision). The div,
tdc and time-amplifier rows there come from the previous revision, whose DCO was the latch-share ring. The time amplifier meets its rows on copies of its bench with a longer race
window (ff, 125 C, low supply) and with rshunt (ss, -40 C). The tdc row is from standalone runs of the tdc bench on
the rebuilt level (commit 4c3df0b), with the verdict of commit 5214d58 applied to their waveforms. Every conversion
there ends within 6.5 ns of ref, and the misreads are those of the corners. The bias misses 50 uA +/- 20% at
every crossing. `doc/failures.md` holds each failure.

`make tdc-sweep` ran in part on the rebuilt level (one process a corner, with the bench's verdict before commit
5214d58, stopped at the session's end). It covered -1,280 to -208.5 ps at typ (15 of 36 decks, 47 of 180 inputs
wrong), -1,280 to -282.5 ps at slow (13 of 34 decks, 85 of 156 wrong) and -1,280 to -441.2 ps at fast (13 of 40
decks, 24 of 156 wrong). At typ two inputs left a tap flag undecided at tdc_en, which the fixed set did not show.

`doc/plots/lock_typ.png` is the settling run of Table 4's typ column, titled so, `doc/plots/dco_tuning_typ.png` the
DCO's tuning curves at typ (dco standalone, this revision) and `doc/plots/phase_noise_typ.png` the phase noise by
source of Table 2's typ column.

## 5. Use

Two commands from a fresh machine with the tools of section 6 (`.ci/run` installs the Python packages, or
`pip install -r requirements.txt`).

    make loop     # the main job: the loop bench at typ, then the lock transient plot
    make test     # the tests: pytest, then the whole sign-off (signoff run), then the pending list

`make test` is what CI runs. One bench at one corner runs as `signoff sim signoff/mill-vernier.toml BENCH --corner
typ`, or standalone as above, with its run folder under `build/` or in `$SIGNOFF_DIR` where that is set. `make loop-full` runs the whole 40-cycle
transistor deck at typ (hours), and `make tdc-sweep` the R/2-step sweep of +/-1.28 ns (36 decks of 12 conversions,
about 4 hours a corner in one process). `make logic` runs the logic bench (about 2.5 minutes), `make bringup` builds
the C bring-up library, and `make -C rtl lint synth timing` checks the logic with OpenSTA at the kit's three Liberty
corners.

## 6. State

The loop is closed on transistors in the specification's two-run form at typ, slow and fast. The settling run
carries the time amplifier from its start, in narrow mode, the mode the IP locks in, and the transistor run keeps
middle mode. In standalone runs of this revision the loop bench locks at every corner, with static phase errors of
-14.95, -13.72 and -13.67 ps (the worst seed's front-end and amplifier offsets added with their signs), step errors
of 6.9, 17.4 and 6.3% against the model in narrow mode, and 17.59 mW at typ (the CI run of commit d35ca49 gave the same figures). The DCO's bands are a
switched-capacitor bank, so L(1 MHz) at 3.2 GHz is -85.0 dBc/Hz or better at every corner and the jitter estimate
4.7 ps or less. The logic's power comes from a replayed lock with its calibration blocks clock-gated. The model's
cold-start sequence follows the RTL within 0.3%, and its lock time is 12.4-13.5 us. What is open:
- The static phase error keeps about 1 ps of margin at typ, because the time amplifier's offset after trim reaches
  -14.7 ps (seed 10) and -16.6 ps at slow. Four recorded attempts have not brought it under 2 ps. The amplifier sits
  behind the sign mux and sees |t_in|, so its offset changes the size of a reading on both sides of zero rather
  than moving the lock point, and an offset larger than the input swaps the amplifier's outputs, a case that no
  bench has run.
- The TDC misreads small inputs by 2 to 3 steps R at typ and slow in middle mode (+/-5 ps reads +/-29.9 ps at
  typ), because the fast ring's first stage-edges lose their races, and 9, 16 and 3 inputs of its fixed set
  convert wrong at typ, slow and fast.
- A period without a div edge ends 6.55 ns after ref at slow, against 6.5. At ss, -40 C R is 14.58 ps, over
  its 14 ps bound, and in the partial R/2 sweep at typ two tap flags were still resolving at tdc_en.
- After a conversion that its max timer ended, a div edge just after done holds the level until ref and div are
  both low for about 0.75 ns, which took three periods for div 4.75 ns ahead of ref. The logic bench saturates
  every sample beyond +/-1.28 ns with the phase error's sign, which hides it.
- restart to the divider is a combinational OR of three registers, one of them on the free clock and two on the
  gated one (doc/failures.md).
- The time amplifier misses its gain window and offset under kit mismatch after four recorded attempts.
- The layout, the logic's flow, the datasheet and the planted faults in circuits are not built.

## 7. Tools

- `signoff`, the project's sign-off command (on the machine; `signoff help`). `make test` ends with its verdict
  line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on
  `signoff/pending` with its reason.
- ngspice 45 with the kit's OSDI models and d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang,
  OpenSTA (`sta`), and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb 2.1 (`requirements.txt`), and gcc for the bring-up
  code.

## 8. Bench times

CI must end within 65 minutes and 460 CPU-minutes on 8 cores. Each bench has the CPU budget below, set before the
work on its run time began. A bench whose timed run passes its budget gets leaner before a budget moves.

| bench | runs in `make test` | CPU budget, minutes | of which |
|---|---|---|---|
| loop | 3 corners | 210 | a corner: measuring stage 5, settling run 15, transistor run 20, the time amplifier's trim and its 10 seeds' offsets 28, align runs and front-end offsets 2 (set when the narrow-mode settling run joined) |
| tdc, with a seed | 3 corners x 10 seeds | 75 | 2.5 a sample, trim search and gain sweep in one ngspice process |
| tdc, without a seed | 3 corners | 36 | 12 a corner |
| dco | 3 corners x 2 temperatures | 42 | 7 a run |
| div | 3 corners | 30 | 10 a corner |
| model | 3 corners | 36 | 12 a corner |
| logic | once | 8 | cold starts and acquisition on the typ, slow and fast plants |
| pytest and set-up | once | 8 | |
| margin | | 15 | |
| total | | 460 | |

The table below gives the standalone times of this revision's benches, each of one run with one ngspice thread
on this 8-core machine shared with other runs (2026-12-21), with wall and CPU time, and the figures of the
previous revision. Under `signoff run` every ngspice run but the loop's measuring stage,
settling and transistor runs goes at nice 10, so the loop keeps its cores.

| bench | a run, this revision (wall / CPU) | before | within budget |
|---|---|---|---|
| loop, whole bench | 14.3 / 38.3 min typ, 13.6 / 38.2 slow, 16.0 / 36.4 fast | 15.3-19.5 / 30.0-35.5 min in middle mode without the amplifier's seeds | yes |
| loop, settling run (narrow) | 655 s typ, 601 s slow, 594 s fast | 697-743 s in middle mode | yes |
| loop, transistor run with its align | 815 s typ, 760 s slow, 884 s fast | 821-1,044 s on the latch-share DCO | yes |
| loop, the amplifier's trim and 10 seeds | trim 53-71 s, a seed 44-90 s | | yes |
| loop, measuring stage | 63-82 s, 1.8-2.6 CPU-min | 383 s | yes |
| loop, align runs and offsets | 2.0-2.5 CPU-min | 2.9 CPU-min | over by up to 0.5 |
| tdc without a seed (two processes) | 10.1 / 16.6 min typ, 11.9 / 11.8 slow (one process), 9.1 / 14.7 fast | 23-27 CPU-min a corner (old level) | over by 7 CPU-min in all |
| tdc with a seed (time amplifier) | 1.0-1.09 CPU-min a sample | 3.1-3.65 CPU-min | yes |
| dco | 3.5-5.1 CPU-min a run, 26.2 for six (switched-capacitor bands) | 33.7 CPU-min for six | yes |
| div | 396-417 s CPU a corner | 479 s CPU typ | yes |
| model | 2.7 / 3.3 min typ, 4.6 / 4.3 slow, 4.5 / 4.4 fast | 4.4-5.5 CPU-min | yes |
| logic | 119 s / 121 s | 99 s / 101 s | yes |
| `make loop-full` (not in CI) | 60.9 / 54.3 min at typ, 3,545 s of simulation | | |

The tdc bench without a seed checks 44 conversions at typ and fast and 36 at slow, against 32 to 36 of the old
set, and it is the one bench over its budget.

In the CI run of commit d35ca49 (a clean clone with a copy of the shared folder, `.ci/run` with an empty HOME and
CI=true, 2026-12-21) pytest passed (554, 1 strict xfail) and `signoff run` ended SIGNOFF OPEN: 18 of its 26 spec
items passed, every failing item stood on the pending list, and the planted logic fault was caught. The loop,
model, dco, div and tdc figures of section 4 came out as in the standalone runs. The whole run took 34.3 minutes
and 242.4 CPU-minutes (14,501 s user and 41 s system time of `.ci/run` and its children), against 65 minutes and
460 CPU-minutes. The previous revision's CI run (commit 5214d58) took 43.7 minutes and 306.6 CPU-minutes.

## 9. Repository

| path | contents |
|---|---|
| `spice/` | one leaf a file; levels `tdc.sp`, `dco.sp`, `adpll.sp`, which hold leaf instances only |
| `rtl/` | the logic, one module a file, listed in `rtl/sources.f`; `make -C rtl lint synth timing` |
| `model/` | the phase-domain model: plant, open loop and G, noise terms, ISF and DCO noise, the sequencer's step form |
| `c/` | the bring-up code |
| `benches/` | the benches `dco`, `div`, `tdc`, `model`, `loop`, `logic` and their parts, around plain ngspice decks |
| `millv/` | the ngspice runner and the waveform measures |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `tests/` | pytest known answers; inputs in `tests/cases/`, the logic bench in `tests/logic/`, planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` (review table), `failures.md` (design failures), `plots/` |
