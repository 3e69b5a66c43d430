#!/usr/bin/env tclsh

set bench pi
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] blocks.tcl]

proc measure {log args} {
    return [run $log python3 -m measure.pi_bench {*}$args]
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
    set ::finfets($name) [count_finfets $name]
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
        puts "finfets_$name = $::finfets($name)"
        puts "simulated_ns_$name = [format %.3f [expr {$::simulated($name) * 1e9}]]"
        puts "cpu_seconds_$name = [format %.2f $::cpu($name)]"
        set cpu_total [expr {$cpu_total + $::cpu($name)}]
        set wall_total [expr {$wall_total + $::wall($name)}]
        set simulated_total [expr {$simulated_total + $::simulated($name)}]
        set finfet_ns [expr {$finfet_ns + $::finfets($name) * $::simulated($name) * 1e9}]
    }
    puts "finfets = [tcl::mathfunc::max {*}[lmap name $names {set ::finfets($name)}]]"
    puts "simulated_ns = [format %.3f [expr {$simulated_total * 1e9}]]"
    puts "cpu_seconds = [format %.2f $cpu_total]"
    puts "cpu_seconds_per_finfet_ns = [format %.4f [expr {$cpu_total / $finfet_ns}]]"
    puts "ngspice_wall_seconds = [format %.2f $wall_total]"
}

# SETTINGS
set root [pwd]
set step_ps 3                    ;# maximum step; against 1 ps the phases move by 0.08 ps
set jobs 2
set mode bench                   ;# bench, table (a table run alone) or turns (make pi-turns)
set codes {}                     ;# table mode: codes after the run-in with commas, a full turn if empty
set dwell {}                     ;# table mode: words of 250 ps a code, two by default
set turn_steps {1 2 3 4}         ;# turns mode: codes a word
set turns 2
set like {}                      ;# turns mode: a bench run folder of the same corner
set out {}
set crossing_runs {cross_32_64 cross_0_96}

if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {flag value} $argv {
    switch -- $flag {
        -step {set step_ps $value}
        -jobs {set jobs $value}
        -mode {set mode $value}
        -codes {set codes $value}
        -dwell {set dwell $value}
        -turn-steps {set turn_steps $value}
        -turns {set turns $value}
        -like {set like [file normalize $value]}
        -out {set out [file normalize $value]}
        default {fail "unknown option $flag"}
    }
}
if {![string is double -strict $step_ps] || $step_ps <= 0} {
    fail "step $step_ps ps is not a positive number"
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "jobs $jobs is not a positive whole number"
}
if {$mode ni {bench table turns}} {
    fail "mode $mode is neither bench, table nor turns"
}

# The turns take the header, cells and static table of a bench run at the same corner.
if {$mode eq "turns"} {
    if {$like eq "" || $out eq ""} {
        fail "turns need a bench run folder (-like) and an output folder (-out)"
    }
    set header $like/header.spice
    set netlist $like/cells.spice
    set table_file $like/pi_table.json
    foreach path [list $header $netlist $table_file] {
        need_file $path
    }
    if {![regexp -line {^\.param vdd=([0-9.]+)} [read_text $header] -> vdd]} {
        fail "$header sets no vdd"
    }
    set dir $out
} else {
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set dir [need_env SIGNOFF_DIR]
    set vdd [need_env SIGNOFF_VDD]
}

set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir
set paths [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @STEP@ ${step_ps}p]

# TURNS
# Turns each way through the crossing from 127 to 0, against the table of the bench run.
if {$mode eq "turns"} {
    set runs {}
    set names {}
    foreach codes_a_word $turn_steps {
        set words [expr {($turns * 128 + $codes_a_word - 1) / $codes_a_word}]
        foreach direction {up down} {
            set step [expr {$direction eq "up" ? $codes_a_word : -$codes_a_word}]
            set name turn${codes_a_word}_$direction
            set tstop [figure [measure $name.sources.log step-sources $dir $name --vdd $vdd --start 0 \
                --step $step --words $words] tstop]
            deck pi_step.sp $name [concat $paths \
                [list @SOURCES@ $dir/${name}_sources.sp @TSTOP@ $tstop @RAW@ $name.raw]]
            lappend runs [list $name $tstop]
            lappend names $name
        }
    }
    simulate_all $runs
    set failed 0
    foreach name $names {
        measure $name.read.log step $name.raw $table_file ${name}_plan.json $name.json --vdd $vdd
        need_file $name.json
        set text [measure $name.figures.log steps $name.json]
        puts "run $name"
        puts [figures_of $text "the $name figures"]
        if {[figure $text shortest_pulse_ps] < 110 || [figure $text misplaced_edges] > 0
            || [figure $text off_code_edges] > 0 || [figure $text divider_slips] > 0} {
            puts "$name: FAIL"
            set failed 1
        } else {
            puts "$name: pass"
        }
    }
    report_cost $names
    exit $failed
}

# WINDOW PROBE
set tstop [figure [measure probe.sources.log probe-sources probe_sources.sp --vdd $vdd] tstop]
deck pi_table.sp probe [concat $paths [list @SOURCES@ $dir/probe_sources.sp @TSTOP@ $tstop @RAW@ probe.raw]]
simulate_all [list [list probe $tstop]]

# TABLE RUN
# Two words a code, four for the first code of a quadrant. Against a 3 ns hold (6 ns at a quadrant's
# first code) of 16 codes at ss, next to each crossing and in between, the phases lay within 0.66 ps
# at two words, 1.58 ps at one and 0.45 ps at three. The 4 GHz word clock stays, because codes 92 and
# 124 held 6 ns under the divider's clk_word lay within 1.23 ps of this table.
set options {}
if {[llength $codes]} {
    lappend options --codes [join $codes ,]
}
if {$dwell ne ""} {
    lappend options --dwell $dwell
}
set tstop [figure [measure table.sources.log table-sources probe.raw table_sources.sp table_schedule.json \
    --vdd $vdd {*}$options] tstop]
deck pi_table.sp table [concat $paths [list @SOURCES@ $dir/table_sources.sp @TSTOP@ $tstop @RAW@ table.raw]]
set runs [list [list table $tstop]]
set names {probe table}

# STEP RUNS
# Steps of 1 to 4 codes down and up across each quadrant crossing and the wrap, and four-code steps
# inside the quadrants between them, launched at both ends of the code bus window and in between.
if {$mode eq "bench"} {
    foreach name $crossing_runs {
        set tstop [figure [measure $name.sources.log step-sources $dir $name --vdd $vdd --crossings $name] tstop]
        deck pi_step.sp $name [concat $paths [list @SOURCES@ $dir/${name}_sources.sp @TSTOP@ $tstop @RAW@ $name.raw]]
        lappend runs [list $name $tstop]
        lappend names $name
    }
}
simulate_all $runs

# FIGURES
if {$mode eq "table"} {
    measure table.read.log table table.raw table_schedule.json pi_table.json --vdd $vdd
    need_file pi_table.json
    report_cost $names
    exit 0
}
set table_figures [measure table.read.log table table.raw table_schedule.json pi_table.json --vdd $vdd --figures]
need_file pi_table.json
set results {}
foreach name [lrange $names 2 end] {
    measure $name.read.log step $name.raw pi_table.json ${name}_plan.json $name.json --vdd $vdd
    need_file $name.json
    lappend results $name.json
}
set step_figures [measure steps.log steps {*}$results --evidence first_edges.txt]
need_file first_edges.txt

puts "pi deck: KLU, ${step_ps} ps maximum step, behavioural clock sources"
puts [figures_of $table_figures "the table"]
puts [figures_of $step_figures "the step runs"]
report_cost $names
puts "first three ph0 edges after each step, against the static table:"
puts [string trim [read_text first_edges.txt]]
