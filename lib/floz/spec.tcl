# Spec files, read in a safe interpreter that knows only the spec vocabulary

namespace eval floz::spec {
    # Unit, dimension and power of ten to the SI unit
    variable units {
        V   {voltage 0}      mV  {voltage -3}     uV  {voltage -6}
        s   {time 0}         ms  {time -3}        us  {time -6}      ns {time -9}  ps {time -12}
        A   {current 0}      mA  {current -3}     uA  {current -6}   nA {current -9}
        Hz  {frequency 0}    kHz {frequency 3}    MHz {frequency 6}  GHz {frequency 9}
        F   {capacitance 0}  pF  {capacitance -12} fF {capacitance -15}
        m   {length 0}       um  {length -6}      nm  {length -9}
        m2  {area 0}         um2 {area -12}
        C   {temperature 0}
        1/V {gm_over_id 0}
        Ohm {resistance 0}   kOhm {resistance 3}
        1   {ratio 0}
        dB  {decibel 0}
        deg {angle 0}
    }

    # Dimension of every limit name the benches know
    variable limit_dimensions {
        offset voltage  offset_corners voltage  offset_typical voltage
        noise voltage  kickback voltage  kickback_large voltage
        icmr_low voltage  icmr_high voltage
        noise_static ratio
        delay time  delay_5v time  nonoverlap time  nonoverlap_5v time
        current current  current_5v current
        area area
    }

    variable required_limits {
        floz_azcomp {offset noise delay current}
    }

    variable vocabulary {block supply clock temps corners limit choose}

    # Spec under construction and the line of the command being evaluated
    variable spec {}
    variable lines {}
    variable line 0
}

proc floz::spec::load {path} {
    variable spec
    variable lines

    if {![file isfile $path]} {
        floz::fail "$path: no such file"
    }
    set text [floz::read_file $path]

    set spec [dict create limits {} knobs {}]
    set lines {}
    set interpreter [Interpreter]
    try {
        Evaluate $interpreter $path $text
    } finally {
        interp delete $interpreter
    }

    # Required keys
    foreach {key word} {block block supply_v supply clock_hz clock temps temps corners corners} {
        if {![dict exists $spec $key]} {
            floz::fail "$path: missing key $word"
        }
    }
    set block [dict get $spec block]
    variable required_limits
    if {[dict exists $required_limits $block]} {
        foreach name [dict get $required_limits $block] {
            if {![dict exists $spec limits $name]} {
                floz::fail "$path: missing limit $name, required for block $block"
            }
        }
    }

    set result [dict create path $path]
    foreach key {block supply_v clock_hz temps corners limits knobs} {
        dict set result $key [dict get $spec $key]
    }
    set spec {}
    set lines {}
    return $result
}

proc floz::spec::si {value unit} {
    set number [Number $value]
    lassign [Unit $unit] dimension power
    return [Shift $number $power]
}

proc floz::spec::knob {spec name {unit ""}} {
    set path [dict get $spec path]
    if {![dict exists $spec knobs $name]} {
        floz::fail "$path: missing knob $name"
    }
    set knob [dict get $spec knobs $name]
    set value [dict get $knob value]
    if {$unit eq ""} {
        return $value
    }

    set written [dict get $knob unit]
    lassign [Unit $written] from_dimension from_power
    if {[catch {Unit $unit} message]} {
        floz::fail "$path: knob $name: $message"
    }
    lassign [Unit $unit] to_dimension to_power
    if {$from_dimension ne $to_dimension} {
        floz::fail "$path: knob $name is given in $written and cannot be read in $unit"
    }
    return [Shift $value [expr {$from_power - $to_power}]]
}

proc floz::spec::limit {spec name} {
    if {![dict exists $spec limits $name]} {
        floz::fail "[dict get $spec path]: missing limit $name"
    }
    return [dict get $spec limits $name]
}

# Safe interpreter with only the vocabulary
proc floz::spec::Interpreter {} {
    variable vocabulary
    set interpreter [interp create -safe]
    foreach name [$interpreter eval {info globals}] {
        $interpreter eval [list unset -nocomplain $name]
    }
    set namespaces [$interpreter eval {namespace children ::}]
    foreach command [$interpreter eval {info commands}] {
        $interpreter hide $command
    }

    # Hiding reaches only global commands, so the namespaced ones (::oo, ::tcl::mathfunc and the
    # ensemble parts) are deleted outright.
    $interpreter invokehidden namespace delete {*}$namespaces

    foreach word $vocabulary {
        $interpreter alias $word floz::spec::Word_$word
    }
    return $interpreter
}

# One command at a time, so that every error names its first line
proc floz::spec::Evaluate {interpreter path text} {
    set number 0
    set start 0
    set command ""
    foreach text_line [split $text \n] {
        incr number
        set text_line [string trimright $text_line \r]
        if {$command eq ""} {
            set trimmed [string trim $text_line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set start $number
            set command $text_line
        } else {
            append command \n $text_line
        }
        if {[info complete $command] && ![Continued $command]} {
            Run $interpreter $path $start $command
            set command ""
        }
    }
    if {$command ne ""} {
        if {[Continued $command]} {
            floz::fail "$path:$start: line continued past the end of the file"
        }
        floz::fail "$path:$start: unbalanced braces or quotes"
    }
}

proc floz::spec::Continued {command} {
    regexp {(\\+)$} $command -> slashes
    return [expr {[info exists slashes] && [string length $slashes] % 2 == 1}]
}

proc floz::spec::Run {interpreter path start command} {
    variable line

    # Substitution is refused before anything runs, because [..] could call the vocabulary itself
    if {[string first "\[" $command] >= 0} {
        floz::fail "$path:$start: command substitution \[...\] is not allowed in a spec"
    }
    if {[string first "\$" $command] >= 0} {
        floz::fail "$path:$start: variable substitution \$ is not allowed in a spec"
    }

    set line $start
    if {[catch {$interpreter eval $command} message]} {
        if {[regexp {^invalid command name "(.*)"$} $message -> name]} {
            variable vocabulary
            set message "[Show $name] is not a spec command (use [join $vocabulary {, }])"
        }
        floz::fail "$path:$start: [string map {\n { } \r { }} $message]"
    }
}

# Vocabulary
proc floz::spec::Word_block {args} {
    Count block $args 1 1 NAME
    set name [lindex $args 0]
    Name block $name
    Once block block $name
}

proc floz::spec::Word_supply {args} {
    Positive supply supply_v voltage $args
}

proc floz::spec::Word_clock {args} {
    Positive clock clock_hz frequency $args
}

# A single quantity above zero, kept in SI units under its key
proc floz::spec::Positive {word key dimension arguments} {
    Count $word $arguments 2 2 "VALUE UNIT"
    lassign $arguments value unit
    set quantity [Quantity $word $value $unit $dimension]
    if {$quantity <= 0} {
        floz::fail "$word must be above zero, not $value $unit"
    }
    Once $word $key $quantity
}

proc floz::spec::Word_temps {args} {
    Count temps $args 2 -1 "T1 ?T2 ...? UNIT"
    set unit [lindex $args end]
    set temperatures {}
    foreach value [lrange $args 0 end-1] {
        set celsius [Quantity temps $value $unit temperature]
        if {$celsius == round($celsius)} {
            set celsius [expr {int(round($celsius))}]
        }
        if {$celsius in $temperatures} {
            floz::fail "temps: $value repeated"
        }
        lappend temperatures $celsius
    }
    Once temps temps $temperatures
}

proc floz::spec::Word_corners {args} {
    Count corners $args 1 -1 "NAME ?NAME ...?"
    foreach name $args {
        Name corner $name
    }
    if {[llength [lsort -unique $args]] != [llength $args]} {
        floz::fail "corners: a corner is repeated in [Show $args]"
    }
    Once corners corners $args
}

proc floz::spec::Word_limit {args} {
    variable spec
    variable line
    variable limit_dimensions

    Count limit $args 4 5 "NAME OP VALUE UNIT ?stretch?"
    lassign $args name op value unit flag
    Name limit $name

    set stretch 0
    if {[llength $args] == 5} {
        if {$flag ne "stretch"} {
            floz::fail "limit $name: last word must be stretch, not [Show $flag]"
        }
        set stretch 1
    }

    if {[catch {Unit $unit} message]} {
        floz::fail "limit $name: $message"
    }
    set dimension [lindex [Unit $unit] 0]
    if {[dict exists $limit_dimensions $name] && [dict get $limit_dimensions $name] ne $dimension} {
        floz::fail "limit $name needs a [dict get $limit_dimensions $name] unit, not $unit"
    }

    set entry [dict create op $op]
    switch -- $op {
        <= {
            dict set entry max [Value "limit $name" $value]
        }
        >= {
            dict set entry min [Value "limit $name" $value]
        }
        within {
            set bound [Value "limit $name" $value]
            if {$bound < 0} {
                floz::fail "limit $name: within needs a bound of zero or more, not $value"
            }
            dict set entry min [expr {0.0 - $bound}]
            dict set entry max $bound
        }
        between {
            if {[catch {llength $value} count] || $count != 2} {
                floz::fail "limit $name: between needs two numbers in braces, not [Show $value]"
            }
            set low [Value "limit $name" [lindex $value 0]]
            set high [Value "limit $name" [lindex $value 1]]
            if {$low > $high} {
                floz::fail "limit $name: between bounds out of order, [lindex $value 0] above [lindex $value 1]"
            }
            dict set entry min $low
            dict set entry max $high
        }
        default {
            floz::fail "limit $name: operator must be <=, >=, within or between, not [Show $op]"
        }
    }
    dict set entry unit $unit
    dict set entry stretch $stretch
    dict set entry line $line

    if {[dict exists $spec limits $name]} {
        floz::fail "limit $name repeated (lines [dict get $spec limits $name line] and $line)"
    }
    dict set spec limits $name $entry
}

proc floz::spec::Word_choose {args} {
    variable spec
    variable line

    Count choose $args 3 3 "KNOB VALUE UNIT"
    lassign $args name value unit
    Name knob $name
    set number [Value "knob $name" $value]
    if {[catch {Unit $unit} message]} {
        floz::fail "knob $name: $message"
    }

    if {[dict exists $spec knobs $name]} {
        floz::fail "knob $name repeated (lines [dict get $spec knobs $name line] and $line)"
    }
    dict set spec knobs $name [dict create value $number unit $unit \
        si [Shift $number [lindex [Unit $unit] 1]] line $line]
}

# Checks shared by the vocabulary
proc floz::spec::Count {word arguments least most usage} {
    set count [llength $arguments]
    if {$count < $least || ($most >= 0 && $count > $most)} {
        floz::fail "usage: $word $usage"
    }
}

proc floz::spec::Name {what name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        floz::fail "$what name [Show $name] must be lower case letters, digits and _, starting with a letter"
    }
}

proc floz::spec::Once {word key value} {
    variable spec
    variable lines
    variable line
    if {[dict exists $lines $word]} {
        floz::fail "repeated key $word (lines [dict get $lines $word] and $line)"
    }
    dict set lines $word $line
    dict set spec $key $value
}

proc floz::spec::Quantity {word value unit dimension} {
    if {[catch {Unit $unit} message]} {
        floz::fail "$word: $message"
    }
    if {[lindex [Unit $unit] 0] ne $dimension} {
        floz::fail "$word needs a $dimension unit, not [Show $unit]"
    }
    return [Shift [Value $word $value] [lindex [Unit $unit] 1]]
}

proc floz::spec::Value {word value} {
    if {[catch {Number $value} message]} {
        floz::fail "$word: $message"
    }
    return [Number $value]
}

# Tcl would read 010 as octal and 0x10 as hex, so a value is matched as a decimal and scanned
proc floz::spec::Number {text} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        floz::fail "[Show $text] is not a plain decimal number"
    }
    return [scan $text %f]
}

proc floz::spec::Unit {unit} {
    variable units
    if {![dict exists $units $unit]} {
        floz::fail "unknown unit [Show $unit]"
    }
    return [dict get $units $unit]
}

# Divide by an exact power of ten rather than multiply by its rounded inverse
proc floz::spec::Shift {value power} {
    if {$power >= 0} {
        return [expr {$value * double("1e$power")}]
    }
    return [expr {$value / double("1e[expr {-$power}]")}]
}

proc floz::spec::Show {text} {
    set text [string map {\n \\n \r \\r \t \\t} $text]
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return "\"$text\""
}
