# mill-vernier

An integer-N all-digital PLL for a memory PHY whose clock is forwarded with the data: 100 MHz in,
2.4, 2.8 or 3.2 GHz out (N = 24, 28, 32), on IHP SG13G2, 1.2 V CMOS and 1.5 V HBT supplies, -40 to 125 C.
Its phase detector is a Vernier-ring time-to-digital converter with a replica-trimmed 2x time amplifier
for a narrow mode; its oscillator is a three-stage npn13G2 CML ring tuned by a band and a fine current DAC;
its loop filter is SystemVerilog clocked at the reference. The analog blocks are hand-written ngspice
subcircuits on the kit's devices and standard cells.

This is a first cut, not signed off: see "State" and `signoff/pending`.

## Block diagram

```
ref_in -> refbuf -> ref ---------------------------+---------------------------> logic clk
                                                   v
 div -> prelogic (sampling flops, sign arbiter, lead/lag mux, max timer, reset) -> time_amp (x2 in narrow
        mode, x1 otherwise; ta_replica trims it) -> ring_slow / ring_fast (7 stages) -> 14 tap arbiters
        -> ring_counter (N_C, N_F, lap counts) -> tdc_hold (held results, valid toggle)
                                                   |
 logic (rtl/, clk = ref): read register -> tdc_calc -> dlf (PI + sign path) -> dsm2 -> fine[7:0]; band[5:0]
                                                   |
 bias -> band_dac, fine_dac -> dco_ring (3 CML stages, npn13G2, vcc) --+--> outbuf -> clk_out (CMOS)
                                                                       +--> cml_div4 -> cmos_div678 -> div
```

The plan with ports and budgets is `architecture.md` beside the specification; where this repository
differs from it, the difference is stated in the file that differs (for example the loop delay d = 4 in
`rtl/adpll_logic.sv`, the DCO's and the TDC's leaf ports in `spice/dco.sp` and `spice/tdc.sp`).

## Results

Every figure names the run that made it; all runs are of 2026-12-20, on this repository's files at that time.
"standalone" means `CORNER=c [TEMP=t] [SEED=k] PYTHONPATH=. python3 benches/X.py`; "signoff sim" means
`signoff sim signoff/mill-vernier.toml X --corner c`. The verdict of record is `make test`'s last line.

| block | figure | typ | slow | fast | target | run |
|---|---|---|---|---|---|---|
| DCO | lowest / highest frequency, GHz (27 C at typ; -40 C and 125 C; `make test` judged the -40 and 125 C runs: met) | 1.645 / 4.503; 1.653 / 4.566; 1.611 / 4.371 | 1.350 / 3.744 (-40); 1.322 / 3.621 (125) | 2.099 / 5.557 (-40); 2.034 / 5.308 (125) | <= 2.4 / >= 3.2 | dco standalone, each corner and temperature |
| DCO | least overlap of adjacent bands, % | 71.1 (27), 72.2 (-40), 71.2 (125) | 72.0 (-40), 71.2 (125) | 74.3 (-40), 70.8 (125) | >= 25 | same |
| DCO | power, mW | 6.06 | 3.53 (-40) to 6.27 (125) | 6.52 (-40) to 10.65 (125) | <= 6 (typ) | same |
| DCO | K_fine/f, ppm per LSB; band step, % of f | 107-492; 0.69-3.57 | 111-435; 0.70-3.15 | 98-636; 0.61-4.39 | 80-300; ~1.3 | same |
| DCO | drift at band 32, fine 128, -40 to 125 C, against the fine span | -4.61% of f vs 4.26% | | | (second review, case 1) | dco standalone --drift |
| cml_div4 + cmos_div678 | wrong periods and misplaced restarts over /6, /7, /8 at 1.85-4.1 GHz | 0 | 0 | 0 | 0 | div standalone (typ), signoff sim (slow, fast) |
| cml_div4 / cmos_div678 | power, mW | 1.97 / 0.32 | 2.01 / 0.27 | 1.90 / 0.38 | <= 3 / <= 0.5 | same |
| refbuf | 10-90% edge into ~45 fF, ps | 39.3 | 55.2 | 28.5 | < 60 | div.run_refbuf standalone |
| outbuf | duty at 3.2 GHz into 100 fF, %; power, mW | 49.3; 1.94 | 52.4; 1.51 | 49.8; 2.25 | 50 +/- 5; <= 2.5 | div standalone and scratch runs of its functions |
| bias | output current, uA; power, mW | 47.6; 0.29 | 55.8; 0.32 | 44.3; 0.28 | 50 +/- 20%; <= 0.4 | div standalone |
| time_amp (attempt 2) | segment gains after trim over +/-100 ps | 1.888-2.172 | 2.017-2.163 | 1.660-2.219 | 1.85-2.15 | tdc_ta standalone, no mismatch |
| time_amp (attempt 2) | segment gains, 10 seeds each at typ, slow, fast | 1.64-2.40 over all 210, 58 outside | | | 1.85-2.15 | `make test` (CI run of commit 7d306c5) |
| time_amp (attempt 2) | offset, 10 seeds each at typ, slow, fast, ps | -8.35 to +5.08, 9 of 30 outside | | | +/-2 | same |
| time_amp (attempt 2) | input-referred offset, 10 seeds at typ, ps | 2.06 rms, worst +4.4 | | | < 2 | scratch deck of the main amplifier alone |
| time_amp + replica | power, mW | 0.447 | 0.312 | 0.636 | <= 0.4 | tdc_ta standalone |
| Vernier rings (reworked) | R = t_s - t_f, ps | 16.9 | not run | not run | ~10 (7-14) | tdc_core core deck, scratch |
| TDC | conversions | core deck: 5, 150, 400 ps within one step; 500-1280 ps not converting; level: wrong words | not run | not run | +/-1.28 ns | scratch runs of tdc_core |
| arbiters (first cut) | offset; sigma over 10 seeds, ps | 0.001; 0.40 (a), 0.57 (b) | | | < 1; < 1.5 | frontend standalone (before arbiter_b got its clear) |
| logic | register-to-register path, ns (OpenSTA, ideal clocks) | 6.81 | 10.59 (slack -0.79) | 5.15 | 10 | make -C rtl timing |
| logic | power, mW (activity 0.1 a net a cycle) | 1.74 | | | 1.5 | benches/logic_power.py |
| loop, behavioural TDC and DCO, real RTL | locked; mean static error, ps | 1; -0.90 | | | | benches/loop_behav.py |
| loop, + refbuf, bias, both dividers on transistors | locked; mean static error, ps; analog power, mW | 1; -2.64; 2.45 | | | | benches/loop_behav.py --trans refbuf,bias,div (before the last loop.py edits, with d = 3 gains and the three-inverter refbuf) |
| whole transistor deck | simulation speed | 49 s per simulated ns (2386 s for 49 ns, operating point ~4 min) | | | 40 cycles within the CI budget | loop.py align run, typ |

## State

Issue 2 (the whole loop on first-cut transistors) is not finished. What stands:
- Every leaf of the plan exists as a hand-written subcircuit of kit devices and kit cells (`spice/`), with
  the levels `tdc`, `dco` and `adpll`. The DCO, the dividers, bias, refbuf and outbuf meet their rows and most
  budgets on transistors (table above).
- The loop logic (`rtl/`) lints, synthesises and passes its tests; its loop delay is d = 4 (a read register on
  the TDC's inputs, since tdc_calc cannot fit the ~3.5 ns left after a slow-corner conversion), with the gains
  for d = 4 (Kp = 0.118, Ki = 0.0016 per cycle: 3.9 MHz and 0.9 dB; 3.2-4.75 MHz and under 1 dB over a
  +/-12.5% gain spread).
- The loop closes with the real RTL through ngspice's d_cosim on behavioural blocks, and stays locked with
  refbuf, bias and both dividers on transistors. `docs/plots/lock_typ.png` is that run, titled so.
- Not yet: the transistor TDC does not convert across its range (the reworked rings convert small inputs at
  typ on their own, the whole level does not), the time amplifier misses its gain and offset windows after
  two attempts, and the whole transistor deck simulates at 49 s per ns, far beyond the CI budget for
  40 cycles. The loop bench therefore runs only its measuring stage (`--stage measure`) in `make test`.
  Every unmet row and unbuilt part is on `signoff/pending`, with its figure and reason.

## Use

Two commands from a fresh machine with the tools below (`.ci/run` installs the Python packages, or
`pip install -r requirements.txt`):

    make loop     # the main job: the loop bench at the typical corner (signoff sim ... loop --corner typ)
    make test     # the tests: pytest, then the whole sign-off (signoff run), then the pending list

`make test` is what CI runs (`.ci/run`). Block benches run alone as `signoff sim signoff/mill-vernier.toml
BENCH --corner typ`, or standalone as `CORNER=typ PYTHONPATH=. python3 benches/BENCH.py` (run folders under
`build/`).

## Tools

- `signoff`, the project's sign-off command (on the machine; `signoff help`). `make test` ends with its
  verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on
  `signoff/pending` with its reason.
- ngspice 45 (with the kit's OSDI models and the d_cosim code model), Icarus Verilog 13, Verilator 5, Yosys
  with read_slang, OpenSTA (`sta`), the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`).

## Bench times

One ngspice thread a run, on this 8-core machine while up to eight other runs shared it (2026-12-20), so a
quiet machine is faster. signoff runs the corners and samples of the benches side by side.

| bench | runs in `make test` | time of one run | measured by |
|---|---|---|---|
| dco | 3 corners x 2 temperatures | 424-688 s (typ 27 C 493, typ -40 579, typ 125 468, slow -40 508, slow 125 424, fast -40 688, fast 125 575) | dco standalone; fast also under signoff sim |
| div | 3 corners | 594-660 s | div standalone (typ), signoff sim (slow, fast) |
| tdc, with a mismatch seed (time amplifier) | 3 corners x 10 seeds | 144-250 s | tdc_ta standalone (typ, seeds 1 and 2) |
| tdc, without a seed (rings, counters, hold) | 3 corners | over 30 minutes: stopped at the bench's limit at every corner in `make test`; at typ R direct 155 s, R from lap counts 196 s, lap-boundary sweep 424 s, then the front-end offset and the hold case | tdc standalone (typ); CI run of commit 7d306c5 |
| loop, --stage measure | 3 corners | 403 s (typ) | signoff sim |
| loop, whole transistor deck | not run in `make test` | 2386 s for 49 ns at typ (align run, logic in reset; operating point ~4 min): ~49 s per simulated ns, so ~5.5 h for the 40-cycle run | loop.py align run, typ |
| pytest | once | 30-39 s (159 tests) | `make pytest`; CI run |
| the whole of `make test` | once | about 48 minutes on 8 cores (signoff's spec check 2708 s) | CI run of commit 7d306c5, clean clone, empty HOME |

The loop bench's `minutes` (signoff's limit for one run) is 30, set for the measuring stage; the 40-cycle
stage gets its limit from a timed run once the deck is fast enough (DR-10). A 4-cycle whole-deck run was
started but was cut off before it ended, so it gives no time.

## Repository

| path | what |
|---|---|
| `spice/` | one leaf a file (`.subckt` of kit devices and kit cells, sizes explained beside the devices); levels `tdc.sp`, `dco.sp`, `adpll.sp` |
| `rtl/` | the loop logic, one module a file; `make -C rtl lint synth timing` |
| `benches/` | the signoff benches (`dco`, `div`, `tdc`, `loop`) and block benches, as Python scripts around plain ngspice decks |
| `millv/` | the ngspice runner and the waveform measures that the benches share |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `tests/` | pytest known answers; inputs written here in `tests/cases/` |
| `docs/` | `failures.md` (design failures, cause and fix), `review.md` (the plan's review findings and their tests), `plots/` |
| `doc/design_review.rst` | the second review's cases and what the project does about each |
