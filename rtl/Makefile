# ============================================================================
# Makefile  loop logic: lint, synthesis, timing, co-simulation image
# ============================================================================
# Outputs go to $(OUT), never into rtl/.

PDK_ROOT ?= /opt/pdk
LIB      ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
OUT      ?= ../build/rtl
PARAMS   ?=

LOGIC := $(shell cat sources.f)
COSIM := adpll_cosim.sv $(LOGIC)

.PHONY: all lint synth timing cosim clean
all: lint synth

$(OUT):
	mkdir -p $(OUT)

lint: | $(OUT)
	verilator --lint-only -Wall --top-module adpll_logic $(LOGIC)
	verilator --lint-only -Wall --top-module adpll_cosim $(COSIM)
	iverilog -g2012 -Wall -s adpll_cosim -o $(OUT)/lint.vvp $(COSIM)
	yosys -q -p "read_liberty -lib $(LIB); read_slang $(COSIM) --top adpll_cosim; hierarchy -check -top adpll_cosim"

synth: $(OUT)/adpll_logic_syn.v

# delay-driven mapping, buffering, sizing
ABC_SCRIPT := strash; dc2; dretime; strash; &get -n; &dch -f; &nf {D}; &put; buffer -p; \
              upsize {D}; dnsize {D}; stime -p
# The cone from the tdc_en capture to the read register has 3.5 ns, not 10, so it is mapped on
# its own first. Mapped with the rest, area recovery stretched it to the depth of the 10 ns paths.
ABC_CAPTURE := strash; dc2; strash; &get -n; &dch -f; &nf -p; &put; buffer -p; upsize; dnsize; stime -p

# The Liberty goes in first, so that read_slang finds the kit's clock-gate cell.
$(OUT)/adpll_logic_syn.v: $(LOGIC) sources.f Makefile | $(OUT)
	printf '%s\n' '$(ABC_SCRIPT)' > $(OUT)/abc.script
	printf '%s\n' '$(ABC_CAPTURE)' > $(OUT)/abc_capture.script
	yosys -l $(OUT)/synth.log -q -p "\
	  read_liberty -lib $(LIB); \
	  read_slang -D SYNTHESIS $(LOGIC) --top adpll_logic; \
	  synth -top adpll_logic -flatten -run :fine; \
	  maccmap -unmap; alumacc; \
	  techmap -map +/techmap.v -map +/choices/kogge-stone.v; \
	  synth -top adpll_logic -flatten -run fine:; \
	  dfflibmap -liberty $(LIB); \
	  read_liberty -lib $(LIB); \
	  abc -liberty $(LIB) -script $(OUT)/abc_capture.script w:tdc_en %co*:-[D]; \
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
SLOW    := slow_1p08V_125C
DERATE  := 1.05

# Setup and hold at every corner, late derate at the slow one, non-zero exit on a negative slack
timing: $(OUT)/adpll_logic_syn.v
	@fail=0; for c in $(CORNERS); do \
	  d=1.0; [ $$c = $(SLOW) ] && d=$(DERATE); \
	  LIB=$(LIBDIR)/sg13g2_stdcell_$$c.lib NETLIST=$(OUT)/adpll_logic_syn.v CORNER=$$c DERATE=$$d \
	    sta -no_init -no_splash -exit timing.tcl > $(OUT)/timing_$$c.log 2>&1 || fail=1; \
	  grep -E "^$$c|rror" $(OUT)/timing_$$c.log; \
	done; exit $$fail

cosim: $(OUT)/adpll_cosim

$(OUT)/adpll_cosim: $(COSIM) | $(OUT)
	iverilog -g2012 -s adpll_cosim $(PARAMS) -o $@ $(COSIM)

clean:
	rm -rf $(OUT)
