# SETTINGS
set corner $::env(FLOW_CORNER)
set derate_pct $::env(FLOW_DERATE_PCT)

proc figure {name value} {
    puts "$name = $value"
}

proc ns {ps} {
    return [format %.4f [expr {$ps / 1000.0}]]
}

# Worst slack of the paths that match, in ps.
proc worst_slack {delay args} {
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 {*}$args]
    if {[llength $paths] == 0} {
        error "no $delay path matches $args"
    }
    set worst {}
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# DESIGN AT ONE CORNER
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
source $::env(FLOW_SET_RC)

# PARASITICS
# Extraction depends on the layout and the rules alone, so the first corner extracts and writes the SPEF
# and the others read it. The parasitics reach the timer only through a SPEF file.
if {$::env(FLOW_EXTRACT)} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(FLOW_RCX)
    write_spef $::env(FLOW_SPEF)
}
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation

# The derate widens every launch and capture path both ways, data and clock alike.
set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1 + $derate_pct / 100.0}]
figure derate_pct $derate_pct

check_setup -verbose

if {$corner ne "tt"} {
    # SLACK
    figure setup_slack_ns [ns [sta::worst_slack -max]]
    figure hold_slack_ns [ns [sta::worst_slack -min]]

    set pi_sel_wt [get_ports {pi_sel_wt[*]}]
    set d16 [get_ports {d16[*]}]
    figure pi_code_setup_slack_ns [ns [worst_slack max -to $pi_sel_wt]]
    figure pi_code_hold_slack_ns [ns [worst_slack min -to $pi_sel_wt]]
    figure d16_setup_slack_ns [ns [worst_slack max -from $d16]]
    figure d16_hold_slack_ns [ns [worst_slack min -from $d16]]

    report_checks -path_delay max -format full_clock_expanded -digits 1
    report_checks -path_delay min -format full_clock_expanded -digits 1
    report_checks -path_delay min -to $pi_sel_wt -format full_clock_expanded -digits 1
    report_checks -path_delay max -to $pi_sel_wt -format full_clock_expanded -digits 1
    report_checks -path_delay max -from $d16 -format full_clock_expanded -digits 1
    report_checks -path_delay min -from $d16 -format full_clock_expanded -digits 1
    report_clock_skew

    if {[info exists ::env(FLOW_DEF)]} {
        write_def $::env(FLOW_DEF)
    }
} else {
    # POWER
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation
    report_power
    set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure logic_power_mw [format %.4f [expr {$total_w * 1e3}]]
}
