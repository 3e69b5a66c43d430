#!/usr/bin/env tclsh

set bench lane
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] blocks.tcl]

# Runs a command whose standard output holds figures only, with its standard error in a log.
proc run_figures {log args} {
    if {[catch {exec {*}$args 2> $log} output]} {
        fail "[lindex $args 0] failed; see $log"
    }
    return [figures_of $output $log]
}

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
set deck [open lane.sp w]
puts $deck "prelock lane, PRBS7 through channel, pads and the transistor slice"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include $root/cells/rx_slice.sp"
puts $deck ".include $root/benches/logic_loads.sp"
puts $deck ".include $root/channel/channel.sp"
puts $deck ".include $dir/sources.sp"
if {$solver eq "klu"} {
    puts $deck ".options klu"
}
puts $deck {
* SUPPLIES
* The slice powers up from zero in 100 ps and the run starts with uic: latches and TSPC nodes have no DC
* operating point that ngspice can find, and a power-up gives them a defined start.
Vfe vdd_fe 0 PWL(0 0 100p {vdd})
Vsamp vdd_samp 0 PWL(0 0 100p {vdd})
Vpi vdd_pi 0 PWL(0 0 100p {vdd})
Vclk vdd_clk 0 PWL(0 0 100p {vdd})
Vdig vdd_dig 0 PWL(0 0 100p {vdd})

* CHANNEL
xch near_vp near_vn far_vp far_vn near_ap near_an far_ap far_an near_bp near_bn far_bp far_bn 0 channel

* SLICE
xslice far_vp far_vn ck0 ck90 ck180 ck270
+ pi0_sel1 pi0_sel0 pi0_wt4 pi0_wt3 pi0_wt2 pi0_wt1 pi0_wt0
+ pi1_sel1 pi1_sel0 pi1_wt4 pi1_wt3 pi1_wt2 pi1_wt1 pi1_wt0
+ pi2_sel1 pi2_sel0 pi2_wt4 pi2_wt3 pi2_wt2 pi2_wt1 pi2_wt0
+ pi3_sel1 pi3_sel0 pi3_wt4 pi3_wt3 pi3_wt2 pi3_wt1 pi3_wt0
+ s0_trim6 s0_trim5 s0_trim4 s0_trim3 s0_trim2 s0_trim1 s0_trim0
+ s1_trim6 s1_trim5 s1_trim4 s1_trim3 s1_trim2 s1_trim1 s1_trim0
+ s2_trim6 s2_trim5 s2_trim4 s2_trim3 s2_trim2 s2_trim1 s2_trim0
+ s3_trim6 s3_trim5 s3_trim4 s3_trim3 s3_trim2 s3_trim1 s3_trim0
+ s4_trim6 s4_trim5 s4_trim4 s4_trim3 s4_trim2 s4_trim1 s4_trim0
+ s5_trim6 s5_trim5 s5_trim4 s5_trim3 s5_trim2 s5_trim1 s5_trim0
+ s6_trim6 s6_trim5 s6_trim4 s6_trim3 s6_trim2 s6_trim1 s6_trim0
+ s7_trim6 s7_trim5 s7_trim4 s7_trim3 s7_trim2 s7_trim1 s7_trim0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 clk_2g word_clock
+ vdd_fe vdd_samp vdd_pi vdd_clk vdd_dig 0 rx_slice

* LOGIC LOADS
xlogic q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 word_clock 0 logic_loads
}
puts $deck ".control"
set saved {v(xslice.inp) v(xslice.inn) v(word_clock) v(clk_2g) v(xslice.d4) i(vfe) i(vsamp) i(vpi) i(vclk) i(vdig)}
for {set n 0} {$n < 16} {incr n} {
    lappend saved v(q$n)
}
for {set j 0} {$j < 8} {incr j} {
    lappend saved v(xslice.ph$j)
}
puts $deck "save $saved"
puts $deck "tran ${step_ps}p ${tstop_ns}n 0 ${step_ps}p uic"
puts $deck {let vin = v(xslice.inp) - v(xslice.inn)
let clk_word = v(word_clock)
let clk_2g = v(clk_2g)
let d4 = v(xslice.d4)
let i_fe = -i(vfe)
let i_samp = -i(vsamp)
let i_pi = -i(vpi)
let i_clk = -i(vclk)
let i_dig = -i(vdig)}
set names {vin clk_word clk_2g d4 i_fe i_samp i_pi i_clk i_dig}
for {set n 0} {$n < 16} {incr n} {
    puts $deck "let d16_$n = v(q$n)"
    lappend names d16_$n
}
for {set j 0} {$j < 8} {incr j} {
    puts $deck "let ph$j = v(xslice.ph$j)"
    lappend names ph$j
}
puts $deck "settype notype $names"
puts $deck "write lane.raw $names"
puts $deck {let tend = time[length(time)-1]
echo "lane_tend = $&tend"
rusage time tranpoints traniter}
puts $deck ".endc"
puts $deck ".end"
close $deck

# TRANSISTOR RUN
file delete -force lane.raw
set cpu_before [children_cpu]
run ngspice.log ngspice -b lane.sp
set cpu_ngspice [expr {[children_cpu] - $cpu_before}]
if {$cpu_ngspice <= 0} {
    fail "no CPU time was counted for the transistor run"
}
need_file lane.raw
set log [read [open ngspice.log]]
if {![regexp {lane_tend = ([0-9.eE+-]+)} $log -> tend]} {
    fail "ngspice.log has no end time; the run aborted"
}
if {$tend < $tstop_ns * 1e-9 * 0.999} {
    fail "the transient stopped at $tend s, short of ${tstop_ns} ns"
}
# ngspice takes its analysis time from a wall clock, so it is printed as such and the CPU figure is the
# user and system time of the run.
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> wall_s]} {
    fail "ngspice.log has no analysis time"
}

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
