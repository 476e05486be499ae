package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build test tcl]
file mkdir [configure -tmpdir]

# runAllTests returns true on any failure, but never sets the exit code
if {[runAllTests]} {
    exit 1
}
