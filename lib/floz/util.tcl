# Errors, paths and file writes shared by every part of floz

namespace eval floz {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# One-line error that the command prints as it is
proc floz::fail {message} {
    return -code error -errorcode {FLOZ} $message
}

proc floz::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Write to a temporary file beside the target, then rename, so that a failed run leaves the old file
proc floz::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    try {
        set handle [open $temporary w]
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
        close $handle
        file rename -force $temporary $path
    } on error {message} {
        catch {close $handle}
        file delete -force $temporary
        floz::fail "cannot write $path: $message"
    }
}

proc floz::read_file {path} {
    if {![file readable $path]} {
        floz::fail "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Several files, each written beside its target first; the renames follow only once all are written
proc floz::write_atomic_all {pairs} {
    set written {}
    try {
        foreach {path text} $pairs {
            file mkdir [file dirname $path]
            set temporary $path.[pid].tmp
            lappend written $temporary $path
            set handle [open $temporary w]
            fconfigure $handle -translation lf
            puts -nonewline $handle $text
            close $handle
        }
    } on error {message} {
        catch {close $handle}
        foreach {temporary path} $written {
            file delete -force $temporary
        }
        floz::fail "cannot write $path: $message"
    }
    foreach {temporary path} $written {
        file rename -force $temporary $path
    }
}

# A path inside the project as seen from its root, so that generated headers name no folder of
# this machine
proc floz::relative {path} {
    variable root
    set full [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $full] == 0} {
        return [string range $full [string length $prefix] end]
    }
    return [file tail $path]
}
