#!/usr/bin/env tclsh
# Usage: tclsh benches/pi_duty.tcl CORNER CODE OUT_DIR [CELL_DIR]
# High and low halves of out, outb and their phase buffers at a held code.

lassign $argv corner code out cells
set root [file normalize [file join [file dirname [info script]] ..]]
if {$cells eq ""} {set cells $root/cells}
set cells [file normalize $cells]
array set models {tt TT ss SS ff FF}
array set corners {
    tt_0v70_25c {tt 0.70 25 1.0}
    ss_0v665_100c {ss 0.665 100 1.2}
    ff_0v735_0c {ff 0.735 0 0.8}
}
if {![info exists corners($corner)] || ![string is integer -strict $code] || $code < 0 || $code > 127} {
    puts stderr "usage: pi_duty.tcl CORNER CODE OUT_DIR"
    exit 2
}
lassign $corners($corner) process vdd temp scale
file mkdir $out
set out [file normalize $out]
set name $out/duty_${corner}_$code

# HEADER
set header [open $name.header w]
puts $header "* $corner"
puts $header ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_$models($process).pm"
puts $header ".temp $temp"
puts $header ".param vdd=$vdd res_scale=$scale cap_scale=$scale wire_scale=1"
close $header

# CODE BITS
set bit6 [expr {($code >> 6) & 1}]
set bit5 [expr {($code >> 5) & 1}]
set map [list @HEADER@ $name.header @CELLS@ $cells @TSTOP@ 7n @STEP@ 1p @TD@ 6.1n \
    @HALF@ [expr {$vdd / 2}] @SEL1@ $bit6 @SEL0@ [expr {$bit6 ^ $bit5}]]
foreach bit {4 3 2 1 0} {
    lappend map @WT$bit@ [expr {(($code >> $bit) & 1) ^ $bit5}]
}
set template [open $root/benches/pi_duty.sp]
set deck [open $name.sp w]
puts -nonewline $deck [string map $map [read $template]]
close $template
close $deck

# RUN
set init [open $out/.spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $init
set ::env(SPICE_USERINIT_DIR) $out
catch {exec ngspice -b $name.sp >& $name.log}
set log [open $name.log]
set text [read $log]
close $log
if {![regexp {run_tend = ([0-9.eE+-]+)} $text -> tend] || $tend < 6.99e-9} {
    puts stderr "$name.log: the run did not reach 7 ns"
    exit 1
}

# HALVES
# Halves from the first rise after the delay, in ps.
foreach line [split $text \n] {
    if {![regexp {^edges (\S+) (.*)$} $line -> node values]} continue
    if {[llength $values] != 6 || ![string is double -strict [lindex $values 0]]} {
        puts stderr "$node: edges missing ($values)"
        exit 1
    }
    lassign $values r1 r2 r3 f1 f2 f3
    if {$f1 < $r1} {set f1 $f2}
    set high [expr {($f1 - $r1) * 1e12}]
    set low [expr {($r2 - $f1) * 1e12}]
    set rise [expr {fmod($r1 * 1e12, 250.0)}]
    puts [format "%-16s high %7.2f  low %7.2f  rise %7.2f ps" $node $high $low $rise]
}
regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu
puts "cpu_seconds = $cpu"
