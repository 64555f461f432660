# mill-vernier

mill-vernier is an integer-N all-digital PLL for a memory PHY whose clock is forwarded with the data. It takes a
100 MHz reference and gives 2.4, 2.8 or 3.2 GHz (N = 24, 28, 32) on IHP SG13G2, from 1.2 V CMOS and 1.5 V HBT
supplies over -40 to 125 C. The phase detector is a Vernier-ring time-to-digital converter with a replica-trimmed
2x time amplifier for a narrow mode. The oscillator is a three-stage npn13G2 CML ring tuned by a band and a fine
current DAC. The loop filter is SystemVerilog clocked at the reference. The analog blocks are hand-written ngspice
subcircuits of the kit's devices and standard cells.

This revision is not signed off. Section 5 and `signoff/pending` list what is open.

## 1. Block diagram

```
ref_in -> refbuf -> ref ------------------------------------------------------------> logic clock
                     |
div ----------> prelogic (sampling flops, sign arbiter, lead/lag mux, reset) -> time_amp (x2 narrow, x1 middle)
                     -> ring_start (fast ring starts eight slow stages after lag)
                     -> ring_slow / ring_fast (7 stages) -> 14 tap arbiters -> th
                     -> ring_counter (Gray lap counts, Johnson half-lap counts)
                     -> tdc_ctl (window choice, freeze, edgedet -> tdc_en -> done)
                     |   ta_replica + time_amp copy + arbiter -> ta_up
logic (rtl/, clk = ref): tdc_capture (on tdc_en) -> read register -> tdc_calc -> dlf -> dsm2 -> fine[7:0]
                     |   lap_count (Gray lap counts sampled at ref)                         band[5:0]
bias -> band_dac, fine_dac -> dco_ring (3 CML stages, vcc) --+--> outbuf -> clk_out (CMOS)
                                                             +--> cml_div4 -> cmos_div678 -> div
```

The loop delay is d = 4 reference cycles (read register at k+1, e at k+2, fine code at k+3, divider edge at k+4),
and the filter gains are Kp = 0.118 and Ki = 0.0016 a cycle for that delay.

## 2. TDC word

The TDC level (`spice/tdc.sp`, 2,424 MOSFETs with the kit cells expanded) hands the logic the word below. The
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

## 3. Results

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
| cml_div4 / cmos_div678 | power, mW | 1.911 / 0.316 | 1.995 / 0.274 | 1.826 / 0.378 | <= 3 / <= 0.5 | same |
| cml_div4 + cmos_div678 | delay, input to div, ps | 809.5 | 1073.9 | 621.3 | | same |
| refbuf | 10-90% edge, ps | 39.3 | 55.2 | 28.5 | < 60 | div standalone (typ); first session (slow, fast) |
| outbuf | duty at 3.2 GHz into 100 fF, %; power, mW | 48.35; 1.872 | 52.4; 1.51 | 49.8; 2.25 | 50 +/- 5; <= 2.5 | div standalone (typ); first session (slow, fast) |
| bias | output current, uA; power, mW | 47.6; 0.286 | 55.8; 0.320 | 44.3; 0.280 | 50 +/- 20%; <= 0.4 | div standalone |
| time_amp (attempt 3) | segment gains after trim, no mismatch | 1.953-2.012 | 1.980-2.044 | 1.916-2.036 | 1.85-2.15 | tdc_ta standalone |
| time_amp (attempt 3) | segment gains, seeds 1-10 at each corner | 31 of 210 outside, 1.809-2.186 | | | 1.85-2.15 | tdc_ta standalone, 30 runs |
| time_amp (attempt 3) | offset, seeds 1-10 at each corner, ps | -12.72 to +7.76, 20 of 30 beyond 2 | | | +/-2 | same |
| time_amp + replica | power, mW | 0.486 | 0.358 | 0.664 | <= 0.4 | tdc_ta standalone |
| TDC | R, ps | 9.30 | 13.18 | 6.56 | 7-14 | tdc standalone |
| TDC | R from lap counts against direct, % | 1.80 | 5.30 | 0.33 | <= 3 | same |
| TDC | wrong conversions of six (5, -150, 420, -1280 ps, a pair across a lap) | 4 | 3 | 4 | 0 | same |
| TDC | least hold of the word after tdc_en, ps | 1,830 | 180 | 1,996 | >= 200 | same |
| TDC | front-end offset without mismatch, ps | -0.16 | -0.16 | -0.16 | | same |
| TDC | front-end offset, seeds 1-10, ps | -10.47 to +8.28 | | | | tdc_core.zero_offset_ps from the loop bench's code |
| logic | register-to-register slack at 100 MHz, ns | -3.33 | -10.74 | +1.20 | >= 0 | make -C rtl timing (OpenSTA, ideal clocks) |
| logic | power at activity 0.1, mW | 1.91 | | | | benches/logic_power.py, with the first landing's tdc_calc |

Table 2 gives the loop bench's figures at typ from one run of `signoff sim signoff/mill-vernier.toml loop --corner
typ` on commit 97ed080 (about 50 minutes, the settling run and the transistor run side by side).

| figure | value | run time |
|---|---|---|
| locked (settle_locked, trans_counts_ok, trans_sign_ok) | 1 (1, 1, 1) | settling run 2531 s, transistor run 2366 s |
| static_phase_error_ps (settling-run mean plus seed 3's front-end offset) | -16.54 | offsets of seeds 1-10 side by side |
| power_mw (analog over the transistor run, logic at activity 0.1) | 14.19 (12.16 + 2.02) | |

Table 3 gives the earlier figures at typ. The two runs were made apart, on the TDC level as it stood during its rework (an earlier state of
the committed level), not inside one run of the loop bench.

| run | figure | value | run time |
|---|---|---|---|
| settling run (transistor TDC, refbuf, bias; behavioural DCO and divider) | phase error over cycles 10-19 | -15.7 to +2.4 ps, mean -5.22 ps: locked | 108 s align, 3946 s run (`loop_settle.py`) |
| settling run | after the 100 ps step at cycle 20 | back within 20 ps ten cycles later | same |
| settling run (behavioural TDC) | static phase error with the worst seed | +9.42 ps (mean +1.14, seed 7 +8.28) | 235 s, offsets 10 x 48 s |
| transistor run (every block) | divider periods counting 32 DCO periods | 9 of 9 | 381 s align, 2347 s run (`loop_trans.py`) |
| transistor run | correction of the 100 ps step | y down 4.16 LSB at cycle 6; divider period 10007.1 ps against 9999.5 | same |
| transistor run | power, vdd and vcc, cycles 0-9 | 12.28 mW, plus 1.91 mW of logic: 14.19 mW | same |

`doc/plots/lock_typ.png` is the settling run above, titled so, and `doc/plots/dco_tuning_typ.png` the DCO's
tuning curves at typ.

## 4. Use

Two commands from a fresh machine with the tools of section 6 (`.ci/run` installs the Python packages, or
`pip install -r requirements.txt`).

    make loop     # the main job: the loop bench at typ, then the lock transient plot
    make test     # the tests: pytest, then the whole sign-off (signoff run), then the pending list

`make test` is what CI runs. One bench at one corner runs as `signoff sim signoff/mill-vernier.toml BENCH --corner
typ`, or standalone as above, with its run folder under `build/`. `make loop-full` runs the whole 40-cycle transistor
deck at typ (hours), and `make tdc-sweep` the R/2-step sweep of +/-1.28 ns (about 10 hours a corner).

## 5. State

The loop is closed on transistors at typ in the specification's two-run form: in one run of the loop bench under
signoff at typ the settling run locks, and the transistor run counts right and corrects with the right sign. What
is open:
- No whole `signoff run` has shown the loop rows yet. The loop bench took about 50 of its 60 minutes on a quiet
  machine, with its runs side by side and the time-step control that d_cosim had tightened for the whole deck set
  back to the default. The static phase error at typ is -16.54 ps against +/-15, and slow and fast are not run.
- The TDC converts small inputs within one step at every corner, not the whole +/-1.28 ns range. Its tap arbiters
  resolve near ties too slowly, and the decode takes out a fixed lag.
- The time amplifier meets its gain window at every corner without mismatch, but not under kit mismatch, after
  three recorded attempts.
- The model, the rest of the logic, the cocotb bench, the C bring-up code, the layout and the flow are not built.

## 6. Tools

- `signoff`, the project's sign-off command (on the machine; `signoff help`). `make test` ends with its verdict
  line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on
  `signoff/pending` with its reason.
- ngspice 45 with the kit's OSDI models and d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang,
  OpenSTA (`sta`), and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`).

## 7. Bench times

Each time is of one run with one ngspice thread, on this 8-core machine shared with up to eight other runs.

| bench | runs in `make test` | time of one run | measured by |
|---|---|---|---|
| dco | 3 corners x 2 temperatures | 424-688 s | dco standalone, first session |
| div | 3 corners | 889-962 s | div standalone |
| tdc, with a seed (time amplifier) | 3 corners x 10 seeds | 223-311 s | tdc_ta standalone |
| tdc, without a seed | 3 corners | 529-572 s | tdc standalone |
| loop | 3 corners | about 50 min at typ (settling run 2531 s and transistor run 2366 s side by side, after the measuring stage) | signoff sim loop --corner typ, commit 97ed080 |
| pytest | once | about 1 minute | `make pytest` |
| the whole of `make test` | once | 44 min, with the tdc bench's level decks and the loop bench stopped at once by a kit cell missing from signoff's netlist (mended since, in the leaf tdc_ctl); with both running, the loop bench alone may take its 60 minutes (not measured) | CI run of commit 6766599, clean clone, empty HOME |

The loop bench's `minutes` is 60.

## 8. Repository

| path | contents |
|---|---|
| `spice/` | one leaf a file; levels `tdc.sp`, `dco.sp`, `adpll.sp`, which hold leaf instances only |
| `rtl/` | the loop logic, one module a file; `make -C rtl lint synth timing` |
| `benches/` | the benches `dco`, `div`, `tdc`, `loop` and their parts, around plain ngspice decks |
| `millv/` | the ngspice runner and the waveform measures |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `tests/` | pytest known answers; inputs in `tests/cases/` |
| `doc/` | `design_review.rst` (review table), `failures.md` (design failures), `plots/` |
