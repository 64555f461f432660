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
                     -> ring_start (fast ring starts eight slow stages after lag)
                     -> ring_slow / ring_fast (7 stages) -> 14 tap arbiters -> th
                     -> ring_counter (Gray lap counts, Johnson half-lap counts)
                     -> tdc_ctl (window choice, freeze, edgedet -> tdc_en -> done)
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

The TDC level (`spice/tdc.sp`, 2,386 MOSFETs with the kit cells expanded) hands the logic the word below. The
logic captures it on the rising edge of tdc_en and toggles its valid bit. The word must be settled before tdc_en
rises and must hold 0.2 ns after it.

| bits | meaning |
|---|---|
| th[e-1], e = 1..14 | 1 when the tap arbiter of fast stage-edge e saw the fast edge first, held to the clear |
| nca[4:0] | fast ring lap count, Gray |
| ncb[1:0] | fast ring half-lap count, Johnson |
| ncb[4:2] | window shift of the slow taps, one-hot: 0, 6 or 12 stage-edges |
| nfa[4:0] | slow ring lap count, Gray |
| nfb[1:0] | slow ring half-lap count, Johnson |
| sgn | 1 when ref came first |
| maxf | the slow lap count reached 6 without a catch-up |
| ls[4:0], lf[4:0] | slow and fast Gray lap counts on their own pins, free-running while cal is high |

`rtl/tdc_calc.sv` decodes t_in = (14 N_F - TH) R + T_f (N_C - 1) with the fixed offset of the fast ring's
eight-stage start and the window shift, in signed 11-bit units of R/2.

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

Every figure names the run that made it. All runs are of 2026-12-20 on this repository's schematics. "standalone"
means `CORNER=c [TEMP=t] [SEED=k] PYTHONPATH=. python3 benches/X.py`, one ngspice thread, on a machine shared with
other runs.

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
| time_amp (attempt 3) | segment gains, seeds 1-10 at each corner | 31 of 210 outside, 1.809-2.186 | | | 1.85-2.15 | tdc_ta standalone, 30 runs |
| time_amp (attempt 3) | offset, seeds 1-10 at each corner, ps | -12.72 to +7.76, 20 of 30 beyond 2 | | | +/-2 | same |
| time_amp + replica | power, mW | 0.486 | 0.358 | 0.664 | <= 0.4 | tdc_ta standalone |
| TDC | R, ps | 9.30 | 13.18 | 6.56 | 7-14 | tdc standalone, pulsed-flop prelogic |
| TDC | R from lap counts against direct, % | 1.80 | 5.30 | 0.33 | <= 3 | tdc standalone, kit-flop prelogic |
| TDC | wrong conversions of six (5, -150, 420, -1280 ps, a pair across a lap) | 3 | 3 | 4 | 0 | tdc standalone, pulsed-flop prelogic |
| TDC | least hold of the word after tdc_en, ps | 1,849 | 77-119 (inputs of 5 and -5 ps) | 1,996 (kit-flop prelogic) | >= 200 | tdc standalone; slow from single conversions of the level |
| TDC | front-end offset without mismatch, ps | -0.16 | -0.16 | -0.16 | | tdc_core.zero_offset_ps, 7-step bisection |
| TDC | front-end offset, seeds 1-10, ps | -2.34 to -0.16 | -2.97 to -0.16 | -1.72 to -0.16 | | same, pulsed-flop prelogic (kit flops: -10.47 to +8.28 at typ) |
| logic | setup slack at 100 MHz, ns (slow with a 1.05 late derate) | +1.59 | +0.35 | +2.22 | >= 0 | make -C rtl synth timing (Yosys netlist, OpenSTA, ideal clocks), whole logic |
| logic | hold slack, ns | +0.03 | +0.05 | +0.02 | >= 0 | same |
| logic | area at the typical Liberty, um^2 | 293,643 | | | | same |
| logic | power at activity 0.1, mW | 11.93 | | | | benches/logic_power.py on the whole logic (loop bench at typ, 2026-12-21) |

Table 2 gives the phase-domain model's figures (`model/`, bench `model`). R, T_f/R and K_DCO at the 3.2 GHz code were
measured on each corner's transistors by whole standalone runs of the bench; the DCO noise (impulse sensitivity
from 20 kicks of 1 fC in one transient, and .noise at the cycle's bias points) was rerun on those values with
`benches/model.py --measured`. The DCO noise and so the jitter are estimates. The CI rehearsal of commit b5d89bb
gave the same figures at every corner under `signoff run`.

| figure | typ | slow | fast | target |
|---|---|---|---|---|
| R, ps; T_f/R | 9.301; 68.61 | 13.183; 67.30 | 6.549; 71.21 | |
| band, fine at 3.2 GHz; K_fine, kHz/LSB; band step, % | 26, 145.47; 652.6; 1.331 | 50, 92.43; 383.8; 0.827 | 10, 128.92; 1336.9; 2.577 | |
| closed-loop bandwidth, MHz | 3.947 | 3.974 | 3.954 | 3-5 |
| peaking, dB | 0.885 | 0.882 | 0.878 | <= 2 |
| rms jitter at 3.2 GHz, 10 kHz-50 MHz, ps | 6.71 | 4.46 | 11.82 | <= 8 (stretch 6) |
| of which TDC / DCO quantisation / dither / DCO noise, ps | 0.86 / 0.006 / 0.56 / 6.63 | 1.23 / 0.004 / 0.33 / 4.27 | 0.61 / 0.012 / 1.14 / 11.75 | |
| DCO L(1 MHz) free-running, dBc/Hz | -81.7 | -85.5 | -76.8 | |
| lock time from cold start, us (step form) | 8.13 | 7.99 | 8.05 | <= 15 |

The step form follows the sequencer's first register description and not the release-phase and steering rules
added to the logic later, so its lock time is the lower figure. The logic bench below measures 9.7-13.8 us.
`doc/plots/phase_noise_typ.png` shows the phase noise by source at typ from the run above.

Table 3 gives the logic bench (`benches/logic.py`, cocotb 2.1 on Icarus). It closes the logic's loops around the
behavioural TDC and a DCO and divider whose frequency comes from `model/plant.py` at typ, with the divider's restart
as cmos_div678 makes it (first div edge 20 DCO periods, a random /4 phase and 810 ps after the release). The C
bring-up code drives the cold starts, the error case, the reserved N and the N changes through register callbacks.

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

All 18 cases pass in a standalone run of the bench on commit 91802a4 (152 s). With the planted fault
`tests/faults/loss_of_lock_late.patch` applied to a copy, stopped_divider and relock fail (failures = 2).

Table 4 gives the loop bench's figures from the CI rehearsal of commit b5d89bb (a clean clone with a copy of the
shared folder, `.ci/run` with an empty HOME and CI=true, 2026-12-21), where `signoff run` judged them. At fast the
bench printed the settling run's figures but reached its 60 minutes in the transistor run, so signoff took no loop
value there. A standalone transistor run at fast on the same decks (`benches/loop.py --runs trans` with the
rehearsal's measured figures, commit 84e8241) counted 32 in every divider period and corrected with the right sign
in 2,841 s, starting 47.5 ps off because its align ran at the DCO bench's code (128) while the run presets 110.02.

| figure | typ | slow | fast |
|---|---|---|---|
| settling run locked over cycles 10-19 | 1 (within 3.4 ps) | 1 (within 7.5 ps) | 1 (within 2.8 ps) |
| static_phase_error_ps (mean of cycles 10-19 plus the worst seed's front-end offset) | -4.111 | -5.274 | -1.669 (printed, not judged) |
| front-end offsets of seeds 1-10, ps | -2.34 to -0.16 | -2.97 to -0.16 | -1.72 to -0.16 |
| transistor run: divider periods of 32, sign of the correction | right, right | right, right | not ended in the hour; right, right standalone (2,841 s) |
| power_mw (analog over the transistor run, logic at activity 0.1) | 24.11 (12.18 + 11.93) | 23.59 (11.66 + 11.93) | |
| step_error_pct against the model | 14.975 | 240.795 | 7.183 (printed, not judged) |
| locked | 1 | 1 | no value |
| measuring stage / settling run / transistor run, s | 383 / 2995 / 2743 | 327 / 2888 / 2619 | 411 / 2808 / over 3,000 |

Standalone runs of 2026-12-21 on the same decks gave -3.40 and -5.28 ps of static error and 17.86% and 240.8% of
step error at typ and slow. The settling run's first div edge comes from an align run with nominal figures, so the
two typ runs started 0.7 ps apart. The logic's power is that of the whole logic (calibration blocks included) from
OpenSTA at the kit's typical Liberty with every net toggling 0.1 times a clock, against 2.02 mW for the loop's
blocks alone before. At slow the settling run held lock before the step, but after it the transistor TDC read -68
and -53 ps as about -990 and -1,120 ps two cycles running, so the loop was thrown 224 ps off. The same misreading
shows in the slow transistor run at cycle 7, and at typ a -99 ps step read -135 ps. These are the TDC's open wrong
conversions (RV-1). The transistor run at typ starts 18 ps off, because its align runs at the fine code of the DCO
bench's end fit (148) while the run presets 134.07; at fast the two differ by 24 codes.

Table 5 gives the shortest benches at the specification's crossings, each run once standalone on 2026-12-21 with
the overrides of `millv/ngspice.py` (MOS, PASSIVES, VDD, VCC with CORNER and TEMP). The passives crossings keep the
named corner's transistors, supplies and temperature and move res, cap and hbt to the other extreme. The div
figures at the first two crossings are from the third session's runs.

| bench | ss, -40 C | ff, 125 C, 1.14 / 1.425 V | ss, bcs passives, 125 C | ff, wcs passives, -40 C |
|---|---|---|---|---|
| dco: lowest / highest GHz, least overlap | 1.350 / 3.744, 72.0% | 2.102 / 5.128, 70.6% | 2.163 / 5.071, 69.6% | 1.295 / 3.943, 74.6% |
| tdc_ta without mismatch: segment gains, offset | exit 1 (a race deck's operating point) | exit 1 (race window too short) | 1.931-1.978, -0.155 ps, trim at code 63 | 1.913-2.034, -0.104 ps |
| tdc: R, lap error, wrong conversions of six | 13.01 ps, 4.40%, 2 then no tdc_en | 8.23 ps, 0.76%, 4 | 13.18 ps, 5.30%, 4 then no tdc_en | 6.56 ps, 0.32%, 4 |
| div: wrong periods and restarts; bias current | stops above 3.2 GHz, 1 at 3.2 GHz; 30.6 uA | 0; 76.2 uA | 0; 71.1 uA | 0; 33.9 uA |

Every DCO row holds at every crossing. The time amplifier meets its rows on copies of its bench with a longer race
window (ff, 125 C, low supply) and with rshunt (ss, -40 C). The TDC bench exits 1 as at the corners, and the bias
misses 50 uA +/- 20% at every crossing. `doc/failures.md` holds each failure.

`doc/plots/lock_typ.png` is the settling run of the typ column, titled so, and `doc/plots/dco_tuning_typ.png` the
DCO's tuning curves at typ.

## 5. Use

Two commands from a fresh machine with the tools of section 6 (`.ci/run` installs the Python packages, or
`pip install -r requirements.txt`).

    make loop     # the main job: the loop bench at typ, then the lock transient plot
    make test     # the tests: pytest, then the whole sign-off (signoff run), then the pending list

`make test` is what CI runs. One bench at one corner runs as `signoff sim signoff/mill-vernier.toml BENCH --corner
typ`, or standalone as above, with its run folder under `build/`. `make loop-full` runs the whole 40-cycle transistor
deck at typ (hours), and `make tdc-sweep` the R/2-step sweep of +/-1.28 ns (about 10 hours a corner). `make logic`
runs the logic bench (about 2.5 minutes), `make bringup` builds the C bring-up library, and `make -C rtl lint synth
timing` checks the logic with OpenSTA at the kit's three Liberty corners.

## 6. State

The loop is closed on transistors in the specification's two-run form, and `signoff run` judges it. In the CI
rehearsal of commit b5d89bb lock_typ, lock at typ and slow, power (24.11 mW) and the static phase error at typ and
slow (-4.111 and -5.274 ps) are met, with the model's bandwidth, peaking and lock time at every corner, the
dividers and the logic bench. The logic calibrates itself in the logic bench: every cold start, band search, gain
normalisation, loss of lock, relock, temperature ramp and error case passes around the behavioural TDC and the
model's DCO. What is open:
- The TDC converts small inputs within one step at every corner, not the whole +/-1.28 ns range. In the loop this
  shows after the 100 ps step (step_error_pct 240.8% at slow).
- The loop at fast: its settling run locks (static error -1.669 ps, step error 7.183%), and a standalone transistor
  run counts right and corrects with the right sign, but under sign-off the transistor run does not end within the
  bench's hour.
- Jitter at the fast corner (11.82 ps estimated against 8), from the DCO's noise in band 10.
- The time amplifier misses its gain window under kit mismatch after three recorded attempts.
- Run time. The transistor run takes 44-46 minutes a corner under sign-off against 30, the settling run 47-50, and
  the typ loop bench ended 56.6 minutes into its 60. The whole of `.ci/run` took 103 minutes against 75.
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

Each time is of one run with one ngspice thread, on this 8-core machine shared with other runs. The last column of
the table below names the run. Under `signoff run` every ngspice run but the loop's measuring stage, settling and
transistor runs goes at nice 10, so the loop keeps its cores, and the other benches' minutes allow for the wait.

| bench | runs in `make test` | time of one run | minutes | measured by |
|---|---|---|---|---|
| dco | 3 corners x 2 temperatures | 424-688 s standalone; 872-946 s | 30 | dco standalone, first session; CI rehearsal of commit b5d89bb |
| div | 3 corners | 889-962 s standalone; 1,061-2,609 s at nice 10 beside the loop corners | 60 | div standalone; CI rehearsal of commit b5d89bb |
| tdc, with a seed (time amplifier) | 3 corners x 10 seeds | 223-311 s standalone; 280-1,200 s | 45 | tdc_ta standalone; CI rehearsal of commit b5d89bb |
| tdc, without a seed | 3 corners | 525-652 s standalone; 622-692 s | 45 | tdc standalone; CI rehearsal of commit b5d89bb |
| model | 3 corners | 9.7-15 min standalone; 2,425-3,015 s at nice 10 beside the loop corners | 60 | model standalone; CI rehearsal of commit b5d89bb |
| logic | once | 152 s standalone, 155-205 s | 15 | logic standalone; CI rehearsals |
| loop | 3 corners | typ: measuring stage 383 s, then the settling run 2995 s and beside it the transistor run 2743 s (2833 s with the wait for its align run); 56.6 min in all. slow: 327, 2888 and 2619 s (2731 s). fast: 411 and 2808 s, transistor run past the hour | 60 | CI rehearsal of commit b5d89bb |
| pytest | once | 184-194 s | | `make pytest`; CI rehearsals |
| the whole of `.ci/run` | once | 103 min (signoff's spec check 5838 s; 651 min of CPU) | | CI rehearsal of commit b5d89bb |

In the CI rehearsal of commit b5d89bb (a clean clone with a copy of the shared folder, an empty HOME and CI=true)
pytest passed (290, 3 strict xfails) and `signoff run` ended SIGNOFF OPEN: every failing item stood on the pending
list, and lock_typ, power, bandwidth, peaking, lock_time, div_ratio, logic_failures, the DCO's rows and the lock
check passed; the planted logic fault was caught. Signoff started the loop corners 25 minutes in, after the dco runs
and most time-amplifier samples. The loop's runs kept 88-99% of a core each at nice 0 while the other benches' runs
got about 20% at nice 10, under a load of 15 to 16 at the loop's start and 8 later. The typ corner ended 56.6
minutes into its hour and slow 53.6; fast ran out of it in the transistor run. The whole run took 103 minutes
against the 75 the plan allows, with 651 minutes of CPU, so no packing on 8 cores brings it under 81 minutes.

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
