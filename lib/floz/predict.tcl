# Predicted figures of the sized preamplifier, and the file that floz check reads back

namespace eval floz::predict {
    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793

    # figure, unit, scale from SI, description
    variable figures {
        gm_ms          mS      1e3   "transconductance of one input device"
        cin_ff         fF      1e15  "input capacitance of one side, cgg and the Miller part of cgd"
        alpha          1       1     "attenuation Caz/(Caz + Cin + wiring)"
        caz_pf         pF      1e12  "auto-zero capacitor of one side"
        gain           V/V     1     "DC gain, gm1 Rout, which is the loop gain in auto-zero"
        ugf_mhz        MHz     1e-6  "unity-gain frequency of the auto-zero loop"
        settle_ns      ns      1e9   "linear settling to 0.1 % in auto-zero, ln(1000) time constants"
        noise_nv       nV/rtHz 1e9   "input-referred noise density at 100 MHz, differential, flicker included"
        current_ua     uA      1e6   "supply current with the reference"
        noise_hot_uv   uV      1e6   "sampled and amplifier noise at 125 C with low MIM capacitance"
    }

    # the other cells' figures, in the same form
    variable cell_figures {
        floz_latch {
            latch_tau_ps       ps   1e12  "regeneration time constant, C/(gmn + gmp) at half the supply"
            latch_sigma_mv     mV   1e3   "offset sigma of the latch: its pairs from the mismatch table, the cross-coupled ones weighted by their sensitivity"
            latch_sigma_limit_mv mV 1e3   "the latch's share of the offset limit, as a sigma at its input"
            latch_offset_in_uv uV   1e6   "the latch's sigma at the comparator's input, over alpha and the least gain at strobe"
            latch_load_ff      fF   1e15  "capacitance of one regeneration node"
        }
        floz_switches {
            ron_input_ohm          Ohm  1    "worst on-resistance of an input gate from 0 V to the supply"
            ron_input_at_v         V    1    "signal voltage of that worst case"
            ron_feedback_ohm       Ohm  1    "worst on-resistance of a feedback gate over the common-mode window"
            ron_feedback_at_v      V    1    "signal voltage of that worst case"
            ron_input_limit_ohm    Ohm  1    "input gate's share of the settling budget"
            ron_feedback_limit_ohm Ohm  1    "feedback gate's share of the settling budget"
        }
        floz_caps {
            caz_drawn_pf  pF  1e12  "Caz of one side as drawn, at the nominal capacitor corner"
            caz_least_pf  pF  1e12  "least Caz at any capacitor corner for alpha and the noise share at 125 C"
            caz_most_pf   pF  1e12  "largest Caz that keeps the auto-zero loop's least unity-gain frequency"
            unit_side_um  um  1     "side of a square unit"
            units         1   1     "units a side"
            dummies       1   1     "dummy units"
        }
        floz_clkbuf {
            edge_ns            ns  1e9  "slowest 10 to 90 % edge of a buffered phase, at its load"
            clkbuf_current_ua  uA  1e6  "supply current of the buffered nets at the clock rate"
        }
    }
}

proc floz::predict::op {design name key} {
    return [dict get $design devices $name op $key]
}

# Input-referred noise density squared, differential, at a temperature in K. With flicker, the
# density is the one at the noise table's frequency, where flicker is still part of the drain noise.
proc floz::predict::density {design spec kelvin {flicker 0}} {
    variable boltzmann
    set corner $floz::size::corner
    set terms {}
    foreach name {XM1 XM5} kind {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set length [dict get $design devices $name l]
        set gm_over_id [expr {[op $design $name gm] / [op $design $name id]}]
        set vds [op $design $name vds]
        set vsb [op $design $name vsb]
        set factor [floz::gmid::gamma $kind $corner $length $gm_over_id $vds $vsb]
        if {$flicker} {
            set share [floz::gmid::flicker_share $kind $corner $length $gm_over_id $vds $vsb]
            set factor [expr {$factor / (1.0 - $share)}]
        }
        lappend terms $factor
    }
    lassign $terms pair_factor load_factor
    set gm1 [op $design XM1 gm]
    set gm5 [op $design XM5 gm]
    return [expr {2.0 * 4.0 * $boltzmann * $kelvin * ($pair_factor / $gm1 + $load_factor * $gm5 / ($gm1 * $gm1))}]
}

proc floz::predict::preamp {spec design} {
    variable boltzmann
    variable pi
    set pair [dict get $design pair]
    set caz [dict get $pair caz]
    set wiring [expr {[floz::size::knob $spec input_wiring] * 1e-15}]

    # Miller part of cgd at the gain to the cascode node, gm1 over the cascode's gm + gmb
    set miller [expr {[op $design XM1 gm] / ([op $design XM3 gm] + [op $design XM3 gmbs])}]
    set cin [expr {[op $design XM1 cgg] + [op $design XM1 cgd] * $miller}]
    set alpha [expr {$caz / ($caz + $cin + $wiring)}]
    set latch [expr {[floz::size::knob $spec latch_load] * 1e-15}]

    # output resistance, cascoded on both sides
    set gm1 [op $design XM1 gm]
    set nmos [expr {(1.0 + ([op $design XM3 gm] + [op $design XM3 gmbs]) / [op $design XM3 gds]) \
        / [op $design XM1 gds] + 1.0 / [op $design XM3 gds]}]
    set pmos [expr {(1.0 + ([op $design XM7 gm] + [op $design XM7 gmbs]) / [op $design XM7 gds]) \
        / [op $design XM5 gds] + 1.0 / [op $design XM7 gds]}]
    set rout [expr {$nmos * $pmos / ($nmos + $pmos)}]

    # output node: latch, both drains and the CMFB gate; in auto-zero Caz and Cin hang on it too
    set output [expr {$latch + [op $design XM3 cdd] + [op $design XM7 cdd] + [op $design XMC1 cgg]}]
    set load [expr {$caz + $cin + $wiring + $output}]
    set ugf [expr {$gm1 / (2 * $pi * $load)}]

    set current 0.0
    foreach name {XMT XMCT1 XMCT2 XMB1 XMB2 XMP1 XMP2} {
        set current [expr {$current + [op $design $name id]}]
    }
    set current [expr {$current + [floz::size::knob $spec bias_current] * 1e-6}]

    # noise budget at 125 C with the MIM capacitance at its low corner
    set hot 398.15
    set caz_low [expr {$caz * [floz::size::knob $spec mim_low]}]
    set sampled [expr {2.0 * $boltzmann * $hot * ($caz_low + $cin + $wiring) / ($caz_low * $caz_low)}]
    set ugf_low [expr {$gm1 / (2 * $pi * ($caz_low + $cin + $wiring + $output))}]
    set amplifier [expr {2.0 * [density $design $spec $hot] * $pi / 2.0 * $ugf_low}]

    return [dict create \
        gm_ms $gm1 \
        cin_ff $cin \
        alpha $alpha \
        caz_pf $caz \
        gain [expr {$gm1 * $rout}] \
        ugf_mhz $ugf \
        settle_ns [expr {log(1000.0) / (2 * $pi * $ugf)}] \
        noise_nv [expr {sqrt([density $design $spec 300.15 1])}] \
        current_ua $current \
        noise_hot_uv [expr {sqrt($sampled + $amplifier)}] \
        rout $rout output_cap $output]
}

# predicted.tcl: figures in their units, each device's VGS, gm and current, the node voltages
proc floz::predict::text {design values source {cells {}}} {
    variable figures
    variable cell_figures
    set lines [list "# generated by $source" ""]
    lappend lines "# figures"
    foreach {name unit scale about} $figures {
        lappend lines [format "figure %-13s %-12s %-8s {%s}" $name \
            [format %.6g [expr {[dict get $values $name] * $scale}]] $unit $about]
    }
    dict for {cell sized} $cells {
        lappend lines "" "# $cell"
        foreach {name unit scale about} [dict get $cell_figures $cell] {
            lappend lines [format "figure %-22s %-12s %-4s {%s}" $name \
                [format %.6g [expr {[dict get $sized figures $name] * $scale}]] $unit $about]
        }
    }
    lappend lines "" "# operating points: VGS (V), gm (uS), ID (uA), VDS (V), VSB (V)"
    dict for {name device} [dict get $design devices] {
        set op [dict get $device op]
        if {$op eq ""} {
            continue
        }
        lappend lines [format "device %-6s %-9s %-9s %-9s %-9s %s" $name \
            [format %.4f [dict get $op vgs]] [format %.5g [expr {[dict get $op gm] * 1e6}]] \
            [format %.5g [expr {[dict get $op id] * 1e6}]] [format %.4f [dict get $op vds]] \
            [format %.4f [dict get $op vsb]]]
    }
    lappend lines "" "# node voltages (V)"
    dict for {name voltage} [dict get $design nodes] {
        lappend lines [format "node %-6s %.4f" $name $voltage]
    }
    return [join $lines "\n"]\n
}

proc floz::predict::summary {design values {cells {}}} {
    variable figures
    variable cell_figures
    set lines {}
    foreach {name unit scale about} $figures {
        lappend lines [format "  %-22s %10.4g %s" $name [expr {[dict get $values $name] * $scale}] $unit]
    }
    dict for {cell sized} $cells {
        lappend lines "$cell"
        foreach {name unit scale about} [dict get $cell_figures $cell] {
            lappend lines [format "  %-22s %10.4g %s" $name [expr {[dict get $sized figures $name] * $scale}] $unit]
        }
    }
    return "floz_preamp and cells predicted at $floz::size::corner, 27 C:\n[join $lines \n]"
}

# Read predicted.tcl in a safe interpreter that knows only its three words
proc floz::predict::load {path} {
    set text [floz::read_file $path]
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        $reader hide $command
    }
    set result [dict create figures {} devices {} nodes {}]
    set ::floz::predict::loading $result
    $reader alias figure floz::predict::read_figure
    $reader alias device floz::predict::read_device
    $reader alias node floz::predict::read_node
    try {
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {![info complete $line] || [string first "\[" $line] >= 0 || [string first "\$" $line] >= 0} {
                floz::fail "$path:$number: garbled line"
            }
            if {[catch {$reader eval $line} message]} {
                floz::fail "$path:$number: $message"
            }
        }
    } finally {
        interp delete $reader
    }
    return $::floz::predict::loading
}

proc floz::predict::read_figure {name value unit about} {
    dict set ::floz::predict::loading figures $name [dict create value $value unit $unit about $about]
}

proc floz::predict::read_device {name vgs gm id vds vsb} {
    dict set ::floz::predict::loading devices $name [dict create vgs $vgs gm $gm id $id vds $vds vsb $vsb]
}

proc floz::predict::read_node {name voltage} {
    dict set ::floz::predict::loading nodes $name $voltage
}
