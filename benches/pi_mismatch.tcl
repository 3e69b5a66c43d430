#!/usr/bin/env tclsh

set bench pi_mismatch
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] blocks.tcl]

proc draws_tool {log args} {
    return [run $log python3 -m measure.pi_draws {*}$args]
}

# Runs a step whose standard output holds figures only, with its standard error in a log.
proc step_figures {log source args} {
    if {[catch {exec {*}$args 2> $log} output]} {
        fail "$source failed; see [file normalize $log]"
    }
    return [figures_of $output $source]
}

# RUNS
# Up to $jobs ngspice runs go at once, each with one thread. ngspice can abort with exit code 0,
# so every output must exist and the transient must reach its stop time.
proc start_run {name} {
    file delete -force $name.raw $name.log
    set ::channel($name) [open "|ngspice -b $name.sp >& $name.log" w]
}

# A failed run stops the others first, since ngspice does not read its closed input.
proc stop_runs {message} {
    foreach name [array names ::channel] {
        catch {exec kill {*}[pid $::channel($name)]}
    }
    fail $message
}

# A child's user and system time joins children_cpu only when close reaps it, so the change across
# close is this run's own, even with another run still going.
proc finish_run {name tstop} {
    set channel $::channel($name)
    unset ::channel($name)
    set before [children_cpu]
    if {[catch {close $channel} message]} {
        stop_runs "ngspice failed on $name.sp ($message); see $name.log"
    }
    set ::cpu($name) [expr {[children_cpu] - $before}]
    if {![file exists $name.raw] || [file size $name.raw] == 0} {
        stop_runs "expected output $name.raw is missing or empty"
    }
    set log [read_text $name.log]
    if {![regexp {run_tend = ([0-9.eE+-]+)} $log -> tend]} {
        stop_runs "$name.log has no end time; the run aborted"
    }
    if {$tend < $tstop * 0.999} {
        stop_runs "$name stopped at $tend s, short of $tstop s"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> wall]} {
        stop_runs "$name.log has no analysis time"
    }
    set ::wall($name) $wall
    set ::simulated($name) $tstop
}

proc simulate_all {runs} {
    set waiting $runs
    set active {}
    while {[llength $waiting] || [llength $active]} {
        while {[llength $active] < $::jobs && [llength $waiting]} {
            set next [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            start_run [lindex $next 0]
            lappend active $next
        }
        finish_run {*}[lindex $active 0]
        set active [lrange $active 1 end]
    }
}

proc report_cost {names} {
    set cpu_total 0
    set wall_total 0
    set simulated_total 0
    set finfet_ns 0
    foreach name $names {
        puts "simulated_ns_$name = [format %.3f [expr {$::simulated($name) * 1e9}]]"
        puts "cpu_seconds_$name = [format %.2f $::cpu($name)]"
        set cpu_total [expr {$cpu_total + $::cpu($name)}]
        set wall_total [expr {$wall_total + $::wall($name)}]
        set simulated_total [expr {$simulated_total + $::simulated($name)}]
        set finfet_ns [expr {$finfet_ns + $::chip_finfets * $::simulated($name) * 1e9}]
    }
    puts "finfets = $::chip_finfets"
    puts "simulated_ns = [format %.3f [expr {$simulated_total * 1e9}]]"
    puts "cpu_seconds = [format %.2f $cpu_total]"
    puts "cpu_seconds_per_finfet_ns = [format %.4f [expr {$cpu_total / $finfet_ns}]]"
    puts "ngspice_wall_seconds = [format %.2f $wall_total]"
}

# SETTINGS
# The duty correction of the PI settles within about 6 ns of power-up at ss, so the first code is read from
# 6 ns on. A 32-code step moves the outputs by 0.5 UI in one load, which the duty correction reads as a
# short duty error, and the phases then drift back by up to 9 ps over about 3 ns at ss. 4 ns windows read
# them after that on the chips of CI, and a span that moves more than 2 ps from the one before fails the run,
# as one span of draw 9 of 32 did (2.14 ps, make pi-mismatch). Against a 1 ps
# step on the nominal chip at ss, the 3 ps step moved the phases against each other by at most 0.13 ps.
set root [file dirname [file dirname [file normalize [info script]]]]
set step_ps 3                    ;# maximum step
set jobs 2
set draws 8
set run_in_ns 3                  ;# code 4 from power-up, ahead of its window
set window_ns 4                  ;# one code of PI 0 a window, 4, 36, 68 and 100 in turn
set span_ns 1                    ;# edges read over the end of each window, against the span before
set like {}                      ;# a signoff run folder at the same corner that holds these cells
set out {}

# make pi-mismatch runs more draws outside signoff, which passes no options.
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {flag value} $argv {
    switch -- $flag {
        -draws {set draws $value}
        -jobs {set jobs $value}
        -step {set step_ps $value}
        -run-in {set run_in_ns $value}
        -window {set window_ns $value}
        -span {set span_ns $value}
        -like {set like [file normalize $value]}
        -out {set out [file normalize $value]}
        default {fail "unknown option $flag"}
    }
}
if {![string is integer -strict $draws] || $draws < 1} {
    fail "draws $draws is not a positive whole number"
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "jobs $jobs is not a positive whole number"
}
foreach {name value} [list step $step_ps run-in $run_in_ns window $window_ns span $span_ns] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name $value is not a positive number"
    }
}

# A run outside signoff takes the header and cells of a signoff run at the same corner, such as the
# model bench's.
if {$like ne ""} {
    if {$out eq ""} {
        fail "-like needs an output folder (-out)"
    }
    set header $like/header.spice
    set netlist $like/cells.spice
    need_file $header
    set text [read_text $header]
    if {![regexp {^\* (\S+)} $text -> corner] || ![regexp -line {^\.param vdd=([0-9.]+)} $text -> vdd]
        || ![regexp -line {^\.temp ([0-9.+-]+)} $text -> temp]} {
        fail "$header gives no corner, vdd or temperature"
    }
    need_file $netlist
    need_env SPICE_USERINIT_DIR
    set dir $out
} else {
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set dir [need_env SIGNOFF_DIR]
    set corner [need_env SIGNOFF_CORNER]
    set vdd [need_env SIGNOFF_VDD]
    set temp [need_env SIGNOFF_TEMP]
}

# The model needs the project's Python packages, as `make` gives them.
if {[file executable $root/build/venv/bin/python3]} {
    set ::env(PATH) "$root/build/venv/bin:$::env(PATH)"
}
set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir
file delete -force draws.json mismatch.json plan.json sources.sp model {*}[glob -nocomplain nominal* draw*]

# BLOCK RUNS
# params.json and pi.json of this corner, for the link model on each chip.
set cpu_start [children_cpu]
block_runs
set cpu_blocks [expr {[children_cpu] - $cpu_start}]

# CHIPS
# The nominal clock path and draws 1 to $draws, each with its own copy of clk_rx, pi and phase_buf for
# every instance and delvtrand on every FinFET of them.
set slice $root/cells/rx_slice.sp
set chip_figures [draws_tool chips.log chips $netlist $slice $dir --draws $draws]
need_file mismatch.json
set chip_finfets [figure $chip_figures finfets]
set names nominal
for {set draw 1} {$draw <= $draws} {incr draw} {
    lappend names draw$draw
}

# SOURCES AND DECKS
set tstop [figure [draws_tool sources.log sources $netlist $slice sources.sp plan.json --corner $corner \
    --run-in [expr {$run_in_ns * 1e-9}] --window [expr {$window_ns * 1e-9}] --span [expr {$span_ns * 1e-9}]] tstop]
need_file plan.json
set runs {}
foreach name $names {
    need_file ${name}_circuit.sp
    deck pi_mismatch.sp $name [list @HEADER@ $header @NETLIST@ $netlist @CIRCUIT@ $dir/${name}_circuit.sp \
        @SOURCES@ $dir/sources.sp @TSTOP@ $tstop @STEP@ ${step_ps}p @RAW@ $name.raw]
    lappend runs [list $name $tstop]
}

# TRANSISTOR RUNS
simulate_all $runs

# FIGURES
set raws [lmap name $names {set name $name.raw}]
set figures [step_figures figures.log "the chip figures" python3 -m measure.pi_draws figures plan.json \
    mismatch.json draws.json {*}$raws --vdd $vdd]
need_file draws.json
puts $figures
report_cost $names
puts "cpu_seconds_blocks = [format %.1f $cpu_blocks]"

# LINK MODEL ON EACH CHIP
if {![file exists $root/model/draws.py]} {
    fail "model/draws.py is missing: the link model cannot run on the drawn chips"
}
puts [step_figures model.err model.draws python3 -m model.draws params.json draws.json --out model]
puts "cpu_seconds_bench = [format %.1f [children_cpu]]"
