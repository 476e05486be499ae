# Magic layout generator of floz_preamp, sized from cells/floz_preamp.spice

set cell floz_preamp
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root cells $cell.spice]
set output [file join $root build gds $cell.gds]
source [file join $root layout floz_layout.tcl]

namespace eval preamp {
    namespace path ::layout
}

# Spacings of this cell (um)
array set rule {
    pair_gap 0.6
}

# Input pair in two rows, ABBA over BAAB, with dummies at the row ends
proc preamp::pair_units {} {
    set one [device XM1]
    set two [device XM2]
    set dummy [device XMD1]
    foreach key {finger l nf m} {
        if {[dict get $one $key] != [dict get $two $key]} {
            error "$::netlist: XM1 and XM2 differ in [string map {finger W/nf} $key], and the common centroid needs them equal"
        }
        if {$key in {finger l} && [dict get $one $key] != [dict get $dummy $key]} {
            error "$::netlist: XMD1 differs from XM1 in [string map {finger W/nf} $key], and its fingers are the pair's dummies"
        }
    }
    lassign [dict get $one nets] drain_a gate_a tail
    lassign [dict get $two nets] drain_b gate_b tail_b
    if {$tail ne $tail_b} {
        error "$::netlist: XM1 and XM2 have sources on $tail and $tail_b, and the pair shares one"
    }
    if {[llength [lsort -unique [lrange [dict get $dummy nets] 0 2]]] != 1} {
        error "$::netlist: XMD1 is drawn as shorted dummies, so its drain, gate and source must be one net"
    }
    set fingers [expr {[dict get $one nf] * [dict get $one m]}]
    if {$fingers % 4} {
        error "$::netlist: XM1 has $fingers fingers, and two ABBA rows need a multiple of four"
    }
    set dummies [expr {[dict get $dummy nf] * [dict get $dummy m]}]
    if {$dummies % 4} {
        error "$::netlist: XMD1 has $dummies fingers, and the four row ends need a multiple of four"
    }

    # Dummy strap halfway between the pair's drain and tail straps
    set w [dict get $one finger]
    set height [lindex [strap_plan [dict create w $w strap_order {1 2 3} device XM1]] 1]
    set upper [expr {[strap_room $w] / 2 - $height / 2}]
    set offset [snap [expr {$upper / 2}]]
    if {$upper - $height / 2 - $offset - $::rule(gate_strap) / 2 < 0.2} {
        error "$::netlist: XM1 fingers of $w um leave no room for the dummy strap"
    }

    foreach row {top bottom} {
        set pattern {}
        for {set index 0} {$index < $fingers / 4} {incr index} {
            lappend pattern {*}[expr {$row eq "top" ? {A B B A} : {B A A B}}]
        }
        set gates [lmap finger $pattern {expr {$finger eq "A" ? $gate_a : $gate_b}}]
        set contacts {}
        for {set index 0} {$index <= [llength $pattern]} {incr index} {
            if {$index % 2} {
                lappend contacts $tail
            } else {
                set finger [lindex $pattern [expr {min($index, [llength $pattern] - 1)}]]
                lappend contacts [expr {$finger eq "A" ? $drain_a : $drain_b}]
            }
        }
        add_unit pair_$row model [dict get $one model] device XM1/XM2 \
            w $w l [dict get $one l] nf [llength $pattern] \
            contacts $contacts gates $gates top $gate_a bottom $gate_b \
            strap_order [list $drain_a $tail $drain_b]

        set count [expr {$dummies / 4}]
        set net [lindex [dict get $dummy nets] 0]
        foreach side {left right} {
            add_unit dummy_${row}_$side model [dict get $dummy model] device XMD1 \
                w $w l [dict get $dummy l] nf $count \
                contacts [lrepeat [expr {$count + 1}] $net] gates [lrepeat $count $net] top "" tied $offset
        }
    }
}

proc preamp::main {} {
    upvar #0 ::layout::units units
    upvar #0 ::layout::devices devices
    upvar #0 ::layout::extent extent
    global rule

    units internal
    set devices [read_devices $::netlist]
    set ports [netlist_sizes::ports $::netlist $::cell]

    # Units, the right-hand ones as mirror images
    pair_units
    set left_side {XMCT2 XMC4 XMC3 XM3}
    set right_side {XMCT1 XMC2 XMC1 XM4}
    set bias_left {XMB0 XMB1 XMB2 XMCB XMCA}
    set bias_right {XMRA XMRB}
    set tail {XMT}
    set pmos_bias {XMC5 XMP0 XMP1 XMP2 XMPC}
    set pmos_left {XM5 XM7}
    set pmos_right {XM8 XM6}
    foreach name [concat $left_side $bias_left $bias_right $tail $pmos_bias $pmos_left] {
        plain_unit $name [device $name]
    }
    foreach name [concat $right_side $pmos_right] {
        plain_unit $name [device $name] 1
    }
    foreach name [dict keys $devices] {
        if {$name ni {XM1 XM2 XMD1} && ![dict exists $units $name]} {
            error "$::netlist: $name has no place in the floorplan"
        }
    }

    make_cells
    load $::cell

    # Floorplan
    set gap $rule(device_gap)
    set pair [list column $gap center [list \
        [list row $rule(pair_gap) center {dummy_bottom_left pair_bottom dummy_bottom_right}] \
        [list row $rule(pair_gap) center {dummy_top_left pair_top dummy_top_right}]]]
    set middle [list row $rule(band_gap) top [list \
        [list column $gap center $left_side] $pair [list column $gap center $right_side]]]

    # Tail on the axis, with the bias groups padded to one width
    set bias_left_plan [list column $gap center [list \
        [list row $gap bottom [lrange $bias_left 0 2]] [list row $gap bottom [lrange $bias_left 3 end]]]]
    set bias_right_plan [list row $gap bottom $bias_right]
    set pad [expr {[lindex [size $bias_right_plan] 0] - [lindex [size $bias_left_plan] 0]}]
    if {$pad > 0} {
        set bias_left_plan [list row 0 bottom [list [list space $pad 0] $bias_left_plan]]
    } else {
        set bias_right_plan [list row 0 bottom [list $bias_right_plan [list space [expr {-$pad}] 0]]]
    }
    set bottom [list row $rule(band_gap) bottom [list $bias_left_plan $tail $bias_right_plan]]
    set pmos [list column $gap center [list \
        [list row $gap bottom [concat $pmos_left $pmos_right]] [list row $gap bottom $pmos_bias]]]

    lassign [size $bottom] bottom_width bottom_height
    lassign [size $middle] middle_width middle_height
    lassign [size $pmos] pmos_width pmos_height

    # Bands bottom to top, on the axis of the substrate ring's inside
    set band $rule(tap_band)
    set pmos_edge [expr {max($rule(side_channel), \
        $rule(ring_to_device) + $band + $rule(well_margin) + $rule(well_to_ptap))}]
    set inner [expr {max($bottom_width + 2 * $rule(side_channel), \
        $middle_width + 2 * $rule(side_channel), $pmos_width + 2 * $pmos_edge)}]
    set inner [expr {ceil($inner / 0.1) * 0.1}]
    set axis [snap [expr {$band / 2 + $inner / 2}]]

    set y [expr {$band / 2 + $rule(ring_to_device)}]
    place $bottom [expr {$axis - $bottom_width / 2}] $y
    set middle_bottom [expr {$y + $bottom_height + $rule(band_gap)}]
    place $middle [expr {$axis - $middle_width / 2}] $middle_bottom
    set y [expr {$middle_bottom + $middle_height}]

    set nring_bottom [snap [expr {$y + $rule(well_to_nmos) + $rule(well_margin) + $band / 2}]]
    set y [expr {$nring_bottom + $band / 2 + $rule(ring_to_device)}]
    place $pmos [expr {$axis - $pmos_width / 2}] $y
    set nring_top [snap [expr {$y + $pmos_height + $rule(ring_to_device) + $band / 2}]]
    set nring_left [snap [expr {$axis - $pmos_width / 2 - $rule(ring_to_device) - $band / 2}]]
    set nring_right [snap [expr {$axis + $pmos_width / 2 + $rule(ring_to_device) + $band / 2}]]
    set ring_top [snap [expr {$nring_top + $band + $rule(well_margin) + $rule(well_to_ptap)}]]
    set ring_right [snap [expr {$inner + $band}]]

    # Pair straps run on over the dummies
    foreach row {top bottom} {
        set left_dummy [dict get $units dummy_${row}_left]
        set right_dummy [dict get $units dummy_${row}_right]
        dict set units pair_$row span [list \
            [expr {[dict get $left_dummy x] - [dict get $left_dummy half_width]}] \
            [expr {[dict get $right_dummy x] + [dict get $right_dummy half_width]}]]
    }
    set pair_center [list [dict get $units pair_top x] \
        [snap [expr {([dict get $units pair_bottom y] + [dict get $units pair_top y]) / 2}]]]

    # Units and straps
    foreach name [dict keys $units] {
        draw_unit $name
    }

    # Substrate ring, and the n-well with its ring
    ring 0 0 $ring_right $ring_top mvpsd mvpsc
    set well [expr {$band / 2 + $rule(well_margin)}]
    rect nwell [expr {$nring_left - $well}] [expr {$nring_bottom - $well}] \
        [expr {$nring_right + $well}] [expr {$nring_top + $well}]
    ring $nring_left $nring_bottom $nring_right $nring_top mvnsd mvnsc
    add_strap VDD metal1 [expr {$nring_left + 0.6}] [expr {$nring_bottom - 0.2}] \
        [expr {$nring_right - 0.6}] [expr {$nring_bottom + 0.2}]

    # Draw substrate tap lines between the side columns and the pair, as the
    # middle of the pair is otherwise more than 15 um from a tap (rule LU.2).
    foreach side [list $left_side $right_side] dummy {dummy_top_left dummy_top_right} sign {1 -1} {
        set edges [lmap name $side {expr {[dict get $units $name x] + $sign * [dict get $units $name half_width]}}]
        set column_edge [expr {$sign > 0 ? [tcl::mathfunc::max {*}$edges] : [tcl::mathfunc::min {*}$edges]}]
        set pair_edge [expr {[dict get $units $dummy x] - $sign * [dict get $units $dummy half_width]}]
        set x [snap [expr {($column_edge + $pair_edge) / 2}]]
        tap_lines [list $x [expr {$middle_bottom + 0.5}] $x [expr {$middle_bottom + $middle_height - 0.5}] 1] mvpsd mvpsc
        set middle_y [snap [expr {$middle_bottom + $middle_height / 2}]]
        add_strap VSS metal1 [expr {$x - 0.21}] [expr {$middle_y - 0.2}] [expr {$x + 0.21}] [expr {$middle_y + 0.2}]
    }

    # Routing
    set extent [list [expr {$band / 2 + 0.5}] [expr {$ring_top - $band / 2 - 0.5}] \
        [expr {$band / 2 + 0.5}] [expr {$ring_right - $band / 2 - 0.5}]]
    set jobs [list [list pair GP GM xy $pair_center] [list pair OM OP x $axis] [list pair Y1 Y2 x $axis] \
        [list pair CS2 CS1 x $axis] [list ring VSS [list 0 $ring_right]] [list net VDD]]
    route_and_draw $jobs $::output

    label_ports $ports [dict create VSS {1.0 -0.2 3.0 0.2 metal1}]
    write_gds $::output
}

layout::run preamp::main $output
