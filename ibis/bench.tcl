#!/usr/bin/env tclsh

set bench ibis
source [file join [file dirname [info script]] .. benches common.tcl]

# SETTINGS
set root [pwd]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set dir [need_env SIGNOFF_DIR]
set corner [need_env SIGNOFF_CORNER]
set vdd [need_env SIGNOFF_VDD]
set temp [need_env SIGNOFF_TEMP]

# One voltage column serves the three corners of each IBIS table, so the clamp grids span -vdd to
# 2 vdd of the fastest corner in 25 mV steps. The POWER clamp grid is taken against this corner's
# supply.
set step 0.025
set span_low -0.75
set span_high 1.5
set common_mode 0.45    ;# the transmitter's, as in the lane
if {$span_low > -$vdd || $span_high < 2 * $vdd} {
    fail "the clamp grid $span_low to $span_high V does not span -vdd to 2 vdd at $vdd V"
}

if {[file executable $root/build/venv/bin/python3]} {
    set ::env(PATH) "$root/build/venv/bin:$::env(PATH)"
}
set ::env(PYTHONPATH) $root
file mkdir $dir
cd $dir

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc deck {template name substitutions} {
    set text [string map $substitutions [read_text $::root/ibis/$template]]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        fail "$template keeps $placeholder"
    }
    set handle [open $name.sp w]
    puts -nonewline $handle $text
    close $handle
}

# ngspice can abort with exit code 0, so every output must exist.
proc simulate {name outputs} {
    file delete -force {*}$outputs
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        fail "ngspice failed on $name.sp ($message); see $name.log"
    }
    foreach output $outputs {
        need_file $output
    }
}

set paths [list @HEADER@ $header @NETLIST@ $netlist @OUT@ $dir]

# CLAMPS
deck clamp.sp clamp [concat $paths [list \
    @GND_START@ $span_low @GND_STOP@ $span_high @STEP@ $step \
    @POWER_START@ [expr {$vdd - $span_high}] @POWER_STOP@ [expr {$vdd - $span_low}]]]
simulate clamp {clamp_gnd.txt clamp_power.txt}

# TERMINATION
deck series.sp series [concat $paths [list @VCM@ $common_mode @DIFF_START@ -0.6 @DIFF_STOP@ 0.6 @DIFF_STEP@ 0.05]]
simulate series series.txt

# IMPEDANCE
deck impedance.sp impedance [concat $paths [list @VCM@ $common_mode @POINTS@ 20 @FSTART@ 1e8 @FSTOP@ 1e10 @FCHECK@ 4e9]]
simulate impedance {impedance_band.txt impedance_check.txt}

# CORNER FIGURES
if {[catch {exec python3 -m ibis.corner $dir --corner $corner --vdd $vdd --temp $temp \
        --step $step --low $span_low --high $span_high --common-mode $common_mode 2> corner.err} figures]} {
    fail "ibis.corner failed ($figures); see $dir/corner.err"
}
need_file corner.json
puts $figures
puts "cpu_seconds = [format %.2f [children_cpu]]"
