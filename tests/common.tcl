# Helpers shared by the project's Tcl tests (tests/test_*.tcl source this file after setting ::tmp,
# their scratch folder).

# 1 when a and b differ by at most tolerance.
proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Write text to NAME in the test's scratch folder; returns its path.
proc write_file {name text} {
    set path [file join $::tmp $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
