# Magic layout generator of floz_switches, sized from cells/floz_switches.spice

set cell floz_switches
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root cells $cell.spice]
set output [file join $root build gds $cell.gds]
source [file join $root layout floz_layout.tcl]

namespace eval switches {
    namespace path ::layout

    # The a- side is the image of the a+ side, the feedback gates of each other
    variable input_map {AP AM}
    variable sample_map {AP AM INP INN}
    variable feedback_map {GP GM OM OP}
    variable phases {PHI_AZ PHI_AZ_B PHI_AZD PHI_AZD_B PHI_SMP PHI_SMP_B RESET RESET_B}
}

# Distance (um) of g+ and g- from the phase lines on metal3 and metal4
array set rule {
    apart 3.0
}



proc switches::main {} {
    upvar #0 ::layout::devices devices
    upvar #0 ::layout::units units
    variable input_map
    variable sample_map
    variable feedback_map
    variable phases
    global rule

    units internal
    set devices [read_devices $::netlist]
    set ports [netlist_sizes::ports $::netlist $::cell]

    # Input gates, the dummy side the image of the signal side
    foreach {one two map} [list XSSN XDSN $sample_map XSSP XDSP $sample_map \
        XSAN XDAN $input_map XSAP XDAP $input_map] {
        mirror_pair $one $two $map
    }

    # Feedback gates with g+ and g- on the lower strap, away from the gate strap
    foreach {one two} {XFPN XFMN XFPP XFMP} {
        mirror_pair $one $two $feedback_map
        foreach name [list $one $two] {
            dict set units $name strap_order [lreverse [dict get $units $name strap_order]]
        }
    }

    # The equalizer straddles the axis, so that g+ and g- route as images too
    axis_halves XEQN
    axis_halves XEQP
    foreach name [dict keys $devices] {
        if {![dict exists $units $name] && ![dict exists $units ${name}_left]} {
            error "$::netlist: $name has no place in the floorplan"
        }
    }

    make_cells
    load $::cell

    # Floorplan, each NMOS under its PMOS with straps as wide as the PMOS
    set nmos_row {XSSN XSAN XFPN XEQN_left XEQN_right XFMN XDAN XDSN}
    set pmos_row {XSSP XSAP XFPP XEQP_left XEQP_right XFMP XDAP XDSP}
    set nmos_items {}
    foreach nmos $nmos_row pmos $pmos_row {
        lappend nmos_items [list column 0 center [list $nmos [list space [lindex [size $pmos] 0] 0]]]
    }
    set frame [frame [list row $rule(device_gap) center $nmos_items] \
        [list row $rule(device_gap) center $pmos_row]]
    set axis [dict get $frame axis]

    foreach name [dict keys $units] {
        draw_unit $name
    }
    join_straps RESET {XEQN_left XEQN_right}
    join_straps RESET_B {XEQP_left XEQP_right}

    # g+ and g- hold the auto-zero voltage, so the phase lines keep off them.
    # Both cross the axis, so the image trunk runs at another height. They
    # are routed after OM and OP, as the other order finds them no image.
    keep_apart {GP GM} $phases $rule(apart)
    set jobs [list [list pair AP AM x $axis {0 0.8 -0.8 1.6 -1.6}] [list pair OM OP x $axis] \
        [list pair GP GM x $axis {0.8 -0.8 1.2 -1.2 1.6 -1.6}]]
    route_and_draw $jobs $::output {AP GP}

    label_ports $ports [port_places $ports]
    write_gds $::output
}

layout::run switches::main $output
