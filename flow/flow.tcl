#!/usr/bin/env tclsh

set bench flow
source [file join [file dirname [info script]] .. benches common.tcl]

# Runs a command with its output in a log and stops the bench if it fails.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ($message); see $log"
    }
}

# Every driver of the routed logic must carry extracted parasitics, or the timer would see pin loads alone.
proc check_parasitics {text corner log} {
    if {[regexp {RCX-0107} $text]} {
        fail "no parasitics were extracted at $corner; see $log"
    }
    foreach kind {unannotated {partially unannotated}} {
        if {![regexp "Found (\\d+) $kind drivers" $text -> count]} {
            fail "the parasitic annotation at $corner is not reported"
        }
        if {$count != 0} {
            fail "$count drivers are $kind by parasitics at $corner"
        }
    }
}

# SETTINGS
set root [pwd]
set flow_home [need_env FLOW_HOME]
set platform_dir $flow_home/platforms/asap7
set library_dir $platform_dir/lib/NLDM
set model_dir $platform_dir/verilog/stdcell
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir $root/build/flow
}
set work $dir/orfs
set results $work/results/asap7/rx_logic/base
set logs $work/logs/asap7/rx_logic/base
set derate_pct 5
set bit_rate_gbps 8
set cores 2
set fewest_annotated_pct 90         ;# of the routed pins, the rest being buffers and tree added after synthesis
set plot_python [need_env PYTHON_EXE]

set vt SL
set libraries {}
foreach {corner tag} {ss SS ff FF tt TT} {
    set files [glob -nocomplain $library_dir/asap7sc7p5t_{AO,INVBUF,OA,SIMPLE}_SLVT_${tag}_nldm_*.lib.gz]
    lappend files $library_dir/asap7sc7p5t_SEQ_SLVT_${tag}_nldm_220123.lib
    if {[llength $files] != 5} {
        fail "the $tag Liberty of the SLVT cells is incomplete in $library_dir"
    }
    foreach file $files {
        need_file $file
    }
    dict set libraries $corner $files
}

file mkdir $dir
cd $dir

# RTL TO ROUTED LAYOUT
file delete -force $work
run make.log make -C $flow_home -f $flow_home/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
    PROJECT_ROOT=$root NUM_CORES=$cores route
need_file $results/5_route.odb

# CPU BY STEP
# Each step's log ends with the user and system time of its own tool run.
foreach log [lsort [glob $logs/*.log]] {
    if {[regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_text $log] -> user system]} {
        puts stderr [format "cpu: %-24s %7.1f s" [file rootname [file tail $log]] [expr {$user + $system}]]
    }
}

# ROUTE VIOLATIONS
# Detailed routing's own count after its last iteration, and the antenna check after it.
set route_log [read_text $logs/5_2_route.log]
set drc_counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.?$} $route_log]
set antenna_counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations} $route_log]
if {[llength $drc_counts] == 0 || [llength $antenna_counts] == 0} {
    fail "no violation count or antenna check after detailed routing in $logs/5_2_route.log"
}
set drc_violations [lindex $drc_counts end]
set antenna_violations [lindex $antenna_counts end]
puts stderr "route: $drc_violations violations after detailed routing, $antenna_violations antenna nets"

# TIMING AT THE SLOW AND FAST CORNERS
set ::env(FLOW_ODB) $results/5_route.odb
set ::env(FLOW_SDC) $root/flow/rx_logic.sdc
set ::env(FLOW_SET_RC) $platform_dir/setRC.tcl
set ::env(FLOW_RCX) $platform_dir/rcx_patterns.rules
set ::env(FLOW_DERATE_PCT) $derate_pct
set ::env(FLOW_DEF) $dir/rx_logic_routed.def
set ::env(FLOW_SPEF) $dir/rx_logic_routed.spef
set ::env(FLOW_EXTRACT) 1
file delete -force $::env(FLOW_DEF) $::env(FLOW_SPEF)
foreach corner {ss ff} {
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_LIBS) [dict get $libraries $corner]
    run timing_$corner.log openroad -no_splash -exit -threads $cores $root/flow/report.tcl
    set text [read_text timing_$corner.log]
    check_parasitics $text $corner $dir/timing_$corner.log
    need_file $::env(FLOW_SPEF)
    set ::env(FLOW_EXTRACT) 0
    if {[regexp -line {unclocked|missing set_input_delay|missing set_output_delay|combinational loop} $text]} {
        fail "check_setup found a constraint problem at $corner; see $dir/timing_$corner.log"
    }
    foreach name {setup_slack_ns hold_slack_ns pi_code_setup_slack_ns pi_code_hold_slack_ns d16_setup_slack_ns
                  d16_hold_slack_ns derate_pct} {
        dict set timing $corner $name [figure $text $name]
    }
    if {[dict get $timing $corner derate_pct] != $derate_pct} {
        fail "the derate printed at $corner is not the one applied"
    }
    array unset ::env FLOW_DEF
}
need_file $dir/rx_logic_routed.def

# ACTIVITY FROM THE RESET TEST
# The synthesised netlist runs tb/tb_reset.sv in Icarus, and the dump covers 256 tracking words. The
# routed netlist is not simulated, because its clock tree buffers race the flops in a simulation without
# delays. The flow keeps the names of the synthesised nets, and the power step propagates activity
# through the buffers and clock tree that were added after synthesis. The cell models are the kit's RVT
# ones, whose logic is that of the SLVT cells.
set netlist [read_text $results/1_2_yosys.v]
set handle [open rx_logic_simulated.v w]
puts -nonewline $handle [regsub -all {_ASAP7_75t_SL\M} $netlist {_ASAP7_75t_R}]
close $handle
set models {}
foreach name {asap7sc7p5t_AO_RVT_TT_201020 asap7sc7p5t_INVBUF_RVT_TT_201020 asap7sc7p5t_OA_RVT_TT_201020
              asap7sc7p5t_SEQ_RVT_TT_220101 asap7sc7p5t_SIMPLE_RVT_TT_201020 empty} {
    need_file $model_dir/$name.v
    lappend models $model_dir/$name.v
}
run activity.build.log iverilog -g2012 -Wno-timescale -s tb_reset -s activity_window -o activity.vvp \
    $root/tb/tb_reset.sv $root/flow/activity.sv rx_logic_simulated.v {*}$models
file delete -force activity.vcd
run activity.log vvp -n activity.vvp +vcd=$dir/activity.vcd
set text [read_text activity.log]
set activity_words [figure $text activity_words]
need_file activity.vcd

# ENERGY AT THE TYPICAL CORNER
set ::env(FLOW_CORNER) tt
set ::env(FLOW_LIBS) [dict get $libraries tt]
set ::env(FLOW_VCD) $dir/activity.vcd
set ::env(FLOW_VCD_SCOPE) tb_reset/dut
run power_tt.log openroad -no_splash -exit -threads $cores $root/flow/report.tcl
set text [read_text power_tt.log]
check_parasitics $text tt $dir/power_tt.log
if {![regexp -line {^vcd\s+([0-9]+)$} $text -> annotated] ||
        ![regexp -line {^unannotated\s+([0-9]+)$} $text -> unannotated]} {
    fail "no activity annotation in $dir/power_tt.log"
}
set annotated_pct [expr {100.0 * $annotated / ($annotated + $unannotated)}]
if {$annotated_pct < $fewest_annotated_pct} {
    fail "only [format %.1f $annotated_pct]% of the pins have activity from the dump; see $dir/power_tt.log"
}
set power_mw [figure $text logic_power_mw]

# PICTURE OF THE ROUTED LOGIC
run picture.log $plot_python $root/flow/picture.py $dir/rx_logic_routed.def $dir/routed_logic.png \
    $platform_dir/lef/asap7_tech_1x_201209.lef $platform_dir/lef/asap7sc7p5t_28_${vt}_1x_220121a.lef
need_file $dir/routed_logic.png

# FIGURES
puts "route_violations = [expr {$drc_violations + $antenna_violations}]"
puts "derate_pct = $derate_pct"
foreach corner {ss ff} {
    foreach name {setup_slack hold_slack pi_code_setup_slack pi_code_hold_slack d16_setup_slack d16_hold_slack} {
        puts "${name}_${corner}_ns = [dict get $timing $corner ${name}_ns]"
    }
}
puts "activity_words = $activity_words"
puts "activity_annotated_pct = [format %.1f $annotated_pct]"
puts "logic_power_mw = $power_mw"
puts "logic_energy_pj_per_bit = [format %.4f [expr {$power_mw / $bit_rate_gbps}]]"
puts "cpu_seconds = [format %.1f [children_cpu]]"
