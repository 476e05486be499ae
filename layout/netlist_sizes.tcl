# Device sizes from a SPICE subcircuit, for the layout generators

namespace eval netlist_sizes {
    namespace export read
}

# Join continuation lines and drop comments
proc netlist_sizes::cards {text} {
    set cards {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string trim [string range $line 0 [expr {$cut - 1}]]]
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Plain decimal numbers only, so that inf, nan and hexadecimal are refused
proc netlist_sizes::number {text} {
    if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    return [expr {double($text)}]
}

# One instance card to a dictionary, or an error naming the device
proc netlist_sizes::instance {card where} {
    set words [regexp -all -inline {\S+} [string map {"=" " = "} $card]]
    set name [lindex $words 0]
    set positional {}
    set values [dict create]
    set index 1
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        if {[lindex $words [expr {$index + 1}]] eq "="} {
            set value [lindex $words [expr {$index + 2}]]
            if {$value eq "" || $value eq "="} {
                error "$where: $name: parameter $word has no value"
            }
            dict set values [string tolower $word] $value
            incr index 3
        } elseif {$word eq "="} {
            error "$where: $name: stray '=' in the instance line"
        } else {
            if {[dict size $values] > 0} {
                error "$where: $name: node or model '$word' after the parameters"
            }
            lappend positional $word
            incr index
        }
    }

    if {[llength $positional] != 5} {
        error "$where: $name: needs four nodes (d g s b) and a model, found [llength $positional] words before the parameters"
    }
    set nets [lrange $positional 0 3]
    set model [lindex $positional 4]

    set sizes [dict create]
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "$where: $name: [string toupper $key] is missing"
        }
        set value [number [dict get $values $key]]
        if {$value eq "" || $value <= 0} {
            error "$where: $name: [string toupper $key]=[dict get $values $key] is not a positive number (um)"
        }
        dict set sizes $key $value
    }
    foreach key {nf m} {
        set text [expr {[dict exists $values $key] ? [dict get $values $key] : 1}]
        if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 1} {
            error "$where: $name: $key=$text is not a positive integer"
        }
        dict set sizes $key [scan $text %d]
    }

    return [dict create nets $nets model $model \
        w [dict get $sizes w] l [dict get $sizes l] \
        nf [dict get $sizes nf] m [dict get $sizes m]]
}

# Cards of a netlist file
proc netlist_sizes::file_cards {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read"
    }
    set text [::read $channel]
    close $channel
    if {[catch {cards $text} cards]} {
        error "$path: $cards"
    }
    return $cards
}

# Instances of one subcircuit, keyed by name in netlist order.
# Each value holds nets (d g s b), model, w (total, um), l (um), nf and m.
proc netlist_sizes::read {path subcircuit} {
    set cards [file_cards $path]
    set devices [dict create]
    set inside 0
    set found 0
    foreach card $cards {
        set first [string tolower [lindex [regexp -all -inline {\S+} $card] 0]]
        if {!$inside} {
            if {$first eq ".subckt"} {
                set words [regexp -all -inline {\S+} $card]
                if {[string equal -nocase [lindex $words 1] $subcircuit]} {
                    set inside 1
                    set found 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $first 0] eq "x"} {
            set device [instance $card "$path"]
            set name [lindex [regexp -all -inline {\S+} $card] 0]
            if {[dict exists $devices $name]} {
                error "$path: $name: instance appears twice"
            }
            dict set devices $name $device
        }
    }

    if {!$found} {
        error "$path: subcircuit $subcircuit not found"
    }
    if {$inside} {
        error "$path: subcircuit $subcircuit has no .ends"
    }
    if {[dict size $devices] == 0} {
        error "$path: subcircuit $subcircuit has no instances"
    }
    return $devices
}

# Ports of one subcircuit in order
proc netlist_sizes::ports {path subcircuit} {
    set cards [file_cards $path]
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $subcircuit]} {
            return [lrange $words 2 end]
        }
    }
    error "$path: subcircuit $subcircuit not found"
}
