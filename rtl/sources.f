tdc_capture.sv
tdc_calc.sv
dlf.sv
dsm2.sv
lap_count.sv
divider.sv
multiplier.sv
drift_meter.sv
ta_trim.sv
band_search.sv
band_track.sv
gain_norm.sv
lock_detect.sv
sequencer.sv
regs.sv
clock_gate.sv
adpll_logic.sv
