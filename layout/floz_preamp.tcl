# Magic layout generator of floz_preamp, sized from cells/floz_preamp.spice

set cell floz_preamp
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root cells $cell.spice]
set output [file join $root build gds $cell.gds]
source [file join $root layout netlist_sizes.tcl]

namespace eval preamp {
    variable devices [dict create]
    variable units [dict create]
    variable order {}
    variable straps {}
    variable metal3 {}
    variable metal4 {}
    variable pending {}
    variable extent {}
    variable blocked [dict create]
}

# Spacings and sizes (um)
array set rule {
    grid 0.005
    device_gap 1.0
    pair_gap 0.6
    band_gap 2.4
    tap_band 0.6
    ring_to_device 1.2
    side_channel 1.5
    well_margin 0.4
    well_to_ptap 1.2
    well_to_nmos 1.6
    strap_min 0.4
    strap_max 1.0
    strap_space 0.2
    strap_overhang 0.3
    gate_strap 0.4
    drop_width 0.42
    trunk_height 0.4
    metal3_space 0.32
    metal4_space 0.32
    column_step 0.1
    trunk_step 0.2
    vss_band 8.0
    net_band 12.0
}

# Drawing helpers

proc preamp::snap {value} {
    return [expr {round($value / $::rule(grid)) * $::rule(grid)}]
}

proc preamp::um {value} {
    return [format %.3fum [snap $value]]
}

proc preamp::set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc preamp::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc preamp::via {kind x y {width 0} {height 0}} {
    array set least {via1 0.26 via2 0.28 via3 0.32}
    set width [expr {max($width, $least($kind))}]
    set height [expr {max($height, $least($kind))}]
    set_box [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    sky130::${kind}_draw
}

# Device units
#
# A unit is one cell of the kit's generator with nf fingers of width w (um
# per finger). The net of every diffusion contact and gate is given, so that
# the interleaved fingers of two devices can share one unit.

proc preamp::add_unit {name args} {
    variable units
    variable order
    set unit [dict create name $name bottom "" strap_order {}]
    dict for {key value} $args {
        dict set unit $key $value
    }
    dict set units $name $unit
    lappend order $name
}

# Drain and source contacts in turn. A mirrored unit with an odd finger count
# starts with the source, to be the image of its partner.
proc preamp::plain_unit {name device {mirror 0}} {
    lassign [dict get $device nets] drain gate source
    set nf [dict get $device nf]
    set first [expr {$mirror && $nf % 2 ? $source : $drain}]
    set second [expr {$first eq $drain ? $source : $drain}]
    set contacts {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend contacts [expr {$index % 2 ? $second : $first}]
    }
    add_unit $name model [dict get $device model] device $name \
        w [dict get $device finger] l [dict get $device l] nf $nf \
        contacts $contacts gates [lrepeat $nf $gate] top $gate \
        strap_order [expr {$drain eq $source ? [list $drain] : [list $drain $source]}]
}

proc preamp::kind {unit} {
    return [expr {[string match *pfet* [dict get $unit model]] ? "pfet" : "nfet"}]
}

# Finger pitch and poly contact offset, as the kit draws them for l >= 0.33 and w >= 0.29
proc preamp::pitch {unit} {
    return [expr {[dict get $unit l] + 0.29}]
}

proc preamp::gate_offset {unit} {
    return [expr {[kind $unit] eq "pfet" ? 0.32 : 0.275}]
}

proc preamp::contact_x {unit index} {
    set nf [dict get $unit nf]
    return [expr {[dict get $unit x] + ($index - $nf / 2.0) * [pitch $unit]}]
}

proc preamp::gate_x {unit index} {
    set nf [dict get $unit nf]
    return [expr {[dict get $unit x] + ($index - ($nf - 1) / 2.0) * [pitch $unit]}]
}

# Name each cell by its sizes rather than through gencell_makecell, whose
# hash gives w 8 nf 1 and w 4 nf 2 the same name and then draws the second
# device into the first one's cell. The prefix keeps the names apart from
# other cells' devices when the comparator is assembled.
proc preamp::make_cell {model parameters} {
    set name [format "%s_%s_w%s_l%s_nf%d" $::cell [string map {sky130_fd_pr__ ""} $model] \
        [string map {. p} [format %.3f [dict get $parameters w]]] \
        [string map {. p} [format %.3f [dict get $parameters l]]] [dict get $parameters nf]]
    if {[cellname list exists $name] ne 0} {
        return $name
    }
    suspendall
    cellname create $name
    pushstack $name
    set failed [catch {sky130::${model}_draw $parameters} message]
    property library sky130
    property gencell $model
    property parameters $parameters
    popstack
    resumeall
    if {$failed} {
        error "the generator of $model failed on [dict filter $parameters key w l nf]: $message"
    }
    return $name
}

proc preamp::make_cells {} {
    variable units
    variable order
    set made [dict create]
    foreach name $order {
        set unit [dict get $units $name]
        set model [dict get $unit model]
        set parameters [dict create w [dict get $unit w] l [dict get $unit l] \
            nf [dict get $unit nf] m 1 guard 0]

        # Refuse sizes that the kit's check would quietly change
        set defaults [sky130::${model}_defaults]
        set checked [sky130::${model}_check [dict merge $defaults $parameters]]
        foreach key {w l nf m} {
            set asked [dict get $parameters $key]
            set given [dict get $checked $key]
            if {abs($given - $asked) > 1e-6} {
                error "$::netlist: [dict get $unit device]: the generator changes $key from $asked to $given"
            }
        }

        set key [list $model {*}$parameters]
        if {![dict exists $made $key]} {
            set cellname [make_cell $model [dict merge $defaults $parameters]]
            # Measure the cell
            load measure
            box values 0 0 0 0
            getcell $cellname child 0 0 parent 0 0
            scan [box values] "%d %d %d %d" x1 y1 x2 y2
            delete
            set half_width [expr {max(-$x1, $x2) * $::rule(grid)}]
            set half_height [expr {max(-$y1, $y2) * $::rule(grid)}]

            # Stop if the kit draws another pitch, as every strap and via is placed from it
            set expected [expr {[dict get $unit nf] * [pitch $unit] / 2 + 0.145 + ([kind $unit] eq "pfet" ? 0.18 : 0)}]
            if {abs($half_width - $expected) > 0.006} {
                error "the kit's $model cell is [format %.3f [expr {2 * $half_width}]] um wide, not [format %.3f [expr {2 * $expected}]] um as this generator assumes"
            }
            dict set made $key [dict create cell $cellname half_width $half_width half_height $half_height]
        }
        dict set units $name [dict merge $unit [dict get $made $key]]
    }
}

# Height over a finger that source and drain straps may use. The top strap
# keeps the metal2 spacing to the gate strap, which starts 0.075 um above an
# nfet's diffusion.
proc preamp::strap_room {w} {
    return [expr {$w - 0.13}]
}

# Source and drain nets top to bottom, and their strap height
proc preamp::strap_plan {unit} {
    set nets [dict get $unit strap_order]
    set count [llength $nets]
    set room [strap_room [dict get $unit w]]
    set height [expr {min($::rule(strap_max), ($room - ($count - 1) * $::rule(strap_space)) / $count)}]
    set height [expr {floor($height / 0.01) * 0.01}]
    if {$height < $::rule(strap_min)} {
        error "$::netlist: [dict get $unit device]: a finger of [dict get $unit w] um has no room for $count source and drain straps"
    }
    return [list $nets $height]
}

# Floorplan
#
# A plan is a unit's name, {space width height}, or {row gap align items}
# or {column gap align items}. Rows run left to right and columns bottom to
# top. Sizes are bounding boxes in um.

proc preamp::size {plan} {
    variable units
    if {[lindex $plan 0] eq "space"} {
        return [lrange $plan 1 2]
    }
    if {[llength $plan] == 1} {
        set unit [dict get $units $plan]
        return [list [expr {2 * [dict get $unit half_width]}] [expr {2 * [dict get $unit half_height]}]]
    }
    lassign $plan kind gap align items
    set along 0
    set across 0
    foreach item $items {
        lassign [size $item] width height
        if {$kind eq "row"} {
            set along [expr {$along + $width}]
            set across [expr {max($across, $height)}]
        } else {
            set along [expr {$along + $height}]
            set across [expr {max($across, $width)}]
        }
    }
    set along [expr {$along + $gap * max(0, [llength $items] - 1)}]
    return [expr {$kind eq "row" ? [list $along $across] : [list $across $along]}]
}

# Place a plan with its lower left corner at x y. A unit in a column spans
# the column's width with its straps.
proc preamp::place {plan x y} {
    variable units
    lassign [size $plan] width height
    if {[lindex $plan 0] eq "space"} {
        return
    }
    if {[llength $plan] == 1} {
        dict set units $plan x [snap [expr {$x + $width / 2}]]
        dict set units $plan y [snap [expr {$y + $height / 2}]]
        return
    }
    lassign $plan kind gap align items
    set position [expr {$kind eq "row" ? $x : $y}]
    foreach item $items {
        lassign [size $item] item_width item_height
        if {$kind eq "column" && [llength $item] == 1} {
            dict set units $item span [list [snap $x] [snap [expr {$x + $width}]]]
        }
        if {$kind eq "row"} {
            set offset [expr {$align eq "top" ? $height - $item_height : \
                $align eq "bottom" ? 0 : ($height - $item_height) / 2}]
            place $item $position [expr {$y + $offset}]
            set position [expr {$position + $item_width + $gap}]
        } else {
            set offset [expr {$align eq "right" ? $width - $item_width : \
                $align eq "left" ? 0 : ($width - $item_width) / 2}]
            place $item [expr {$x + $offset}] $position
            set position [expr {$position + $item_height + $gap}]
        }
    }
}

# Straps
#
# Every terminal of a unit is a horizontal metal2 strap across it, joined to
# its fingers with via1. The router reaches a strap anywhere along it.

proc preamp::add_strap {net layer x1 y1 x2 y2 {unit ""}} {
    variable straps
    lappend straps [dict create net $net layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2 unit $unit]
}

proc preamp::draw_unit {name} {
    variable units
    set unit [dict get $units $name]
    set x [dict get $unit x]
    set y [dict get $unit y]
    set w [dict get $unit w]
    set nf [dict get $unit nf]

    box values 0 0 0 0
    getcell [dict get $unit cell] child 0 0 parent [um $x] [um $y]
    identify $name

    set left [expr {$x - [dict get $unit half_width] - $::rule(strap_overhang)}]
    set right [expr {$x + [dict get $unit half_width] + $::rule(strap_overhang)}]
    if {[dict exists $unit span]} {
        lassign [dict get $unit span] span_left span_right
        set left [expr {min($left, $span_left + 0.1)}]
        set right [expr {max($right, $span_right - 0.1)}]
    }

    if {[dict exists $unit tied]} {
        draw_tied $unit $left $right
        return
    }

    # A single finger too narrow for two stacked straps gets them side by side
    set contacts [dict get $unit contacts]
    if {$nf == 1 && [llength [lsort -unique $contacts]] == 2 && [catch {strap_plan $unit}]} {
        set height [expr {min($::rule(gate_strap), [strap_room $w])}]
        if {$height < $::rule(strap_min)} {
            error "$::netlist: [dict get $unit device]: a finger of $w um has no room for a source or drain strap"
        }
        set y1 [snap [expr {$y - $height / 2}]]
        set y2 [snap [expr {$y + $height / 2}]]
        foreach index {0 1} part_left [list $left [expr {$x + 0.1}]] part_right [list [expr {$x - 0.1}] $right] {
            rect metal2 $part_left $y1 $part_right $y2
            via via1 [contact_x $unit $index] $y 0.26 [expr {$height - 0.1}]
            add_strap [lindex $contacts $index] metal2 $part_left $y1 $part_right $y2 $name
        }
    } else {
        draw_stacked_straps $unit $left $right
    }

    # Gate straps over the poly contact rows
    set half [expr {$::rule(gate_strap) / 2}]
    foreach side {top bottom} sign {1 -1} {
        set net [dict get $unit $side]
        if {$net eq ""} {
            continue
        }
        set center [snap [expr {$y + $sign * ($w / 2 + [gate_offset $unit])}]]
        rect metal2 $left [expr {$center - $half}] $right [expr {$center + $half}]
        for {set index 0} {$index < $nf} {incr index} {
            if {[lindex [dict get $unit gates] $index] eq $net} {
                via via1 [gate_x $unit $index] $center
            }
        }
        add_strap $net metal2 $left [expr {$center - $half}] $right [expr {$center + $half}] $name
    }
}

proc preamp::draw_stacked_straps {unit left right} {
    lassign [strap_plan $unit] nets height
    set y [dict get $unit y]
    set nf [dict get $unit nf]
    set count [llength $nets]
    set room [strap_room [dict get $unit w]]
    set space [expr {$count > 1 ? ($room - $count * $height) / ($count - 1) : 0}]
    set top [expr {$count > 1 ? $y + $room / 2 : $y + $height / 2}]
    foreach net $nets {
        set center [snap [expr {$top - $height / 2}]]
        set y1 [expr {$center - $height / 2}]
        set y2 [expr {$center + $height / 2}]
        rect metal2 $left $y1 $right $y2
        for {set index 0} {$index <= $nf} {incr index} {
            if {[lindex [dict get $unit contacts] $index] eq $net} {
                via via1 [contact_x $unit $index] $center 0.26 [expr {$height - 0.1}]
            }
        }
        add_strap $net metal2 $left $y1 $right $y2 [dict get $unit name]
        set top [expr {$top - $height - $space}]
    }
}

# Dummy fingers are tied in metal1, contacts to the top gate row. Their one
# strap sits between the pair's drain and tail straps, so that the pair's
# straps can run on over the dummies.
proc preamp::draw_tied {unit left right} {
    set y [dict get $unit y]
    set w [dict get $unit w]
    set nf [dict get $unit nf]
    set row [expr {$y + $w / 2 + [gate_offset $unit]}]
    set first [contact_x $unit 0]
    set last [contact_x $unit $nf]
    rect metal1 [expr {$first - 0.115}] [expr {$row - 0.115}] [expr {$last + 0.115}] [expr {$row + 0.115}]
    for {set index 0} {$index <= $nf} {incr index} {
        set contact [contact_x $unit $index]
        rect metal1 [expr {$contact - 0.115}] [expr {$y + $w / 2 - 0.1}] [expr {$contact + 0.115}] $row
    }

    set center [snap [expr {$y + [dict get $unit tied]}]]
    set half [expr {$::rule(gate_strap) / 2}]
    rect metal2 $left [expr {$center - $half}] $right [expr {$center + $half}]
    for {set index 0} {$index <= $nf} {incr index} {
        via via1 [contact_x $unit $index] $center 0.26 0.3
    }
    add_strap [lindex [dict get $unit contacts] 0] metal2 $left [expr {$center - $half}] \
        $right [expr {$center + $half}] [dict get $unit name]
}

# Taps

# Tap lines on their centre lines {x1 y1 x2 y2 vertical ...}, with li and metal1
proc preamp::tap_lines {lines tap contact} {
    set half [expr {$::rule(tap_band) / 2}]
    set metal 0.2
    foreach {x1 y1 x2 y2 vertical} $lines {
        if {$vertical} {
            rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
            rect li [expr {$x1 - $metal}] [expr {$y1 - $metal}] [expr {$x1 + $metal}] [expr {$y2 + $metal}]
            rect metal1 [expr {$x1 - $metal}] [expr {$y1 - $metal}] [expr {$x1 + $metal}] [expr {$y2 + $metal}]
            rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}]
            rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}]
        } else {
            rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
            rect li [expr {$x1 - $metal}] [expr {$y1 - $metal}] [expr {$x2 + $metal}] [expr {$y1 + $metal}]
            rect metal1 [expr {$x1 - $metal}] [expr {$y1 - $metal}] [expr {$x2 + $metal}] [expr {$y1 + $metal}]
            rect $contact [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}]
            rect mcon [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}]
        }
    }
}

proc preamp::ring {x1 y1 x2 y2 tap contact} {
    tap_lines [list $x1 $y1 $x2 $y1 0  $x1 $y2 $x2 $y2 0  $x1 $y1 $x1 $y2 1  $x2 $y1 $x2 $y2 1] $tap $contact
}

# Routing
#
# A net gets a horizontal metal4 trunk, and every strap of it a metal3 drop
# to the trunk at a column over the strap. A net spread over several bands of
# height gets a trunk in each band and a metal3 spine joining the trunks.
# Shapes are kept in occupancy lists and drawn only once every net has fit.

# Shapes of one net may share a column or a trunk's height. Otherwise they
# keep the spacing rule as well, as a narrow gap or notch within one net is
# a violation too.
proc preamp::overlaps {shapes net x1 y1 x2 y2 space} {
    foreach shape $shapes {
        lassign $shape other other_x1 other_y1 other_x2 other_y2
        if {!($x1 < $other_x2 + $space && $other_x1 < $x2 + $space &&
              $y1 < $other_y2 + $space && $other_y1 < $y2 + $space)} {
            continue
        }
        if {$other eq $net} {
            set aligned [expr {(abs($x1 - $other_x1) < 1e-6 && abs($x2 - $other_x2) < 1e-6) ||
                (abs($y1 - $other_y1) < 1e-6 && abs($y2 - $other_y2) < 1e-6)}]
            set touching [expr {$x1 <= $other_x2 && $other_x1 <= $x2 && $y1 <= $other_y2 && $other_y1 <= $y2}]
            if {$aligned && $touching} {
                continue
            }
        }
        return 1
    }
    return 0
}

# A drop is at least 0.7 um long, for the metal3 area rule
proc preamp::drop_shape {x y_from y_to} {
    set half [expr {$::rule(drop_width) / 2}]
    set low [expr {min($y_from, $y_to) - 0.2}]
    set high [expr {max($y_from, $y_to) + 0.2}]
    if {$high - $low < 0.7} {
        set middle [expr {($high + $low) / 2}]
        set low [expr {$middle - 0.35}]
        set high [expr {$middle + 0.35}]
    }
    return [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

proc preamp::trunk_shape {xs trunk_y reach} {
    lassign $reach reach_left reach_right
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.21, $reach_left)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.21, $reach_right)}]
    if {$x2 - $x1 < 1.0} {
        set x2 [expr {$x1 + 1.0}]
    }
    set half [expr {$::rule(trunk_height) / 2}]
    return [list $x1 [expr {$trunk_y - $half}] $x2 [expr {$trunk_y + $half}]]
}

# Columns over a strap, from its ends inwards, so that a narrow unit keeps
# room for a second drop
proc preamp::columns {strap} {
    set x1 [expr {[dict get $strap x1] + 0.21}]
    set x2 [expr {[dict get $strap x2] - 0.21}]
    set found {}
    for {set step 0} {$x1 + $step <= $x2 - $step + 1e-9} {set step [expr {$step + $::rule(column_step)}]} {
        lappend found [snap [expr {$x1 + $step}]]
        if {$x2 - $step > $x1 + $step + 1e-9} {
            lappend found [snap [expr {$x2 - $step}]]
        }
    }
    return $found
}

proc preamp::strap_y {strap} {
    return [expr {([dict get $strap y1] + [dict get $strap y2]) / 2}]
}

proc preamp::net_straps {net} {
    variable straps
    set found {}
    foreach strap $straps {
        if {[dict get $strap net] eq $net} {
            lappend found $strap
        }
    }
    return $found
}

# Trunk heights, nearest the members' median first
proc preamp::trunk_candidates {members} {
    variable extent
    lassign $extent bottom top
    set ys {}
    foreach strap $members {
        lappend ys [strap_y $strap]
    }
    set ys [lsort -real $ys]
    set middle [lindex $ys [expr {[llength $ys] / 2}]]
    set found {}
    for {set step 0} {$step < $top - $bottom} {set step [expr {$step + $::rule(trunk_step)}]} {
        foreach y [list [expr {$middle + $step}] [expr {$middle - $step}]] {
            if {$y > $bottom && $y < $top && [snap $y] ni $found} {
                lappend found [snap $y]
            }
        }
    }
    return $found
}

# Mirror images about x = axis, y = axis, or the point {x y} (direction xy)
proc preamp::image_x {x direction axis} {
    return [expr {$direction ne "y" ? [snap [expr {2 * [lindex $axis 0] - $x}]] : $x}]
}

proc preamp::image_y {y direction axis} {
    return [expr {$direction ne "x" ? [snap [expr {2 * [lindex $axis end] - $y}]] : $y}]
}

proc preamp::mirror_strap {strap direction axis} {
    set x1 [image_x [dict get $strap x2] $direction $axis]
    set x2 [image_x [dict get $strap x1] $direction $axis]
    if {$direction eq "y"} {
        lassign [list $x2 $x1] x1 x2
    }
    set y1 [image_y [dict get $strap y2] $direction $axis]
    set y2 [image_y [dict get $strap y1] $direction $axis]
    if {$direction eq "x"} {
        lassign [list $y2 $y1] y1 y2
    }
    return [dict merge $strap [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2]]
}

proc preamp::same_strap {one other} {
    foreach key {x1 y1 x2 y2} {
        if {abs([dict get $one $key] - [dict get $other $key]) > 0.003} {
            return 0
        }
    }
    return 1
}

# Drops and trunk for one trunk height, or "" when blocked. With a mirror
# {net direction axis images} the image of every shape must fit too, and
# the image's drops and trunk are returned after the net's own.
proc preamp::try_trunk {net members trunk_y reach {mirror ""}} {
    variable metal3
    variable metal4
    variable blocked
    set drops {}
    set image_drops {}
    set taken {}
    if {$mirror ne ""} {
        lassign $mirror other direction axis images
        set image_trunk_y [image_y $trunk_y $direction $axis]
    }
    foreach strap $members index [lsearch -all $members *] {
        set placed 0
        foreach x [columns $strap] {
            set shape [drop_shape $x [strap_y $strap] $trunk_y]
            if {[overlaps $metal3 $net {*}$shape $::rule(metal3_space)] ||
                [overlaps $taken $net {*}$shape $::rule(metal3_space)]} {
                continue
            }
            if {$mirror ne ""} {
                set image [lindex $images $index]
                set image_x [image_x $x $direction $axis]
                set image_shape [drop_shape $image_x [strap_y $image] $image_trunk_y]
                if {[overlaps $metal3 $other {*}$image_shape $::rule(metal3_space)] ||
                    [overlaps $taken $other {*}$image_shape $::rule(metal3_space)] ||
                    [overlaps [list [list $net {*}$shape]] $other {*}$image_shape $::rule(metal3_space)]} {
                    continue
                }
                lappend image_drops [list $image $image_x]
                lappend taken [list $other {*}$image_shape]
            }
            lappend drops [list $strap $x]
            lappend taken [list $net {*}$shape]
            set placed 1
            break
        }
        if {!$placed} {
            dict incr blocked "[dict get $strap unit] [dict get $strap net] at y [format %.2f [strap_y $strap]]"
            return ""
        }
    }

    # Trunk and its image
    set trunk [trunk_shape [lmap drop $drops {lindex $drop 1}] $trunk_y $reach]
    if {[overlaps $metal4 $net {*}$trunk $::rule(metal4_space)]} {
        return ""
    }
    if {$mirror eq ""} {
        return [list $drops $trunk]
    }
    set image_trunk [trunk_shape [lmap drop $image_drops {lindex $drop 1}] $image_trunk_y $reach]
    if {[overlaps $metal4 $other {*}$image_trunk $::rule(metal4_space)] ||
        [overlaps [list [list $net {*}$trunk]] $other {*}$image_trunk $::rule(metal4_space)]} {
        return ""
    }
    return [list $drops $trunk $image_drops $image_trunk]
}

# Reserve a route's shapes. Stacks are x positions where the trunk goes down
# to a metal1 tap line with via3, via2 and via1.
proc preamp::commit {net route stacks} {
    variable metal3
    variable metal4
    variable pending
    lassign $route drops trunk
    set trunk_y [expr {([lindex $trunk 1] + [lindex $trunk 3]) / 2}]
    foreach drop $drops {
        lassign $drop strap x
        set y [strap_y $strap]
        if {[dict get $strap layer] eq "metal1"} {
            lappend pending [list via via1 $x $y]
        }
        lappend pending [list via via2 $x $y] [list via via3 $x $trunk_y]
        set shape [drop_shape $x $y $trunk_y]
        lappend pending [list rect metal3 {*}$shape]
        lappend metal3 [list $net {*}$shape]
    }
    lappend pending [list rect metal4 {*}$trunk]
    lappend metal4 [list $net {*}$trunk]

    foreach x $stacks {
        lappend pending [list via via1 $x $trunk_y] [list via via2 $x $trunk_y] [list via via3 $x $trunk_y]
        set shape [list [expr {$x - 0.21}] [expr {$trunk_y - 0.3}] [expr {$x + 0.21}] [expr {$trunk_y + 0.3}]]
        lappend pending [list rect metal3 {*}$shape]
        lappend metal3 [list $net {*}$shape]
    }
}

proc preamp::draw_routes {} {
    variable pending
    foreach command $pending {
        {*}$command
    }
    set pending {}
}

proc preamp::route {net members {reach {1e9 -1e9}} {stacks {}}} {
    variable blocked [dict create]
    foreach trunk_y [trunk_candidates $members] {
        set route [try_trunk $net $members $trunk_y $reach]
        if {$route ne ""} {
            commit $net $route $stacks
            return $route
        }
    }
    set worst [lindex [lsort -stride 2 -index 1 -integer -decreasing $blocked] 0]
    error "net $net: no trunk height fits its [llength $members] straps (most often blocked: the strap of $worst)"
}

# Straps in bands of height, split at gaps wider than reach
proc preamp::bands {members reach} {
    set sorted {}
    foreach strap $members {
        lappend sorted [list [strap_y $strap] $strap]
    }
    set found {}
    set band {}
    set last ""
    foreach item [lsort -real -index 0 $sorted] {
        lassign $item y strap
        if {$last ne "" && $y - $last > $reach} {
            lappend found $band
            set band {}
        }
        lappend band $strap
        set last $y
    }
    lappend found $band
    return $found
}

proc preamp::route_net {net members} {
    variable metal3
    variable metal4
    variable pending
    variable extent
    set groups [bands $members $::rule(net_band)]
    if {[llength $groups] == 1} {
        return [route $net $members]
    }
    # One trunk per band
    set trunks {}
    foreach group $groups {
        lappend trunks [lindex [route $net $group] 1]
    }

    # Spine nearest the middle of the net
    set xs [lmap strap $members {expr {([dict get $strap x1] + [dict get $strap x2]) / 2}}]
    set middle [expr {[tcl::mathfunc::min {*}$xs] / 2 + [tcl::mathfunc::max {*}$xs] / 2}]
    lassign $extent bottom top left right
    set ys [lmap trunk $trunks {expr {([lindex $trunk 1] + [lindex $trunk 3]) / 2}}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    for {set step 0} {$step < $right - $left} {set step [expr {$step + $::rule(column_step)}]} {
        foreach spine [list [snap [expr {$middle + $step}]] [snap [expr {$middle - $step}]]] {
            if {$spine < $left + 0.5 || $spine > $right - 0.5} {
                continue
            }
            set shape [list [expr {$spine - 0.21}] [expr {$low - 0.2}] [expr {$spine + 0.21}] [expr {$high + 0.2}]]
            if {[overlaps $metal3 $net {*}$shape $::rule(metal3_space)]} {
                continue
            }
            set extensions {}
            foreach trunk $trunks {
                lassign $trunk x1 y1 x2 y2
                set extension [list [expr {min($x1, $spine - 0.21)}] $y1 [expr {max($x2, $spine + 0.21)}] $y2]
                if {[overlaps $metal4 $net {*}$extension $::rule(metal4_space)]} {
                    set extensions ""
                    break
                }
                lappend extensions $extension
            }
            if {$extensions eq ""} {
                continue
            }
            foreach extension $extensions y $ys {
                lappend metal4 [list $net {*}$extension]
                lappend pending [list rect metal4 {*}$extension] [list via via3 $spine $y]
            }
            lappend metal3 [list $net {*}$shape]
            lappend pending [list rect metal3 {*}$shape]
            return
        }
    }
    error "net $net: no spine joins its [llength $groups] bands"
}

# Route two nets as mirror images; returns 0 when they had to be routed apart
proc preamp::route_pair {one other direction axis} {
    set members [net_straps $one]
    set images {}
    foreach strap $members {
        set image [mirror_strap $strap $direction $axis]
        set match ""
        foreach candidate [net_straps $other] {
            if {[same_strap $candidate $image]} {
                set match $candidate
            }
        }
        lappend images $match
    }
    if {"" ni $images && [llength $members] == [llength [net_straps $other]] && [llength $members] > 1} {
        set mirror [list $other $direction $axis $images]
        foreach trunk_y [trunk_candidates $members] {
            set route [try_trunk $one $members $trunk_y {1e9 -1e9} $mirror]
            if {$route ne ""} {
                lassign $route drops trunk image_drops image_trunk
                commit $one [list $drops $trunk] {}
                commit $other [list $image_drops $image_trunk] {}
                return 1
            }
        }
    }
    route_net $one $members
    route_net $other [net_straps $other]
    return 0
}

proc preamp::route_job {job} {
    switch [lindex $job 0] {
        pair {
            lassign $job kind one other direction axis
            if {![route_pair $one $other $direction $axis]} {
                return [list $one $other]
            }
        }
        ring {
            lassign $job kind net stacks
            lassign $stacks left right
            foreach group [bands [net_straps $net] $::rule(vss_band)] {
                route $net $group [list $left $right] $stacks
            }
        }
        net {
            set net [lindex $job 1]
            route_net $net [net_straps $net]
        }
    }
    return ""
}

# Mirrored nets go first, then the supplies, then the other nets by their
# spread in height. A job that fails moves to the front and every net is
# routed again, which settles the order in a few tries.
proc preamp::route_all {axis pair_center ring_sides} {
    variable straps
    variable metal3
    variable metal4
    variable pending
    set jobs [list [list pair GP GM xy $pair_center] [list pair OM OP x $axis] \
        [list pair Y1 Y2 x $axis] [list pair CS2 CS1 x $axis] [list ring VSS $ring_sides] [list net VDD]]
    set done {GP GM OM OP Y1 Y2 CS1 CS2 VSS VDD}
    set spread {}
    foreach strap $straps {
        set net [dict get $strap net]
        if {$net in $done} {
            continue
        }
        lappend done $net
        set ys [lmap member [net_straps $net] {strap_y $member}]
        if {[llength $ys] > 1} {
            lappend spread [list $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
        }
    }
    foreach item [lsort -real -decreasing -index 1 $spread] {
        lappend jobs [list net [lindex $item 0]]
    }

    for {set attempt 0} {$attempt < 3 * [llength $jobs]} {incr attempt} {
        set metal3 {}
        set metal4 {}
        set pending {}
        set failed ""
        set apart {}
        foreach job $jobs {
            if {[catch {route_job $job} result]} {
                set failed $job
                set message $result
                break
            }
            if {$result ne ""} {
                lappend apart $result
            }
        }
        if {$failed eq ""} {
            foreach pair $apart {
                puts stderr "floz_preamp: note: [lindex $pair 1] is routed apart from [lindex $pair 0], as no mirror image of the pair fits"
            }
            return
        }
        set jobs [linsert [lsearch -all -inline -not -exact $jobs $failed] 0 $failed]
    }
    error $message
}

# Devices from the schematic

proc preamp::read_devices {path} {
    set devices [netlist_sizes::read $path $::cell]
    set models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
    dict for {name device} $devices {
        set model [dict get $device model]
        if {$model ni $models} {
            error "$path: $name: model $model has no generator in this layout"
        }
        set body [lindex [dict get $device nets] 3]
        set type [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
        set wanted [expr {$type eq "pfet" ? "VDD" : "VSS"}]
        if {$body ne $wanted} {
            error "$path: $name: body on $body, where this layout ties every $type body to $wanted"
        }

        # A finger is centred on the 5 nm grid, so its width is drawn on a 10 nm step
        set finger [expr {[dict get $device w] / [dict get $device nf]}]
        set drawn [expr {round($finger / 0.01) * 0.01}]
        if {abs($drawn / $finger - 1) > 0.002} {
            error "$path: $name: a finger of [format %.4g $finger] um is off the 10 nm step by more than 0.2 %"
        }
        dict set devices $name finger $drawn
    }
    return $devices
}

proc preamp::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "$::netlist: $name is missing, and the floorplan places it"
    }
    return [dict get $devices $name]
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
    variable units
    variable devices
    variable extent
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

    # Routing. A failed route still writes floz_preamp_debug.gds when PREAMP_DEBUG is set.
    set extent [list [expr {$band / 2 + 0.5}] [expr {$ring_top - $band / 2 - 0.5}] \
        [expr {$band / 2 + 0.5}] [expr {$ring_right - $band / 2 - 0.5}]]
    if {[catch {route_all $axis $pair_center [list 0 $ring_right]} message]} {
        if {[info exists ::env(PREAMP_DEBUG)]} {
            draw_routes
            file mkdir [file dirname $::output]
            gds write [file join [file dirname $::output] ${::cell}_debug.gds]
        }
        error $message
    }
    draw_routes

    # Port labels
    set index 0
    foreach port $ports {
        incr index
        if {$port eq "VSS"} {
            set_box 1.0 -0.2 3.0 0.2
            set layer metal1
        } else {
            set members [net_straps $port]
            if {$members eq {}} {
                error "$::netlist: port $port reaches no device"
            }
            set strap [lindex $members 0]
            set_box [dict get $strap x1] [dict get $strap y1] [dict get $strap x2] [dict get $strap y2]
            set layer [dict get $strap layer]
        }
        label $port c $layer
        port make $index
    }

    # Move the lower left corner to the origin. Magic grows the thick-oxide
    # marker 0.185 um past the ring's tap when it writes the GDS.
    set corner [um [expr {$band / 2 + 0.185}]]
    select top cell
    select area
    move e $corner
    move n $corner
    select clear

    # GDS, renamed into place once whole
    set folder [file dirname $::output]
    file mkdir $folder
    set partial [file join $folder .$::cell.partial.gds]
    file delete -force $partial
    select top cell
    gds write $partial
    if {![file exists $partial] || [file size $partial] == 0} {
        error "Magic wrote no GDS to $partial"
    }
    file rename -force $partial $::output

    scan [box values] "%d %d %d %d" x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $rule(grid) + 0.37}]
    set height [expr {($y2 - $y1) * $rule(grid) + 0.37}]
    puts [format "floz_preamp: wrote %s, %.2f x %.2f um (%.0f um2)" $::output $width $height [expr {$width * $height}]]
}

if {[catch {preamp::main} message]} {
    puts stderr "floz_preamp: error: $message"
    catch {file delete -force [file join [file dirname $output] .$cell.partial.gds]}
    exit 1
}
exit 0
