# ============================================================================
# Makefile  loop logic: lint, synthesis, timing, co-simulation image
# ============================================================================
# Outputs go to $(OUT), never into rtl/.

PDK_ROOT ?= /opt/pdk
LIB      ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
OUT      ?= ../build/rtl
PARAMS   ?=

LOGIC := tdc_capture.sv tdc_calc.sv dlf.sv dsm2.sv lap_count.sv adpll_logic.sv
COSIM := adpll_cosim.sv $(LOGIC)

.PHONY: all lint synth timing cosim clean
all: lint synth

$(OUT):
	mkdir -p $(OUT)

lint: | $(OUT)
	verilator --lint-only -Wall --top-module adpll_logic $(LOGIC)
	verilator --lint-only -Wall --top-module adpll_cosim $(COSIM)
	iverilog -g2012 -Wall -s adpll_cosim -o $(OUT)/lint.vvp $(COSIM)
	yosys -q -p "read_slang $(COSIM) --top adpll_cosim; hierarchy -check -top adpll_cosim"

synth: $(OUT)/adpll_logic_syn.v

# delay-driven mapping, buffering, sizing
ABC_SCRIPT := strash; dc2; dretime; strash; &get -n; &dch -f; &nf {D}; &put; buffer -p; \
              upsize {D}; dnsize {D}; stime -p

$(OUT)/adpll_logic_syn.v: $(LOGIC) Makefile | $(OUT)
	printf '%s\n' '$(ABC_SCRIPT)' > $(OUT)/abc.script
	yosys -l $(OUT)/synth.log -q -p "\
	  read_slang $(LOGIC) --top adpll_logic; \
	  synth -top adpll_logic -flatten -run :fine; \
	  maccmap -unmap; alumacc; \
	  techmap -map +/techmap.v -map +/choices/kogge-stone.v; \
	  synth -top adpll_logic -flatten -run fine:; \
	  dfflibmap -liberty $(LIB); \
	  abc -liberty $(LIB) -D 5000 -script $(OUT)/abc.script; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  read_liberty -lib $(LIB); \
	  check -assert; \
	  tee -o $(OUT)/synth_stat.txt stat -liberty $(LIB); \
	  write_verilog -noattr -noexpr $@"
	@grep -E "Chip area|cells$$" $(OUT)/synth_stat.txt

LIBDIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
TDC_IN  := nca* ncb* nfa* nfb* th* sgn maxf

# tdc_en is timed as a clock at the latest the max timer allows (6.5 ns after ref).
timing: $(OUT)/adpll_logic_syn.v
	@for c in $(CORNERS); do \
	  printf '%s\n' \
	    "read_liberty $(LIBDIR)/sg13g2_stdcell_$$c.lib" \
	    "read_verilog $(OUT)/adpll_logic_syn.v" \
	    "link_design adpll_logic" \
	    "create_clock -name clk -period 10 [get_ports clk]" \
	    "create_clock -name tdc_en -period 10 -waveform {6.5 7.5} [get_ports tdc_en]" \
	    "set_input_delay 0 -clock clk [get_ports {rst_n ls* lf* ta_up}]" \
	    "set_input_delay 0 -clock tdc_en [get_ports {$(TDC_IN)}]" \
	    "puts {$$c: capture to read register, tdc_en at 6.5 ns}" \
	    "report_checks -path_delay max -from [get_clocks tdc_en] -to [get_clocks clk] -format end" \
	    "puts {$$c: register to register}" \
	    "report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -format end" \
	    > $(OUT)/timing_$$c.tcl; \
	  sta -no_init -no_splash -exit $(OUT)/timing_$$c.tcl | grep -E "^(typ|slow|fast)_|VIOLATED|MET"; \
	done

cosim: $(OUT)/adpll_cosim

$(OUT)/adpll_cosim: $(COSIM) | $(OUT)
	iverilog -g2012 -s adpll_cosim $(PARAMS) -o $@ $(COSIM)

clean:
	rm -rf $(OUT)
