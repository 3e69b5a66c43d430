#!/usr/bin/env tclsh

set bench lane_loop
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] lane_deck.tcl]

# SETTINGS
set root [pwd]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set dir [need_env SIGNOFF_DIR]
set corner [need_env SIGNOFF_CORNER]
set vdd [need_env SIGNOFF_VDD]
set temp [need_env SIGNOFF_TEMP]

set ui_ps 125
set tstop_ns 66
set step_ps 3                   ;# as the lane (Lane time step)
set settle_s 1.5e-9             ;# as the lane, before the d16 check
set ppm -5000
set seed 1
set phase_ui -1                 ;# the far end's first bit after wake; -1 takes the model's phase for the seed

# The routed logic puts the code on pi_sel_wt 209 to 270 ps after the clk_word fall at ss and 123 to 163 ps
# at ff (flow bench). The flow times no typical corner, so tt takes the mean of the two late paths.
array set launch_ps {ss_0v665_100c 270 ff_0v735_0c 163 tt_0v70_25c 216}

# `make lane-loop` reruns the bench at other offsets; signoff passes no arguments.
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {flag value} $argv {
    switch -- $flag {
        -ppm {set ppm $value}
        -seed {set seed $value}
        -phase {set phase_ui $value}
        -tstop {set tstop_ns $value}
        default {fail "unknown option $flag"}
    }
}
foreach {name value} [list ppm $ppm seed $seed phase $phase_ui tstop $tstop_ns] {
    if {![string is double -strict $value]} {
        fail "$name $value is not a number"
    }
}
if {![info exists launch_ps($corner)]} {
    fail "no launch delay for corner $corner"
}
set launch_s [expr {$launch_ps($corner) * 1e-12}]

if {[file executable $root/build/venv/bin/python3]} {
    set ::env(PATH) "$root/build/venv/bin:$::env(PATH)"
}
set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir
set cpu_start [children_cpu]

# BLOCK RUNS
lassign [block_runs] pulse_figures block_figures
set cpu_blocks [expr {[children_cpu] - $cpu_start}]

# TRIMS FROM THE LOGIC ON THE MODEL
# As in the lane: offset_cal's result on this corner's model, loaded below through the register port.
file delete -force codes
set code_figures [run_figures codes.log python3 $root/tb/run_lane_codes.py --params $dir/params.json \
    --pi $dir/pi.json --out $dir/codes]
set trims {}
for {set j 0} {$j < 8} {incr j} {
    lappend trims [figure $code_figures trim_$j]
}
if {$phase_ui < 0} {
    set phase_ui [exec python3 -c "from model.figures import wake_phase; print(wake_phase($seed))"]
}

# LOGIC
# vlnggen names the library after the first Verilog file and keeps the ports in declaration order; the deck
# below depends on that order, so it is checked.
file delete -force lane_loop_logic.so lane_loop_logic_obj_dir
set rtl {}
foreach name {rx_logic reset_sync deser_1to2 ospd bit_selector prbs_checker bbpd freq_estimator loop_filter
              pi_encoder offset_cal wake_seq regs} {
    lappend rtl $root/rtl/$name.sv
}
run vlnggen.log ngspice vlnggen $root/tb/lane_loop_logic.v {*}$rtl
need_file lane_loop_logic.so
set ports [string map {"\n" " "} [string trim [read_text lane_loop_logic_obj_dir/inputs.h]]]
append ports " [string map {"\n" " "} [string trim [read_text lane_loop_logic_obj_dir/outputs.h]]]"
set expected {VL_DATA(,port,24,0) VL_DATA(,demux,16,0) VL_DATA(,code,27,0) VL_DATA(,trim_high,27,0) VL_DATA(,trim_low,27,0)}
set found [regexp -all -inline {VL_DATA\([^)]*\)} $ports]
if {$found ne $expected} {
    fail "the co-simulation ports are $found, not $expected"
}
set cpu_logic [expr {[children_cpu] - $cpu_start - $cpu_blocks}]

# SOURCES
set source_figures [run_figures sources.log python3 -m measure.loop_sources $dir --tstop-ns $tstop_ns --ppm $ppm \
    --phase-ui $phase_ui --trim {*}$trims --corner $corner --vdd $vdd --seed $seed --launch-ps $launch_ps($corner)]
foreach name {sources.sp tx.json port.json case.json} {
    need_file $name
}

# DECK
set port_nodes {port_rst_n port_wake port_reg_write}
for {set bit 5} {$bit >= 0} {incr bit -1} {lappend port_nodes port_reg_addr$bit}
for {set bit 15} {$bit >= 0} {incr bit -1} {lappend port_nodes port_reg_wdata$bit}
set demux_nodes {word_clock}
for {set bit 15} {$bit >= 0} {incr bit -1} {lappend demux_nodes q$bit}
set code_nodes {}
for {set pi 3} {$pi >= 0} {incr pi -1} {
    foreach name {sel1 sel0 wt4 wt3 wt2 wt1 wt0} {lappend code_nodes pi${pi}_$name}
}
set trim_nodes {}
for {set sampler 7} {$sampler >= 0} {incr sampler -1} {
    for {set bit 6} {$bit >= 0} {incr bit -1} {lappend trim_nodes s${sampler}_trim$bit}
}
proc digital {nodes} {
    set names {}
    foreach node $nodes {lappend names d_$node}
    return $names
}

set half [expr {$vdd / 2}]
set logic "* LOGIC
* The bridges take a picosecond, where XSPICE's default is a nanosecond. The logic's outputs leave it
* the routed launch delay after the clk_word edge that moves them.
aport \[[join $port_nodes]\] \[[join [digital $port_nodes]]\] to_logic
ademux \[[join $demux_nodes]\] \[[join [digital $demux_nodes]]\] to_logic
.model to_logic adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12
alogic \[[join [concat [digital $port_nodes] [digital $demux_nodes]]]\] \[[join [concat [digital $code_nodes] [digital $trim_nodes]]]\] logic
.model logic d_cosim simulation=\"./lane_loop_logic.so\" delay=$launch_s
acode \[[join [digital $code_nodes]]\] \[[join $code_nodes]\] to_slice
atrim \[[join [digital $trim_nodes]]\] \[[join $trim_nodes]\] to_slice
.model to_slice dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=15p t_fall=15p"
set includes [list $header $netlist $root/cells/rx_slice.sp $root/benches/logic_loads.sp $root/channel/channel.sp \
    $dir/sources.sp]
lane_deck lane_loop.sp "prelock closed-loop lane, rx_logic in d_cosim around the transistor slice" $includes \
    {{.options klu}} $logic {} $tstop_ns $step_ps lane_loop.raw lane_loop

# TRANSISTOR RUN
lassign [lane_run lane_loop.sp lane_loop.raw lane_loop $tstop_ns] cpu_ngspice wall_s

# TRACE
run trace.log python3 -m measure.loop_trace ngspice.log lane_loop.raw loop_trace.txt --vdd $vdd
need_file loop_trace.txt
set cpu_lane [expr {[children_cpu] - $cpu_start - $cpu_blocks - $cpu_logic}]

# D16 HELD AT THE CAPTURE EDGES
set held_figures [run_figures held.log python3 -m measure.lane_post held lane_loop.raw --vdd $vdd --settle $settle_s]

# FIGURES AND THE MODEL TWIN
set loop_figures [run_figures figures.log python3 -m measure.lane_loop figures $dir --json $dir/figures.json]
need_file loop_words.csv
set twin_figures [run_figures twin.log python3 -m measure.lane_loop model $dir]
need_file model_words.csv
run plot.log python3 -m measure.plots lane-loop-training $dir --out $dir/training.png
need_file training.png
set cpu_measure [expr {[children_cpu] - $cpu_start - $cpu_blocks - $cpu_logic - $cpu_lane}]

puts "lane_loop deck: klu solver, ${step_ps} ps maximum step, far end at $ppm ppm from [format %.3f $phase_ui] UI after wake"
puts $source_figures
puts $code_figures
puts [string trim [read_text trace.log]]
puts "figures: [join [split [string trim [read_text figures.log]] \n] {; }]"
puts "model twin: [join [split [string trim [read_text twin.log]] \n] {; }]"
puts "words after wake (UI, state, PI codes, integral, selected phase, distance from the eye centre in UI):"
set handle [open loop_words.csv]
set columns [split [string trim [gets $handle]] ,]
while {[gets $handle line] >= 0} {
    set word {}
    foreach name $columns value [split $line ,] {
        dict set word $name $value
    }
    if {[dict get $word ui_after_wake] ne "" && [dict get $word ui_after_wake] >= -16} {
        puts [format "  %7.1f %s %s %s %s %s %s %s %s" [dict get $word ui_after_wake] [dict get $word state] \
            [dict get $word code0] [dict get $word code1] [dict get $word code2] [dict get $word code3] \
            [dict get $word integral] [dict get $word phase] [dict get $word placement_ui]]
    }
}
close $handle
puts [string trim [read_text held.log]]
puts $held_figures
puts $loop_figures
puts $twin_figures
puts $pulse_figures
puts $block_figures
set bits [expr {int($tstop_ns * 1000 / $ui_ps)}]
puts "simulated_ui = $bits"
puts "launch_delay_ps = $launch_ps($corner)"
puts "ngspice_wall_seconds = $wall_s"
puts "ngspice_cpu_seconds = [format %.1f $cpu_ngspice]"
puts "cpu_s_per_bit = [format %.3f [expr {$cpu_ngspice / $bits}]]"
puts "cpu_seconds_blocks = [format %.1f $cpu_blocks]"
puts "cpu_seconds_logic = [format %.1f $cpu_logic]"
puts "cpu_seconds_lane = [format %.1f $cpu_lane]"
puts "cpu_seconds_measure = [format %.1f $cpu_measure]"
puts "cpu_seconds = [format %.1f [expr {[children_cpu] - $cpu_start}]]"
