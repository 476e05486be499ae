# Sizing of the comparator's preamplifier from the spec file and the gm/ID tables

namespace eval floz::size {
    variable corner tt
    variable knobs {
        caz pF alpha_min 1 input_wiring fF mim_low 1 noise_share 1
        tail_current uA input_length um input_gm_over_id 1/V input_vds V
        nmos_cascode_gm_over_id 1/V pmos_cascode_gm_over_id 1/V
        load_length um load_gm_over_id 1/V load_vsd V
        cmfb_tail_current uA cmfb_gm_over_id 1/V
        bias_current uA bias_length um bias_gm_over_id 1/V
        vcm_target V latch_load fF finger_width um
        gain_strobe_least 1 latch_offset_share 1 latch_pair_fraction 1 latch_cross_fraction 1
        latch_cross_sensitivity 1 latch_pmos_sensitivity 1 latch_length um latch_gm_over_id 1/V
        latch_tau s latch_pmos_ratio 1 latch_tail_ratio 1 latch_reset_width um sr_width um latch_wiring fF
        az_time s settle_constants 1 input_switch_share 1 switch_pmos_ratio 1 vcmi_low V vcmi_high V
        caz_units 1 mim_least_side um mim_most_side um preamp_ugf_least Hz
        edge_time s fanout 1 buffer_pmos_ratio 1 clock_wiring fF reset_stages 1 reset_length um
        delay_input V pin_edge s integration_time s
    }
}

# Knob in the unit that the sizer works in
proc floz::size::knob {spec name} {
    variable knobs
    return [floz::spec::knob $spec $name [dict get $knobs $name]]
}

proc floz::size::check_knobs {spec} {
    variable knobs
    dict for {name entry} [dict get $spec knobs] {
        if {![dict exists $knobs $name]} {
            floz::fail "[dict get $spec path]:[dict get $entry line]: unknown knob $name"
        }
    }
    foreach name [dict keys $knobs] {
        floz::size::knob $spec $name
    }
}

# Widths: fingers of about the target width, each on a 0.1 um step
proc floz::size::fingers {cell device width target {multiple 1}} {
    if {$width <= 0} {
        floz::fail "$cell $device: width $width um cannot be drawn"
    }
    set count [expr {max(1, round(double($width) / $target / $multiple)) * $multiple}]
    set finger [expr {round(double($width) / $count * 10.0) / 10.0}]
    if {$finger < 0.5 || ($count > 1 && $finger < 1.2)} {
        floz::fail "$cell $device: finger width [format %.2f $finger] um is below what the layout draws"
    }
    return [list [expr {$finger * $count}] $count]
}

# Table point of one device; the finger width corrects the per-micron values
proc floz::size::lookup {device length vds vsb vgs {finger ""}} {
    variable corner
    if {$finger eq ""} {
        return [floz::gmid::point $device $corner $length $vds $vsb $vgs]
    }
    return [floz::gmid::point $device $corner $length $vds $vsb $vgs $finger]
}

proc floz::size::at_gm_over_id {device length vds vsb gm_over_id {finger ""}} {
    variable corner
    if {$finger eq ""} {
        return [floz::gmid::at_gm_over_id $device $corner $length $vds $vsb $gm_over_id]
    }
    return [floz::gmid::at_gm_over_id $device $corner $length $vds $vsb $gm_over_id $finger]
}

# VGS at which a device of width W carries the current (A); vds "gate" ties drain to gate
proc floz::size::solve_vgs {device length vds vsb width current {finger ""}} {
    set low 0.0
    set high 3.3
    for {set step 0} {$step < 60} {incr step} {
        set vgs [expr {($low + $high) / 2.0}]
        set drain [expr {$vds eq "gate" ? $vgs : $vds}]
        set id [dict get [lookup $device $length $drain $vsb $vgs $finger] id]
        if {$width * $id > $current} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Operating point of a sized device, scaled to its width, with its voltages kept
proc floz::size::operate {device length vds vsb vgs width {finger ""}} {
    set drain [expr {$vds eq "gate" ? $vgs : $vds}]
    set point [lookup $device $length $drain $vsb $vgs $finger]
    set result [dict create vgs $vgs vds $drain vsb $vsb]
    foreach key {id gm gds gmbs cgg cgs cgd cdd} {
        dict set result $key [expr {$width * [dict get $point $key]}]
    }
    foreach key {vth vdsat} {
        dict set result $key [dict get $point $key]
    }
    return $result
}

# Width for a current at a gm/ID, rounded to fingers, then the VGS that the rounded width needs.
# The per-micron current depends on the finger width, so the width is found again with the fingers
# of the previous pass.
proc floz::size::by_gm_over_id {name device length vds vsb gm_over_id current target {multiple 1}} {
    set finger ""
    for {set pass 0} {$pass < 3} {incr pass} {
        if {$vds eq "gate"} {
            set vgs 1.0
            for {set step 0} {$step < 20} {incr step} {
                set vgs [dict get [at_gm_over_id $device $length $vgs $vsb $gm_over_id $finger] vgs]
            }
            set point [at_gm_over_id $device $length $vgs $vsb $gm_over_id $finger]
        } else {
            set point [at_gm_over_id $device $length $vds $vsb $gm_over_id $finger]
        }
        lassign [fingers floz_preamp $name [expr {$current / [dict get $point id]}] $target $multiple] \
            width count
        set finger [expr {$width / $count}]
    }
    set vgs [solve_vgs $device $length $vds $vsb $width $current $finger]
    return [list $width $count [operate $device $length $vds $vsb $vgs $width $finger]]
}

# Width that carries a current at a given VGS
proc floz::size::by_vgs {name device length vds vsb vgs current target} {
    set drain [expr {$vds eq "gate" ? $vgs : $vds}]
    set finger ""
    for {set pass 0} {$pass < 3} {incr pass} {
        set density [dict get [lookup $device $length $drain $vsb $vgs $finger] id]
        lassign [fingers floz_preamp $name [expr {$current / $density}] $target] width count
        set finger [expr {$width / $count}]
    }
    set vgs [solve_vgs $device $length $vds $vsb $width $current $finger]
    return [list $width $count [operate $device $length $vds $vsb $vgs $width $finger]]
}

# The operating point of each device is filled in later by floz::size::operating
proc floz::size::add {design name nets model width length count multiplier role} {
    dict set design devices $name [dict create nets $nets model $model w $width l $length \
        nf $count m $multiplier op {} role $role]
    return $design
}

# Input pair with Caz, until alpha reaches its least value and the noise fits
proc floz::size::input_pair {spec extra} {
    set current [expr {[knob $spec tail_current] * 1e-6 / 2}]
    set length [knob $spec input_length]
    set vcmi [knob $spec vcm_target]
    set vds [knob $spec input_vds]
    set caz [expr {([knob $spec caz] + 0.25 * $extra) * 1e-12}]
    set wiring [expr {[knob $spec input_wiring] * 1e-15}]
    set alpha_min [knob $spec alpha_min]
    set start [knob $spec input_gm_over_id]

    for {set attempt 0} {$attempt < 40} {incr attempt} {
        set gm_over_id [expr {$start - $attempt % 10}]
        set caz_now [expr {$caz + 0.25e-12 * ($attempt / 10)}]
        if {$gm_over_id < 6} {
            continue
        }

        # tail node from the input pair's VGS, which depends on the tail node through the body;
        # the pair takes fingers of twice the usual width, a multiple of four for the common centroid
        set tail 0.6
        set finger ""
        for {set pass 0} {$pass < 3} {incr pass} {
            for {set step 0} {$step < 8} {incr step} {
                set point [at_gm_over_id nfet_g5v0d10v5 $length $vds $tail $gm_over_id $finger]
                set tail [expr {$vcmi - [dict get $point vgs]}]
            }
            lassign [fingers floz_preamp XM1 [expr {$current / [dict get $point id]}] \
                [expr {2.0 * [knob $spec finger_width]}] 4] width count
            set finger [expr {$width / $count}]
        }
        set vgs [solve_vgs nfet_g5v0d10v5 $length $vds $tail $width $current $finger]
        set tail [expr {$vcmi - $vgs}]
        set vgs [solve_vgs nfet_g5v0d10v5 $length $vds $tail $width $current $finger]
        set op [operate nfet_g5v0d10v5 $length $vds $tail $vgs $width $finger]

        # Miller part of cgd, with the gain to the cascode node taken as gm1 over the cascode's gm + gmb
        set cascode [at_gm_over_id nfet_g5v0d10v5 $length [expr {$vcmi - $tail - $vds}] \
            [expr {$tail + $vds}] [knob $spec nmos_cascode_gm_over_id]]
        set miller [expr {[dict get $point gm_over_id] / [dict get $cascode gm_over_id] \
            * [dict get $cascode gm] / ([dict get $cascode gm] + [dict get $cascode gmbs])}]
        set cin [expr {[dict get $op cgg] + [dict get $op cgd] * $miller}]
        set alpha [expr {$caz_now / ($caz_now + $cin + $wiring)}]
        if {$alpha < $alpha_min} {
            continue
        }
        return [dict create width $width count $count tail $tail caz $caz_now alpha $alpha \
            gm_over_id $gm_over_id]
    }
    floz::fail "floz_preamp XM1: no input pair reaches alpha $alpha_min with Caz up to [expr {$caz_now * 1e12}] pF"
}

proc floz::size::preamp {spec {extra 0}} {
    set vdd [dict get $spec supply_v]
    set vcmi [knob $spec vcm_target]
    set half [expr {[knob $spec tail_current] * 1e-6 / 2}]
    set reference [expr {[knob $spec bias_current] * 1e-6}]
    set target [knob $spec finger_width]
    set short [knob $spec input_length]
    set long [knob $spec bias_length]
    set load_length [knob $spec load_length]
    set n nfet_g5v0d10v5
    set p pfet_g5v0d10v5
    set nmodel sky130_fd_pr__nfet_g5v0d10v5
    set pmodel sky130_fd_pr__pfet_g5v0d10v5
    set design [dict create devices {} nodes {} knobs {}]

    # input pair and Caz
    set pair [input_pair $spec $extra]
    set tail [dict get $pair tail]
    set node_x [expr {$tail + [knob $spec input_vds]}]
    set finger [expr {[dict get $pair width] / [dict get $pair count]}]
    set count [dict get $pair count]
    set design [add $design XM1 {X1 GP TAIL VSS} $nmodel $finger $short 1 $count "input pair"]
    set design [add $design XM2 {X2 GM TAIL VSS} $nmodel $finger $short 1 $count "input pair"]
    set design [add $design XMD1 {VSS VSS VSS VSS} $nmodel $finger $short 1 4 "dummy fingers"]

    # NMOS cascodes
    lassign [by_gm_over_id XM3 $n $short [expr {$vcmi - $node_x}] $node_x \
        [knob $spec nmos_cascode_gm_over_id] $half $target] width count op
    set vcasn [expr {$node_x + [dict get $op vgs]}]
    set design [add $design XM3 {OM VCASN X1 VSS} $nmodel $width $short $count 1 "NMOS cascode"]
    set design [add $design XM4 {OP VCASN X2 VSS} $nmodel $width $short $count 1 "NMOS cascode"]

    # PMOS loads, then cascodes in the headroom left
    set load_vsd [knob $spec load_vsd]
    lassign [by_gm_over_id XM5 $p $load_length $load_vsd 0 [knob $spec load_gm_over_id] $half $target] \
        load_width load_count load_op
    set vpl [expr {$vdd - [dict get $load_op vgs]}]
    set casp_vsd [expr {$vdd - $vcmi - $load_vsd}]
    lassign [by_gm_over_id XM7 $p $short $casp_vsd $load_vsd [knob $spec pmos_cascode_gm_over_id] \
        $half $target] width count op
    set vcasp [expr {$vdd - $load_vsd - [dict get $op vgs]}]
    set design [add $design XM7 {OM VCASP Y1 VDD} $pmodel $width $short $count 1 "PMOS cascode"]
    set design [add $design XM8 {OP VCASP Y2 VDD} $pmodel $width $short $count 1 "PMOS cascode"]
    set design [add $design XM5 {Y1 VPL VDD VDD} $pmodel $load_width $load_length $load_count 1 "PMOS load"]
    set design [add $design XM6 {Y2 VPL VDD VDD} $pmodel $load_width $load_length $load_count 1 "PMOS load"]

    # tail, mirrored from the IBIAS diode
    lassign [by_gm_over_id XMB0 $n $long gate 0 [knob $spec bias_gm_over_id] $reference $target] \
        bias_width bias_count bias_op
    set vbn [dict get $bias_op vgs]
    set ratio [expr {round([knob $spec tail_current] * 1e-6 / $reference)}]
    lassign [fingers floz_preamp XMT [expr {$ratio * $bias_width}] $target 2] width count
    set design [add $design XMT {TAIL IBIAS VSS VSS} $nmodel $width $long $count 1 "tail"]

    # common-mode feedback: two difference pairs into the diode that drives the loads
    set cmfb_tail [expr {[knob $spec cmfb_tail_current] * 1e-6}]
    lassign [by_gm_over_id XMC1 $n $long $vdd 0.5 [knob $spec cmfb_gm_over_id] [expr {$cmfb_tail / 2}] \
        $target] width count op
    set node_cs [expr {$vcmi - [dict get $op vgs]}]
    set vgs [solve_vgs $n $long [expr {$vdd - $node_cs}] $node_cs $width [expr {$cmfb_tail / 2}]]
    set node_cs [expr {$vcmi - $vgs}]
    set design [add $design XMC1 {VDD OP CS1 VSS} $nmodel $width $long $count 1 "CMFB pair"]
    set design [add $design XMC2 {VPL VCM CS1 VSS} $nmodel $width $long $count 1 "CMFB pair"]
    set design [add $design XMC3 {VDD OM CS2 VSS} $nmodel $width $long $count 1 "CMFB pair"]
    set design [add $design XMC4 {VPL VCM CS2 VSS} $nmodel $width $long $count 1 "CMFB pair"]
    set ratio [expr {$cmfb_tail / $reference}]
    lassign [fingers floz_preamp XMCT1 [expr {$ratio * $bias_width}] $target] width count
    if {$count < 2 && $ratio >= 2} {
        set count 2
    }
    set design [add $design XMCT1 {CS1 IBIAS VSS VSS} $nmodel $width $long $count 1 "CMFB tail"]
    set design [add $design XMCT2 {CS2 IBIAS VSS VSS} $nmodel $width $long $count 1 "CMFB tail"]
    lassign [fingers floz_preamp XMC5 [expr {$load_width * $cmfb_tail / $half}] $target] width count
    set design [add $design XMC5 {VPL VPL VDD VDD} $pmodel $width $load_length $count 1 "CMFB diode"]

    # bias mirrors
    set design [add $design XMB0 {IBIAS IBIAS VSS VSS} $nmodel $bias_width $long $bias_count 1 "IBIAS diode"]
    lassign [by_gm_over_id XMP0 $p $long gate 0 [knob $spec bias_gm_over_id] $reference $target] \
        pbias_width pbias_count pbias_op
    set vbp [expr {$vdd - [dict get $pbias_op vgs]}]

    # CM reference: a replica of the input pair standing on a replica of the tail node
    lassign [by_vgs XMRA $n $long gate 0 $tail $reference $target] ra_width ra_count ra_op
    set node_ra [expr {[dict get $ra_op vgs]}]
    lassign [by_vgs XMRB $n $short gate $node_ra [expr {$vcmi - $node_ra}] $reference $target] \
        rb_width rb_count rb_op
    set vcm [expr {$node_ra + [dict get $rb_op vgs]}]

    # NMOS cascode bias: the cascode's density standing on the cascode node
    lassign [by_vgs XMCA $n 2 gate 0 $node_x $reference $target] ca_width ca_count ca_op
    set node_ca [dict get $ca_op vgs]
    lassign [by_vgs XMCB $n $short gate $node_ca [expr {$vcasn - $node_ca}] $reference $target] \
        cb_width cb_count cb_op

    # PMOS cascode bias diode, on the shortest table length that keeps it drawable
    foreach length {1 1.5 2 4} {
        set vsg [expr {$vdd - $vcasp}]
        set density [dict get [floz::gmid::point $p $floz::size::corner $length $vsg 0 $vsg] id]
        if {$reference / $density >= 1.0} {
            break
        }
    }
    lassign [by_vgs XMPC $p $length gate 0 $vsg $reference $target] pc_width pc_count pc_op
    set pc_length $length

    foreach {name nets} {XMB1 {VBP IBIAS VSS VSS} XMB2 {VCASP IBIAS VSS VSS}} {
        set design [add $design $name $nets $nmodel $bias_width $long $bias_count 1 "bias mirror"]
    }
    set design [add $design XMP0 {VBP VBP VDD VDD} $pmodel $pbias_width $long $pbias_count 1 "bias diode"]
    foreach {name nets} {XMP1 {VCM VBP VDD VDD} XMP2 {VCASN VBP VDD VDD}} {
        set design [add $design $name $nets $pmodel $pbias_width $long $pbias_count 1 "bias mirror"]
    }
    set design [add $design XMPC {VCASP VCASP VDD VDD} $pmodel $pc_width $pc_length $pc_count 1 "PMOS cascode bias"]
    set design [add $design XMRB {VCM VCM RA VSS} $nmodel $rb_width $short $rb_count 1 "CM reference"]
    set design [add $design XMRA {RA RA VSS VSS} $nmodel $ra_width $long $ra_count 1 "CM reference"]
    set design [add $design XMCB {VCASN VCASN CA VSS} $nmodel $cb_width $short $cb_count 1 "cascode bias"]
    set design [add $design XMCA {CA CA VSS VSS} $nmodel $ca_width 2 $ca_count 1 "cascode bias"]

    dict set design nodes [dict create VCMI $vcmi TAIL $tail X1 $node_x Y1 [expr {$vdd - $load_vsd}] VCASN $vcasn VPL $vpl \
        VCASP $vcasp CS1 $node_cs VBN $vbn VBP $vbp VCM $vcm RA $node_ra CA $node_ca]
    dict set design pair $pair
    return $design
}

# Caz grows in 0.25 pF steps until the noise estimate at 125 C and low MIM fits its share
proc floz::size::sized {spec} {
    set budget [expr {[knob $spec noise_share] * [floz::spec::si [dict get [floz::spec::limit $spec noise] max] \
        [dict get [floz::spec::limit $spec noise] unit]]}]
    for {set extra 0} {$extra < 8} {incr extra} {
        set design [operating $spec [preamp $spec $extra]]
        set figures [floz::predict::preamp $spec $design]
        if {[dict get $figures noise_hot_uv] <= $budget} {
            return [list $design $figures]
        }
    }
    floz::fail "floz_preamp: noise estimate [format %.0f [expr {[dict get $figures noise_hot_uv] * 1e6}]] uV stays above its share of [format %.0f [expr {$budget * 1e6}]] uV with Caz up to [format %.2f [expr {[dict get $design pair caz] * 1e12}]] pF"
}

proc floz::size::run {spec_path} {
    set spec [floz::spec::load $spec_path]
    check_knobs $spec
    if {[dict get $spec block] ne "floz_azcomp"} {
        floz::fail "$spec_path: block [dict get $spec block] is not sized by floz (floz_azcomp is)"
    }
    floz::gmid::build_all
    lassign [sized $spec] design figures
    set cells [cells $spec $design $figures]
    variable last $design
    variable last_cells $cells
    set source "floz size [floz::relative $spec_path]"
    set files [list [floz::path build cells floz_preamp.spice] [floz::netlist::preamp $design $source]]
    dict for {name cell} $cells {
        lappend files [floz::path build cells $name.spice] [floz::netlist::cell $name $cell $source]
    }
    lappend files [floz::path build cells floz_azcomp.spice] [floz::netlist::top $source]
    set predicted [dict merge $cells [dict create floz_azcomp [floz::predict::azcomp $spec $design $figures $cells]]]
    set prediction [floz::predict::text $design $figures $source $predicted]
    floz::write_atomic_all [list [floz::path build azcomp predicted.tcl] $prediction {*}$files]
    puts [floz::predict::summary $design $figures $predicted]
    return [list $design $figures]
}

proc floz::size::last_cells {} {
    variable last_cells
    return $last_cells
}

proc floz::size::last_design {} {
    variable last
    return $last
}

# Operating point of the sized preamplifier in auto-zero, solved on the tables by fixed-point passes.
# Widths are fixed by now; this finds the currents that the mirrors really give and the node voltages
# that follow, so that each device's predicted VGS and gm can be held to ngspice.
proc floz::size::operating {spec design} {
    set vdd [dict get $spec supply_v]
    set reference [expr {[knob $spec bias_current] * 1e-6}]
    set n nfet_g5v0d10v5
    set p pfet_g5v0d10v5
    foreach name [dict keys [dict get $design devices]] {
        set device [dict get $design devices $name]
        set width($name) [expr {[dict get $device w] * [dict get $device m]}]
        set finger($name) [expr {double([dict get $device w]) / [dict get $device nf]}]
        set length($name) [dict get $device l]
    }
    set nodes [dict get $design nodes]
    foreach name [dict keys $nodes] {
        set v($name) [dict get $nodes $name]
    }
    set current [dict create]

    for {set pass 0} {$pass < 12} {incr pass} {
        # IBIAS diode and the branches it mirrors
        set v(VBN) [solve_vgs $n $length(XMB0) gate 0 $width(XMB0) $reference $finger(XMB0)]
        set i_b1 [current $n $length(XMB1) $width(XMB1) $v(VBN) $v(VBP) 0 $finger(XMB1)]
        set i_b2 [current $n $length(XMB2) $width(XMB2) $v(VBN) $v(VCASP) 0 $finger(XMB2)]
        set v(VBP) [expr {$vdd - [solve_vgs $p $length(XMP0) gate 0 $width(XMP0) $i_b1 $finger(XMP0)]}]
        set vsg_bp [expr {$vdd - $v(VBP)}]
        set i_p1 [current $p $length(XMP1) $width(XMP1) $vsg_bp [expr {$vdd - $v(VCM)}] 0 $finger(XMP1)]
        set i_p2 [current $p $length(XMP2) $width(XMP2) $vsg_bp [expr {$vdd - $v(VCASN)}] 0 $finger(XMP2)]
        set v(VCASP) [expr {$vdd - [solve_vgs $p $length(XMPC) gate 0 $width(XMPC) $i_b2 $finger(XMPC)]}]

        # CM reference and NMOS cascode bias stacks
        set v(RA) [solve_vgs $n $length(XMRA) gate 0 $width(XMRA) $i_p1 $finger(XMRA)]
        set v(VCM) [expr {$v(RA) + [solve_vgs $n $length(XMRB) gate $v(RA) $width(XMRB) $i_p1 $finger(XMRB)]}]
        set v(CA) [solve_vgs $n $length(XMCA) gate 0 $width(XMCA) $i_p2 $finger(XMCA)]
        set v(VCASN) [expr {$v(CA) + [solve_vgs $n $length(XMCB) gate $v(CA) $width(XMCB) $i_p2 $finger(XMCB)]}]

        # main branch
        set i_tail [current $n $length(XMT) $width(XMT) $v(VBN) $v(TAIL) 0 $finger(XMT)]
        set half [expr {$i_tail / 2.0}]
        set v(TAIL) [expr {$v(VCMI) - [solve_vgs $n $length(XM1) [expr {$v(X1) - $v(TAIL)}] $v(TAIL) \
            $width(XM1) $half $finger(XM1)]}]
        set v(X1) [expr {$v(VCASN) - [solve_vgs $n $length(XM3) [expr {$v(VCMI) - $v(X1)}] $v(X1) \
            $width(XM3) $half $finger(XM3)]}]
        set v(Y1) [expr {$v(VCASP) + [solve_vgs $p $length(XM7) [expr {$v(Y1) - $v(VCMI)}] \
            [expr {$vdd - $v(Y1)}] $width(XM7) $half $finger(XM7)]}]
        set v(VPL) [expr {$vdd - [solve_vgs $p $length(XM5) [expr {$vdd - $v(Y1)}] 0 $width(XM5) $half $finger(XM5)]}]

        # CMFB: the diode carries what the reference sides of both pairs give it
        set i_c5 [current $p $length(XMC5) $width(XMC5) [expr {$vdd - $v(VPL)}] [expr {$vdd - $v(VPL)}] 0 \
            $finger(XMC5)]
        set i_ct [current $n $length(XMCT1) $width(XMCT1) $v(VBN) $v(CS1) 0 $finger(XMCT1)]
        set i_c2 [expr {$i_c5 / 2.0}]
        set i_c1 [expr {$i_ct - $i_c2}]
        if {$i_c1 <= 0} {
            floz::fail "floz_preamp XMC1: the CMFB pair takes no current in the predicted operating point"
        }
        set v(CS1) [expr {$v(VCM) - [solve_vgs $n $length(XMC2) [expr {$v(VPL) - $v(CS1)}] $v(CS1) \
            $width(XMC2) $i_c2 $finger(XMC2)]}]
        set v(VCMI) [expr {$v(CS1) + [solve_vgs $n $length(XMC1) [expr {$vdd - $v(CS1)}] $v(CS1) \
            $width(XMC1) $i_c1 $finger(XMC1)]}]
    }

    # terminal voltages (magnitudes: VGS, VDS, VSB) of every device
    set terminals [dict create \
        XM1 [list $v(VCMI) $v(X1) $v(TAIL) 0] \
        XM3 [list $v(VCASN) $v(VCMI) $v(X1) 0] \
        XM7 [list $v(VCASP) $v(VCMI) $v(Y1) $vdd] \
        XM5 [list $v(VPL) $v(Y1) $vdd $vdd] \
        XMT [list $v(VBN) $v(TAIL) 0 0] \
        XMC1 [list $v(VCMI) $vdd $v(CS1) 0] \
        XMC2 [list $v(VCM) $v(VPL) $v(CS1) 0] \
        XMCT1 [list $v(VBN) $v(CS1) 0 0] \
        XMC5 [list $v(VPL) $v(VPL) $vdd $vdd] \
        XMB0 [list $v(VBN) $v(VBN) 0 0] \
        XMB1 [list $v(VBN) $v(VBP) 0 0] \
        XMB2 [list $v(VBN) $v(VCASP) 0 0] \
        XMP0 [list $v(VBP) $v(VBP) $vdd $vdd] \
        XMP1 [list $v(VBP) $v(VCM) $vdd $vdd] \
        XMP2 [list $v(VBP) $v(VCASN) $vdd $vdd] \
        XMPC [list $v(VCASP) $v(VCASP) $vdd $vdd] \
        XMRB [list $v(VCM) $v(VCM) $v(RA) 0] \
        XMRA [list $v(RA) $v(RA) 0 0] \
        XMCB [list $v(VCASN) $v(VCASN) $v(CA) 0] \
        XMCA [list $v(CA) $v(CA) 0 0]]
    foreach {copy original} {XM2 XM1 XM4 XM3 XM8 XM7 XM6 XM5 XMC3 XMC1 XMC4 XMC2 XMCT2 XMCT1} {
        dict set terminals $copy [dict get $terminals $original]
    }
    dict for {name voltages} $terminals {
        lassign $voltages gate drain source body
        set model [dict get $design devices $name model]
        set kind [expr {[string match *pfet* $model] ? $p : $n}]
        set sign [expr {$kind eq $p ? -1 : 1}]
        set vgs [expr {$sign * ($gate - $source)}]
        set vds [expr {$sign * ($drain - $source)}]
        set vsb [expr {$sign * ($source - $body)}]
        dict set design devices $name op [operate $kind $length($name) $vds $vsb $vgs $width($name) $finger($name)]
    }
    foreach name [array names v] {
        dict set design nodes $name $v($name)
    }
    return $design
}

proc floz::size::current {device length width vgs vds vsb {finger ""}} {
    return [expr {$width * [dict get [lookup $device $length $vds $vsb $vgs $finger] id]}]
}

# Cells around the preamplifier: latch, switches, capacitors, phase buffers and the top

# Drain junction of a device on a node, from its fingers and the junction table, with the gate edge
# that the table keeps apart
proc floz::size::drain_junction {device reverse} {
    set kind [expr {[string match *pfet* [dict get $device model]] ? "pfet_g5v0d10v5" : "nfet_g5v0d10v5"}]
    set count [dict get $device nf]
    set finger [expr {double([dict get $device w]) / $count}]
    set drains [expr {($count + 1) / 2}]
    set area [floz::gmid::junction $kind tt $finger $reverse]
    set edge [floz::gmid::junction $kind tt $finger $reverse gate_edge]
    return [expr {$drains * $finger * [dict get $device m] * ($area + $edge)}]
}

# Capacitance and transconductance of one regeneration node, with LN and LP at half the supply. The
# cross-coupled nmos stands on XP, which settles where it carries the input device's current, and
# the input device in triode below it degenerates its gm. The gate-drain capacitance between LN and LP
# counts twice for the differential growth.
proc floz::size::regeneration {spec design} {
    set cell floz_latch
    set n nfet_g5v0d10v5
    set p pfet_g5v0d10v5
    set vdd [dict get $spec supply_v]
    set vr [expr {$vdd / 2.0}]
    set vin [knob $spec vcm_target]
    foreach name {XMI1 XMN1 XMP1 XMR1} {
        set device [dict get $design devices $name]
        set width($name) [expr {[dict get $device w] * [dict get $device m]}]
        set length($name) [dict get $device l]
    }
    set low 0.0
    set high $vr
    for {set step 0} {$step < 40} {incr step} {
        set source [expr {($low + $high) / 2.0}]
        set cross [covered $cell XMN1 {floz::gmid::point $n tt $length(XMN1) [expr {$vr - $source}] $source [expr {$vr - $source}]}]
        set input [covered $cell XMI1 {floz::gmid::point $n tt $length(XMI1) $source 0 $vin}]
        if {$width(XMN1) * [dict get $cross id] > $width(XMI1) * [dict get $input id]} {
            set low $source
        } else {
            set high $source
        }
    }
    set on_p [covered $cell XMP1 {floz::gmid::point $p tt $length(XMP1) [expr {$vdd - $vr}] 0 [expr {$vdd - $vr}]}]
    set off_p [covered $cell XMR1 {floz::gmid::point $p tt $length(XMR1) [expr {$vdd - $vr}] 0 0}]
    set gm_n [expr {$width(XMN1) * [dict get $cross gm]}]
    set gds_in [expr {$width(XMI1) * [dict get $input gds]}]
    set gm [expr {$gm_n / (1.0 + $gm_n / $gds_in) + $width(XMP1) * [dict get $on_p gm]}]

    # the node: both cross-coupled devices, the reset drain, the buffer's gate and the wiring
    set load [expr {$width(XMN1) * ([dict get $cross cdd] + [dict get $cross cgg] + [dict get $cross cgd]) \
        + $width(XMP1) * ([dict get $on_p cdd] + [dict get $on_p cgg] + [dict get $on_p cgd]) \
        + $width(XMR1) * [dict get $off_p cdd] + [knob $spec latch_wiring] * 1e-15}]
    foreach name {XBA1N XBA1P} kind [list $n $p] {
        set device [dict get $design devices $name]
        set point [covered $cell $name {floz::gmid::point $kind tt [dict get $device l] $vr 0 $vr}]
        set load [expr {$load + [dict get $device w] * [dict get $point cgg]}]
    }
    set load [expr {$load + [drain_junction [dict get $design devices XMN1] $vr] \
        + [drain_junction [dict get $design devices XMP1] [expr {$vdd - $vr}]] \
        + [drain_junction [dict get $design devices XMR1] [expr {$vdd - $vr}]]}]
    return [list $load $gm]
}

# Table lookup that names the cell and device when the tables do not cover a point
proc floz::size::covered {cell device script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq "FLOZ"} {
            floz::fail "$cell $device: the tables do not cover this size ($result)"
        }
        return -options $options $result
    }
    return $result
}

proc floz::size::unit {design name nets model width length count role} {
    return [add $design $name $nets $model $width $length $count 1 $role]
}

# StrongARM latch with NAND SR latch. The input pair's width comes from its share of the offset limit,
# which the latch sees multiplied by alpha and by the preamplifier's least gain at strobe; the
# cross-coupled pairs from the regeneration time constant.
proc floz::size::latch {spec alpha} {
    set cell floz_latch
    set n nfet_g5v0d10v5
    set p pfet_g5v0d10v5
    set nmodel sky130_fd_pr__nfet_g5v0d10v5
    set pmodel sky130_fd_pr__pfet_g5v0d10v5
    set vdd [dict get $spec supply_v]
    set half [expr {$vdd / 2.0}]
    set length [knob $spec latch_length]
    set gm_over_id [knob $spec latch_gm_over_id]
    set target [knob $spec finger_width]
    set limit [dict get [floz::spec::limit $spec offset] max]
    set limit [floz::spec::si $limit [dict get [floz::spec::limit $spec offset] unit]]
    set gain [knob $spec gain_strobe_least]
    set sigma_input [expr {[knob $spec latch_offset_share] * $limit / 3.0}]
    set sigma_latch [expr {$sigma_input * $alpha * $gain}]
    set sigma_pair [expr {$sigma_latch * sqrt([knob $spec latch_pair_fraction])}]

    # input pair from the mismatch table, which falls as 1/sqrt(W L)
    set reference [covered $cell XMI1 {floz::gmid::sigma_vgs $n $length $gm_over_id 1.0 1}]
    set width [expr {ceil(10.0 * pow($reference / $sigma_pair, 2)) / 10.0}]
    lassign [fingers $cell XMI1 [expr {max($width, 1.0)}] $target] width count
    set sigma [covered $cell XMI1 {floz::gmid::sigma_vgs $n $length $gm_over_id $width 1}]
    set design [dict create devices {} nodes {} knobs {}]
    set design [unit $design XMI1 {XP INP TAIL VSS} $nmodel $width $length $count "input pair"]
    set design [unit $design XMI2 {XN INN TAIL VSS} $nmodel $width $length $count "input pair"]
    lassign [fingers $cell XMT [expr {[knob $spec latch_tail_ratio] * $width}] $target] tail_width tail_count
    set design [unit $design XMT {TAIL STROBE VSS VSS} $nmodel $tail_width $length $tail_count "tail"]

    # regeneration: tau = C/(gmn + gmp) at the crossing, with the pmos a fixed ratio of the nmos
    set on_n [covered $cell XMN1 {floz::gmid::point $n tt $length $half 0 $half}]
    set on_p [covered $cell XMP1 {floz::gmid::point $p tt $length $half 0 $half}]
    set off_p [covered $cell XMR1 {floz::gmid::point $p tt $length $half 0 0}]
    set ratio [knob $spec latch_pmos_ratio]
    set reset [knob $spec latch_reset_width]
    set gate [knob $spec sr_width]
    set fixed [expr {$reset * [dict get $off_p cdd] + $gate * ([dict get $on_n cgg] + $ratio * [dict get $on_p cgg]) \
        + [knob $spec latch_wiring] * 1e-15}]
    set per_width [expr {[dict get $on_n cdd] + [dict get $on_n cgg] \
        + $ratio * ([dict get $on_p cdd] + [dict get $on_p cgg])}]
    set gm_width [expr {[dict get $on_n gm] + $ratio * [dict get $on_p gm]}]
    set tau [knob $spec latch_tau]
    if {$tau * $gm_width <= $per_width} {
        floz::fail "$cell XMN1: a regeneration time constant of [format %.0f [expr {$tau * 1e12}]] ps is below\
            what the devices reach ([format %.0f [expr {$per_width / $gm_width * 1e12}]] ps)"
    }
    set cross [expr {$fixed / ($tau * $gm_width - $per_width)}]

    # The cross-coupled nmos shift the trip point by latch_cross_sensitivity times their own offset,
    # so they also take their share of the latch's offset
    set sensitivity_n [knob $spec latch_cross_sensitivity]
    set sigma_cross [expr {$sigma_latch * sqrt([knob $spec latch_cross_fraction]) / $sensitivity_n}]
    set unit_n [covered $cell XMN1 {floz::gmid::sigma_vgs $n $length $gm_over_id 1.0 1}]
    set cross [expr {max($cross, ceil(10.0 * pow($unit_n / $sigma_cross, 2)) / 10.0)}]
    lassign [fingers $cell XMN1 [expr {max($cross, 1.0)}] $target] cross_n count_n
    lassign [fingers $cell XMP1 [expr {max($ratio * $cross_n, 1.0)}] $target] cross_p count_p
    set design [unit $design XMN1 {LN LP XP VSS} $nmodel $cross_n $length $count_n "cross-coupled nmos"]
    set design [unit $design XMN2 {LP LN XN VSS} $nmodel $cross_n $length $count_n "cross-coupled nmos"]
    set design [unit $design XMP1 {LN LP VDD VDD} $pmodel $cross_p $length $count_p "cross-coupled pmos"]
    set design [unit $design XMP2 {LP LN VDD VDD} $pmodel $cross_p $length $count_p "cross-coupled pmos"]
    foreach {name node} {XMR1 LN XMR2 LP XMR3 XP XMR4 XN} {
        lassign [fingers $cell $name $reset $target] width_reset count_reset
        set design [unit $design $name [list $node STROBE VDD VDD] $pmodel $width_reset $length $count_reset "reset"]
    }

    # Two inverters buffer each regeneration node. A NAND input on the node itself loads it by the
    # Miller charge of the NAND's last state, which favours the previous decision by several mV.
    foreach {side node} {1 LN 2 LP} {
        set design [inverter $design $cell XBA$side $node ${node}I $gate [expr {$ratio * $gate}] $length $target "output buffer"]
        set design [inverter $design $cell XBB$side ${node}I ${node}B $gate [expr {$ratio * $gate}] $length $target "output buffer"]
    }

    # SR latch of two NAND gates: OUTP = NAND(LNB, OUTN), OUTN = NAND(LPB, OUTP)
    lassign [fingers $cell XSN1 $gate $target] gate_width gate_count
    lassign [fingers $cell XSN1 [expr {2 * $gate}] $target] stack_width stack_count
    foreach {side input other output} {1 LNB OUTN OUTP 2 LPB OUTP OUTN} {
        set design [unit $design XSP${side}A [list $output $input VDD VDD] $pmodel $gate_width $length $gate_count "SR latch"]
        set design [unit $design XSP${side}B [list $output $other VDD VDD] $pmodel $gate_width $length $gate_count "SR latch"]
        set design [unit $design XSN${side}A [list $output $input S$side VSS] $nmodel $stack_width $length $stack_count "SR latch"]
        set design [unit $design XSN${side}B [list S$side $other VSS VSS] $nmodel $stack_width $length $stack_count "SR latch"]
    }

    # predicted time constant and offset of the drawn sizes
    lassign [regeneration $spec $design] load gm
    set sigma_n [covered $cell XMN1 {floz::gmid::sigma_vgs $n $length $gm_over_id $cross_n 1}]
    set sigma_p [covered $cell XMP1 {floz::gmid::sigma_vgs $p $length $gm_over_id $cross_p 1}]
    set sigma [expr {sqrt($sigma ** 2 + ($sensitivity_n * $sigma_n) ** 2 \
        + ([knob $spec latch_pmos_sensitivity] * $sigma_p) ** 2)}]
    dict set design figures [dict create \
        latch_tau_ps [expr {$load / $gm}] \
        latch_sigma_mv $sigma \
        latch_sigma_limit_mv $sigma_latch \
        latch_offset_in_uv [expr {$sigma / ($alpha * $gain)}] \
        latch_load_ff $load]
    return $design
}

# On-resistance of a transmission gate at a signal voltage; a device whose bias lies outside the
# switch table is taken as open, which can only raise the figure
proc floz::size::gate_resistance {cell name vdd nwidth pwidth voltage} {
    set conductance 0.0
    if {$nwidth > 0 && $vdd - $voltage > 0} {
        set conductance [expr {$conductance + $nwidth * [covered $cell $name {
            floz::gmid::switch_conductance nfet_g5v0d10v5 tt [expr {$vdd - $voltage}] $voltage}]}]
    }
    if {$pwidth > 0 && $voltage > 0} {
        set conductance [expr {$conductance + $pwidth * [covered $cell $name {
            floz::gmid::switch_conductance pfet_g5v0d10v5 tt $voltage [expr {$vdd - $voltage}]}]}]
    }
    if {$conductance <= 0} {
        floz::fail "$cell $name: the gate does not conduct at [format %.2f $voltage] V"
    }
    return [expr {1.0 / $conductance}]
}

# Worst on-resistance over a range of signal voltages, in 50 mV steps
proc floz::size::worst_resistance {cell name vdd nwidth pwidth low high} {
    set worst 0.0
    set where $low
    set steps [expr {round(($high - $low) / 0.05)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set voltage [expr {$low + ($high - $low) * $step / double($steps)}]
        set resistance [gate_resistance $cell $name $vdd $nwidth $pwidth $voltage]
        if {$resistance > $worst} {
            set worst $resistance
            set where $voltage
        }
    }
    return [list $worst $where]
}

# Least nfet width, in whole switch fingers, whose gate meets the resistance over the range
proc floz::size::gate_width {cell name vdd ratio low high resistance} {
    set finger $floz::gmid::switch_width
    for {set count 1} {$count <= 40} {incr count} {
        set nwidth [expr {$count * $finger}]
        lassign [worst_resistance $cell $name $vdd $nwidth [expr {$ratio * $nwidth}] $low $high] worst where
        if {$worst <= $resistance} {
            return [list $count $worst $where]
        }
    }
    floz::fail "$cell $name: no gate of up to 40 fingers reaches [format %.0f $resistance] Ohm between $low and $high V"
}

# Input and feedback transmission gates. The two sides of the input carry the same gates, so a- sees
# the charge that a+ sees. Settling needs seven time constants of the switches and Caz within the
# auto-zero time, and the input gates take their share of that resistance.
proc floz::size::switches {spec caz} {
    set cell floz_switches
    set nmodel sky130_fd_pr__nfet_g5v0d10v5
    set pmodel sky130_fd_pr__pfet_g5v0d10v5
    set vdd [dict get $spec supply_v]
    set length $floz::gmid::switch_length
    set ratio [knob $spec switch_pmos_ratio]
    set finger $floz::gmid::switch_width
    set total [expr {[knob $spec az_time] / ([knob $spec settle_constants] * $caz)}]
    set input_limit [expr {[knob $spec input_switch_share] * $total}]
    set feedback_limit [expr {$total - $input_limit}]
    set low [knob $spec vcmi_low]
    set high [knob $spec vcmi_high]

    lassign [gate_width $cell XSA $vdd $ratio 0.0 $vdd $input_limit] input_count input_worst input_where
    lassign [gate_width $cell XFP $vdd $ratio $low $high $feedback_limit] feedback_count feedback_worst feedback_where
    set input_n [expr {$input_count * $finger}]
    set feedback_n [expr {$feedback_count * $finger}]
    set input_p [expr {$ratio * $input_n}]
    set feedback_p [expr {$ratio * $feedback_n}]
    foreach {label w} [list XSA $input_p XFP $feedback_p] {
        if {abs($w / $finger - round($w / $finger)) > 1e-9} {
            floz::fail "$cell $label: pmos width [format %.2f $w] um is no whole number of [format %.1f $finger] um fingers"
        }
    }

    set design [dict create devices {} nodes {} knobs {}]
    set pcount_in [expr {round($input_p / $finger)}]
    set pcount_fb [expr {round($feedback_p / $finger)}]
    foreach {name a b on off} {
        XSA AP INN PHI_AZD PHI_AZD_B
        XSS AP INP PHI_SMP PHI_SMP_B
        XDA AM INN PHI_AZD PHI_AZD_B
        XDS AM INN PHI_SMP PHI_SMP_B
    } {
        set design [unit $design ${name}N [list $a $on $b VSS] $nmodel $input_n $length $input_count "input gate"]
        set design [unit $design ${name}P [list $a $off $b VDD] $pmodel $input_p $length $pcount_in "input gate"]
    }
    foreach {name a b on off role} {
        XFP GP OM PHI_AZ PHI_AZ_B "feedback gate"
        XFM GM OP PHI_AZ PHI_AZ_B "feedback gate"
        XEQ GP GM RESET RESET_B "equalizing gate"
    } {
        set design [unit $design ${name}N [list $a $on $b VSS] $nmodel $feedback_n $length $feedback_count $role]
        set design [unit $design ${name}P [list $a $off $b VDD] $pmodel $feedback_p $length $pcount_fb $role]
    }

    dict set design figures [dict create \
        ron_input_ohm $input_worst ron_input_at_v $input_where \
        ron_feedback_ohm $feedback_worst ron_feedback_at_v $feedback_where \
        ron_input_limit_ohm $input_limit ron_feedback_limit_ohm $feedback_limit]
    return $design
}

# Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 at a capacitor corner, from the kit
proc floz::size::mim_constants {{corner nom}} {
    set path [file join [floz::ngspice::library] continuous parameters_cap_$corner.spice]
    set text [floz::read_file $path]
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "\\.param $name = \\{(\[-+.0-9e]+)\\+corner_factor\\*(\[-+.0-9e]+)\\}" $text -> base shift]} {
            floz::fail "$path: no line for $name in the form the sizer reads"
        }
        lappend values [expr {$base + $shift}]
    }
    lassign $values area edge
    return [list $area [expr {$edge * 1e6}]]
}

# Caz of each side as square MIM units, in two rows inside a ring of dummy units
proc floz::size::caps {spec caz} {
    set cell floz_caps
    set units [knob $spec caz_units]
    if {$units != round($units) || $units < 1} {
        floz::fail "$cell XCP: a unit count of $units a side is no whole number of at least 1"
    }
    set units [expr {int(round($units))}]
    lassign [mim_constants] area edge
    set side [expr {sqrt($caz / $units / $area) - $edge}]
    set side [expr {round($side * 100.0) / 100.0}]
    set least [knob $spec mim_least_side]
    set most [knob $spec mim_most_side]
    if {$side < $least || $side > $most} {
        floz::fail "$cell XCP: a unit of [format %.2f $side] um lies outside the drawable $least to $most um"
    }
    set design [dict create devices {} nodes {} knobs {}]
    set model sky130_fd_pr__cap_mim_m3_1
    for {set index 1} {$index <= $units} {incr index} {
        dict set design devices XCP$index [dict create nets {GP AP} model $model w $side l $side role "Caz+ unit"]
        dict set design devices XCM$index [dict create nets {GM AM} model $model w $side l $side role "Caz- unit"]
    }
    set columns $units
    set dummies [expr {2 * ($columns + 2) + 2 * 2}]
    for {set index 1} {$index <= $dummies} {incr index} {
        dict set design devices XCD$index [dict create nets {VSS VSS} model $model w $side l $side role "dummy unit"]
    }
    set unit_cap [expr {$area * pow($side + $edge, 2)}]
    dict set design figures [dict create caz_drawn_pf [expr {$units * $unit_cap}] unit_side_um $side \
        units $units dummies $dummies]
    return $design
}

# Time for a driver of one micron to swing a load of one farad between 10 and 90 % of the supply,
# from the tables at full gate drive
proc floz::size::swing_time {cell name device length vdd} {
    set steps 16
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set vds [expr {$vdd * (0.1 + 0.8 * ($step + 0.5) / $steps)}]
        set id [dict get [covered $cell $name {floz::gmid::point $device tt $length $vds 0 $vdd}] id]
        set sum [expr {$sum + 0.8 * $vdd / $steps / $id}]
    }
    return $sum
}

# Gate capacitance of a device group, at full drive, from the tables
proc floz::size::gate_load {design names vdd} {
    set total 0.0
    foreach name $names {
        set device [dict get $design devices $name]
        set kind [expr {[string match *pfet* [dict get $device model]] ? "pfet_g5v0d10v5" : "nfet_g5v0d10v5"}]
        set width [expr {[dict get $device w] * [dict get $device m]}]
        set point [floz::gmid::point $kind tt [dict get $device l] 0.05 0 $vdd]
        set total [expr {$total + $width * [dict get $point cgg]}]
    }
    return $total
}

# Inverter of an nfet and a pfet
proc floz::size::inverter {design cell name input output nwidth pwidth length target role} {
    lassign [fingers $cell ${name}N $nwidth $target] wn cn
    lassign [fingers $cell ${name}P $pwidth $target] wp cp
    set design [unit $design ${name}N [list $output $input VSS VSS] sky130_fd_pr__nfet_g5v0d10v5 $wn $length $cn $role]
    return [unit $design ${name}P [list $output $input VDD VDD] sky130_fd_pr__pfet_g5v0d10v5 $wp $length $cp $role]
}

# Phase buffers. Each phase drives its nfet gates through two inverters and its pfet gates through an
# always-on transmission gate and one inverter, so the true and complement paths have two stages
# each. RESET is a pulse at the rising edge of PHI_AZ, as long as a chain of slow inverters, which
# equalizes g+ and g- before the auto-zero loop settles.
proc floz::size::clkbuf {spec switches latch} {
    set cell floz_clkbuf
    set vdd [dict get $spec supply_v]
    set length [knob $spec input_length]
    set target [knob $spec finger_width]
    set edge [knob $spec edge_time]
    set fanout [knob $spec fanout]
    set ratio [knob $spec buffer_pmos_ratio]
    set wiring [expr {[knob $spec clock_wiring] * 1e-15}]
    set fall [swing_time $cell XBUF nfet_g5v0d10v5 $length $vdd]
    set rise [swing_time $cell XBUF pfet_g5v0d10v5 $length $vdd]
    set off_n [covered $cell XBUF {floz::gmid::point nfet_g5v0d10v5 tt $length [expr {$vdd / 2.0}] 0 0}]
    set off_p [covered $cell XBUF {floz::gmid::point pfet_g5v0d10v5 tt $length [expr {$vdd / 2.0}] 0 0}]
    set self [expr {[dict get $off_n cdd] + $ratio * [dict get $off_p cdd]}]

    set loads [dict create \
        AZ [gate_load $switches {XFPN XFMN} $vdd] AZ_B [gate_load $switches {XFPP XFMP} $vdd] \
        AZD [gate_load $switches {XSAN XDAN} $vdd] AZD_B [gate_load $switches {XSAP XDAP} $vdd] \
        SMP [gate_load $switches {XSSN XDSN} $vdd] SMP_B [gate_load $switches {XSSP XDSP} $vdd] \
        RESET [gate_load $switches {XEQN} $vdd] RESET_B [gate_load $switches {XEQP} $vdd] \
        STB [gate_load $latch {XMT XMR1 XMR2 XMR3 XMR4} $vdd]]

    # driver of each net for the edge time, its own drains included
    set design [dict create devices {} nodes {} knobs {}]
    set slowest 0.0
    set total 0.0
    dict for {net load} $loads {
        set load [expr {$load + $wiring}]
        set width [expr {$load * max($fall, $rise / $ratio) / ($edge - $self * max($fall, $rise / $ratio))}]
        if {$width <= 0} {
            floz::fail "$cell XD$net: an edge time of [format %.0f [expr {$edge * 1e12}]] ps is below what its own drains allow"
        }
        set driver($net) [expr {max(1.0, ceil(10.0 * $width) / 10.0)}]
        set drawn [expr {$load + $driver($net) * $self}]
        set time [expr {$drawn * max($fall, $rise / $ratio) / $driver($net)}]
        set slowest [expr {max($slowest, $time)}]
        set total [expr {$total + $drawn}]
    }

    foreach {phase true complement} {PHI_AZ AZ AZ_B PHI_AZD AZD AZD_B PHI_SMP SMP SMP_B} {
        set first [expr {max(1.0, $driver($true) / $fanout)}]
        set second [expr {max(1.0, $driver($complement) / $fanout)}]
        set stem [string range $phase 4 end]
        set design [inverter $design $cell XI${stem}1 $phase ${true}_N $first [expr {$ratio * $first}] $length $target "phase buffer"]
        set design [inverter $design $cell XI${stem}2 ${true}_N $true $driver($true) [expr {$ratio * $driver($true)}] \
            $length $target "phase driver"]
        lassign [fingers $cell XT${stem}N $second $target] wn cn
        lassign [fingers $cell XT${stem}P [expr {$ratio * $second}] $target] wp cp
        set design [unit $design XT${stem}N [list $phase VDD ${complement}_N VSS] sky130_fd_pr__nfet_g5v0d10v5 $wn $length $cn "delay gate"]
        set design [unit $design XT${stem}P [list $phase VSS ${complement}_N VDD] sky130_fd_pr__pfet_g5v0d10v5 $wp $length $cp "delay gate"]
        set design [inverter $design $cell XI${stem}3 ${complement}_N $complement $driver($complement) \
            [expr {$ratio * $driver($complement)}] $length $target "phase driver"]
        set total [expr {$total + ($first + $second) * (1 + $ratio) * [dict get $off_n cgg]}]
    }

    set first [expr {max(1.0, $driver(STB) / $fanout)}]
    set design [inverter $design $cell XISTB1 STROBE STB_N $first [expr {$ratio * $first}] $length $target "strobe buffer"]
    set design [inverter $design $cell XISTB2 STB_N STB $driver(STB) [expr {$ratio * $driver(STB)}] $length $target "strobe driver"]

    # reset pulse: an odd chain of slow inverters from PHI_AZ and a NAND with PHI_AZ
    set stages [knob $spec reset_stages]
    if {$stages != round($stages) || $stages < 1 || int(round($stages)) % 2 == 0} {
        floz::fail "$cell XCH: the reset chain needs an odd whole number of stages, not $stages"
    }
    set stages [expr {int(round($stages))}]
    set chain_length [knob $spec reset_length]
    set node PHI_AZ
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set design [inverter $design $cell XCH$stage $node CHAIN$stage 1.0 $ratio $chain_length $target "reset delay"]
        set node CHAIN$stage
    }
    lassign [fingers $cell XNRN 2.0 $target] wn cn
    set design [unit $design XNRPA {RESET_N PHI_AZ VDD VDD} sky130_fd_pr__pfet_g5v0d10v5 $ratio $length 1 "reset gate"]
    set design [unit $design XNRPB [list RESET_N $node VDD VDD] sky130_fd_pr__pfet_g5v0d10v5 $ratio $length 1 "reset gate"]
    set design [unit $design XNRNA {RESET_N PHI_AZ RESET_S VSS} sky130_fd_pr__nfet_g5v0d10v5 $wn $length $cn "reset gate"]
    set design [unit $design XNRNB [list RESET_S $node VSS VSS] sky130_fd_pr__nfet_g5v0d10v5 $wn $length $cn "reset gate"]
    # RESET and RESET_B leave the NAND through two stages each, as the phases do
    set first [expr {max(1.0, $driver(RESET_B) / $fanout)}]
    set second [expr {max(1.0, $driver(RESET) / $fanout)}]
    set design [inverter $design $cell XIRST1 RESET_N RESET_M $first [expr {$ratio * $first}] $length $target "reset driver"]
    set design [inverter $design $cell XIRST2 RESET_M RESET_B $driver(RESET_B) [expr {$ratio * $driver(RESET_B)}] $length $target "reset driver"]
    lassign [fingers $cell XTRSTN $second $target] wn cn
    lassign [fingers $cell XTRSTP [expr {$ratio * $second}] $target] wp cp
    set design [unit $design XTRSTN {RESET_N VDD RESET_T VSS} sky130_fd_pr__nfet_g5v0d10v5 $wn $length $cn "reset driver"]
    set design [unit $design XTRSTP {RESET_N VSS RESET_T VDD} sky130_fd_pr__pfet_g5v0d10v5 $wp $length $cp "reset driver"]
    set design [inverter $design $cell XIRST3 RESET_T RESET $driver(RESET) [expr {$ratio * $driver(RESET)}] $length $target "reset driver"]

    # every buffered net swings once up and once down a period
    set frequency [dict get $spec clock_hz]
    dict set design figures [dict create edge_ns $slowest \
        clkbuf_current_ua [expr {$total * $vdd * $frequency}] loads $loads]
    return $design
}

# Every cell of the comparator, after the preamplifier
# Range of Caz that the budget allows: alpha and the noise share at 125 C and low MIM set the least,
# the auto-zero loop's least unity-gain frequency the most
proc floz::size::caz_range {spec design figures} {
    set cin [dict get $figures cin_ff]
    set wiring [expr {[knob $spec input_wiring] * 1e-15}]
    set alpha_min [knob $spec alpha_min]
    set by_alpha [expr {$alpha_min / (1.0 - $alpha_min) * ($cin + $wiring)}]
    set budget [expr {[knob $spec noise_share] * [floz::spec::si [dict get [floz::spec::limit $spec noise] max] \
        [dict get [floz::spec::limit $spec noise] unit]]}]
    set low 0.05e-12
    set high [dict get $design pair caz]
    if {[dict get [floz::predict::preamp $spec [dict replace $design pair [dict replace [dict get $design pair] caz $high]]] \
            noise_hot_uv] > $budget} {
        floz::fail "floz_caps XCP: the drawn Caz misses the noise share"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set trial [dict replace $design pair [dict replace [dict get $design pair] caz $middle]]
        if {[dict get [floz::predict::preamp $spec $trial] noise_hot_uv] > $budget} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set by_noise [expr {$high * [knob $spec mim_low]}]
    set most [expr {[dict get $figures gm_ms] / (2 * 3.141592653589793 * [knob $spec preamp_ugf_least]) \
        - $cin - $wiring - [dict get $figures output_cap]}]
    return [list [expr {max($by_alpha, $by_noise)}] $most]
}

proc floz::size::cells {spec design figures} {
    set caz [dict get $design pair caz]
    set latch [latch $spec [dict get $figures alpha]]
    set switches [switches $spec $caz]
    set caps [caps $spec $caz]
    lassign [caz_range $spec $design $figures] least most
    dict set caps figures caz_least_pf $least
    dict set caps figures caz_most_pf $most
    set clkbuf [clkbuf $spec $switches $latch]
    return [dict create floz_latch $latch floz_switches $switches floz_caps $caps floz_clkbuf $clkbuf]
}
