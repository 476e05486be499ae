package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
foreach part {util check} {
    source [file join $top lib floz $part.tcl]
}

proc verdict {predicted simulated} {
    lassign [floz::check::compare figure $predicted $simulated] error pass
    return [list [format %.4f $error] $pass]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

# Just inside and just outside 25 %, predicted above and below
test within-above {24.9 % high passes} -body {
    verdict 124.9 100
} -result {0.2490 1}

test outside-above {25.1 % high fails} -body {
    verdict 125.1 100
} -result {0.2510 0}

test within-below {24.9 % low passes} -body {
    verdict 75.1 100
} -result {-0.2490 1}

test outside-below {25.1 % low fails} -body {
    verdict 74.9 100
} -result {-0.2510 0}

test negative-figure {the error is relative to the magnitude of a negative figure} -body {
    verdict -130 -100
} -result {0.3000 0}

test own-band {a band other than 25 %} -body {
    floz::check::compare gm 1.05 1.0 0.04
} -match glob -result {0.05* 0}

# Missing and garbled figures
test missing-simulated {a figure the bench did not print fails} -body {
    failure {floz::check::compare gain 400 ""}
} -result {FLOZ {gain: no simulated figure}}

test missing-predicted {a figure the prediction lacks fails} -body {
    failure {floz::check::compare gain "" 400}
} -result {FLOZ {gain: no predicted figure}}

test garbled-figure {a figure that is no number fails} -body {
    failure {floz::check::compare gain 400 4e2x}
} -result {FLOZ {gain: no simulated figure}}

test zero-simulated {a zero simulated figure cannot give a relative error} -body {
    failure {floz::check::compare current 290 0}
} -result {FLOZ {current: simulated figure is zero}}

# Worst of a column, unequal values in both orders
test worst-first {the larger magnitude first} -body {
    floz::check::worst {{XM1 -0.004 0 0} {XM3 0.002 0 0}} 1
} -result {0.004 XM1}

test worst-second {the larger magnitude second} -body {
    floz::check::worst {{XM3 0.002 0 0} {XM1 -0.004 0 0}} 1
} -result {0.004 XM1}

test worst-none {no device to judge with fails} -body {
    failure {floz::check::worst {} 1}
} -result {FLOZ {no device to judge the table accuracy with}}

# Sample sigma of the latch offsets
test sigma-known {sample sigma of a known set} -body {
    format %.6f [floz::check::sigma {1 2 3 4 5}]
} -result 1.581139

test sigma-scaled {twice the spread gives twice the sigma, whatever the mean} -body {
    expr {abs([floz::check::sigma {12 14 16 18 20}] - 2 * [floz::check::sigma {1 2 3 4 5}]) < 1e-12}
} -result 1

test sigma-one {one value cannot give a sigma} -body {
    failure {floz::check::sigma {3.2}}
} -result {FLOZ {a sigma needs two values or more, not 1}}

test sigma-none {no value cannot give a sigma} -body {
    failure {floz::check::sigma {}}
} -result {FLOZ {a sigma needs two values or more, not 0}}

test sigma-garbled {a value that is no number fails} -body {
    failure {floz::check::sigma {1 2 x}}
} -result {FLOZ {a sigma of values that are no numbers ('x')}}

cleanupTests
