#!/usr/bin/env tclsh

set bench logic
source [file join [file dirname [info script]] common.tcl]

# Runs a command and keeps its output in a log. A command that exits non-zero returns 1 for the caller
# to judge, and one that cannot start stops the bench.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            return 1
        }
        fail "[lindex $args 0] could not run ($message); see $log"
    }
    return 0
}

proc count {text name log} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $text -> value]} {
        fail "no $name in $log"
    }
    return $value
}

# SETTINGS
set root [pwd]
set dir [need_env SIGNOFF_DIR]
set rtl {}
foreach module {reset_sync deser_1to2 ospd bbpd bit_selector prbs_checker freq_estimator loop_filter pi_encoder
                offset_cal wake_seq regs rx_logic} {
    lappend rtl $root/rtl/$module.sv
}
set python python3
if {[file executable $root/build/venv/bin/python]} {
    set python $root/build/venv/bin/python
}
set fewest_cases 25             ;# the tests in tb/test_rx_logic.py, so a test that never ran is seen

set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir

# COCOTB BENCH AROUND THE MODEL
file delete -force cocotb
if {[run cocotb.log $python $root/tb/run_logic_bench.py --out $dir/cocotb]} {
    fail "the cocotb bench stopped; see $dir/cocotb.log"
}
set text [read_text cocotb.log]
need_file cocotb/results.xml
need_file cocotb/cases.jsonl
set cocotb_cases [count $text cocotb_cases cocotb.log]
set cocotb_failures [count $text cocotb_failures cocotb.log]
if {$cocotb_cases < $fewest_cases} {
    fail "only $cocotb_cases of at least $fewest_cases cocotb cases ran; see $dir/cocotb.log"
}
foreach line [split $text "\n"] {
    if {[string match "case *" $line] || [string match "failed: *" $line]} {
        puts stderr $line
    }
}

# RESET TEST
if {[run tb_reset.build.log iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o tb_reset.vvp \
        $root/tb/tb_reset.sv {*}$rtl]} {
    fail "iverilog could not build tb_reset; see $dir/tb_reset.build.log"
}
need_file tb_reset.vvp
file delete -force tb_reset.log
set stopped [run tb_reset.log vvp -n tb_reset.vvp]
set text [read_text tb_reset.log]
set unknown [count $text unknown_outputs tb_reset.log]
set reset_failures 0
if {[regexp {did not reach TRACK} $text]} {
    set reset_failures 1
} elseif {$stopped} {
    fail "tb_reset stopped; see $dir/tb_reset.log"
}
puts stderr "case reset and start-up (tb_reset): [expr {$reset_failures ? {FAIL} : {pass}}],\
    unknown outputs $unknown, [lindex [regexp -inline -line {^tb_reset: TRACK.*$} $text] 0]"

# FIGURES
puts "failures = [expr {$cocotb_failures + $reset_failures}]"
puts "cases = [expr {$cocotb_cases + 1}]"
puts "unknown_outputs = $unknown"
puts "cpu_seconds = [format %.1f [children_cpu]]"
