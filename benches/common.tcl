# Procedures that every Tcl bench uses. The bench sets ::bench to its name first.

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "expected output $path is missing or empty"
    }
}

proc read_text {path} {
    need_file $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[0-9.eE+-\]+)\$" $text -> value]} {
        fail "no $name in the output of a step"
    }
    return $value
}

# User and system time of the children this shell has waited for, which takes in the simulators.
# /proc reports a size of 0, so the file is read without need_file.
proc children_cpu {} {
    set handle [open /proc/[pid]/stat]
    set fields [split [string trim [read $handle]]]
    close $handle
    return [expr {double([lindex $fields 15] + [lindex $fields 16]) / [exec getconf CLK_TCK]}]
}
