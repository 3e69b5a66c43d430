#!/usr/bin/env tclsh

set bench lane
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
set tstop_ns 22
set settle_ns 1.5
set skip_words 2
set step_ps 3                   ;# maximum, chosen against a 1 ps run (Lane time step)
set solver klu
set sources behavioural         ;# B sources on pwl(time, ...), or pwl: PWL and PULSE, same corners
set until lane                  ;# or codes: the block runs and the logic alone
set bits_simulated [expr {int($tstop_ns * 1000 / $ui_ps)}]

# `make lane-step` reruns the deck with other steps, solvers and sources; signoff passes no arguments.
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {flag value} $argv {
    switch -- $flag {
        -step {set step_ps $value}
        -solver {set solver $value}
        -sources {set sources $value}
        -until {set until $value}
        default {fail "unknown option $flag"}
    }
}
if {![string is double -strict $step_ps] || $step_ps <= 0} {
    fail "step $step_ps ps is not a positive number"
}
if {$solver ni {klu sparse}} {
    fail "solver $solver is neither klu nor sparse"
}
if {$sources ni {pwl behavioural}} {
    fail "sources $sources are neither pwl nor behavioural"
}
if {$until ni {codes lane}} {
    fail "-until $until is neither codes nor lane"
}

# The model and the cocotb bench need the project's Python packages, as `make` gives them.
if {[file executable $root/build/venv/bin/python3]} {
    set ::env(PATH) "$root/build/venv/bin:$::env(PATH)"
}
set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir
set cpu_start [children_cpu]

# BLOCK RUNS
lassign [block_runs] pulse_figures block_figures
set block_ngspice 0
set block_finfets 0
foreach part {pulse sampler noise pi} {
    set block_ngspice [expr {$block_ngspice + $cpu($part)}]
    incr block_finfets $finfets($part)
}
set cpu_blocks [expr {[children_cpu] - $cpu_start}]

# CODES FROM THE LOGIC ON THE MODEL
# rx_logic runs in Icarus on the model of this corner's block runs, from wake at 0 ppm to tracking,
# and the lane takes the PI code and the trims that it holds at the end.
file delete -force codes
set code_figures [run_figures codes.log python3 $root/tb/run_lane_codes.py --params $dir/params.json \
    --pi $dir/pi.json --out $dir/codes]
need_file codes/codes.json
set code [figure $code_figures pi_code]
set trims {}
for {set j 0} {$j < 8} {incr j} {
    lappend trims [figure $code_figures trim_$j]
}
set cpu_logic [expr {[children_cpu] - $cpu_start - $cpu_blocks}]
puts stderr "logic: [join [split [string trim [read_text codes.log]] \n] {; }]"

if {$until eq "codes"} {
    puts $code_figures
    puts $pulse_figures
    puts $block_figures
    puts "block_finfets = $block_finfets"
    puts "cpu_seconds_blocks = [format %.1f $cpu_blocks]"
    puts "cpu_seconds_logic = [format %.1f $cpu_logic]"
    exit 0
}

# SOURCES
run sources.log python3 -m measure.lane_sources write $dir --tstop-ns $tstop_ns --code $code --trim {*}$trims \
    --sources $sources
need_file $dir/sources.sp
need_file $dir/tx.json

# The B sources are run alone against the PWL form first, because ngspice evaluates pwl() in a
# B source by its own rules (it extrapolates past the end points, for one).
if {$sources eq "behavioural"} {
    run source_check.log python3 -m measure.lane_sources check $dir/source_check --tstop-ns $tstop_ns \
        --code $code --trim {*}$trims --vdd $vdd --step-ps $step_ps
}

# DECK
set includes [list $header $netlist $root/cells/rx_slice.sp $root/benches/logic_loads.sp $root/channel/channel.sp \
    $dir/sources.sp]
set options {}
if {$solver eq "klu"} {
    lappend options ".options klu"
}
lane_deck lane.sp "prelock lane, PRBS7 through channel, pads and the transistor slice" $includes $options {} \
    {d4 v(xslice.d4)} $tstop_ns $step_ps lane.raw lane

# TRANSISTOR RUN
lassign [lane_run lane.sp lane.raw lane $tstop_ns] cpu_ngspice wall_s

# SAMPLES THROUGH THE RTL
run samples.log python3 -m measure.lane_post samples lane.raw samples.hex --vdd $vdd --settle [expr {$settle_ns * 1e-9}]
need_file samples.hex
set rtl [list $root/tb/lane_replay.sv $root/rtl/deser_1to2.sv $root/rtl/ospd.sv $root/rtl/bit_selector.sv]
run iverilog.log iverilog -g2012 -Wno-timescale -o replay.vvp {*}$rtl
run replay.log vvp -n replay.vvp +samples=samples.hex +bits=bits.txt
need_file bits.txt

# FIGURES
run figures.log python3 -m measure.lane_post figures lane.raw bits.txt tx.json --samples samples.hex \
    --vdd $vdd --skip-words $skip_words --json figures.json --plot eye.png
need_file figures.json
run count.log python3 -m measure.netlist_count $netlist $root/cells/rx_slice.sp rx_slice
set phase_figures [run_figures phases.log python3 -m measure.phases lane.raw figures.json --vdd $vdd]
set cpu_lane [expr {[children_cpu] - $cpu_start - $cpu_blocks - $cpu_logic}]

# MODEL AGAINST TRANSISTORS
set model_figures [run_figures model_eye.log python3 -m measure.model_eye params.json figures.json tx.json \
    --pi pi.json --code $code]
set cpu_model [expr {[children_cpu] - $cpu_start - $cpu_blocks - $cpu_logic - $cpu_lane}]

# AMI MODEL AGAINST TRANSISTORS
# The AMI model runs at the typical corner only, where its row is judged. It is built by `make ami`,
# which `make lane` and `make test` run first.
set ami_figures {}
if {$corner eq "tt_0v70_25c"} {
    need_file $root/build/ami/prelock_rx.so
    set ami_figures [run_figures ami_eye.log python3 -m measure.ami_eye params.json figures.json tx.json \
        --library $root/build/ami/prelock_rx.so --ami $root/ami/prelock_rx.ami]
}

puts "lane deck: $solver solver, ${step_ps} ps maximum step, $sources sources"
if {$sources eq "behavioural"} {
    puts "source check: [join [split [string trim [read_text source_check.log]] \n] {; }]"
}
puts "model eye: [string trim [read_text model_eye.log]]"
puts $code_figures
puts [string trim [read_text figures.log]]
puts $phase_figures
puts $model_figures
if {$ami_figures ne {}} {
    puts "AMI eye: [string trim [read_text ami_eye.log]]"
    puts $ami_figures
}
puts [string trim [read_text count.log]]
puts $pulse_figures
puts $block_figures
puts "block_finfets = $block_finfets"
puts "block_ngspice_seconds = [format %.1f $block_ngspice]"
puts "simulated_ui = $bits_simulated"
puts "ngspice_wall_seconds = $wall_s"
puts "ngspice_cpu_seconds = [format %.1f $cpu_ngspice]"
puts "cpu_s_per_bit = [format %.3f [expr {$cpu_ngspice / $bits_simulated}]]"
puts "cpu_seconds_blocks = [format %.1f $cpu_blocks]"
puts "cpu_seconds_logic = [format %.1f $cpu_logic]"
puts "cpu_seconds_lane = [format %.1f $cpu_lane]"
puts "cpu_seconds_model = [format %.1f $cpu_model]"
puts "cpu_seconds = [format %.1f [expr {[children_cpu] - $cpu_start}]]"
