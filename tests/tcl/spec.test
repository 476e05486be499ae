package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases]
source [file join $top lib floz util.tcl]
source [file join $top lib floz spec.tcl]
source [file join $here limits_toml.tcl]

# Scratch folders go under build/ also when this file is run alone
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    configure -tmpdir [file join $top build test tcl]
    file mkdir [configure -tmpdir]
}

proc case_path {name} {
    return [file join $::cases spec_$name.tcl]
}

# Message of a failing load, or "no error"
proc failure {name} {
    if {[catch {floz::spec::load [case_path $name]} message options]} {
        if {[dict get $options -errorcode] ne "FLOZ"} {
            return "internal error: $message"
        }
        return $message
    }
    return "no error"
}

# Comparator spec against the locked table
test azcomp-loads {specs/azcomp.tcl loads} -body {
    set spec [floz::spec::load [file join $top specs azcomp.tcl]]
    list [dict get $spec block] [dict get $spec supply_v] [dict get $spec clock_hz] \
        [dict get $spec temps] [dict get $spec corners]
} -result {floz_azcomp 3.3 40000000.0 {-40 27 125} {tt ss ff sf fs}}

test azcomp-limits-locked {every row of azcomp.limits.toml, and no other, with its bounds and unit} -body {
    set spec [floz::spec::load [file join $top specs azcomp.tcl]]
    set rows [limits_toml::rows [file join $top signoff azcomp.limits.toml] spec]
    set differences {}
    set names {}
    foreach row $rows {
        set name [dict get $row name]
        lappend names $name
        if {![dict exists $spec limits $name]} {
            lappend differences "$name: missing from the spec"
            continue
        }
        set limit [dict get $spec limits $name]
        foreach bound {min max} {
            set in_table [dict exists $row $bound]
            set in_spec [dict exists $limit $bound]
            if {$in_table != $in_spec} {
                lappend differences "$name: $bound in table $in_table, in spec $in_spec"
            } elseif {$in_table && [dict get $row $bound] != [dict get $limit $bound]} {
                lappend differences "$name: $bound [dict get $row $bound] in table, [dict get $limit $bound] in spec"
            }
        }
        set unit [expr {[dict exists $row unit] && [dict get $row unit] ne "" ? [dict get $row unit] : "1"}]
        if {$unit ne [dict get $limit unit]} {
            lappend differences "$name: unit $unit in table, [dict get $limit unit] in spec"
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        if {$stretch != [dict get $limit stretch]} {
            lappend differences "$name: stretch $stretch in table, [dict get $limit stretch] in spec"
        }
    }
    foreach name [dict keys [dict get $spec limits]] {
        if {$name ni $names} {
            lappend differences "$name: not in the table"
        }
    }
    list [llength $rows] $differences
} -result {16 {}}

test azcomp-knobs {every knob that the sizer reads, in SI units} -body {
    source [file join $top lib floz size_azcomp.tcl]
    set spec [floz::spec::load [file join $top specs azcomp.tcl]]
    floz::size::check_knobs $spec
    set values {}
    foreach name {caz tail_current input_length vcm_target latch_load mim_low} {
        lappend values [dict get $spec knobs $name si]
    }
    list [lsort [dict keys [dict get $spec knobs]]] [lsort [dict keys $floz::size::knobs]] $values
} -match glob -result {{*} {*} {1e-12 0.0002 5e-7 1.85 3e-14 0.89}}

test azcomp-knobs-same {the spec holds exactly the sizer's knobs} -body {
    set spec [floz::spec::load [file join $top specs azcomp.tcl]]
    set names {}
    foreach {name unit} $floz::size::knobs {
        lappend names $name
    }
    expr {[lsort [dict keys [dict get $spec knobs]]] eq [lsort $names]}
} -result 1

# Every kind of line in a small spec
test minimal-keys {keys of a block without required limits} -body {
    set spec [floz::spec::load [case_path minimal]]
    list [dict keys $spec] [dict get $spec block] [dict get $spec supply_v] [dict get $spec clock_hz] \
        [dict get $spec temps] [dict get $spec corners]
} -result {{path block supply_v clock_hz temps corners limits knobs} test_block 5.0 10000000.0 27 {tt ss}}

test minimal-limits {one limit of each operator, with lines} -body {
    set spec [floz::spec::load [case_path minimal]]
    set rows {}
    dict for {name limit} [dict get $spec limits] {
        lappend rows "$name $limit"
    }
    join $rows \n
} -result [join {
    {gain op >= min 40.0 unit dB stretch 0 line 9}
    {phase_margin op >= min 60.0 unit deg stretch 0 line 10}
    {swing op between min 0.5 max 2.5 unit V stretch 0 line 11}
    {settle op <= max 20.0 unit ns stretch 1 line 14}
    {offset op within min 0.0 max 0.0 unit mV stretch 0 line 15}
    {ratio op between min 1.0 max 1.0 unit 1 stretch 0 line 16}
} \n]

test minimal-knobs {knob values, units and lines, 010 read as ten} -body {
    set spec [floz::spec::load [case_path minimal]]
    set rows {}
    dict for {name knob} [dict get $spec knobs] {
        lappend rows "$name $knob"
    }
    join $rows \n
} -result [join {
    {bias value 10.0 unit uA si 1e-5 line 18}
    {width value 1.5 unit um si 1.5e-6 line 19}
    {cap value 250.0 unit fF si 2.5e-13 line 20}
    {gm_per_current value 12.0 unit 1/V si 12.0 line 21}
} \n]

# Accessors
test knob-written {knob in its written unit} -body {
    floz::spec::knob [floz::spec::load [case_path minimal]] cap
} -result 250.0

test knob-converted {knob converted both ways} -body {
    set spec [floz::spec::load [case_path minimal]]
    list [floz::spec::knob $spec cap pF] [floz::spec::knob $spec cap F] [floz::spec::knob $spec width nm]
} -result {0.25 2.5e-13 1500.0}

test knob-wrong-dimension {knob read in a unit of another dimension} -body {
    set spec [floz::spec::load [case_path minimal]]
    catch {floz::spec::knob $spec cap mV} message
    set message
} -match glob -result "*spec_minimal.tcl: knob cap is given in fF and cannot be read in mV"

test knob-unknown-unit {knob read in an unknown unit} -body {
    set spec [floz::spec::load [case_path minimal]]
    catch {floz::spec::knob $spec cap pf} message
    set message
} -match glob -result "*spec_minimal.tcl: knob cap: unknown unit \"pf\""

test knob-missing {missing knob names itself and the file} -body {
    set spec [floz::spec::load [case_path minimal]]
    catch {floz::spec::knob $spec caz} message
    set message
} -match glob -result "*spec_minimal.tcl: missing knob caz"

test limit-present {limit accessor} -body {
    dict get [floz::spec::limit [floz::spec::load [case_path minimal]] swing] max
} -result 2.5

test limit-missing {missing limit names itself and the file} -body {
    set spec [floz::spec::load [case_path minimal]]
    catch {floz::spec::limit $spec delay} message
    set message
} -match glob -result "*spec_minimal.tcl: missing limit delay"

# Units
test si-units {a few units to SI} -body {
    list [floz::spec::si 3.3 V] [floz::spec::si 500 mV] [floz::spec::si 6 ns] [floz::spec::si 600 uA] \
        [floz::spec::si 40 MHz] [floz::spec::si 1 pF] [floz::spec::si 30 fF] [floz::spec::si 0.5 um] \
        [floz::spec::si 15000 um2] [floz::spec::si 17 1/V] [floz::spec::si 1.25 1] [floz::spec::si -40 C]
} -result {3.3 0.5 6e-9 0.0006 40000000.0 1e-12 3e-14 5e-7 1.5e-8 17.0 1.25 -40.0}

test si-unknown-unit {unknown unit} -body {
    catch {floz::spec::si 1 pf} message
    set message
} -result {unknown unit "pf"}

test si-not-number {value that is not a number} -body {
    catch {floz::spec::si 0x10 V} message
    set message
} -result {"0x10" is not a plain decimal number}

# Missing and repeated keys
test missing-file {file absent} -body {
    failure absent
} -match glob -result "*spec_absent.tcl: no such file"

test missing-block {comment only} -body {
    failure empty
} -match glob -result "*spec_empty.tcl: missing key block"

test missing-supply {supply left out} -body {
    failure missing_supply
} -match glob -result "*spec_missing_supply.tcl: missing key supply"

test missing-offset {required limit of floz_azcomp left out} -body {
    failure missing_offset
} -match glob -result "*spec_missing_offset.tcl: missing limit offset, required for block floz_azcomp"

test repeated-supply {supply twice} -body {
    failure repeated_supply
} -match glob -result "*spec_repeated_supply.tcl:6: repeated key supply (lines 3 and 6)"

test repeated-limit {limit twice} -body {
    failure repeated_limit
} -match glob -result "*spec_repeated_limit.tcl:7: limit delay repeated (lines 5 and 7)"

test repeated-knob {knob twice} -body {
    failure repeated_knob
} -match glob -result "*spec_repeated_knob.tcl:8: knob caz repeated (lines 5 and 8)"

test repeated-temp {temperature twice} -body {
    failure repeated_temp
} -match glob -result "*spec_repeated_temp.tcl:5: temps: 27 repeated"

test repeated-corner {corner twice} -body {
    failure repeated_corner
} -match glob -result "*spec_repeated_corner.tcl:5: corners: a corner is repeated*"

# Units
test wrong-unit {delay in mV} -body {
    failure wrong_unit
} -match glob -result "*spec_wrong_unit.tcl:5: limit delay needs a time unit, not mV"

test unknown-unit {pf for pF} -body {
    failure unknown_unit
} -match glob -result "*spec_unknown_unit.tcl:5: knob caz: unknown unit \"pf\""

test supply-unit {supply in mA} -body {
    failure supply_unit
} -match glob -result "*spec_supply_unit.tcl:3: supply needs a voltage unit, not \"mA\""

test temps-no-unit {temperatures without unit} -body {
    failure temps_no_unit
} -match glob -result "*spec_temps_no_unit.tcl:5: temps: unknown unit \"125\""

# Garbled lines
test unbalanced-brace {brace left open, named at its first line} -body {
    failure unbalanced
} -match glob -result "*spec_unbalanced.tcl:5: unbalanced braces or quotes"

test extra-brace {brace closed twice} -body {
    failure extra_brace
} -match glob -result "*spec_extra_brace.tcl:5: extra characters after close-brace"

# The case file has no final newline, so its last backslash continues into the end of the file
test continued {line continued past the end} -body {
    failure continued
} -match glob -result "*spec_continued.tcl:5: line continued past the end of the file"

test not-number {6x} -body {
    failure not_number
} -match glob -result "*spec_not_number.tcl:5: limit delay: \"6x\" is not a plain decimal number"

test hex {0x3} -body {
    failure hex
} -match glob -result "*spec_hex.tcl:3: supply: \"0x3\" is not a plain decimal number"

# Bounds just past their limits
test within-negative {within -0.001, while within 0 loads in spec_minimal} -body {
    failure within_negative
} -match glob -result "*spec_within_negative.tcl:5: limit offset: within needs a bound of zero or more, not -0.001"

test between-reversed {between {1.25 1.249}, while {0.8 1.25} and {1 1} load} -body {
    failure between_reversed
} -match glob -result "*spec_between_reversed.tcl:5: limit noise_static: between bounds out of order, 1.25 above 1.249"

test between-one {between with one bound} -body {
    failure between_one
} -match glob -result "*spec_between_one.tcl:5: limit noise_static: between needs two numbers in braces*"

test bad-operator {<} -body {
    failure bad_op
} -match glob -result "*spec_bad_op.tcl:5: limit delay: operator must be <=, >=, within or between, not \"<\""

test stretch-typo {strech} -body {
    failure stretch_typo
} -match glob -result "*spec_stretch_typo.tcl:5: limit delay: last word must be stretch, not \"strech\""

test limit-words {six words} -body {
    failure limit_words
} -match glob -result "*spec_limit_words.tcl:5: usage: limit NAME OP VALUE UNIT ?stretch?"

test supply-zero {0 V} -body {
    failure supply_zero
} -match glob -result "*spec_supply_zero.tcl:3: supply must be above zero, not 0 V"

test clock-negative {-40 MHz} -body {
    failure clock_negative
} -match glob -result "*spec_clock_negative.tcl:4: clock must be above zero, not -40 MHz"

test knob-name {Caz} -body {
    failure knob_name
} -match glob -result "*spec_knob_name.tcl:5: knob name \"Caz\" must be lower case*"

# Words outside the vocabulary, read in this process because none of them writes
test unknown-command {voltage} -body {
    failure unknown_command
} -match glob -result "*spec_unknown_command.tcl:5: \"voltage\" is not a spec command*"

test set {set} -body {
    failure set
} -match glob -result "*spec_set.tcl:5: \"set\" is not a spec command*"

test expr {expr} -body {
    failure expr
} -match glob -result "*spec_expr.tcl:5: \"expr\" is not a spec command*"

test puts {puts} -body {
    failure puts
} -match glob -result "*spec_puts.tcl:5: \"puts\" is not a spec command*"

test variable {$tcl_version} -body {
    failure variable
} -match glob -result "*spec_variable.tcl:3: variable substitution \$ is not allowed in a spec"

test nested {vocabulary inside [..]} -body {
    failure nested
} -match glob -result "*spec_nested.tcl:5: command substitution \\\[...\\\] is not allowed in a spec"

test empty-substitution {[] in a value} -body {
    failure empty_substitution
} -match glob -result "*spec_empty_substitution.tcl:3: command substitution \\\[...\\\] is not allowed in a spec"

test one-line {every message is one line} -body {
    set counts {}
    foreach name {empty missing_supply repeated_limit wrong_unit unbalanced extra_brace not_number
        unknown_command nested} {
        lappend counts [llength [split [failure $name] \n]]
    }
    lsort -unique $counts
} -result 1

# Hostile specs, each read by its own tclsh in an empty folder, which must stay empty
set markers {/tmp/floz_spec_exec_marker /tmp/floz_spec_open_marker}

proc isolated {name} {
    set root [file join [configure -tmpdir] spec_isolated_$name]
    file delete -force $root
    set work [file join $root work]
    file mkdir $work
    set script [file join $root load.tcl]
    set handle [open $script w]
    puts $handle [list source [file join $::top lib floz util.tcl]]
    puts $handle [list source [file join $::top lib floz spec.tcl]]
    puts $handle {
        if {[catch {floz::spec::load [lindex $argv 0]} message options]} {
            if {[dict get $options -errorcode] eq "FLOZ"} {
                puts stderr "floz: $message"
                exit 1
            }
            puts stderr "floz: internal error: $message"
            exit 2
        }
        puts loaded
    }
    close $handle
    foreach marker $::markers {
        file delete $marker
    }

    set errors [file join $root stderr]
    set directory [pwd]
    cd $work
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $script [case_path $name] 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed: $output"}]
        }
    } finally {
        cd $directory
    }

    set left [glob -nocomplain -tails -directory $work * .*]
    set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
    set made {}
    foreach marker $::markers {
        if {[file exists $marker]} {
            lappend made $marker
        }
    }
    set handle [open $errors r]
    set message [string trimright [read $handle] \n]
    close $handle
    file delete -force $root
    return [list $status [llength [split $message \n]] $message $left $made]
}

foreach {name line} {
    exec 8  exec_substitution 5  open 6  open_substitution 5  file 5  file_substitution 5
    source 5  source_substitution 4  proc 5  interp 5  nested 5
} {
    test hostile-$name "spec_$name.tcl refused at line $line, nothing written" -body {
        lassign [isolated $name] status count message left made
        list $status $count [string match "floz: *spec_$name.tcl:$line: *" $message] $left $made
    } -result {1 1 1 {} {}}
}

test hostile-good-control {the same harness loads a good spec} -body {
    lassign [isolated minimal] status count message left made
    list $status $message $left $made
} -result {0 {} {} {}}

# The test reader of the locked table refuses what it cannot read
test toml-garbled {line that is not TOML} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"delay\"\nmax 6.0\n" spec_garbled.toml]
    catch {limits_toml::rows $path spec} message
    set message
} -match glob -result "*spec_garbled.toml:3: cannot parse line"

# Exit non-zero on any failure, which cleanupTests alone does not do. Run
# from all.tcl in one process, the file must not exit.
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$failed > 0}]
}
