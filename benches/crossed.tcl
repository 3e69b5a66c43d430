#!/usr/bin/env tclsh

set bench crossed
source [file join [file dirname [info script]] common.tcl]

# CROSSED CORNERS
# Crossings that the specification's ranges allow beyond the three locked corners: supply 0.665 to
# 0.735 V, 0 to 100 C, passives 0.8 to 1.2 against the transistors.
set corners {
    ss_0v665_0c       ss 0.665 0   1.2
    ff_0v665_100c     ff 0.665 100 0.8
    ss_0v665_100c_rc08 ss 0.665 100 0.8
    ff_0v735_0c_rc12  ff 0.735 0   1.2
}

# The shortest bench that carries each block: pi for the interpolator, its clocks and the divider,
# sampler for the samplers, model for the front end and the block figures, pi_latch for the code
# latch, and the lane for the demultiplexer and the slice as a whole.
set benches {pi sampler model pi_latch lane}
set jobs 4
set out_name crossed

if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {flag value} $argv {
    switch -- $flag {
        -jobs {set jobs $value}
        -benches {set benches $value}
        -out {set out_name $value}
        default {fail "unknown option $flag"}
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "jobs $jobs is not a positive count"
}

set root [pwd]
set out [file join $root build $out_name]
file delete -force $out
file mkdir $out

# ONE CONFIGURATION A CORNER
# Each corner gets its own configuration, so that its runs land in folders of their own and can run
# side by side.
set commands {}
foreach {name process vdd temp passives} $corners {
    set config [file join $out $name.toml]
    set handle [open $config w]
    puts $handle "# Written by benches/crossed.tcl."
    puts $handle "include = \"signoff/rx.toml\""
    puts $handle "name = \"$name\""
    puts $handle ""
    puts $handle "\[\[corner\]\]"
    puts $handle "name = \"$name\""
    puts $handle "process = \"$process\""
    puts $handle "vdd = $vdd"
    puts $handle "temp = $temp"
    puts $handle "params = {res_scale = $passives, cap_scale = $passives, wire_scale = 1}"
    close $handle
    if {[catch {exec signoff validate $config >& [file join $out $name.validate.log]}]} {
        fail "signoff cannot read $config; see $out/$name.validate.log"
    }
    foreach run $benches {
        lappend commands "signoff sim $config $run --corner $name > $out/$name.$run.log 2>&1; echo \"$name $run \$?\" >> $out/status.txt"
    }
}

# RUNS
set list [file join $out commands.txt]
set handle [open $list w]
puts $handle [join $commands \n]
close $handle
if {[catch {exec xargs -P $jobs -d \n -I COMMAND sh -c COMMAND < $list >& [file join $out xargs.log]} message]} {
    fail "the runs could not be started ($message)"
}

# SUMMARY
set names {}
foreach {name process vdd temp passives} $corners {
    lappend names $name
}
if {[catch {exec python3 -m measure.crossed $out --corners [join $names ,] --benches [join $benches ,] \
        >@ stdout 2>@ stderr}]} {
    fail "a crossed corner failed or could not be judged; see $out/summary.txt"
}
