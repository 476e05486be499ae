# Magic layout generator of floz_latch, sized from cells/floz_latch.spice

set cell floz_latch
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root cells $cell.spice]
set output [file join $root build gds $cell.gds]
source [file join $root layout floz_layout.tcl]

namespace eval latch {
    namespace path ::layout

    # The right half is the left one's image with these nets swapped
    variable map {LP LN XP XN INP INN LNI LPI LNB LPB OUTP OUTN S1 S2}
}

# Straps reach well past the narrow pair halves, for a drop of each of their five nets
array set rule {
    strap_overhang 1.4
    device_gap 3.2
    pair_gap 3.2
    tail_finger 3.4
    reset_overhang 2.0
    reset_gap 4.2
    net_band 12.0
}

proc latch::main {} {
    upvar #0 ::layout::devices devices
    upvar #0 ::layout::units units
    variable map
    global rule

    units internal
    set devices [read_devices $::netlist]
    set ports [netlist_sizes::ports $::netlist $::cell]

    # Tail on the axis, in fingers of the input pair's height
    set tail [device XMT]
    set fingers [expr {max(2, 2 * round(ceil([dict get $tail w] / $rule(tail_finger) / 2.0)))}]
    plain_unit XMT [refinger $tail $fingers]

    # Pairs interleaved A B A B, each half the image of the other
    matched_pair input_left input_right XMI1 XMI2 $map
    split_pair XMN1_left XMN2_right XMN1 XMN2 $map
    split_pair XMN2_left XMN1_right XMN2 XMN1 $map
    matched_pair cross_left cross_right XMP1 XMP2 $map
    foreach {name like net} {input_dummy_left input_left VSS input_dummy_right input_left VSS
        cross_dummy_left cross_left VDD cross_dummy_right cross_left VDD
        regen_dummy_left XMN1_left VSS regen_dummy_right XMN1_left VSS} {
        dummy_unit $name $like $net
    }

    # Reset, buffers and the SR latch as mirrored devices
    set mirrored {XMR1 XMR2 XMR3 XMR4 XBA1N XBA2N XBB1N XBB2N XBA1P XBA2P XBB1P XBB2P
        XSN1A XSN2A XSN1B XSN2B XSP1A XSP2A XSP1B XSP2B}
    foreach {one two} $mirrored {
        mirror_pair $one $two $map
    }
    foreach name [dict keys $devices] {
        if {$name ni [concat $mirrored XMT XMI1 XMI2 XMN1 XMN2 XMP1 XMP2]} {
            error "$::netlist: $name has no place in the floorplan"
        }
    }

    # The reset devices carry three nets on one narrow finger and the pair halves five nets on
    # two, so their straps reach farther
    foreach name {XMR1 XMR2 XMR3 XMR4 cross_left cross_right input_left input_right} {
        dict set units $name overhang $rule(reset_overhang)
    }

    make_cells
    load $::cell

    # Floorplan, every row the left half and its image. The first buffer
    # stage sits beside the cross-coupled pairs, so that LP and LN stay short.
    set image [dict create input_dummy_left input_dummy_right input_left input_right \
        regen_dummy_left regen_dummy_right XMN1_left XMN2_right XMN2_left XMN1_right \
        cross_dummy_left cross_dummy_right cross_left cross_right]
    foreach {one two} $mirrored {
        dict set image $one $two
    }
    set rows {}
    foreach left {
        {input_dummy_left input_left}
        {XBA1N regen_dummy_left XMN1_left XMN2_left}
        {XBA1P XMR3 XMR1 cross_dummy_left cross_left}
        {XSP1B XSP1A XBB1P}
        {XSN1B XSN1A XBB1N}
    } {
        lappend rows [concat $left [lreverse [lmap name $left {dict get $image $name}]]]
    }
    set gap $rule(device_gap)
    set pair_gap $rule(pair_gap)
    set nmos [list column $gap center [list [list row 0 center XMT] [list row $rule(reset_gap) center [lindex $rows 0]] \
        [list row $pair_gap center [lindex $rows 1]]]]
    set pmos [list column $gap center [list [list row $rule(reset_gap) center [lindex $rows 2]] \
        [list row $gap center [lindex $rows 3]]]]
    set upper [list row $gap center [lindex $rows 4]]
    set frame [frame $nmos $pmos $upper]
    set axis [dict get $frame axis]

    foreach name [dict keys $units] {
        draw_unit $name
    }
    tap_between [lindex $rows 0] [lindex $rows 1] [dict get $frame ring_right]

    # Mirrored pairs first, so that XP and XN, LP and LN are images. STROBE
    # and TAIL are their own images, so that they kick both sides alike.
    keep_apart {LN LP XP XN} {STROBE} 1.0
    set jobs {}
    foreach {one other} $map {
        lappend jobs [list pair $one $other x $axis {0 0.8 -0.8 1.6 -1.6 2.4 -2.4}]
    }
    set sides [list 0 [dict get $frame ring_right]]
    foreach net {STROBE TAIL VDD} {
        lappend jobs [list symmetric $net $axis $rule(net_band)]
    }
    lappend jobs [list symmetric VSS $axis $rule(vss_band) $sides $sides]
    route_and_draw $jobs $::output {XP LP}

    label_ports $ports [port_places $ports]
    write_gds $::output
}

layout::run latch::main $output
