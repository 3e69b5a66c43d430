#!/usr/bin/env tclsh

set bench sampler
set script [file normalize [info script]]
source [file join [file dirname $script] common.tcl]

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs a command, keeps its output in a log, and fails on a non-zero exit. The log may be empty.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ($message); see [file normalize $log]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

proc bench_python {log args} {
    return [run $log $::python -m measure.sampler_bench {*}$args]
}

# Input-sweep rounds of one group folder until every sweep has its resolution.
proc sweep {folder args} {
    set round 0
    while 1 {
        incr round
        set text [bench_python $folder/sweep_r$round.out round $folder $round --header $::header \
            --netlist $::netlist --vdd $::vdd {*}$args]
        if {[figure $text open_sweeps] == 0} {
            return $round
        }
    }
}

# Draws, calibration and sweeps of draws first .. first + count - 1 in one folder.
proc group {folder first count} {
    file delete -force $folder
    file mkdir $folder
    bench_python $folder/draws.log draws $::netlist $folder --first $first --count $count
    need_file $folder/draws.json
    run $folder/cal.log $::python $::root/tb/run_sampler_cal.py $folder --header $::header \
        --netlist $::netlist --vdd $::vdd --build $::dir/icarus
    need_file $folder/cal.json
    sweep $folder
    need_file $folder/sweeps.json
}

# Runs the groups as child benches, at most ::jobs at a time.
proc finished {channel name} {
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failed "$name ($message)"
    }
    incr ::running -1
    set ::changed 1
}

proc run_groups {names} {
    set ::running 0
    set ::failed {}
    foreach name $names {
        while {$::running >= $::jobs} {
            vwait ::changed
        }
        set first [expr {[string range $name 5 end] * 8}]
        # The worker writes its messages to stderr, and a pipeline opened for reading keeps its stdout.
        set channel [open "|tclsh $::script --group $first --out $::dir 2> $::dir/$name.log" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $name]
        incr ::running
    }
    while {$::running > 0} {
        vwait ::changed
    }
    if {[llength $::failed]} {
        fail "groups failed: [join $::failed {; }]"
    }
}

# OPTIONS
# --draws takes a multiple of 8 and --jobs runs that many groups at once. --like reuses the corner of an
# earlier signoff run of this bench, for sweeps run outside signoff.
set draws 8
set jobs 1
set like ""
set out ""
set worker ""
foreach {option value} $argv {
    switch -- $option {
        --draws {set draws $value}
        --jobs {set jobs $value}
        --like {set like $value}
        --out {set out $value}
        --group {set worker $value}
        default {fail "unknown option $option"}
    }
}
if {![string is integer -strict $draws] || $draws < 8 || $draws % 8} {
    fail "--draws must be a positive multiple of 8, not $draws"
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "--jobs must be a positive integer, not $jobs"
}

# SETTINGS
set root [file dirname [file dirname $script]]
set python python3
if {[file executable $root/build/venv/bin/python]} {
    set python $root/build/venv/bin/python
}
set ::env(PYTHONPATH) $root
if {$like ne ""} {
    if {$out eq ""} {
        fail "--like needs --out"
    }
    array set corner_of [read_text $like/corner.tcl]
    file mkdir $out
    foreach name {header.spice cells.spice} {
        need_file $like/$name
        file copy -force $like/$name $out/$name
    }
    set dir [file normalize $out]
    set header $dir/header.spice
    set netlist $dir/cells.spice
    set corner $corner_of(corner)
    set vdd $corner_of(vdd)
    set temp $corner_of(temp)
    set ::env(SPICE_USERINIT_DIR) $corner_of(userinit)
} elseif {$worker ne ""} {
    set dir [file normalize $out]
    array set corner_of [read_text $dir/corner.tcl]
    set header $dir/header.spice
    set netlist $dir/cells.spice
    set vdd $corner_of(vdd)
    set ::env(SPICE_USERINIT_DIR) $corner_of(userinit)
} else {
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set dir [need_env SIGNOFF_DIR]
    set corner [need_env SIGNOFF_CORNER]
    set vdd [need_env SIGNOFF_VDD]
    set temp [need_env SIGNOFF_TEMP]
    need_env SPICE_USERINIT_DIR
}

# GROUP WORKER
if {$worker ne ""} {
    group $dir/group[expr {$worker / 8}] $worker 8
    exit 0
}

file mkdir $dir
cd $dir
write_text corner.tcl [list corner $corner vdd $vdd temp $temp userinit $::env(SPICE_USERINIT_DIR)]\n
file delete -force icarus noise.sp noise.txt table.json {*}[glob -nocomplain group*]

# DRAWS, CALIBRATION AND SWEEPS
set names {}
for {set first 0} {$first < $draws} {incr first 8} {
    lappend names group[expr {$first / 8}]
}
if {[llength $names] == 1 && $jobs == 1} {
    group $dir/group0 0 8
} else {
    # The Icarus build is shared, so it is made before the groups start.
    run icarus.log $python $root/tb/run_sampler_cal.py --build $dir/icarus
    run_groups $names
}
set folders {}
foreach name $names {
    lappend folders $dir/$name
}

# STEP CHECK
# The first draw alone at 1 ps and at the bench's 2 ps, at the code that its group calibrated.
foreach {name step} {check_1ps 1e-12 check_2ps 2e-12} {
    file delete -force $name
    file mkdir $name
    bench_python $name/draws.log draws $netlist $name --first 0 --count 1
    sweep $name --check --step $step --calibrated $dir/group0
}

# NOISE ESTIMATE
bench_python noise_deck.log noise-deck group0 $netlist $header noise.sp
file delete -force noise.txt
set log [run noise.log ngspice -b noise.sp]
need_file noise.txt
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log]} {
    fail "noise.log has no analysis time; the run aborted"
}

# FIGURES
set figures [bench_python figures.log figures {*}$folders --noise $dir --temp $temp --check check_1ps check_2ps \
    --table table.json]
need_file table.json
set logs [glob -nocomplain -directory $dir */runs.jsonl]
if {[llength $logs] != [llength $folders] + 2} {
    fail "[llength $logs] run logs for [llength $folders] groups and two step checks"
}
set sizes [bench_python runs.log runs {*}$logs]
foreach line [split [string trim $figures] \n] {
    puts $line
}
puts "finfets = [figure $sizes finfets]"
puts "simulated_ns = [figure $sizes simulated_ns]"
puts "finfet_ns = [figure $sizes finfet_ns]"
puts "ngspice_cpu_seconds = [figure $sizes ngspice_cpu_seconds]"
puts "ngspice_wall_seconds = [figure $sizes ngspice_wall_seconds]"
puts "cpu_seconds = [format %.1f [children_cpu]]"
