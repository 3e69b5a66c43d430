#!/usr/bin/env tclsh

set bench model
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] blocks.tcl]

# SETTINGS
set root [pwd]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set dir [need_env SIGNOFF_DIR]
set corner [need_env SIGNOFF_CORNER]
set vdd [need_env SIGNOFF_VDD]
set temp [need_env SIGNOFF_TEMP]

# The model needs the project's Python packages, as `make` gives them.
if {[file executable $root/build/venv/bin/python3]} {
    set ::env(PATH) "$root/build/venv/bin:$::env(PATH)"
}
set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir

# BLOCK RUNS
lassign [block_runs] pulse_figures block_figures

set cpu_total 0
set finfet_total 0
foreach run {pulse sampler noise pi} {
    puts "finfets_$run = $finfets($run)"
    puts "simulated_ns_$run = [format %.3f [expr {$simulated($run) * 1e9}]]"
    puts "cpu_seconds_$run = [format %.2f $cpu($run)]"
    set cpu_total [expr {$cpu_total + $cpu($run)}]
    incr finfet_total $finfets($run)
}
puts "finfets = $finfet_total"
puts "cpu_seconds = [format %.2f $cpu_total]"
puts $pulse_figures
puts $block_figures

# LINK MODEL
if {![file exists $root/model/run.py]} {
    fail "model.run is missing: the link model cannot run on params.json"
}
cd $root
if {[catch {exec python3 -m model.run $dir/params.json --out $dir/model --ideal-pi-dither 2> $dir/model.err} model_output]} {
    fail "model.run failed ($model_output); see $dir/model.err"
}
puts [figures_of $model_output model.run {\S+}]
puts "cpu_seconds_bench = [format %.1f [children_cpu]]"
