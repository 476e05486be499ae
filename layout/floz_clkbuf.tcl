# Magic layout generator of floz_clkbuf, sized from cells/floz_clkbuf.spice

set cell floz_clkbuf
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root cells $cell.spice]
set output [file join $root build gds $cell.gds]
source [file join $root layout floz_layout.tcl]

namespace eval clkbuf {
    namespace path ::layout

    # Nets whose routes must match, true path first, and the two units on
    # either side of their slice's centre line
    variable matched {
        AZ AZ_B XIAZ1N XTAZN  AZ_N AZ_B_N XIAZ1N XTAZN
        AZD AZD_B XIAZD1N XTAZDN  AZD_N AZD_B_N XIAZD1N XTAZDN
        SMP SMP_B XISMP1N XTSMPN  SMP_N SMP_B_N XISMP1N XTSMPN
        RESET_B RESET XNRNB XNRNA  RESET_M RESET_T XNRNB XNRNA
    }
}

# Slots wider than their units leave each strap room for the drops that
# pass over it. The inner slots of a slice carry the input, both halves'
# first nodes and the gate's supply ties, so they get the wider margin.
# Thin straps keep the load down on the first nodes, whose drivers are the
# weakest in the cell. The rings and the well sit closer to the rows than
# the library's defaults, which both DRC decks accept.
array set rule {
    slot_margin 1.8
    outer_margin 1.0
    device_gap 0.6
    row_gap 1.0
    strap_max 0.5
    ring_to_device 0.6
    well_to_nmos 1.2
    nmos_finger 2.5
    pmos_finger 5.0
}


# Unit of one device, in as many fingers as keep it under the row's finger
# width. The gate strap and the drain go on the side given, toward the other
# device of the inverter.
proc clkbuf::unit {name side mirror} {
    set device [device $name]
    set limit [expr {[string match *pfet* [dict get $device model]] ? $::rule(pmos_finger) : $::rule(nmos_finger)}]
    set fingers [expr {int(ceil([dict get $device w] / $limit - 1e-9))}]
    if {$fingers > 1} {
        set device [refinger $device $fingers]
    }
    plain_unit $name $device $mirror
    set gate [lindex [dict get $device nets] 1]
    dict set layout::units $name top [expr {$side eq "top" ? $gate : ""}]
    dict set layout::units $name bottom [expr {$side eq "bottom" ? $gate : ""}]
    if {$side eq "bottom"} {
        dict set layout::units $name strap_order [lreverse [dict get $layout::units $name strap_order]]
    }
}









proc clkbuf::main {} {
    upvar #0 ::layout::devices devices
    upvar #0 ::layout::units units
    variable matched
    global rule

    units internal
    set devices [read_devices $::netlist]
    set ports [netlist_sizes::ports $::netlist $::cell]

    # Phase slices: inverters 2 and 1 on the left, the gate and inverter 3
    # as their images on the right
    set lower_slots {}
    foreach phase {AZ AZD SMP} {
        lappend lower_slots XI${phase}2 XI${phase}1 XT${phase} XI${phase}3
    }

    # Strobe, chain and the reset slice about the NAND
    set upper_slots {XISTB1 XISTB2 XCH1 XCH2 XCH3 XIRST2 XIRST1 XNRB XNRA XTRST XIRST3}
    set nand_slots {XNRA {XNRPA XNRNA} XNRB {XNRPB XNRNB}}

    # The third inverters start with the source, as images of the second
    set placed {}
    foreach slot $lower_slots {
        set mirror [string match XI*3 $slot]
        unit ${slot}N top $mirror
        unit ${slot}P bottom $mirror
        lappend placed ${slot}N ${slot}P
    }
    foreach slot $upper_slots {
        lassign [expr {[dict exists $nand_slots $slot] ? [dict get $nand_slots $slot] : [list ${slot}P ${slot}N]}] pmos nmos
        set mirror [expr {$slot eq "XIRST3"}]
        unit $pmos top $mirror
        unit $nmos bottom $mirror
        lappend placed $pmos $nmos
    }
    foreach name [dict keys $devices] {
        if {$name ni $placed} {
            error "$::netlist: $name has no place in the floorplan"
        }
    }

    make_cells
    load $::cell

    # Floorplan. A slot and its image in a slice have one width, and the
    # rows of one tier hold the same slots, so each inverter's NMOS and PMOS
    # face each other across the well edge.
    set width [dict create]
    foreach name [dict keys $units] {
        dict set width $name [expr {2 * [dict get $units $name half_width]}]
    }
    set nmos_row {}
    set pmos_lower {}
    foreach phase {AZ AZD SMP} {
        set outer [slot_width $width [list XI${phase}2N XI${phase}2P XI${phase}3N XI${phase}3P] outer_margin]
        set inner [slot_width $width [list XI${phase}1N XI${phase}1P XT${phase}N XT${phase}P]]
        foreach slot [list XI${phase}2 XI${phase}1 XT${phase} XI${phase}3] size [list $outer $inner $inner $outer] {
            lappend nmos_row [slot ${slot}N $size]
            lappend pmos_lower [slot ${slot}P $size]
        }
    }
    set upper_row {}
    set pmos_upper {}
    set reset_outer [slot_width $width {XIRST2N XIRST2P XIRST3N XIRST3P} outer_margin]
    set reset_inner [slot_width $width {XIRST1N XIRST1P XTRSTN XTRSTP}]
    set nand_width [slot_width $width {XNRPA XNRNA XNRPB XNRNB}]
    foreach slot $upper_slots {
        lassign [expr {[dict exists $nand_slots $slot] ? [dict get $nand_slots $slot] : [list ${slot}P ${slot}N]}] pmos nmos
        set size [expr {$slot in {XIRST2 XIRST3} ? $reset_outer : $slot in {XIRST1 XTRST} ? $reset_inner : \
            $slot in {XNRA XNRB} ? $nand_width : [slot_width $width [list $pmos $nmos]]}]
        lappend upper_row [slot $nmos $size]
        lappend pmos_upper [slot $pmos $size]
    }

    set gap $rule(device_gap)
    set nmos [list row $gap top $nmos_row]
    set pmos [list column $rule(row_gap) center [list [list row $gap bottom $pmos_lower] [list row $gap top $pmos_upper]]]
    set upper [list row $gap bottom $upper_row]
    set frame [frame $nmos $pmos $upper]

    foreach name [dict keys $units] {
        draw_unit $name
    }

    # Matched nets first, then the supplies
    set jobs {}
    foreach {one other left right} $matched {
        set axis [snap [expr {([dict get $units $left x] + [dict get $units $right x]) / 2}]]
        lappend jobs [list alike $one $other $axis]
    }
    lappend jobs [list ring VSS [list 0 [dict get $frame ring_right]]] [list net VDD]
    foreach pair [route_and_draw $jobs $::output] {
        puts stderr "$::cell: note: [lindex $pair 1] found no trunk at the height of [lindex $pair 0]"
    }

    foreach {one other left right} $matched {
        set first [route_length $one]
        set second [route_length $other]
        puts [format "%s: %s %.1f um, %s %.1f um of metal3 and metal4 (%+.0f %%)" $::cell \
            $one $first $other $second [expr {100.0 * ($second - $first) / $first}]]
    }

    label_ports $ports [port_places $ports]
    write_gds $::output
}

layout::run clkbuf::main $output
