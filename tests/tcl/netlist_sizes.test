package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
source [file join $here .. .. layout netlist_sizes.tcl]

proc case_path {name} {
    return [file join $::cases $name.spice]
}

# Message of a failing read, or "no error"
proc failure {name subcircuit} {
    if {[catch {netlist_sizes::read [case_path $name] $subcircuit} message]} {
        return $message
    }
    return "no error"
}

# Good netlist
test good-names {instances in netlist order} -body {
    dict keys [netlist_sizes::read [case_path sizes_good] sizes_good]
} -result {XM1 XM2 XM3}

test good-values {every field of every instance} -body {
    set devices [netlist_sizes::read [case_path sizes_good] sizes_good]
    set rows {}
    dict for {name device} $devices {
        lappend rows [list $name [dict get $device nets] [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device m]]
    }
    join $rows "\n"
} -result [join {
    {XM1 {OUT INP TAIL VSS} sky130_fd_pr__nfet_g5v0d10v5 21.0 0.5 1 4}
    {XM2 {OUT INM TAIL VSS} sky130_fd_pr__nfet_g5v0d10v5 40.0 1.0 4 1}
    {XM3 {OUT VSS VDD VDD} sky130_fd_pr__pfet_g5v0d10v5 1.5 3.0 1 1}
} "\n"]

test good-ports {ports in order} -body {
    netlist_sizes::ports [case_path sizes_good] sizes_good
} -result {INP INM OUT VDD VSS}

test good-subcircuit-case {subcircuit name matches without case} -body {
    dict size [netlist_sizes::read [case_path sizes_good] SIZES_GOOD]
} -result 3

# Bad sizes name the device and the file
test bad-w-missing {W absent} -body {
    failure sizes_w_missing sizes_bad
} -match glob -result "*sizes_w_missing.spice: XM1: W is missing"

test bad-l-garbled {L=abc} -body {
    failure sizes_l_garbled sizes_bad
} -match glob -result "*sizes_l_garbled.spice: XM2: L=abc is not a positive number*"

test bad-nf-zero {nf=0} -body {
    failure sizes_nf_zero sizes_bad
} -match glob -result "*sizes_nf_zero.spice: XM1: nf=0 is not a positive integer"

test bad-m-negative {m=-2} -body {
    failure sizes_m_negative sizes_bad
} -match glob -result "*sizes_m_negative.spice: XM1: m=-2 is not a positive integer"

test bad-few-nodes {body node left out} -body {
    failure sizes_few_nodes sizes_bad
} -match glob -result "*sizes_few_nodes.spice: XM1: needs four nodes*found 4 words*"

test bad-no-subcircuit {wanted subcircuit absent} -body {
    failure sizes_no_subcircuit sizes_bad
} -match glob -result "*sizes_no_subcircuit.spice: subcircuit sizes_bad not found"

test bad-missing-file {file absent} -body {
    failure sizes_absent sizes_bad
} -match glob -result "*sizes_absent.spice: cannot be read"

test bad-one-line {every message is one line} -body {
    set lines {}
    foreach name {sizes_w_missing sizes_l_garbled sizes_nf_zero sizes_m_negative sizes_few_nodes sizes_no_subcircuit} {
        lappend lines [llength [split [failure $name sizes_bad] "\n"]]
    }
    set lines
} -result {1 1 1 1 1 1}

# Exit non-zero on any failure, which cleanupTests alone does not do. Run
# from all.tcl in one process, the file must not exit.
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$failed > 0}]
}
