# Design failures

One note a failure found while building mill-vernier: the block, what failed, the cause, the fix.
Newest last.


## adpll_cosim: d_cosim with ports wider than 32 bits hangs or drops bits
- What failed: adpll_cosim with one 64-bit input port and one 39-bit output port never finished a
  3 ns transient in ngspice 45 (killed after 60 s); a plain 64-to-39-bit pass-through module ran
  but showed one wrong output bit high and the rest low.
- Cause: this ngspice's Icarus shim (ivlng) keeps each port's value in one 32-bit word
  (aval/bval), so bits 32 and up of a port are shifted out of range; on output the bit-scan loop
  never clears them and spins.
- Fix: adpll_cosim splits each vector into ports of at most 32 bits, declared high word first
  (din_hi = din[63:32], din_lo = din[31:0], dout_hi = dout[38:32], dout_lo = dout[31:0]); d_cosim
  fills ports in declared order, each MSB first, so the listed node order is still din[63] ... din[0]
  and dout[38] ... dout[0]. tests/test_rtl.py::test_cosim_bit_map runs it through ngspice and reads
  the map back. Any other d_cosim top (such as a loop bench's wrapper) needs the same split.

## cml_div4: latches did not hold (first cut)
- Failed: with tail-less latches (clock pair sources on gnd, gates AC-coupled to a diode bias) the
  first stage divided only from 0.5 V amplitude; with tails and 3u/2u pairs on 600-750 Ohm loads
  neither stage divided at all at typ from 0.2 V a side: the differential state decayed to zero.
- Cause: hold-loop gain gm R = (I R) / Vov was ~0.95 (Vov ~0.3 V in 2-3 um devices at 0.2 mA a side,
  I R = 0.29 V); at the slow corner (125 C) gm/I is lower still and stage 2 stalled with 8u pairs.
- Fix: tails on every latch, 0.4 V swing (I R), wide cross pairs (stage 1 21u at 0.6 mA, stage 2 16u
  at 0.3 mA) and 8u clock pairs. The clock pairs' bias had to come down from vb + 0.25 V to vb + 0.15 V:
  at the slow corner the higher bias left the clock pairs no Vds above the tails. Stage 1's cross
  pair has a narrow window at slow from 0.1 V amplitude: 18u fails 1.85 GHz, 24u fails 4.1 GHz, 21u
  divides both (scratch runs, not a bench figure).

## outbuf: 41% duty at 3.2 GHz (first cut)
- Failed: duty of out into 100 fF was 40.6% (target 50 +/- 5%); with 1u/2u inverters the chain did not
  reach the rails at all (out 0..0.8 V).
- Cause: the pre-driver's falling edge (out's rising edge) was slow into the driver's 42u of gate; a
  larger driver PMOS made it worse (39.5%). Nodes up to the pre-driver were at 49-52%.
- Fix: inverters 2u/4u, pre-driver NMOS 8u against a 10u PMOS, driver 14u/28u: 51.6% at typ.

## adpll_logic: the loop logic misses 100 MHz at the slow Liberty
- What failed: synthesised at the typical Liberty (make -C rtl synth) and timed by OpenSTA with
  ideal clocks, the path from the e register through the filter and dither to the fine code and
  integrator registers takes 6.6 ns at typ_1p20V_25C and 10.2 ns at slow_1p08V_125C (10 ns
  clock, -0.4 ns slack). The path from the TDC's inputs to the e register takes 5.6 ns (typ) and
  8.6 ns (slow); the plan's d = 3 gives it only the time between the end of a conversion (up to
  6.5 ns after ref at the slow corner) and the next ref edge, about 3.5 ns.
- Cause: first cut wrote the filter as multiply, barrel shift, add, clamp and add in series
  (15 ns at typ) and the TDC arithmetic after the popcount and the sample pick (9.5 ns at typ).
- Fix so far: gains registered as shifted coefficients; the filter's multiply-accumulate written
  as one carry-save tree with a prefix adder; the dither's fraction taken from the previous cycle;
  both TDC samples decoded side by side and picked at the end; Kogge-Stone carries, delay-driven
  mapping with sizing. Open: the flow's buffering of the e register (fanout about 100) and sizing
  must find the last 0.4 ns; the TDC-input path cannot fit 3.5 ns, so adpll_logic has READ_REG = 1
  (a read register at k+1, d = 4), which needs the loop gains for d = 4.
- Figures after the last edit of rtl/ (same commands): filter path 6.8 ns typ, 10.6 ns slow
  (slack -0.8 ns), 5.2 ns fast_1p32V_m40C; TDC-input path 5.2 ns typ, 8.1 ns slow. abc's mapping
  moves these by a few tenths of a ns between equivalent RTL texts.
