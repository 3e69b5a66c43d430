# The lane's deck and its run, shared by the lane and the closed-loop lane. The bench sources common.tcl and
# blocks.tcl first.

# Runs a command whose standard output holds figures only, with its standard error in a log.
proc run_figures {log args} {
    if {[catch {exec {*}$args 2> $log} output]} {
        fail "[lindex $args 0] failed; see $log"
    }
    return [figures_of $output $log]
}

# Writes the deck: the includes and options given, the slice behind the channel with the logic's load, any
# further circuit text, and the vectors that the measurements read. extra_vectors holds name and expression
# pairs beside those every lane saves. The run's end time is echoed as <tag>_tend.
proc lane_deck {path title includes options circuit extra_vectors tstop_ns step_ps raw tag} {
    set deck [open $path w]
    puts $deck $title
    foreach file $includes {
        puts $deck ".include $file"
    }
    foreach line $options {
        puts $deck $line
    }
    puts $deck {
* SUPPLIES
* The slice powers up from zero in 100 ps and the run starts with uic: latches and TSPC nodes have no DC
* operating point that ngspice can find, and a power-up gives them a defined start.
Vfe vdd_fe 0 PWL(0 0 100p {vdd})
Vsamp vdd_samp 0 PWL(0 0 100p {vdd})
Vpi vdd_pi 0 PWL(0 0 100p {vdd})
Vclk vdd_clk 0 PWL(0 0 100p {vdd})
Vdig vdd_dig 0 PWL(0 0 100p {vdd})

* CHANNEL
xch near_vp near_vn far_vp far_vn near_ap near_an far_ap far_an near_bp near_bn far_bp far_bn 0 channel

* SLICE
xslice far_vp far_vn ck0 ck90 ck180 ck270
+ pi0_sel1 pi0_sel0 pi0_wt4 pi0_wt3 pi0_wt2 pi0_wt1 pi0_wt0
+ pi1_sel1 pi1_sel0 pi1_wt4 pi1_wt3 pi1_wt2 pi1_wt1 pi1_wt0
+ pi2_sel1 pi2_sel0 pi2_wt4 pi2_wt3 pi2_wt2 pi2_wt1 pi2_wt0
+ pi3_sel1 pi3_sel0 pi3_wt4 pi3_wt3 pi3_wt2 pi3_wt1 pi3_wt0
+ s0_trim6 s0_trim5 s0_trim4 s0_trim3 s0_trim2 s0_trim1 s0_trim0
+ s1_trim6 s1_trim5 s1_trim4 s1_trim3 s1_trim2 s1_trim1 s1_trim0
+ s2_trim6 s2_trim5 s2_trim4 s2_trim3 s2_trim2 s2_trim1 s2_trim0
+ s3_trim6 s3_trim5 s3_trim4 s3_trim3 s3_trim2 s3_trim1 s3_trim0
+ s4_trim6 s4_trim5 s4_trim4 s4_trim3 s4_trim2 s4_trim1 s4_trim0
+ s5_trim6 s5_trim5 s5_trim4 s5_trim3 s5_trim2 s5_trim1 s5_trim0
+ s6_trim6 s6_trim5 s6_trim4 s6_trim3 s6_trim2 s6_trim1 s6_trim0
+ s7_trim6 s7_trim5 s7_trim4 s7_trim3 s7_trim2 s7_trim1 s7_trim0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 clk_2g word_clock
+ vdd_fe vdd_samp vdd_pi vdd_clk vdd_dig 0 rx_slice

* LOGIC LOADS
xlogic q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 word_clock 0 logic_loads
}
    puts $deck $circuit

    # VECTORS
    set vectors [list vin {v(xslice.inp) - v(xslice.inn)} clk_word v(word_clock) clk_2g v(clk_2g)]
    foreach supply {fe samp pi clk dig} {
        lappend vectors i_$supply -i(v$supply)
    }
    for {set n 0} {$n < 16} {incr n} {
        lappend vectors d16_$n v(q$n)
    }
    for {set j 0} {$j < 8} {incr j} {
        lappend vectors ph$j v(xslice.ph$j)
    }
    lappend vectors {*}$extra_vectors
    set saved {}
    set names {}
    foreach {name expression} $vectors {
        lappend saved {*}[regexp -all -inline {[vi]\([^)]*\)} $expression]
        lappend names $name
    }

    puts $deck ".control"
    puts $deck "save [lsort -unique $saved]"
    puts $deck "tran ${step_ps}p ${tstop_ns}n 0 ${step_ps}p uic"
    foreach {name expression} $vectors {
        puts $deck "let $name = $expression"
    }
    puts $deck "settype notype $names"
    puts $deck "write $raw $names"
    puts $deck "let tend = time\[length(time)-1\]"
    puts $deck "echo \"${tag}_tend = \$&tend\""
    puts $deck "rusage time tranpoints traniter"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# Runs the deck and returns its user and system time and ngspice's analysis time, which ngspice takes from a
# wall clock. ngspice can abort with exit code 0, so the raw file and the end time are checked.
proc lane_run {path raw tag tstop_ns} {
    file delete -force $raw
    set before [children_cpu]
    run ngspice.log ngspice -b $path
    set cpu [expr {[children_cpu] - $before}]
    if {$cpu <= 0} {
        fail "no CPU time was counted for the transistor run"
    }
    need_file $raw
    set log [read_text ngspice.log]
    if {![regexp "${tag}_tend = (\[0-9.eE+-\]+)" $log -> tend]} {
        fail "ngspice.log has no end time; the run aborted"
    }
    if {$tend < $tstop_ns * 1e-9 * 0.999} {
        fail "the transient stopped at $tend s, short of ${tstop_ns} ns"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> wall]} {
        fail "ngspice.log has no analysis time"
    }
    return [list $cpu $wall]
}
