# ============================================================================
# timing.tcl  loop logic setup and hold at one corner
# ============================================================================
# ---- design ------------------------------------------------------------------
# LIB, NETLIST, CORNER and DERATE (late, 1.0 for none) come from the Makefile.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design adpll_logic

# ---- clocks and inputs -------------------------------------------------------
# tdc_en is timed as a clock at the latest the max timer allows (6.5 ns after ref). The TDC
# holds its outputs at least 0.2 ns past tdc_en, which is the hold budget of the capture.
create_clock -name clk    -period 10 [get_ports clk]
create_clock -name tdc_en -period 10 -waveform {6.5 7.5} [get_ports tdc_en]
set_input_delay 0 -clock clk [get_ports {rst_n ls* lf* ta_up}]
set_input_delay -max 0   -clock tdc_en [get_ports {nca* ncb* nfa* nfb* th* sgn maxf}]
set_input_delay -min 0.2 -clock tdc_en [get_ports {nca* ncb* nfa* nfb* th* sgn maxf}]
set_timing_derate -late $::env(DERATE)

# ---- worst path --------------------------------------------------------------
# A flip-flop is named by the net on its Q, since the netlist's cell names are generated.
proc point_name {pin} {
    set name [get_full_name $pin]
    if {[string first / $name] < 0} { return $name }
    set q [get_pins -quiet [file dirname $name]/Q]
    if {$q != ""} { return [get_full_name [get_nets -of_objects $q]] }
    return $name
}

proc worst {check delay args} {
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack {*}$args]
    if {[llength $paths] == 0} {
        puts [format "%-16s %-16s no path" $::env(CORNER) $check]
        return -1e9
    }
    set path  [lindex $paths 0]
    set slack [get_property $path slack]
    puts [format "%-16s %-16s %7.2f ns  %s -> %s" $::env(CORNER) $check $slack \
              [point_name [get_property $path startpoint]] [point_name [get_property $path endpoint]]]
    return $slack
}

# The clock gates' enable is checked against the rising clock by the cell's own setup and
# hold arcs, which the Liberty gives as for a latch-based gate.
set gates [get_pins -hierarchical */GATE]
if {[llength $gates] == 0} {
    puts "$::env(CORNER): no clock gate found"
    exit 1
}

set slacks [list \
    [worst "capture-to-read" max -from [get_clocks tdc_en] -to [get_clocks clk]] \
    [worst setup max] \
    [worst hold min] \
    [worst "gate setup" max -to $gates] \
    [worst "gate hold" min -to $gates]]

if {[lindex [lsort -real $slacks] 0] < 0} {
    puts "$::env(CORNER): negative slack"
    exit 1
}
exit 0
