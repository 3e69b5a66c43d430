proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a command, keeps its output in a log, and fails on a non-zero exit.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ($message); see $log"
    }
    return [read_text $log]
}

proc blocks {log args} {
    return [run $log python3 -m measure.blocks {*}$args]
}

# Every line a step prints must be a figure. The model may print a word where it has no value.
proc figures_of {text source {value {[-+0-9.eE]+}}} {
    set lines {}
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {![regexp "^\[A-Za-z0-9_\]+ = $value\$" $line]} {
            fail "$source printed a line that is not a figure: $line"
        }
        lappend lines $line
    }
    if {[llength $lines] == 0} {
        fail "$source printed no figures"
    }
    return [join $lines \n]
}

# Fills a deck template from benches/ and writes NAME.sp.
proc deck {template name substitutions} {
    set text [string map $substitutions [read_text $::root/benches/$template]]
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        fail "$template keeps $placeholder"
    }
    set handle [open $name.sp w]
    puts -nonewline $handle $text
    close $handle
}

# Runs NAME.sp and returns the user and system seconds of its ngspice. ngspice can abort with exit
# code 0, so every output must exist and a transient must reach its stop time.
proc simulate {name tstop outputs} {
    file delete -force {*}$outputs
    set before [children_cpu]
    set log [run $name.log ngspice -b $name.sp]
    set cpu [expr {[children_cpu] - $before}]
    foreach output $outputs {
        need_file $output
    }
    if {$tstop > 0} {
        if {![regexp {run_tend = ([0-9.eE+-]+)} $log -> tend]} {
            fail "$name.log has no end time; the run aborted"
        }
        if {$tend < $tstop * 0.999} {
            fail "$name stopped at $tend s, short of $tstop s"
        }
    }
    # The analysis time is wall time, so it only marks a finished run.
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log]} {
        fail "$name.log has no analysis time"
    }
    return $cpu
}

proc count_finfets {name} {
    set text [blocks $name.count.log finfets $name.sp $::netlist $::root/channel/channel.sp]
    set count [string trim $text]
    if {![string is integer -strict $count] || $count <= 0} {
        fail "no FinFET count for $name.sp"
    }
    return $count
}

# Pulse responses, sampler rounds, sampler noise and one PI quadrant through the corner's header
# and cell netlist, then params.json for the model. The bench sets root, header, netlist, dir,
# corner, vdd and temp first and works in dir. Fills ::cpu, ::simulated and ::finfets by run and
# returns the figures of the pulse measurement and of the blocks.
proc block_runs {{sampler_rounds 6}} {
    global root header netlist dir corner vdd temp cpu simulated finfets
    file delete -force pulse.json sampler.json noise.txt pi.json params.json
    set paths [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root]

    # PULSE RESPONSES
    set tstop [figure [blocks pulse_sources.log pulse-sources pulse_sources.sp] tstop]
    deck model_pulse.sp pulse [concat $paths [list @SOURCES@ $dir/pulse_sources.sp @TSTOP@ $tstop @RAW@ pulse.raw]]
    set cpu(pulse) [simulate pulse $tstop pulse.raw]
    set simulated(pulse) $tstop
    set finfets(pulse) [count_finfets pulse]
    set pulse_figures [blocks pulse_figures.log pulse pulse.raw pulse.json]
    need_file pulse.json

    # SAMPLER
    # Each round sets its trials from the decisions of the rounds before it: trip points of trim codes
    # 64, 60 and 68 first, then the step times that give 10%, 50% and 90% of the sampling window.
    set cpu(sampler) 0
    set simulated(sampler) 0
    for {set round 1} {$round <= $sampler_rounds} {incr round} {
        set name sampler_r$round
        set tstop [figure [blocks $name.sources.log sampler-round $dir $round ${name}_sources.sp --vdd $vdd] tstop]
        deck model_sampler.sp $name [concat $paths [list @SOURCES@ $dir/${name}_sources.sp @TSTOP@ $tstop @RAW@ $name.raw]]
        set cpu(sampler) [expr {$cpu(sampler) + [simulate $name $tstop $name.raw]}]
        set simulated(sampler) [expr {$simulated(sampler) + $tstop}]
        blocks $name.read.log sampler-read $dir $round $name.raw --vdd $vdd
    }
    set finfets(sampler) [count_finfets sampler_r1]

    # SAMPLER NOISE
    blocks noise_deck.log noise-deck $dir $netlist $header noise.sp
    set cpu(noise) [simulate noise 0 noise.txt]
    set simulated(noise) 0
    set finfets(noise) [count_finfets noise]

    # PI TABLE
    set tstop [figure [blocks pi_sources.log pi-sources pi_sources.sp --vdd $vdd] tstop]
    deck model_pi.sp pi [concat $paths [list @SOURCES@ $dir/pi_sources.sp @TSTOP@ $tstop @RAW@ pi.raw]]
    set cpu(pi) [simulate pi $tstop pi.raw]
    set simulated(pi) $tstop
    set finfets(pi) [count_finfets pi]
    blocks pi_table.log pi pi.raw pi.json --vdd $vdd
    need_file pi.json

    # PARAMETERS OF THE MODEL
    set block_figures [blocks params.log params $dir --corner $corner --temp $temp]
    need_file params.json

    return [list [figures_of $pulse_figures "the pulse measurement"] [figures_of $block_figures "the block figures"]]
}
