# mill-vernier

mill-vernier is an integer-N all-digital PLL for a memory PHY whose clock is forwarded with the data. It takes a
100 MHz reference and gives 2.4, 2.8 or 3.2 GHz (N = 24, 28, 32) on IHP SG13G2, from 1.2 V CMOS and 1.5 V HBT
supplies over -40 to 125 C. The phase detector is a Vernier-ring time-to-digital converter with a replica-trimmed
2x time amplifier for a narrow mode. The oscillator is a three-stage npn13G2 CML ring tuned by a band and a fine
current DAC. The loop filter is SystemVerilog clocked at the reference. The analog blocks are hand-written ngspice
subcircuits of the kit's devices and standard cells.

This revision is not signed off: `signoff run` ends SIGNOFF OPEN. Section 6 and `signoff/pending` list what is open.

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
bias -> band_dac, fine_dac -> dco_ring (3 CML stages, vcc) --+--> outbuf -> clk_out (CMOS)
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
| 3 | BAND_SEARCH | band bisection from band 16 (N = 24) or 32, band b against b+1, 8-bit fine search; a fine result within 10% of an end steps the band | done | 600, else ERROR 2 |
| 4 | GAIN_NORM | drift at three points below the lock point, each the median of three segments that end before max, divided by the cycles counted; G, alpha, beta, band step | done | 800, else ERROR 3 |
| 5 | ACQUIRE | closed loop with the measured gains, integrator preset to the fine result | 16 samples within the loss window | 1000-cycle lock timer |
| 6 | NARROW | ta_en follows NARROW_EN, lock detector restarted | 64 samples within 20 ps | lock timer |
| 7 | LOCKED | band tracking (TRACK) | loss of lock | none |
| 8 | LOST | loss of lock with RELOCK low | START | none |
| 9 | ERROR | loop open, integrator held | START or reset | none |

A lock timer that expires returns to BAND_SEARCH and sets TIMEOUT, and the fourth expiry in a row ends in ERROR 4.
Loss of lock is four cycles of a saturated sample or of no valid toggle, or 16 samples beyond 100 ps. A new N in
any state from BAND_SEARCH on returns to BAND_SEARCH with the ring calibration kept.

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

An NSEL of 3 is refused: N keeps its value and N_REFUSED is set. ERR_CODE is 1 for the ring calibration, 2 for the
band search, 3 for the gain normalisation and 4 for no lock after four lock timers. The bring-up code in `c/`
(`make bringup`) checks ID, writes CTRL with START, NARROW_EN, RELOCK, TRACK and the N select, and polls STATUS
through a read and a write callback.

## 4. Results

Every figure names the run that made it. All runs are of 2026-12-20 and 2026-12-21 on this repository's schematics.
"standalone" means `CORNER=c [TEMP=t] [SEED=k] PYTHONPATH=. python3 benches/X.py`, one ngspice thread, on a machine
shared with other runs.

Table 1 gives the block figures.

| block | figure | typ | slow | fast | target | run |
|---|---|---|---|---|---|---|
| DCO | lowest / highest frequency, GHz | 1.645 / 4.503 (27 C); 1.653 / 4.566 (-40); 1.611 / 4.371 (125) | 1.350 / 3.744 (-40); 1.322 / 3.621 (125) | 2.099 / 5.557 (-40); 2.034 / 5.308 (125) | <= 2.4 / >= 3.2 | dco standalone, first session; signoff run of the last CI: met |
| DCO | least overlap of adjacent bands, % | 71.1 (27), 72.2 (-40), 71.2 (125) | 72.0 (-40), 71.2 (125) | 74.3 (-40), 70.8 (125) | >= 25 | same |
| DCO | power, mW | 6.06 | 3.53 (-40) to 6.27 (125) | 6.52 (-40) to 10.65 (125) | <= 6 (typ) | same |
| DCO | drift at band 32, fine 128, -40 to 125 C | -4.61% of f against a 4.26% fine span | | | band tracking | dco standalone --drift |
| cml_div4 + cmos_div678 | wrong periods and restarts over /6, /7, /8 at 1.85-4.1 GHz | 0 | 0 | 0 | 0 | div standalone (DCO-buffer source) |
| cml_div4 / cmos_div678 | power, mW | 1.911 / 0.316 | 1.995 / 0.274 | 1.826 / 0.378 | <= 3 / <= 0.5 | same, before cmos_div678's buf_2 and buf_8 output stage |
| cml_div4 + cmos_div678 | delay, input to div, ps | 809.5 | 1073.9 | 621.3 | | same, before the new output stage |
| refbuf | 10-90% edge, ps | 39.3 | 55.2 | 28.5 | < 60 | div standalone (typ); first session (slow, fast) |
| outbuf | duty at 3.2 GHz into 100 fF, %; power, mW | 48.35; 1.872 | 52.4; 1.51 | 49.8; 2.25 | 50 +/- 5; <= 2.5 | div standalone (typ); first session (slow, fast) |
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
| logic | setup slack at 100 MHz, ns (slow with a 1.05 late derate) | +1.73 | +0.29 | +2.32 | >= 0 | make -C rtl synth timing (Yosys netlist, OpenSTA, ideal clocks), whole logic |
| logic | hold slack, ns | +0.03 | +0.05 | +0.02 | >= 0 | same |
| logic | area at the typical Liberty, um^2 | 287,543 | | | | same |
| logic | power at activity 0.1, mW | 11.98 | | | | benches/logic_power.py on the whole logic (loop bench at typ, this revision) |

The benches rewritten for time give the figures of their old form within the accuracy each states. The dco bench in
plain decks (50 steps a period of each deck's fastest code) gave a lowest frequency of 2.0965 GHz (fast), a highest
of 3.623 GHz (slow) and a least overlap of 70.25% in the CI run of commit 5214d58, against 2.099 GHz, 3.621 GHz and
70.8% from the old bench, whose time step read codes 0.2-0.5% high (doc/failures.md). The div bench in one deck a
corner gave figures identical to the old bench at typ. The time-amplifier bench in one ngspice process a sample
trims within one code of the old bench (typ 21, slow 47, fast 14). The model bench in plain decks gives bandwidth
and jitter within 2% of its old form on the same R.

Table 2 gives the phase-domain model's figures (`model/`, bench `model`). R, T_f/R and K_DCO at the 3.2 GHz code are
measured on each corner's transistors by the bench itself; the DCO noise comes from its impulse sensitivity (20
kicks of 1 fC in one transient) and .noise at the cycle's bias points. The DCO noise and so the jitter are
estimates. The figures are from standalone runs of the bench on the rebuilt TDC level (commit 4c3df0b plus the
plant figures of this revision, 2026-12-21), 266, 228 and 252 s of bench time at typ, slow and fast.

| figure | typ | slow | fast | target |
|---|---|---|---|---|
| R, ps; T_f/R | 11.973; 54.96 | 12.870; 67.81 | 10.826; 47.14 | |
| band, fine at 3.2 GHz; K_fine, kHz/LSB; band step, % | 26, 145.50; 654.7; 1.317 | 50, 90.07; 384.2; 0.804 | 10, 130.90; 1343.8; 2.531 | |
| closed-loop bandwidth, MHz | 3.979 | 4.019 | 3.945 | 3-5 |
| peaking, dB | 0.879 | 0.877 | 0.881 | <= 2 |
| rms jitter at 3.2 GHz, 10 kHz-50 MHz, ps | 6.73 | 4.44 | 11.89 | <= 8 (stretch 6) |
| of which TDC / DCO quantisation / dither / DCO noise, ps | 1.12 / 0.006 / 0.56 / 6.62 | 1.20 / 0.004 / 0.33 / 4.26 | 1.00 / 0.012 / 1.15 / 11.80 | |
| DCO L(1 MHz) free-running, dBc/Hz | -81.7 | -85.5 | -76.7 | |
| lock time from cold start, us (step form) | 7.75 | 8.46 | 7.98 | <= 15 |

On the old TDC level (R 9.301, 13.183 and 6.549 ps) the CI rehearsal of commit b5d89bb gave 3.947, 3.974 and 3.954
MHz, 0.885, 0.882 and 0.878 dB, 6.71, 4.46 and 11.82 ps and 8.13, 7.99 and 8.05 us. The TDC's share of the jitter
grows with R, and the DCO's share sets the fast corner's miss.

The step form follows the sequencer's first register description and not the release-phase and steering rules added
to the logic later, so its lock time is the lower figure. The logic bench below measures 10.6-13.9 us from cold
start. `doc/plots/phase_noise_typ.png` shows the phase noise by source at typ from the run above.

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
| temperature_ramp | lock held over -40 to 125 C and back with the -4.61% drift, phase within 20 ps |
| narrow_mode | ta_en follows NARROW_EN in lock, lock held |
| cal_error | rings that never stop or never run end in a flagged ERROR and no lock |
| reserved_n | NSEL = 3 is refused and flagged, lock held |
| acquire_phases | from 20 start phases of -4.75 to +4.75 ns at N = 32, lock within 10 us each |

All cases run on the typ plant, and the cold starts and acquire_phases also on the slow and fast plants (27 cases).
All 27 pass in a standalone run of the bench on this revision (99 s, 101 s of CPU). With the planted fault
`tests/faults/loss_of_lock_late.patch` applied to a copy, stopped_divider and relock fail (failures = 2).

Table 4 gives the loop bench's figures on the rebuilt TDC level, from standalone runs of the whole bench on this
revision's loop benches (`CORNER=c PYTHONPATH=. python3 benches/loop.py`, 2026-12-21). The settling run starts
52 ps off in phase with the integrator at the fitted lock code, and its first 20 cycles judge lock. The
transistor run carries the 100 ps step for 10 cycles, and `make loop-full` ran the whole 40-cycle transistor
deck once at typ.

| figure | typ | slow | fast |
|---|---|---|---|
| settling run: start, ps; locked over cycles 10-19 | -52.67; 1 (within 12.76 ps) | -51.96; 1 (within 19.95 ps) | -52.11; 1 (within 19.48 ps) |
| static_phase_error_ps (mean of cycles 10-19 plus the worst seed's front-end offset) | +2.583 | +7.303 | -8.337 |
| transistor run: start, ps; divider periods of 32; sign of the correction | +0.12; right; right | +0.24; right; right | +0.05; right; right |
| power_mw (analog over the transistor run, logic at activity 0.1) | 23.30 (11.33 + 11.98) | 23.04 (11.06 + 11.98) | 24.27 (12.29 + 11.98) |
| step_error_pct against the model | 20.731 | 32.812 | 7.713 |
| locked | 1 | 1 | 1 |
| measuring stage / settling run / transistor run, s | 63 / 699 / 821 | 71 / 697 / 820 | 82 / 743 / 1,044 |

The whole 40-cycle transistor deck at typ (`make loop-full`, 3,545 s of simulation) started 52.0 ps off, locked
within 16.02 ps over cycles 10-19 with a mean of +11.52 ps (+12.30 ps with the worst seed's offset), counted 32 in
all 39 divider periods and followed the model's step response within 5.49%. Its analysis stopped on a divider
count bug of the bench, since fixed, and its figures come from the saved waveform. The step errors at typ and
slow come from the TDC's misreads of small inputs (doc/failures.md), which leave the integrator 1 to 4 LSB off
its lock code when the step comes. The old TDC level gave 14.975% at typ and 240.795% at slow in the CI rehearsal
of commit b5d89bb.

Table 5 gives the shortest benches at the specification's crossings, each run once standalone on 2026-12-21 with
the overrides of `millv/ngspice.py` (MOS, PASSIVES, VDD, VCC with CORNER and TEMP). The passives crossings keep the
named corner's transistors, supplies and temperature and move res, cap and hbt to the other extreme. The div
figures at the first two crossings are from the third session's runs.

| bench | ss, -40 C | ff, 125 C, 1.14 / 1.425 V | ss, bcs passives, 125 C | ff, wcs passives, -40 C |
|---|---|---|---|---|
| dco: lowest / highest GHz, least overlap | 1.350 / 3.744, 72.0% | 2.102 / 5.128, 70.6% | 2.163 / 5.071, 69.6% | 1.295 / 3.943, 74.6% |
| tdc_ta without mismatch: segment gains, offset | exit 1 (a race deck's operating point) | exit 1 (race window too short) | 1.931-1.978, -0.155 ps, trim at code 63 | 1.913-2.034, -0.104 ps |
| tdc, rebuilt level: R, lap error, wrong conversions, latest tdc_en | 14.58 ps, 0.54%, 18 of 36, 5.83 ns | 10.38 ps, 0.10%, 14 of 44, 4.76 ns | 10.47 ps, 0.11%, 20 of 36, 6.50 ns | 13.16 ps, 0.19%, 8 of 44, 3.68 ns |
| div: wrong periods and restarts; bias current | stops above 3.2 GHz, 1 at 3.2 GHz; 30.6 uA | 0; 76.2 uA | 0; 71.1 uA | 0; 33.9 uA |

Every DCO row holds at every crossing. The time amplifier meets its rows on copies of its bench with a longer race
window (ff, 125 C, low supply) and with rshunt (ss, -40 C). The tdc row is from standalone runs of the tdc bench on
the rebuilt level (commit 4c3df0b), with the verdict of commit 5214d58 applied to their waveforms. Every conversion
there ends within 6.5 ns of ref, and the misreads are those of the corners. The bias misses 50 uA +/- 20% at
every crossing. `doc/failures.md` holds each failure.

`make tdc-sweep` ran in part on the rebuilt level (one process a corner, with the bench's verdict before commit
5214d58, stopped at the session's end). It covered -1,280 to -208.5 ps at typ (15 of 36 decks, 47 of 180 inputs
wrong), -1,280 to -282.5 ps at slow (13 of 34 decks, 85 of 156 wrong) and -1,280 to -441.2 ps at fast (13 of 40
decks, 24 of 156 wrong). At typ two inputs left a tap flag undecided at tdc_en, which the fixed set did not show.

`doc/plots/lock_typ.png` is the settling run of the typ column, titled so, and `doc/plots/dco_tuning_typ.png` the
DCO's tuning curves at typ.

## 5. Use

Two commands from a fresh machine with the tools of section 6 (`.ci/run` installs the Python packages, or
`pip install -r requirements.txt`).

    make loop     # the main job: the loop bench at typ, then the lock transient plot
    make test     # the tests: pytest, then the whole sign-off (signoff run), then the pending list

`make test` is what CI runs. One bench at one corner runs as `signoff sim signoff/mill-vernier.toml BENCH --corner
typ`, or standalone as above, with its run folder under `build/`. `make loop-full` runs the whole 40-cycle
transistor deck at typ (hours), and `make tdc-sweep` the R/2-step sweep of +/-1.28 ns (36 decks of 12 conversions,
about 4 hours a corner in one process). `make logic` runs the logic bench (about 2.5 minutes), `make bringup` builds
the C bring-up library, and `make -C rtl lint synth timing` checks the logic with OpenSTA at the kit's three Liberty
corners.

## 6. State

The loop is closed on transistors in the specification's two-run form at typ, slow and fast, on a TDC level
rebuilt to 1,280 MOSFETs whose conversions end within 6.55 ns of ref. In standalone runs of this revision the loop
bench locks at every corner, with static phase errors of +2.58, +7.30 and -8.34 ps and 23.0-24.3 mW, and takes
15-20 minutes a corner. The model's bandwidth, peaking and lock time hold at every corner, and the logic
calibrates itself and acquires from 20 start phases on the typ, slow and fast plants. What is open:
- The TDC misreads small inputs by 2 to 3 steps R at typ and slow (+/-5 ps reads +/-29.9 ps at typ), because
  the fast ring's first stage-edges lose their races, and 9, 16 and 3 inputs of its fixed set convert wrong at
  typ, slow and fast. In the loop this shows as step errors of 20.7% at typ and 32.8% at slow against 20%.
- A period without a div edge ends 6.55 ns after ref at slow, against 6.5. At ss, -40 C R is 14.58 ps, over
  its 14 ps bound, and in the partial R/2 sweep at typ two tap flags were still resolving at tdc_en.
- After a conversion that its max timer ended, a div edge just after done holds the level until ref and div are
  both low for about 0.75 ns, which took three periods for div 4.75 ns ahead of ref. The logic bench saturates
  every sample beyond +/-1.28 ns with the phase error's sign, which hides it.
- Jitter at the fast corner (11.89 ps estimated against 8), from the DCO's noise in band 10.
- The time amplifier misses its gain window and offset under kit mismatch after three recorded attempts.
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
| loop | 3 corners | 210 | a corner: measuring stage 5, settling run 33, transistor run 30, align runs and offsets 2 |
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
on this 8-core machine shared with other runs (2026-12-21), with wall and CPU time, and the old figures of the
same bench where it was rewritten for time. Under `signoff run` every ngspice run but the loop's measuring stage,
settling and transistor runs goes at nice 10, so the loop keeps its cores.

| bench | a run, this revision (wall / CPU) | before | within budget |
|---|---|---|---|
| loop, whole bench | 15.3 / 30.0 min typ, 15.4 / 30.3 slow, 19.5 / 35.5 fast | 30 / 60.1 min typ (old TDC, 2,386 MOSFETs) | yes |
| loop, settling run | 699 / 697 s typ, 697 / 691 s slow, 743 / 741 s fast | 1,652 s typ | yes |
| loop, transistor run | 821 / 819 s typ, 820 / 815 s slow, 1,044 / 1,027 s fast | 1,530 s typ | yes |
| loop, measuring stage | 63-82 s, 1.8-2.6 CPU-min | 383 s | yes |
| loop, align runs and offsets | 2.0-2.5 CPU-min | 2.9 CPU-min | over by up to 0.5 |
| tdc without a seed (two processes) | 10.1 / 16.6 min typ, 11.9 / 11.8 slow (one process), 9.1 / 14.7 fast | 23-27 CPU-min a corner (old level) | over by 7 CPU-min in all |
| tdc with a seed (time amplifier) | 1.0-1.09 CPU-min a sample | 3.1-3.65 CPU-min | yes |
| dco | 33.7 CPU-min for six runs (fast at -40 C 501 s) | 48.1 CPU-min | yes |
| div | 479 s CPU typ | 889-962 s | yes |
| model | 4.4 / 5.4 min typ, 3.8 / 4.8 slow, 4.2 / 5.5 fast | 342-403 s CPU | yes |
| logic | 99 s / 101 s | 129 s CPU | yes |
| `make loop-full` (not in CI) | 60.9 / 54.3 min at typ, 3,545 s of simulation | | |

The tdc bench without a seed checks 44 conversions at typ and fast and 36 at slow, against 32 to 36 of the old
set, and it is the one bench over its budget.

In the CI run of commit 5214d58 (a clean clone with a copy of the shared folder, `.ci/run` with an empty HOME and
CI=true, 2026-12-21) pytest passed (497, 2 strict xfails) and `signoff run` ended SIGNOFF OPEN: 16 of its 26 spec
items passed, every failing item stood on the pending list, and the planted logic fault was caught. The loop,
model and tdc figures of section 4 came out as in the standalone runs, but for R from the lap counts at typ
(0.15% against 0.19% from a run before the bench's last change). The whole run took 43.7 minutes and 306.6
CPU-minutes (18,333 s user and 63 s system time of `.ci/run` and its children), against 65 minutes and 460
CPU-minutes.
Signoff started the three loop corners, the model corners and two dco runs at once. The loop corners ended 19.8,
20.0 and 24.3 minutes into its run, the 30 time-amplifier samples took 62 to 112 s each, and the tdc benches
without a seed came last (552 to 737 s, from 27.6 minutes on), behind the div corners (630 to 652 s).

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
