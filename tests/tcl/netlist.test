package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
foreach part {util netlist size_azcomp} {
    source [file join $top lib floz $part.tcl]
}
source [file join $top layout netlist_sizes.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc device {width length count multiplier} {
    return [dict create nets {D G S B} model sky130_fd_pr__nfet_g5v0d10v5 w $width l $length nf $count m $multiplier]
}

# Junctions from the finger arrangement, worked by hand with 0.29 um of diffusion
test junctions-one {one finger: one drain, one source} -body {
    floz::netlist::junctions 10 1
} -result {2.9 2.9 20.58 20.58}

test junctions-two {two fingers: the drain is shared, two outer sources} -body {
    floz::netlist::junctions 8 2
} -result {1.16 2.32 8.58 17.16}

test junctions-four {four fingers: two drains, three sources} -body {
    floz::netlist::junctions 40 4
} -match glob -result {5.8 8.7 41.16 61.7*}

test mos-line {one instance line with every size} -body {
    floz::netlist::mos XM3 [device 40 0.5 4 1]
} -result {XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=4 m=1 AD=5.8 AS=8.7 PD=41.16 PS=61.74}

test mos-line-reads-back {the layout's reader takes the written line} -body {
    set path [makeFile ".subckt cut D G S B\n[floz::netlist::mos XM3 [device 21.3 0.5 1 4]]\n.ends cut\n" cut.spice]
    set read [dict get [netlist_sizes::read $path cut] XM3]
    list [dict get $read w] [dict get $read l] [dict get $read nf] [dict get $read m]
} -result {21.3 0.5 1 4}

# Sizes that cannot be written
test off-grid {a width off the 10 nm grid} -body {
    failure {floz::netlist::mos XM5 [device 40.004 1 4 1]}
} -result {FLOZ {floz_preamp XM5: width 40.004 um is off the 10 nm grid}}

test fraction-fingers {a finger count that is no whole number} -body {
    failure {floz::netlist::mos XMT [device 80 1 7.5 1]}
} -result {FLOZ {floz_preamp XMT: finger count 7.5 is not a whole number of at least 1}}

test no-fingers {a finger count of zero} -body {
    failure {floz::netlist::mos XMT [device 80 1 0 1]}
} -result {FLOZ {floz_preamp XMT: finger count 0 is not a whole number of at least 1}}

test missing-device {a device that the sizer did not give} -body {
    failure {floz::netlist::preamp [dict create devices [dict create XM1 [device 21 0.5 1 4]]] "floz size x"}
} -result {FLOZ {floz_preamp: the sizer gave no device XM2}}

# Fingers of about the target width, on a 0.1 um step
test fingers-round {80 um at a 10 um target} -body {
    floz::size::fingers floz_preamp XMT 80.04 10
} -result {80.0 8}

test fingers-multiple {the nearest multiple of two fingers} -body {
    floz::size::fingers floz_preamp XMT 26 10 2
} -result {26.0 2}

test fingers-multiple-least {at least one group of four fingers} -body {
    floz::size::fingers floz_preamp XM1 30 20 4
} -result {30.0 4}

test fingers-narrow {a multi-finger device just under the drawable finger} -body {
    failure {floz::size::fingers floz_preamp XMC1 2.2 1}
} -result {FLOZ {floz_preamp XMC1: finger width 1.10 um is below what the layout draws}}

test fingers-narrow-edge {a multi-finger device at the drawable finger} -body {
    floz::size::fingers floz_preamp XMC1 2.4 1
} -result {2.4 2}

test fingers-tiny {a single finger under 0.5 um} -body {
    failure {floz::size::fingers floz_preamp XMPC 0.44 10}
} -result {FLOZ {floz_preamp XMPC: finger width 0.40 um is below what the layout draws}}

test fingers-zero {no width at all} -body {
    failure {floz::size::fingers floz_preamp XM1 0 10}
} -result {FLOZ {floz_preamp XM1: width 0 um cannot be drawn}}

# The other cells' writer
proc cell_with {devices} {
    return [dict create devices $devices figures {}]
}

test latch-off-grid {a latch width off the grid names the latch} -body {
    failure {floz::netlist::mos XMI1 [device 6.905 0.5 1 1] floz_latch}
} -result {FLOZ {floz_latch XMI1: width 6.905 um is off the 10 nm grid}}

test mim-line {a MIM unit with its top plate first} -body {
    floz::netlist::mim floz_caps XCP1 [dict create nets {GP AP} model sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
} -result {XCP1 GP AP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03}

test mim-off-grid {a MIM side off the grid} -body {
    failure {floz::netlist::mim floz_caps XCP1 [dict create nets {GP AP} model sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.034]}
} -result {FLOZ {floz_caps XCP1: L 11.034 um is off the 10 nm grid}}

test cell-unknown {a cell with no netlist form} -body {
    failure {floz::netlist::cell floz_other [cell_with {}] "floz size x"}
} -result {FLOZ {floz_other: no netlist form for this cell}}

test cell-stray-device {a device whose role has no group is refused} -body {
    set device [dict replace [device 2 0.5 1 1] role "stray"]
    failure {floz::netlist::cell floz_latch [cell_with [dict create XMQ $device]] "floz size x"}
} -result {FLOZ {floz_latch: device XMQ has no place in the netlist}}

test cell-lines {a cell writes its title, ports, groups and end} -body {
    set device [dict replace [device 2 0.5 1 1] role "reset" nets {LN STROBE VDD VDD}]
    split [floz::netlist::cell floz_latch [cell_with [dict create XMR1 $device]] "floz size x"] \n
} -result {{* floz_latch: StrongARM latch clocked by STROBE, with a NAND SR latch that holds the decision, generated by floz size x} {.subckt floz_latch INP INN STROBE OUTP OUTN VDD VSS} {} {* input pair and tail} {} {* regeneration} {} {* reset} {XMR1 LN STROBE VDD VDD sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58} {} {* output buffers} {} {* SR latch} {.ends floz_latch} {}}

cleanupTests
