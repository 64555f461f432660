* ============================================================================
* rtl_cosim_probe.cir  d_cosim node order with Icarus
* ============================================================================
* Compile first: iverilog -g2012 -o rtl_cosim_probe rtl_cosim_probe.v
* Only i1 is high. With ngspice 45 and Icarus 13 o0..o7 read 0 1 0 0 0 0 1 1, so the listed
* nodes map onto each vector from its left-most bit down (i0 = din[3], o0 = dout[7]).
v0 a0 0 0
v1 a1 0 1.2
v2 a2 0 0
v3 a3 0 0
aadc [a0 a1 a2 a3] [i0 i1 i2 i3] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6)
adut [i0 i1 i2 i3] [o0 o1 o2 o3 o4 o5 o6 o7] null dut
.model dut d_cosim simulation="ivlng" sim_args=["rtl_cosim_probe"]
.control
tran 1n 10n
eprint o0 o1 o2 o3 o4 o5 o6 o7
.endc
.end
