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
