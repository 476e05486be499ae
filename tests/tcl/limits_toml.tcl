# Just enough TOML for the locked limits table: tables, arrays of tables and one-line values

namespace eval limits_toml {}

# List of {table NAME fields DICT}, one for every table header in the file
proc limits_toml::read {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set tables {}
    set table ""
    set fields {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Table header
        if {[regexp {^\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?$} $line -> name]} {
            if {$table ne ""} {
                lappend tables [dict create table $table fields $fields]
            }
            set table $name
            set fields {}
            continue
        }

        # Key and value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$path:$number: cannot parse line"
        }
        if {[dict exists $fields $key]} {
            error "$path:$number: key $key repeated"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $rest -> value]} {
        } elseif {[regexp {^([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\s*(#.*)?$} $rest -> value]} {
        } elseif {[regexp {^(true|false)\s*(#.*)?$} $rest -> value]} {
        } elseif {[regexp {^(\[[^\]]*\]|\{.*\})\s*(#.*)?$} $rest -> value]} {
        } else {
            error "$path:$number: cannot parse value of $key"
        }
        if {$table eq ""} {
            set table "top"
        }
        dict set fields $key $value
    }
    if {$table ne ""} {
        lappend tables [dict create table $table fields $fields]
    }
    return $tables
}

# Fields of every table with this name, in file order
proc limits_toml::rows {path name} {
    set rows {}
    foreach table [limits_toml::read $path] {
        if {[dict get $table table] eq $name} {
            lappend rows [dict get $table fields]
        }
    }
    return $rows
}
