# gm/ID, noise and mismatch tables of the thick-oxide devices, and their lookups

namespace eval floz::gmid {
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable corners {tt ss ff}
    variable version 2
    variable temp 27
    variable width 10
    variable lengths {0.5 0.6 0.8 1 1.5 2 4}
    variable vds_grid {0.05 0.1 0.2 0.3 0.4 0.6 0.8 1.2 1.65 2.4 3.3}
    variable vsb_grid {0 0.25 0.5 0.75 1 1.25 1.5}
    variable vgs_step 0.025
    variable vgs_steps 132
    variable columns {id gm gds gmbs vth vdsat cgg cgs cgd cdd}

    # Lookups interpolate these in their logarithm, because in weak and moderate inversion the
    # current changes several times over between neighbouring grid points
    variable positive {id gm gds gmbs}

    # Width correction: ratios to the reference width, and differences for these two
    variable shifted {vth vdsat}
    # 5 and 7 um are bin edges of the model cards, where the width dependence has a kink. The
    # pfet's per-micron current peaks near 1.1 um in strong inversion, hence the node at 1.2 um.
    variable finger_widths {1 1.2 1.5 2 3 4 5 6 7 10 15 20 30}
    variable width_vds_grid {0.05 0.4 0.8 1.65 3.3}
    variable width_vsb_grid {0 0.5 1 1.5}

    variable noise_vds_grid {0.3 0.4 0.8 1.65}
    variable noise_vsb_grid {0 0.5 1 1.5}
    # The nfet's channel noise (BSIM4, tnoimod 1) turns negative and then NaN in deep triode, first
    # at VGS 2.7 V for L 0.5 um, VDS 0.4 V and ff, so the noise sweep stops at VGS 2.5 V
    variable noise_vgs_first 0.1
    variable noise_vgs_step 0.05
    variable noise_vgs_steps 48
    variable noise_frequency 1e8
    variable noise_columns {l vds vsb vgs id gm gamma flicker_share}

    variable mismatch_points {6 10 14 17 20}
    variable mismatch_pairs 40
    variable mismatch_groups {{0.5 0.6 0.8 1} {1.5 2 4}}
    variable mismatch_columns {l gm_over_id id vgs_table vgs_mean sigma_mv pairs}

    variable switch_width 5
    variable switch_length 0.5
    variable switch_vds 0.05
    variable switch_step 0.1
    variable switch_steps 33
    variable switch_columns {id conductance gds}

    # A switch lookup raises a stored conductance below this floor (S/um) to the floor before it
    # takes the logarithm, because a zero or negative id from the op has none. The smallest value
    # in the tables built so far is about 1e-25 S/um (pfet at ss, VSB 3.3 V and VGS 0).
    variable switch_floor 1e-30

    # One drain of each finger width at each reverse bias, with AD and PD as floz::netlist writes them
    # for one finger. The diffusion length must equal floz::netlist::diffusion.
    variable junction_length 0.5
    variable junction_fingers {1 2 5 10}
    variable junction_diffusion 0.29
    variable junction_step 0.3
    variable junction_steps 11
    variable junction_frequency 1e7
    variable junction_columns {junction gate_edge}

    # The AC difference must agree with the difference of the op's capbd within this share, and the
    # drain current's real part must stay below this share of its imaginary part
    variable junction_agreement 0.005
    variable junction_loss 0.01

    variable boltzmann 1.380649e-23

    # Loaded tables by path, their checked row blocks by load number, and the load count
    variable tables
    array set tables {}
    variable blocks
    array set blocks {}
    variable loads 0

    # table writers by channel: path, output and exit status
    variable writers
    array set writers {}
    variable writers_done 0
}

# Names and files

proc floz::gmid::check_device {device} {
    variable devices
    if {$device ni $devices} {
        floz::fail "unknown device '$device' (tables exist for [join $devices {, }])"
    }
}

proc floz::gmid::check_corner {corner} {
    variable corners
    if {$corner ni $corners} {
        floz::fail "unknown corner '$corner' (tables exist for [join $corners {, }])"
    }
}

proc floz::gmid::model {device} {
    return sky130_fd_pr__$device
}

proc floz::gmid::table_file {device corner kind} {
    check_device $device
    check_corner $corner
    switch -- $kind {
        sweep { set name ${device}_$corner.tsv }
        width { set name ${device}_${corner}_width.tsv }
        noise { set name ${device}_${corner}_noise.tsv }
        mismatch { set name ${device}_mismatch.tsv }
        switch { set name ${device}_${corner}_switch.tsv }
        junction { set name ${device}_${corner}_junction.tsv }
        default { floz::fail "unknown table kind '$kind' (sweep, width, noise, mismatch, switch or junction)" }
    }
    return [floz::path build tables $name]
}

proc floz::gmid::run_folder {device corner kind} {
    return [floz::path build run tables ${device}_$corner $kind]
}

# Grids

proc floz::gmid::steps {first step count} {
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.6g [expr {$first + $index * $step}]]
    }
    return $values
}

proc floz::gmid::vgs_grid {} {
    variable vgs_step
    variable vgs_steps
    return [steps 0 $vgs_step $vgs_steps]
}

proc floz::gmid::switch_grid {} {
    variable switch_step
    variable switch_steps
    return [steps 0 $switch_step $switch_steps]
}

proc floz::gmid::junction_grid {} {
    variable junction_step
    variable junction_steps
    return [steps 0 $junction_step $junction_steps]
}

proc floz::gmid::noise_vgs_grid {} {
    variable noise_vgs_first
    variable noise_vgs_step
    variable noise_vgs_steps
    return [steps $noise_vgs_first $noise_vgs_step $noise_vgs_steps]
}

proc floz::gmid::indices {values} {
    set result {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        lappend result $index
    }
    return $result
}

proc floz::gmid::cpu_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Headers: the lines that decide a rebuild start with "# device", "# corner", "# model" or "# sweep"

proc floz::gmid::checksums {paths} {
    global env
    if {[catch {exec sha256sum {*}$paths} output]} {
        floz::fail "sha256sum of the model files failed: [lindex [split $output \n] 0]"
    }
    set root [file normalize $env(PDK_ROOT)]
    set sums {}
    foreach line [split $output \n] {
        if {![regexp {^([0-9a-f]{64})\s+\*?(.+)$} $line -> sum path]} {
            floz::fail "sha256sum printed an unexpected line: $line"
        }
        set relative [string range [file normalize $path] [string length $root/] end]
        lappend sums "# model $relative $sum"
    }
    if {[llength $sums] != [llength $paths]} {
        floz::fail "sha256sum gave [llength $sums] checksums for [llength $paths] model files"
    }
    return $sums
}

proc floz::gmid::sweep_lines {} {
    variable version
    variable temp
    variable width
    variable lengths
    variable vds_grid
    variable vsb_grid
    return [list \
        "# sweep version $version" \
        "# sweep temp $temp" \
        "# sweep width $width" \
        "# sweep l $lengths" \
        "# sweep vds $vds_grid" \
        "# sweep vsb $vsb_grid" \
        "# sweep vgs [vgs_grid]"]
}

proc floz::gmid::width_lines {} {
    variable version
    variable temp
    variable width
    variable lengths
    variable width_vds_grid
    variable width_vsb_grid
    variable finger_widths
    return [list \
        "# sweep version $version" \
        "# sweep temp $temp" \
        "# sweep width $width" \
        "# sweep l $lengths" \
        "# sweep vds $width_vds_grid" \
        "# sweep vsb $width_vsb_grid" \
        "# sweep w $finger_widths" \
        "# sweep vgs [vgs_grid]"]
}

proc floz::gmid::noise_lines {} {
    variable version
    variable temp
    variable width
    variable lengths
    variable noise_vds_grid
    variable noise_vsb_grid
    variable noise_frequency
    return [list \
        "# sweep version $version" \
        "# sweep temp $temp" \
        "# sweep width $width" \
        "# sweep l $lengths" \
        "# sweep vds $noise_vds_grid" \
        "# sweep vsb $noise_vsb_grid" \
        "# sweep vgs [noise_vgs_grid]" \
        "# sweep frequency $noise_frequency"]
}

proc floz::gmid::switch_lines {} {
    variable version
    variable temp
    variable switch_width
    variable switch_length
    variable switch_vds
    return [list \
        "# sweep version $version" \
        "# sweep temp $temp" \
        "# sweep width $switch_width" \
        "# sweep l $switch_length" \
        "# sweep vds $switch_vds" \
        "# sweep vsb [switch_grid]" \
        "# sweep vgs [switch_grid]"]
}

proc floz::gmid::junction_lines {} {
    variable version
    variable temp
    variable junction_length
    variable junction_diffusion
    variable junction_frequency
    variable junction_fingers
    return [list \
        "# sweep version $version" \
        "# sweep temp $temp" \
        "# sweep l $junction_length" \
        "# sweep diffusion $junction_diffusion" \
        "# sweep frequency $junction_frequency" \
        "# sweep finger $junction_fingers" \
        "# sweep reverse [junction_grid]"]
}

proc floz::gmid::mismatch_lines {device} {
    variable version
    variable temp
    variable width
    variable lengths
    variable mismatch_points
    variable mismatch_pairs
    set lines [list \
        "# sweep version $version" \
        "# sweep temp $temp" \
        "# sweep width $width" \
        "# sweep l $lengths" \
        "# sweep gm_over_id $mismatch_points" \
        "# sweep pairs $mismatch_pairs" \
        "# sweep seeds [mismatch_seeds $device]"]
    foreach line [sweep_lines] {
        lappend lines [string map {"# sweep " "# sweep tt_table "} $line]
    }
    return $lines
}

proc floz::gmid::mismatch_seeds {device} {
    variable devices
    variable mismatch_groups
    set first [expr {[lsearch $devices $device] * [llength $mismatch_groups] + 1}]
    return [steps $first 1 [expr {[llength $mismatch_groups] - 1}]]
}

proc floz::gmid::expected_header {device corner kind sums} {
    set lines [list "# device [model $device]" "# corner $corner" {*}$sums]
    foreach line [floz::ngspice::init_lines] {
        lappend lines "# init $line"
    }
    switch -- $kind {
        sweep { lappend lines {*}[sweep_lines] }
        width { lappend lines {*}[width_lines] }
        noise { lappend lines {*}[noise_lines] }
        mismatch { lappend lines {*}[mismatch_lines $device] }
        switch { lappend lines {*}[switch_lines] }
        junction { lappend lines {*}[junction_lines] }
    }
    return $lines
}

proc floz::gmid::deciding_lines {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^# (device|corner|model|sweep) } $line]} {
            lappend result $line
        }
    }
    return $result
}

# Empty when the table can be reused, otherwise the reason to rebuild it
proc floz::gmid::rebuild_reason {path expected kind} {
    if {![file exists $path]} {
        return "missing"
    }
    if {$kind in {sweep width switch junction}} {
        set failed [catch {summary $path $kind} table]
    } else {
        set failed [catch {parsed $path $kind} table]
    }
    if {$failed} {
        return "garbled: $table"
    }
    set found [deciding_lines [dict get $table header]]
    set wanted [deciding_lines $expected]
    foreach line $wanted {
        if {$line ni $found} {
            if {[regexp {^# model (\S+)} $line -> relative]} {
                return "model file changed: $relative"
            }
            return "header differs: [string range $line 2 60]"
        }
    }
    foreach line $found {
        if {$line ni $wanted} {
            return "header has an unexpected line: [string range $line 2 60]"
        }
    }
    return ""
}

# The header, the column names and the last row of a grid table. A reuse decision reads no more,
# so a table that ends early is rebuilt, while a bad row inside it fails the lookup that reads it.
proc floz::gmid::summary {path kind} {
    set names [column_names $kind]
    if {[catch {open $path rb} handle]} {
        floz::fail "$path: cannot read: $handle"
    }
    try {
        set header {}
        set number 0
        set line ""
        while {[gets $handle line] >= 0} {
            incr number
            if {[string index $line 0] ne "#"} {
                break
            }
            lappend header $line
        }
        while {$line eq "" && [gets $handle line] >= 0} {
            incr number
        }
        set found [split $line \t]
        if {$found ne $names} {
            floz::fail "$path: line $number: columns are '$found', expected '$names'"
        }
        seek $handle [expr {max(0, [file size $path] - 4096)}] start
        set tail [read $handle]
    } finally {
        close $handle
    }

    set last [lindex [split [string trimright $tail \n] \n] end]
    set cells [split $last \t]
    if {[llength $cells] != [llength $names]} {
        floz::fail "$path: last row has [llength $cells] cells, expected [llength $names] separated by tabs"
    }
    foreach cell $cells {
        if {![floz::ngspice::is_number $cell]} {
            floz::fail "$path: last row: '$cell' is not a number"
        }
    }
    set keys [key_names $kind]
    foreach key $keys cell [lrange $cells 0 [llength $keys]-1] {
        set end [lindex [header_list $header $key $path] end]
        if {![same $cell $end]} {
            floz::fail "$path: the last row has $key $cell where the sweep ends at $end"
        }
    }
    return [dict create path $path header $header]
}

# Reading a table

proc floz::gmid::key_names {kind} {
    switch -- $kind {
        sweep { return {l vds vsb vgs} }
        width { return {l vds vsb w vgs} }
        switch { return {vsb vgs} }
        junction { return {finger reverse} }
    }
    floz::fail "table kind '$kind' has no grid"
}

proc floz::gmid::column_names {kind} {
    variable columns
    variable noise_columns
    variable mismatch_columns
    variable switch_columns
    variable junction_columns
    switch -- $kind {
        sweep - width { return [list {*}[key_names $kind] {*}$columns] }
        noise { return $noise_columns }
        mismatch { return $mismatch_columns }
        switch { return [list {*}[key_names $kind] {*}$switch_columns] }
        junction { return [list {*}[key_names $kind] {*}$junction_columns] }
    }
    floz::fail "unknown table kind '$kind' (sweep, width, noise, mismatch, switch or junction)"
}

proc floz::gmid::header_list {header key path} {
    foreach line $header {
        if {[regexp "^# sweep $key (.*)\$" $line -> values]} {
            foreach value $values {
                if {![floz::ngspice::is_number $value]} {
                    floz::fail "$path: sweep $key has '$value', not a number"
                }
            }
            if {[llength $values] == 0} {
                floz::fail "$path: sweep $key is empty"
            }
            return $values
        }
    }
    floz::fail "$path: header has no sweep $key line"
}

# Comment lines of a table's header, and the index of its column line, which must hold the names
proc floz::gmid::split_header {lines path names} {
    set header {}
    set number 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        lappend header $line
        incr number
    }
    while {$number < [llength $lines] && [lindex $lines $number] eq ""} {
        incr number
    }
    if {$number >= [llength $lines]} {
        floz::fail "$path: no column names"
    }
    set found [split [lindex $lines $number] \t]
    if {$found ne $names} {
        floz::fail "$path: line [expr {$number + 1}]: columns are '$found', expected '$names'"
    }
    return [list $header $number]
}

# Header lines, column names and rows of numbers, where any other line makes the table garbled
proc floz::gmid::read_table {path kind} {
    set names [column_names $kind]
    set count [llength $names]
    set lines [split [floz::read_file $path] \n]
    lassign [split_header $lines $path $names] header number
    incr number

    # string is double also takes inf, nan and hexadecimal, which the character check refuses
    set rows {}
    foreach line [lrange $lines $number end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set cells [split $line \t]
        if {[llength $cells] != $count} {
            floz::fail "$path: line $number: [llength $cells] cells, expected $count separated by tabs"
        }
        set letters [regexp {[^-+.0-9eE\t]} $line]
        foreach cell $cells {
            if {![string is double -strict $cell] || ($letters && [regexp {[^-+.0-9eE]} $cell])} {
                floz::fail "$path: line $number: '$cell' is not a number"
            }
        }
        lappend rows $cells
    }
    if {[llength $rows] == 0} {
        floz::fail "$path: no rows"
    }
    return [dict create path $path header $header names $names rows $rows]
}

proc floz::gmid::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($a), abs($b))}]
}

# A grid table (sweep, width, switch or junction) as its lines and grid. Its rows are checked a block at
# a time when a lookup first needs them, where a block is the sweep of the last key (VGS, or the
# reverse bias of a junction table) at one point of the other keys.
proc floz::gmid::read_grid {path kind} {
    variable loads
    set names [column_names $kind]
    set keys [key_names $kind]
    if {[catch {open $path rb} handle]} {
        floz::fail "$path: cannot read: $handle"
    }
    set text [read $handle]
    close $handle
    set lines [split $text \n]

    lassign [split_header $lines $path $names] header number
    set first [expr {$number + 1}]
    set last [expr {[llength $lines] - 1}]
    while {$last >= $first && [lindex $lines $last] eq ""} {
        incr last -1
    }

    set grid [dict create]
    set counts {}
    set total 1
    foreach key $keys {
        set values [header_list $header $key $path]
        for {set index 1} {$index < [llength $values]} {incr index} {
            if {[lindex $values $index] <= [lindex $values $index-1]} {
                floz::fail "$path: sweep $key is not rising at [lindex $values $index]"
            }
        }
        if {$key eq "w" && [lindex $values 0] <= 0} {
            floz::fail "$path: sweep w must be positive"
        }
        dict set grid $key $values
        lappend counts [llength $values]
        set total [expr {$total * [llength $values]}]
    }
    set rows [expr {$last - $first + 1}]
    if {$rows != $total} {
        floz::fail "$path: $rows rows, the sweep needs $total"
    }
    set strides {}
    set stride 1
    foreach count [lreverse $counts] {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * $count}]
    }
    set reference ""
    if {$kind ne "junction"} {
        set reference [lindex [header_list $header width $path] 0]
    }
    return [dict create path $path kind $kind names $names keys $keys header $header grid $grid \
        counts $counts strides $strides first $first lines $lines block_rows [lindex $counts end] \
        width $reference load [incr loads]]
}

# Values of every row in one block, after checking its cells and its place in the grid
proc floz::gmid::parse_block {table block} {
    set path [dict get $table path]
    set keys [dict get $table keys]
    set last_key [expr {[llength $keys] - 1}]
    set cell_count [llength [dict get $table names]]
    set size [dict get $table block_rows]
    set start [expr {[dict get $table first] + $block * $size}]

    # keys of the block, as the table writes them, then the last key row by row
    set fixed {}
    foreach key [lrange $keys 0 end-1] stride [lrange [dict get $table strides] 0 end-1] \
            count [lrange [dict get $table counts] 0 end-1] {
        lappend fixed [lindex [dict get $table grid $key] [expr {($block * $size / $stride) % $count}]]
    }
    set inner_grid [dict get $table grid [lindex $keys end]]
    set prefix [join $fixed \t]\t

    # One sum over the row checks every cell and leaves them parsed. It also takes inf, nan,
    # hexadecimal and spaces, which the character check refuses.
    set rows {}
    set number $start
    foreach line [lrange [dict get $table lines] $start [expr {$start + $size - 1}]] inner $inner_grid {
        incr number
        set cells [split $line \t]
        if {[llength $cells] != $cell_count} {
            floz::fail "$path: line $number: [llength $cells] cells, expected $cell_count separated by tabs"
        }
        if {[regexp {[^-+.0-9eE\t]} $line] || [catch {::tcl::mathop::+ {*}$cells} sum]
                || !($sum > -1e300 && $sum < 1e300)} {
            foreach cell $cells {
                if {![floz::ngspice::is_number $cell] || !(abs($cell) < 1e300)} {
                    floz::fail "$path: line $number: '$cell' is not a number"
                }
            }
            floz::fail "$path: line $number: the numbers are out of range"
        }
        if {[join [lrange $cells 0 $last_key] \t] ne "$prefix$inner"} {
            foreach key $keys value [lrange $cells 0 $last_key] expected [list {*}$fixed $inner] {
                if {![same $value $expected]} {
                    floz::fail "$path: line $number has $key $value where the sweep puts $expected"
                }
            }
        }
        lappend rows [lrange $cells [expr {$last_key + 1}] end]
    }
    return $rows
}

proc floz::gmid::row_values {table row} {
    variable blocks
    set size [dict get $table block_rows]
    set block [expr {$row / $size}]
    set key [dict get $table load],$block
    if {![info exists blocks($key)]} {
        set blocks($key) [parse_block $table $block]
    }
    return [lindex $blocks($key) [expr {$row % $size}]]
}

# A loaded table, read again only when its file changed
proc floz::gmid::parsed {path kind} {
    variable tables
    variable blocks
    if {![file exists $path]} {
        floz::fail "$path: table missing, run 'floz tables' first"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[info exists tables($path)] && [dict get $tables($path) stamp] eq $stamp} {
        return $tables($path)
    }
    if {[info exists tables($path)] && [dict exists $tables($path) load]} {
        array unset blocks [dict get $tables($path) load],*
    }
    switch -- $kind {
        sweep - width - switch - junction { set table [read_grid $path $kind] }
        default { set table [read_table $path $kind] }
    }
    dict set table stamp $stamp
    set tables($path) $table
    return $table
}

proc floz::gmid::load {device corner kind} {
    return [parsed [table_file $device $corner $kind] $kind]
}

# Interpolation

# Index of the lower grid point and the fraction towards the next, or an error naming the range
proc floz::gmid::bracket {grid value key path} {
    set first [lindex $grid 0]
    set last [lindex $grid end]
    set slack [expr {1e-9 * max(1.0, abs($first), abs($last))}]
    if {![floz::ngspice::is_number $value] || $value < $first - $slack || $value > $last + $slack} {
        floz::fail "$path: $key $value is outside the table ($first .. $last)"
    }
    set count [llength $grid]
    if {$count == 1} {
        return [list 0 0.0]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$value >= [lindex $grid $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fraction [expr {($value - [lindex $grid $low]) / double([lindex $grid $high] - [lindex $grid $low])}]
    return [list $low [expr {min(1.0, max(0.0, $fraction))}]]
}

# Grid indices around a value with their weights; the finger width w is interpolated in 1/w
proc floz::gmid::nodes {grid value key path} {
    lassign [bracket $grid $value $key $path] low fraction
    if {[llength $grid] == 1} {
        return [list [list 0 1.0]]
    }
    set high [expr {$low + 1}]
    if {$key eq "w"} {
        set near [expr {1.0 / [lindex $grid $low]}]
        set far [expr {1.0 / [lindex $grid $high]}]
        set fraction [expr {min(1.0, max(0.0, (1.0 / $value - $near) / ($far - $near)))}]
    }
    if {$fraction == 0} {
        return [list [list $low 1.0]]
    }
    if {$fraction == 1} {
        return [list [list $high 1.0]]
    }
    return [list [list $low [expr {1.0 - $fraction}]] [list $high $fraction]]
}

# Rows and weights around VALUES, given for every key but the last (vgs), at the first vgs
proc floz::gmid::corners {table values} {
    set path [dict get $table path]
    set corners [list [list 0 1.0]]
    foreach key [lrange [dict get $table keys] 0 end-1] value $values \
            stride [lrange [dict get $table strides] 0 end-1] {
        set next {}
        foreach node [nodes [dict get $table grid $key] $value $key $path] {
            lassign $node index weight
            foreach corner $corners {
                lassign $corner row share
                lappend next [list [expr {$row + $index * $stride}] [expr {$share * $weight}]]
            }
        }
        set corners $next
    }
    return $corners
}

# Weighted sum of rows, over the logarithm for the positive columns. A zero among them falls
# back to the plain sum, and a negative value cannot occur in a table of magnitudes.
proc floz::gmid::combine {table corners {positions ""}} {
    variable columns
    variable positive
    if {$positions eq ""} {
        set positions [indices $columns]
    }
    set entries {}
    foreach corner $corners {
        lassign $corner row weight
        lappend entries [row_values $table $row] $weight $row
    }
    set result {}
    foreach position $positions {
        set name [lindex $columns $position]
        set sum 0.0
        if {$name ni $positive} {
            foreach {values weight row} $entries {
                set sum [expr {$sum + $weight * [lindex $values $position]}]
            }
            lappend result $sum
            continue
        }
        set logarithm 0.0
        set zero 0
        foreach {values weight row} $entries {
            set value [lindex $values $position]
            if {$value > 0} {
                set logarithm [expr {$logarithm + $weight * log($value)}]
            } elseif {$value == 0} {
                set zero 1
            } else {
                set line [expr {[dict get $table first] + $row + 1}]
                floz::fail "[dict get $table path]: line $line: $name $value is negative in a table of magnitudes"
            }
            set sum [expr {$sum + $weight * $value}]
        }
        lappend result [expr {$zero ? $sum : exp($logarithm)}]
    }
    return $result
}

proc floz::gmid::interpolate {table values vgs} {
    set corners [corners $table $values]
    set rows {}
    foreach node [nodes [dict get $table grid vgs] $vgs vgs [dict get $table path]] {
        lassign $node index weight
        foreach corner $corners {
            lassign $corner row share
            lappend rows [list [expr {$row + $index}] [expr {$share * $weight}]]
        }
    }
    return [combine $table $rows]
}

# Columns at POSITIONS for every grid VGS
proc floz::gmid::vgs_column {table values positions} {
    set corners [corners $table $values]
    set column {}
    for {set index 0} {$index < [llength [dict get $table grid vgs]]} {incr index} {
        set rows {}
        foreach corner $corners {
            lassign $corner row share
            lappend rows [list [expr {$row + $index}] $share]
        }
        lappend column [combine $table $rows $positions]
    }
    return $column
}

proc floz::gmid::result {vgs values} {
    variable columns
    set point [dict create vgs $vgs]
    foreach key $columns value $values {
        dict set point $key $value
    }
    set id [dict get $point id]
    dict set point gm_over_id [expr {$id > 0 ? [dict get $point gm] / $id : 0.0}]
    return $point
}

# The width table of a lookup, or nothing when the finger width is the sweep's own
proc floz::gmid::width_table {device corner sweep finger} {
    if {$finger eq ""} {
        return ""
    }
    if {[floz::ngspice::is_number $finger] && [same $finger [dict get $sweep width]]} {
        return ""
    }
    set table [load $device $corner width]
    if {![same [dict get $table width] [dict get $sweep width]]} {
        floz::fail "[dict get $table path]: relative to width [dict get $table width],\
            while [dict get $sweep path] holds width [dict get $sweep width]"
    }
    return $table
}

proc floz::gmid::correct {values corrections} {
    variable columns
    variable shifted
    set result {}
    foreach name $columns value $values correction $corrections {
        if {$name in $shifted} {
            lappend result [expr {$value + $correction}]
        } else {
            lappend result [expr {$value * $correction}]
        }
    }
    return $result
}

# Per-micron values at a bias, for a finger width FINGER in um when given
proc floz::gmid::point {device corner l vds vsb vgs {finger ""}} {
    set table [load $device $corner sweep]
    set values [interpolate $table [list $l $vds $vsb] $vgs]
    set widths [width_table $device $corner $table $finger]
    if {$widths ne ""} {
        set values [correct $values [interpolate $widths [list $l $vds $vsb $finger] $vgs]]
    }
    return [result $vgs $values]
}

# Where gm/id falls through TARGET on its falling branch. NODES holds {gm id} pairs at rising VGS.
# Returns the lower node index and the fraction at which gm and id, interpolated linearly or
# in their logarithm (SCALE), give exactly TARGET.
proc floz::gmid::crossing {nodes target what {scale linear}} {
    set ratios {}
    foreach node $nodes {
        lassign $node gm id
        lappend ratios [expr {$id > 0 ? $gm / $id : 0.0}]
    }
    # The branch starts where gm/id stops rising towards lower VGS by more than 0.1 % a step.
    # Some bins show a second, higher maximum deep in weak inversion (nfet at L 4 um), and on
    # the weak-inversion plateau VGS is not defined by gm/id, so neither belongs to the branch.
    set peak [expr {[llength $ratios] - 1}]
    while {$peak > 0 && [lindex $ratios [expr {$peak - 1}]] > 1.001 * [lindex $ratios $peak]} {
        incr peak -1
    }
    set largest [lindex $ratios $peak]
    set smallest [tcl::mathfunc::min {*}[lrange $ratios $peak end]]
    if {$target > $largest * (1 + 1e-9)} {
        floz::fail [format "%s: gm/ID %s is above the largest value %.4g there" $what $target $largest]
    }
    if {$target < $smallest * (1 - 1e-9)} {
        floz::fail [format "%s: gm/ID %s is below the smallest value %.4g there" $what $target $smallest]
    }
    if {$peak == [llength $ratios] - 1} {
        return [list $peak 0.0]
    }
    for {set index $peak} {$index < [llength $ratios] - 2} {incr index} {
        if {[lindex $ratios [expr {$index + 1}]] <= $target} {
            break
        }
    }
    set ratio_a [lindex $ratios $index]
    set ratio_b [lindex $ratios $index+1]
    if {$scale eq "logarithmic" && $ratio_a > 0 && $ratio_b > 0 && $target > 0} {
        # gm/id of two log-interpolated values is itself log-linear between the nodes
        if {$ratio_a == $ratio_b} {
            return [list $index 0.0]
        }
        set fraction [expr {log($target / $ratio_a) / log($ratio_b / $ratio_a)}]
        return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
    }
    lassign [lindex $nodes $index] gm_a id_a
    lassign [lindex $nodes $index+1] gm_b id_b
    set denominator [expr {($gm_b - $gm_a) - $target * ($id_b - $id_a)}]
    if {$denominator == 0} {
        return [list $index 0.0]
    }
    set fraction [expr {($target * $id_a - $gm_a) / $denominator}]
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

proc floz::gmid::at_gm_over_id {device corner l vds vsb gm_over_id {finger ""}} {
    set table [load $device $corner sweep]
    set path [dict get $table path]
    if {![floz::ngspice::is_number $gm_over_id]} {
        floz::fail "$path: gm/ID '$gm_over_id' is not a number"
    }
    set nodes [vgs_column $table [list $l $vds $vsb] {1 0}]
    set widths [width_table $device $corner $table $finger]
    if {$widths ne ""} {
        if {[dict get $widths grid vgs] ne [dict get $table grid vgs]} {
            floz::fail "[dict get $widths path]: its VGS grid differs from the one of $path"
        }
        set corrections [vgs_column $widths [list $l $vds $vsb $finger] {1 0}]
        set nodes [lmap node $nodes correction $corrections {
            list [expr {[lindex $node 0] * [lindex $correction 0]}] [expr {[lindex $node 1] * [lindex $correction 1]}]
        }]
    }
    set what "$path at L $l, VDS $vds, VSB $vsb"
    if {$widths ne ""} {
        append what ", W $finger"
    }
    lassign [crossing $nodes $gm_over_id $what logarithmic] index fraction
    set vgs_grid [dict get $table grid vgs]
    set last [expr {min($index + 1, [llength $vgs_grid] - 1)}]
    set vgs [expr {[lindex $vgs_grid $index] + $fraction * ([lindex $vgs_grid $last] - [lindex $vgs_grid $index])}]
    return [point $device $corner $l $vds $vsb $vgs $finger]
}

# Rows of a two-key table (noise: l and vgs) grouped by l, each group sorted by its second key
proc floz::gmid::groups {table second} {
    set names [dict get $table names]
    set first_index [lsearch $names l]
    set second_index [lsearch $names $second]
    set groups [dict create]
    foreach row [dict get $table rows] {
        dict lappend groups [lindex $row $first_index] $row
    }
    set sorted [dict create]
    foreach l [lsort -real [dict keys $groups]] {
        dict set sorted $l [lsort -real -index $second_index [dict get $groups $l]]
    }
    return $sorted
}

# VDS 1.65 V and VSB 0 by default, the bias of the first noise table
proc floz::gmid::gamma {device corner l gm_over_id {vds 1.65} {vsb 0}} {
    return [noise_value $device $corner $l $gm_over_id gamma $vds $vsb]
}

# Share of the drain noise at the table's frequency that is flicker noise
proc floz::gmid::flicker_share {device corner l gm_over_id {vds 1.65} {vsb 0}} {
    return [noise_value $device $corner $l $gm_over_id flicker_share $vds $vsb]
}

# The noise table with its grid, and per L, VDS and VSB one block of {gm id gamma flicker_share}
# rows at rising VGS. The rows are checked against the header's sweep once a load.
proc floz::gmid::noise_grid {device corner} {
    variable tables
    set table [load $device $corner noise]
    if {[dict exists $table blocks]} {
        return $table
    }
    set path [dict get $table path]
    set names [dict get $table names]
    set keys {l vds vsb vgs}
    set total 1
    foreach key $keys {
        set values [header_list [dict get $table header] $key $path]
        for {set index 1} {$index < [llength $values]} {incr index} {
            if {[lindex $values $index] <= [lindex $values $index-1]} {
                floz::fail "$path: sweep $key is not rising at [lindex $values $index]"
            }
        }
        dict set table grid $key $values
        set total [expr {$total * [llength $values]}]
    }
    set rows [dict get $table rows]
    if {[llength $rows] != $total} {
        floz::fail "$path: [llength $rows] rows, the sweep needs $total"
    }

    # rows in sweep order, l outermost and vgs innermost
    set key_positions [lmap key $keys {lsearch $names $key}]
    set value_positions [lmap name {gm id gamma flicker_share} {lsearch $names $name}]
    set blocks [dict create]
    set row 0
    foreach l [dict get $table grid l] li [indices [dict get $table grid l]] {
        foreach vds [dict get $table grid vds] di [indices [dict get $table grid vds]] {
            foreach vsb [dict get $table grid vsb] bi [indices [dict get $table grid vsb]] {
                set block {}
                foreach vgs [dict get $table grid vgs] {
                    set cells [lindex $rows $row]
                    incr row
                    foreach key $keys position $key_positions expected [list $l $vds $vsb $vgs] {
                        set value [lindex $cells $position]
                        if {![same $value $expected]} {
                            floz::fail "$path: data row $row has $key $value where the sweep puts $expected"
                        }
                    }
                    set values [lmap position $value_positions {lindex $cells $position}]
                    lassign $values gm id gamma share
                    if {$gm < 0 || $id < 0 || $gamma <= 0 || $share < 0 || $share >= 1} {
                        floz::fail "$path: data row $row: gm, id, gamma or flicker_share out of range"
                    }
                    lappend block $values
                }
                dict set blocks "$li $di $bi" $block
            }
        }
    }
    dict set table blocks $blocks
    set tables($path) $table
    return $table
}

# Linear in L, VDS and VSB between the values at the gm/ID crossing of each grid point around
# the bias. A grid point of weight zero is left out, so a bias on the grid needs only its own.
proc floz::gmid::noise_value {device corner l gm_over_id name {vds 1.65} {vsb 0}} {
    set table [noise_grid $device $corner]
    set path [dict get $table path]
    if {![string is double -strict $gm_over_id]} {
        floz::fail "$path: gm/ID '$gm_over_id' is not a number"
    }
    foreach {key value} [list vds $vds vsb $vsb] {
        if {![floz::ngspice::is_number $value]} {
            floz::fail "$path: $key '$value' is not a number"
        }
    }
    set position [lsearch {gm id gamma flicker_share} $name]
    if {$position < 2} {
        floz::fail "$path: no noise column '$name' (gamma or flicker_share)"
    }
    set length_nodes [nodes [dict get $table grid l] $l l $path]
    set drain_nodes [nodes [dict get $table grid vds] $vds vds $path]
    set body_nodes [nodes [dict get $table grid vsb] $vsb vsb $path]
    set sum 0.0
    foreach length_node $length_nodes {
        lassign $length_node li length_weight
        foreach drain_node $drain_nodes {
            lassign $drain_node di drain_weight
            foreach body_node $body_nodes {
                lassign $body_node bi body_weight
                set block [dict get $table blocks "$li $di $bi"]
                set what [format "%s at L %s, VDS %s, VSB %s" $path [lindex [dict get $table grid l] $li] \
                    [lindex [dict get $table grid vds] $di] [lindex [dict get $table grid vsb] $bi]]
                lassign [crossing $block $gm_over_id $what] index fraction
                set last [expr {min($index + 1, [llength $block] - 1)}]
                set low [lindex $block $index $position]
                set high [lindex $block $last $position]
                set weight [expr {$length_weight * $drain_weight * $body_weight}]
                set sum [expr {$sum + $weight * ($low + $fraction * ($high - $low))}]
            }
        }
    }
    return $sum
}

# The kit draws each device's mismatch divided by sqrt(l*w*mult), so the table keeps
# sigma times sqrt(L * width) and a lookup divides by the asked area.
proc floz::gmid::sigma_vgs {device l gm_over_id w m} {
    set table [load $device tt mismatch]
    set path [dict get $table path]
    foreach {key value} [list gm/ID $gm_over_id W $w M $m] {
        if {![string is double -strict $value] || $value <= 0} {
            floz::fail "$path: $key '$value' must be a positive number"
        }
    }
    set names [dict get $table names]
    set groups [groups $table gm_over_id]
    set lengths [dict keys $groups]
    lassign [bracket $lengths $l l $path] il fl
    set table_width [lindex [header_list [dict get $table header] width $path] 0]
    set values {}
    foreach jl [list $il [expr {min($il + 1, [llength $lengths] - 1)}]] {
        set length [lindex $lengths $jl]
        set points {}
        set products {}
        foreach row [dict get $groups $length] {
            lappend points [lindex $row [lsearch $names gm_over_id]]
            lappend products [expr {[lindex $row [lsearch $names sigma_mv]] * sqrt($length * $table_width)}]
        }
        lassign [bracket $points $gm_over_id gm/ID "$path at L $length"] index fraction
        set last [expr {min($index + 1, [llength $points] - 1)}]
        set low [lindex $products $index]
        set high [lindex $products $last]
        lappend values [expr {$low + $fraction * ($high - $low)}]
    }
    lassign $values low high
    set product [expr {$low + $fl * ($high - $low)}]
    return [expr {1e-3 * $product / sqrt($l * $w * $m)}]
}

# The gate-drain diagonal (a diode-connected device) where gm/id falls through TARGET at VSB 0
proc floz::gmid::diode_point {device corner l target} {
    set table [load $device $corner sweep]
    set vds_first [lindex [dict get $table grid vds] 0]
    set voltages {}
    set nodes {}
    foreach vgs [dict get $table grid vgs] {
        if {$vgs < $vds_first} {
            continue
        }
        set point [point $device $corner $l $vgs 0 $vgs]
        lappend voltages $vgs
        lappend nodes [list [dict get $point gm] [dict get $point id]]
    }
    set what "[dict get $table path] diode at L $l"
    lassign [crossing $nodes $target $what logarithmic] index fraction
    set low [lindex $voltages $index]
    set high [lindex $voltages [expr {min($index + 1, [llength $voltages] - 1)}]]
    for {set step 0} {$step < 50 && $high - $low > 1e-7} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [point $device $corner $l $middle 0 $middle] gm_over_id] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {($low + $high) / 2.0}]
    return [point $device $corner $l $vgs 0 $vgs]
}

# Channel conductance id/vds in S/um at the switch table's VDS, interpolated in its logarithm
proc floz::gmid::switch_conductance {device corner vgs vsb} {
    variable switch_floor
    set table [load $device $corner switch]
    set path [dict get $table path]
    set what "$path at VGS $vgs, VSB $vsb"
    set position [expr {[lsearch [dict get $table names] conductance] - [llength [dict get $table keys]]}]
    set stride [lindex [dict get $table strides] 0]
    set body_nodes [nodes [dict get $table grid vsb] $vsb vsb $what]
    set gate_nodes [nodes [dict get $table grid vgs] $vgs vgs $what]
    set logarithm 0.0
    foreach body_node $body_nodes {
        lassign $body_node body_index body_weight
        foreach gate_node $gate_nodes {
            lassign $gate_node gate_index gate_weight
            set value [lindex [row_values $table [expr {$body_index * $stride + $gate_index}]] $position]
            set logarithm [expr {$logarithm + $body_weight * $gate_weight * log(max($value, $switch_floor))}]
        }
    }
    return [expr {exp($logarithm)}]
}

# Drain junction of one drain in F per um of finger width, linear in finger width and reverse bias.
# COLUMN gate_edge gives the gate-edge sidewall instead, which the junction column leaves out.
proc floz::gmid::junction {device corner finger reverse {column junction}} {
    variable junction_columns
    set table [load $device $corner junction]
    set path [dict get $table path]
    set position [lsearch -exact $junction_columns $column]
    if {$position < 0} {
        floz::fail "$path: no junction column '$column' ([join $junction_columns { or }])"
    }
    set what "$path at finger $finger um, reverse $reverse V"
    set stride [lindex [dict get $table strides] 0]
    set sum 0.0
    foreach finger_node [nodes [dict get $table grid finger] $finger finger $what] {
        lassign $finger_node finger_index finger_weight
        foreach bias_node [nodes [dict get $table grid reverse] $reverse reverse $what] {
            lassign $bias_node bias_index bias_weight
            set row [expr {$finger_index * $stride + $bias_index}]
            set value [lindex [row_values $table $row] $position]
            if {$value <= 0} {
                floz::fail "$path: line [expr {[dict get $table first] + $row + 1}]: $column $value is not positive"
            }
            set sum [expr {$sum + $finger_weight * $bias_weight * $value}]
        }
    }
    return $sum
}

# Decks

proc floz::gmid::sign {device} {
    return [expr {[string match pfet* $device] ? -1 : 1}]
}

proc floz::gmid::sweep_deck {device corner} {
    variable width
    variable lengths
    variable vds_grid
    variable vsb_grid
    set instances {}
    set groups {}
    foreach l $lengths li [indices $lengths] {
        foreach di [indices $vds_grid] {
            set group {}
            foreach bi [indices $vsb_grid] {
                lappend instances ${li}_${di}_$bi $width $l $di $bi
                lappend group ${li}_${di}_$bi
            }
            lappend groups $group
        }
    }
    return [grid_deck "floz table $device $corner sweep" $device $corner $vds_grid $vsb_grid \
        $instances $groups sweep]
}

# One deck per length: every finger width at every VDS and VSB of the width grid
proc floz::gmid::width_deck {device corner li} {
    variable lengths
    variable width_vds_grid
    variable width_vsb_grid
    variable finger_widths
    set l [lindex $lengths $li]
    set instances {}
    set groups {}
    foreach w $finger_widths wi [indices $finger_widths] {
        set group {}
        foreach di [indices $width_vds_grid] {
            foreach bi [indices $width_vsb_grid] {
                lappend instances ${wi}_${di}_$bi $w $l $di $bi
                lappend group ${wi}_${di}_$bi
            }
        }
        lappend groups $group
    }
    return [grid_deck "floz table $device $corner width, L $l" $device $corner $width_vds_grid \
        $width_vsb_grid $instances $groups width]
}

# A DC sweep of VGS over devices that share the gate, each on its own drain and body source. The
# instances are suffix, width, length, VDS index and VSB index; each group of suffixes is one save
# line. The data go to NAME.dat and the deck prints NAME_points.
proc floz::gmid::grid_deck {title device corner vds_grid vsb_grid instances groups name} {
    variable temp
    variable vgs_step
    variable vgs_steps
    set sign [sign $device]
    set model [model $device]
    set lines [list $title]
    lappend lines [string trimright [floz::ngspice::header $corner $temp] \n] "vg g 0 0"
    foreach vds $vds_grid index [indices $vds_grid] {
        lappend lines "vd$index d$index 0 [expr {$sign * $vds}]"
    }
    foreach vsb $vsb_grid index [indices $vsb_grid] {
        lappend lines "vb$index b$index 0 [expr {-$sign * $vsb}]"
    }
    foreach {suffix w l di bi} $instances {
        lappend lines "x$suffix d$di g 0 b$bi $model w=$w l=$l nf=1"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    foreach group $groups {
        set vectors {}
        foreach suffix $group {
            lappend vectors {*}[instance_vectors $device $suffix]
        }
        lappend lines "save [join $vectors { }]"
    }
    lappend lines [format "dc vg 0 %.6g %.6g" [expr {$sign * $vgs_step * $vgs_steps}] [expr {$sign * $vgs_step}]]
    # wrdata takes seconds to look up thousands of named vectors, so the whole plot is written
    lappend lines "wrdata $name.dat all"
    lappend lines "let ${name}_points = length([lindex [instance_vectors $device 0_0_0] 0])" \
        "print ${name}_points" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc floz::gmid::saved {} {
    return {id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo}
}

proc floz::gmid::instance_vectors {device suffix} {
    set vectors {}
    foreach name [saved] {
        lappend vectors "@m.x$suffix.m[model $device]\[$name\]"
    }
    return $vectors
}

# Per micron of width W and as magnitudes. The capacitances include the overlap parts, and cdd
# holds no junction, because that depends on the drain area of the layout.
proc floz::gmid::per_width {values w} {
    lassign $values id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo
    set w [expr {double($w)}]
    return [list \
        [expr {abs($id) / $w}] [expr {abs($gm) / $w}] [expr {abs($gds) / $w}] [expr {abs($gmbs) / $w}] \
        [expr {abs($vth)}] [expr {abs($vdsat)}] \
        [expr {($cgg + $cgso + $cgdo) / $w}] [expr {(-$cgs + $cgso) / $w}] \
        [expr {(-$cgd + $cgdo) / $w}] [expr {($cdd + $cgdo) / $w}]]
}

# Ratios to the reference width, and differences for vth and vdsat
proc floz::gmid::correction {values reference} {
    variable columns
    variable shifted
    set result {}
    foreach name $columns value $values base $reference {
        if {$name in $shifted} {
            lappend result [expr {$value - $base}]
        } elseif {$base != 0} {
            lappend result [expr {$value / $base}]
        } elseif {$value == 0} {
            lappend result 1.0
        } else {
            floz::fail "$name is zero at the reference width but not at this one"
        }
    }
    return $result
}

proc floz::gmid::format_row {values} {
    return [format [join [lrepeat [llength $values] %.7g] \t] {*}$values]
}

# Rows of a deck's wrdata file, checked against the VGS grid, and the column of each vector
proc floz::gmid::sweep_rows {device path positions_variable} {
    upvar 1 $positions_variable column
    set sign [sign $device]
    set vgs_grid [vgs_grid]
    set rows [floz::ngspice::read_wrdata $path names]
    if {[llength $rows] != [llength $vgs_grid]} {
        floz::fail "$path: [llength $rows] rows, expected [llength $vgs_grid]"
    }
    foreach row $rows vgs $vgs_grid {
        if {abs($sign * [lindex $row 0] - $vgs) > 1e-6} {
            floz::fail "$path: sweep value [lindex $row 0] where VGS $vgs was expected"
        }
    }
    set index 0
    foreach name $names {
        set column($name) $index
        incr index
    }
    return $rows
}

proc floz::gmid::positions {device suffix path positions_variable} {
    upvar 1 $positions_variable column
    set positions {}
    foreach vector [instance_vectors $device $suffix] {
        if {![info exists column($vector)]} {
            floz::fail "$path: vector $vector missing"
        }
        lappend positions $column($vector)
    }
    return $positions
}

proc floz::gmid::picked {row positions} {
    return [lmap position $positions {lindex $row $position}]
}

proc floz::gmid::sweep_text {device corner folder header} {
    variable columns
    variable width
    variable lengths
    variable vds_grid
    variable vsb_grid
    set path [file join $folder sweep.dat]
    set rows [sweep_rows $device $path column]
    set vgs_grid [vgs_grid]
    set pattern [join [lrepeat [llength $columns] %.7g] \t]

    set lines $header
    lappend lines "# per micron of width: id in A, gm gds gmbs in S, cgg cgs cgd cdd in F, vth vdsat in V"
    lappend lines "# pfet rows hold magnitudes (VSG, VSD, VBS, |id|)"
    lappend lines "# cgg, cgs and cgd include the overlap capacitance, cdd is the intrinsic part plus the cgd overlap"
    lappend lines [join [column_names sweep] \t]
    foreach l $lengths li [indices $lengths] {
        foreach vds $vds_grid di [indices $vds_grid] {
            foreach vsb $vsb_grid bi [indices $vsb_grid] {
                set positions [positions $device ${li}_${di}_$bi $path column]
                foreach row $rows vgs $vgs_grid {
                    lappend lines "$l\t$vds\t$vsb\t$vgs\t[format $pattern {*}[per_width [picked $row $positions] $width]]"
                }
            }
        }
    }
    return "[join $lines \n]\n"
}

proc floz::gmid::width_text {device corner header} {
    variable columns
    variable width
    variable lengths
    variable width_vds_grid
    variable width_vsb_grid
    variable finger_widths
    set reference [lsearch -exact $finger_widths $width]
    if {$reference < 0} {
        floz::fail "width table: the reference width $width is not among the finger widths $finger_widths"
    }
    set vgs_grid [vgs_grid]
    set pattern [join [lrepeat [llength $columns] %.7g] \t]

    set lines $header
    lappend lines "# per-micron values at finger width w over those at the reference width, at equal bias"
    lappend lines "# vth and vdsat hold the difference in V instead of a ratio"
    lappend lines [join [column_names width] \t]
    foreach l $lengths li [indices $lengths] {
        set path [file join [run_folder $device $corner width_$li] width.dat]
        unset -nocomplain column
        set rows [sweep_rows $device $path column]
        foreach vds $width_vds_grid di [indices $width_vds_grid] {
            foreach vsb $width_vsb_grid bi [indices $width_vsb_grid] {
                set positions [positions $device ${reference}_${di}_$bi $path column]
                set bases [lmap row $rows {per_width [picked $row $positions] $width}]
                foreach w $finger_widths wi [indices $finger_widths] {
                    set positions [positions $device ${wi}_${di}_$bi $path column]
                    foreach row $rows vgs $vgs_grid base $bases {
                        set values [per_width [picked $row $positions] $w]
                        if {[catch {correction $values $base} ratios]} {
                            floz::fail "$path: L $l, VDS $vds, VSB $vsb, W $w, VGS $vgs: $ratios"
                        }
                        lappend lines "$l\t$vds\t$vsb\t$w\t$vgs\t[format $pattern {*}$ratios]"
                    }
                }
            }
        }
    }
    return "[join $lines \n]\n"
}

# Devices by L, VDS and VSB index, as l_vds_vsb
proc floz::gmid::noise_suffixes {} {
    variable lengths
    variable noise_vds_grid
    variable noise_vsb_grid
    set suffixes {}
    foreach li [indices $lengths] {
        foreach di [indices $noise_vds_grid] {
            foreach bi [indices $noise_vsb_grid] {
                lappend suffixes ${li}_${di}_$bi
            }
        }
    }
    return $suffixes
}

# One noise analysis a VGS step covers every device. Each drain current passes its own ammeter,
# and noiseless H sources in series add them up at o. The analysis reports each device's part of
# that sum, which is its own drain current noise, because nothing else couples the devices.
proc floz::gmid::noise_deck {device corner} {
    variable temp
    variable width
    variable lengths
    variable noise_vds_grid
    variable noise_vsb_grid
    variable noise_frequency
    set sign [sign $device]
    set model [model $device]
    set lines [list "floz table $device $corner noise"]
    lappend lines [string trimright [floz::ngspice::header $corner $temp] \n] "vg g 0 dc 0 ac 1"
    foreach vds $noise_vds_grid di [indices $noise_vds_grid] {
        lappend lines "vd$di dd$di 0 [expr {$sign * $vds}]"
    }
    foreach vsb $noise_vsb_grid bi [indices $noise_vsb_grid] {
        lappend lines "vb$bi b$bi 0 [expr {-$sign * $vsb}]"
    }
    set suffixes [noise_suffixes]
    set top o
    foreach suffix $suffixes index [indices $suffixes] {
        lassign [split $suffix _] li di bi
        set bottom [expr {$index == [llength $suffixes] - 1 ? 0 : "s$index"}]
        lappend lines "vam$suffix dd$di d$suffix 0" \
            "x$suffix d$suffix g 0 b$bi $model w=$width l=[lindex $lengths $li] nf=1" \
            "h$suffix $top $bottom vam$suffix 1"
        set top $bottom
    }

    # Saved id and gm land in the noise plot, where echo reads them as fast as the noise. Asked from
    # the devices, each value took about 0.5 ms here, because a lookup searches every model bin.
    lappend lines ".control" "set num_threads=1" "save all"
    foreach li [indices $lengths] {
        set vectors {}
        foreach suffix [lsearch -all -inline -glob $suffixes ${li}_*] {
            lappend vectors "@m.x$suffix.m$model\[id\]" "@m.x$suffix.m$model\[gm\]"
        }
        lappend lines "save [join $vectors { }]"
    }
    foreach vgs [noise_vgs_grid] vi [indices [noise_vgs_grid]] {
        lappend lines "alter vg dc = [expr {$sign * $vgs}]" \
            "noise v(o) vg lin 1 $noise_frequency $noise_frequency 1"
        foreach suffix $suffixes {
            set inner "m.x$suffix.m$model"
            set point ${suffix}_$vi
            lappend lines "echo total_$point = \$&onoise.$inner" "echo flicker_$point = \$&onoise.$inner.1overf" \
                "echo id_$point = \$&@$inner\[id\]" "echo gm_$point = \$&@$inner\[gm\]"
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# gamma counts every white source of the device. Flicker noise is not negligible at 100 MHz
# for the short nfet, so the part that the noise analysis reports is taken out and its share kept.
proc floz::gmid::noise_text {figures header} {
    variable temp
    variable width
    variable lengths
    variable noise_vds_grid
    variable noise_vsb_grid
    variable boltzmann
    set kelvin [expr {$temp + 273.15}]
    set lines $header
    lappend lines "# per micron of width: id in A, gm in S, and gamma = (S_id - S_flicker) / (4 k T gm)"
    lappend lines "# flicker_share is S_flicker / S_id at the table frequency"
    lappend lines "# pfet rows hold magnitudes (VSG, VSD, VBS, |id|)"
    lappend lines [join [column_names noise] \t]
    foreach suffix [noise_suffixes] {
        lassign [split $suffix _] li di bi
        set l [lindex $lengths $li]
        set vds [lindex $noise_vds_grid $di]
        set vsb [lindex $noise_vsb_grid $bi]
        foreach vgs [noise_vgs_grid] vi [indices [noise_vgs_grid]] {
            set point ${suffix}_$vi
            set total [expr {[dict get $figures total_$point] ** 2}]
            set flicker [expr {[dict get $figures flicker_$point] ** 2}]
            set id [expr {abs([dict get $figures id_$point])}]
            set gm [expr {abs([dict get $figures gm_$point])}]
            set where "L $l, VDS $vds, VSB $vsb, VGS $vgs"
            if {$gm <= 0 || $total <= 0} {
                floz::fail "noise table: no gm or noise at $where"
            }
            if {$flicker >= $total} {
                floz::fail "noise table: the white noise is not above zero at $where"
            }
            set gamma [expr {($total - $flicker) / (4.0 * $boltzmann * $kelvin * $gm)}]
            set values [list [expr {$id / $width}] [expr {$gm / $width}] $gamma [expr {$flicker / $total}]]
            lappend lines "$l\t$vds\t$vsb\t$vgs\t[format_row $values]"
        }
    }
    return "[join $lines \n]\n"
}

proc floz::gmid::noise_expect {} {
    set names {}
    foreach suffix [noise_suffixes] {
        foreach vi [indices [noise_vgs_grid]] {
            lappend names total_${suffix}_$vi flicker_${suffix}_$vi id_${suffix}_$vi gm_${suffix}_$vi
        }
    }
    return $names
}

# One device a VSB on a shared gate and drain, with VGS swept from 0 to 3.3 V
proc floz::gmid::switch_deck {device corner} {
    variable temp
    variable switch_width
    variable switch_length
    variable switch_vds
    variable switch_step
    variable switch_steps
    set sign [sign $device]
    set model [model $device]
    set lines [list "floz table $device $corner switch"]
    lappend lines [string trimright [floz::ngspice::header $corner $temp] \n] "vg g 0 0" \
        "vd d 0 [expr {$sign * $switch_vds}]"
    set saves {}
    foreach vsb [switch_grid] index [indices [switch_grid]] {
        lappend lines "vb$index b$index 0 [expr {-$sign * $vsb}]" \
            "x$index d g 0 b$index $model w=$switch_width l=$switch_length nf=1"
        lappend saves "save [join [switch_vectors $device $index] { }]"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$saves \
        [format "dc vg 0 %.6g %.6g" [expr {$sign * $switch_step * $switch_steps}] [expr {$sign * $switch_step}]] \
        "wrdata switch.dat all" \
        "let switch_points = length([lindex [switch_vectors $device 0] 0])" "print switch_points" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc floz::gmid::switch_vectors {device index} {
    set inner "@m.x$index.m[model $device]"
    return [list "$inner\[id\]" "$inner\[gds\]"]
}

# ngspice reports id as positive for both device types when they conduct from drain to source in
# their own sense, so the pfet's id is stored as reported. A zero or negative id is kept as it is
# and left to the lookup's floor.
proc floz::gmid::switch_text {device corner folder header} {
    variable switch_width
    variable switch_vds
    set sign [sign $device]
    set grid [switch_grid]
    set path [file join $folder switch.dat]
    set rows [floz::ngspice::read_wrdata $path names]
    if {[llength $rows] != [llength $grid]} {
        floz::fail "$path: [llength $rows] rows, expected [llength $grid]"
    }
    foreach row $rows vgs $grid {
        if {abs($sign * [lindex $row 0] - $vgs) > 1e-6} {
            floz::fail "$path: sweep value [lindex $row 0] where VGS $vgs was expected"
        }
    }

    set lines $header
    lappend lines "# per micron of width at VDS $switch_vds V: id in A, conductance = id / vds and gds in S"
    lappend lines "# pfet rows hold magnitudes (VSG, VBS, VSD)"
    lappend lines [join [column_names switch] \t]
    foreach vsb $grid index [indices $grid] {
        set positions {}
        foreach vector [switch_vectors $device $index] {
            set position [lsearch -exact $names $vector]
            if {$position < 0} {
                floz::fail "$path: vector $vector missing"
            }
            lappend positions $position
        }
        lassign $positions id_position gds_position
        foreach row $rows vgs $grid {
            set id [expr {[lindex $row $id_position] / double($switch_width)}]
            set gds [expr {[lindex $row $gds_position] / double($switch_width)}]
            lappend lines "$vsb\t$vgs\t[format_row [list $id [expr {$id / $switch_vds}] $gds]]"
        }
    }
    return "[join $lines \n]\n"
}

# Two devices a finger width and reverse bias, one with the drain's AD and PD and one bare, each on
# its own drain source. Source, gate and body sit at 0 V, so the channel is off and the source
# junction, with AS = PS = 0 in both, carries no drain current.
# The bare device gets PD = w rather than 0. The cards use permod 1, where the sidewall length is PD
# less the gate edge, so PD = 0 gives a negative sidewall that BSIM4 adds in whenever the junction
# voltage comes out exactly zero or forward. That made the nfet's 1 um row at 0 V read 23 % high here.
proc floz::gmid::junction_deck {device corner} {
    variable temp
    variable junction_length
    variable junction_fingers
    variable junction_diffusion
    variable junction_frequency
    set sign [sign $device]
    set model [model $device]
    set lines [list "floz table $device $corner junction"]
    lappend lines [string trimright [floz::ngspice::header $corner $temp] \n] "vg g 0 0"
    set suffixes {}
    foreach finger $junction_fingers fi [indices $junction_fingers] {
        set area [format %.6g [expr {$finger * $junction_diffusion}]]
        set perimeter [format %.6g [expr {2 * ($finger + $junction_diffusion)}]]
        foreach reverse [junction_grid] ri [indices [junction_grid]] {
            foreach form {with bare} geometry [list "ad=$area pd=$perimeter" "ad=0 pd=$finger"] {
                set suffix ${form}_${fi}_$ri
                lappend suffixes $suffix
                lappend lines "vd$suffix d$suffix 0 dc [expr {$sign * $reverse}] ac 1" \
                    "x$suffix d$suffix g 0 0 $model w=$finger l=$junction_length nf=1 $geometry as=0 ps=0"
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach suffix $suffixes {
        lappend lines "let capbd_$suffix = @m.x$suffix.m$model\[capbd\]" "print capbd_$suffix"
    }
    lappend lines "ac lin 1 $junction_frequency $junction_frequency"
    foreach suffix $suffixes {
        lappend lines "let cap_$suffix = -imag(i(vd$suffix)) / (2 * pi * $junction_frequency)" \
            "let loss_$suffix = abs(real(i(vd$suffix))) / abs(imag(i(vd$suffix)))" \
            "print cap_$suffix" "print loss_$suffix"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc floz::gmid::junction_expect {} {
    variable junction_fingers
    set names {}
    foreach fi [indices $junction_fingers] {
        foreach ri [indices [junction_grid]] {
            foreach form {with bare} {
                lappend names capbd_${form}_${fi}_$ri cap_${form}_${fi}_$ri loss_${form}_${fi}_$ri
            }
        }
    }
    return $names
}

# The junction column is the AC difference. The op's capbd difference must agree with it, which
# shows that the AC current saw nothing but the junction. The bare device's capbd is not zero, because
# the cards give every drain a gate-edge sidewall whatever AD and PD say, and the sweep tables' cdd
# holds none of it either.
proc floz::gmid::junction_text {figures header} {
    variable junction_fingers
    variable junction_diffusion
    variable junction_frequency
    variable junction_agreement
    variable junction_loss
    foreach name [junction_expect] {
        if {![dict exists $figures $name]} {
            floz::fail "junction table: figure $name missing"
        }
    }

    set lines $header
    lappend lines "# per um of finger width in F, for one drain of AD = w * $junction_diffusion um2 and PD = 2 (w + $junction_diffusion) um"
    lappend lines "# junction is the drain capacitance at $junction_frequency Hz with AD and PD less that with AD = 0 and PD = w"
    lappend lines "# gate_edge is capbd of the latter, the gate-edge sidewall that every drain has and junction leaves out"
    lappend lines "# AS = PS = 0, source, gate and body at 0 V, and reverse is VDB for the nfet and VBD for the pfet"
    lappend lines [join [column_names junction] \t]
    foreach finger $junction_fingers fi [indices $junction_fingers] {
        foreach reverse [junction_grid] ri [indices [junction_grid]] {
            set where "finger $finger um, reverse $reverse V"
            foreach form {with bare} {
                set loss [dict get $figures loss_${form}_${fi}_$ri]
                if {!($loss <= $junction_loss)} {
                    floz::fail "junction table: at $where the drain current of the $form device is not\
                        capacitive (real over imaginary part $loss)"
                }
            }
            set ac [expr {[dict get $figures cap_with_${fi}_$ri] - [dict get $figures cap_bare_${fi}_$ri]}]
            set op [expr {[dict get $figures capbd_with_${fi}_$ri] - [dict get $figures capbd_bare_${fi}_$ri]}]
            set edge [dict get $figures capbd_bare_${fi}_$ri]
            if {!($ac > 0) || !($edge > 0)} {
                floz::fail [format "junction table: at %s the junction (%.4g F) or the gate edge (%.4g F) is not positive" \
                    $where $ac $edge]
            }
            if {!(abs($ac - $op) <= $junction_agreement * $ac)} {
                floz::fail [format "junction table: at %s the AC difference %.4g F and the capbd difference %.4g F\
                    disagree" $where $ac $op]
            }
            set values [list [expr {$ac / $finger}] [expr {$edge / $finger}]]
            lappend lines "$finger\t$reverse\t[format_row $values]"
        }
    }
    return "[join $lines \n]\n"
}

# Forced currents of the mismatch pairs: the tt table's diode point at each gm/ID, or nothing
proc floz::gmid::mismatch_plan {device} {
    variable lengths
    variable mismatch_points
    variable width
    set plan [dict create]
    foreach l $lengths {
        foreach target $mismatch_points {
            try {
                set point [diode_point $device tt $l $target]
            } trap {FLOZ} {message} {
                if {[regexp {is (above the largest|below the smallest) value} $message]} {
                    continue
                }
                return -code error -errorcode FLOZ $message
            }
            dict set plan $l $target [dict create id [expr {$width * [dict get $point id]}] \
                vgs [dict get $point vgs]]
        }
    }
    return $plan
}

proc floz::gmid::mismatch_deck {device group seed plan} {
    variable temp
    variable width
    variable lengths
    variable mismatch_points
    variable mismatch_pairs
    set sign [sign $device]
    set model [model $device]
    set lines [list "floz table $device tt mismatch, L $group"]
    lappend lines [string trimright [floz::ngspice::header tt $temp -seed $seed -mismatch 1] \n]
    foreach l $group {
        set li [lsearch $lengths $l]
        lappend lines "vc$li c$li 0 0"
        for {set k 0} {$k < 2 * $mismatch_pairs} {incr k} {
            if {$sign > 0} {
                lappend lines "g${li}_$k 0 d${li}_$k c$li 0 1"
            } else {
                lappend lines "g${li}_$k d${li}_$k 0 c$li 0 1"
            }
            lappend lines "x${li}_$k d${li}_$k d${li}_$k 0 0 $model w=$width l=$l nf=1"
        }
    }
    lappend lines ".control" "set num_threads=1"
    set expect {}
    foreach target $mismatch_points pi [indices $mismatch_points] {
        set printed {}
        foreach l $group {
            set li [lsearch $lengths $l]
            # a length that cannot reach this gm/ID keeps a current it can carry and is not printed
            if {[dict exists $plan $l $target]} {
                set current [dict get $plan $l $target id]
                lappend printed $li
            } elseif {[dict exists $plan $l]} {
                set current [dict get [lindex [dict values [dict get $plan $l]] 0] id]
            } else {
                set current 1e-6
            }
            lappend lines "alter vc$li dc = [format %.9g $current]"
        }
        if {[llength $printed] == 0} {
            continue
        }
        lappend lines "op"
        foreach li $printed {
            for {set k 0} {$k < 2 * $mismatch_pairs} {incr k} {
                set name vgs_${li}_${pi}_$k
                lappend lines "let $name = [expr {$sign}]*v(d${li}_$k)" "print $name"
                lappend expect $name
            }
        }
    }
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $expect]
}

proc floz::gmid::mismatch_text {device plan figures header} {
    variable lengths
    variable mismatch_points
    variable mismatch_pairs
    set lines $header
    lappend lines "# id is the forced current in A at the table width, and vgs_table the tt table's diode VGS there"
    lappend lines "# sigma_mv is the sample standard deviation of the VGS difference over the pairs"
    lappend lines [join [column_names mismatch] \t]
    foreach l $lengths li [indices $lengths] {
        foreach target $mismatch_points pi [indices $mismatch_points] {
            if {![dict exists $plan $l $target]} {
                continue
            }
            set differences {}
            set sum 0.0
            for {set k 0} {$k < $mismatch_pairs} {incr k} {
                set a [dict get $figures vgs_${li}_${pi}_[expr {2 * $k}]]
                set b [dict get $figures vgs_${li}_${pi}_[expr {2 * $k + 1}]]
                lappend differences [expr {$a - $b}]
                set sum [expr {$sum + $a + $b}]
            }
            set mean_vgs [expr {$sum / (2.0 * $mismatch_pairs)}]
            set values [list [dict get $plan $l $target id] [dict get $plan $l $target vgs] $mean_vgs \
                [expr {1e3 * [sample_deviation $differences]}]]
            lappend lines "$l\t$target\t[format_row $values]\t$mismatch_pairs"
        }
    }
    return "[join $lines \n]\n"
}

proc floz::gmid::sample_deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        floz::fail "sample deviation needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Building

proc floz::gmid::store {path text} {
    variable tables
    floz::write_atomic $path $text
    unset -nocomplain tables($path)
}

# Writes sweep and width tables from their run folders, each in its own tclsh, because turning
# the wrdata numbers into table rows takes Tcl about as long as ngspice took to run the decks.
# WORK holds pairs of a text command and the table it writes.
proc floz::gmid::write_tables {work parallel} {
    variable tables
    variable writers
    variable writers_done
    array unset writers
    set writers_done 0
    set pending $work
    set running 0
    set failures {}
    while {[llength $pending] > 0 || $running > 0} {
        while {[llength $pending] > 0 && $running < $parallel} {
            set pending [lassign $pending command path]
            set script ""
            foreach part {util ngspice gmid} {
                append script [list source [file join $floz::root lib floz $part.tcl]] \n
            }
            append script [list set floz::root $floz::root] \n [list set path $path] \n \
                [list set command $command] {
                    if {[catch {floz::gmid::store $path [{*}$command]} message]} {
                        puts stderr $message
                        exit 1
                    }
                }
            unset -nocomplain tables($path)
            if {[catch {open |[list [info nameofexecutable] << $script 2>@1] r} channel]} {
                lappend failures "$path: cannot start tclsh: $channel"
                continue
            }
            fconfigure $channel -blocking 0
            set writers($channel) [list $path ""]
            fileevent $channel readable [list floz::gmid::writer_output $channel]
            incr running
        }
        if {$running > 0} {
            vwait [namespace current]::writers_done
            foreach channel [array names writers] {
                lassign $writers($channel) path output status
                if {$status eq ""} {
                    continue
                }
                unset writers($channel)
                incr running -1
                if {$status ne "0" || $output ne ""} {
                    set first [lindex [split [string trim $output] \n] 0]
                    lappend failures "$path: [expr {$first eq "" ? "tclsh exited with $status" : $first}]"
                }
            }
        }
    }
    if {[llength $failures] > 0} {
        floz::fail [lindex $failures 0]
    }
}

proc floz::gmid::writer_output {channel} {
    variable writers
    variable writers_done
    lassign $writers($channel) path output
    append output [read $channel]
    if {![eof $channel]} {
        set writers($channel) [list $path $output]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set writers($channel) [list $path $output $status]
    incr writers_done
}

proc floz::gmid::build_all {} {
    variable devices
    variable corners
    variable lengths
    variable mismatch_groups
    set parallel [cpu_count]

    # one plan a table file, and should two plans share a file, the later corner keeps it
    set sums [dict create]
    foreach corner $corners {
        dict set sums $corner [checksums [floz::ngspice::model_files $corner]]
    }
    set plans [dict create]
    foreach device $devices {
        foreach corner $corners {
            foreach kind {sweep width noise switch junction} {
                dict set plans [table_file $device $corner $kind] [list $device $corner $kind]
            }
        }
        dict set plans [table_file $device tt mismatch] [list $device tt mismatch]
    }

    # decisions
    set stale {}
    dict for {path plan} $plans {
        lassign $plan device corner kind
        set expected [expected_header $device $corner $kind [dict get $sums $corner]]
        if {[rebuild_reason $path $expected $kind] ne ""} {
            lappend stale $path
        }
    }

    # sweep, width, noise, switch and junction decks, the width table in one deck a length
    set runs {}
    set paths {}
    foreach path $stale {
        lassign [dict get $plans $path] device corner kind
        switch -- $kind {
            sweep {
                lappend runs [list [sweep_deck $device $corner] [run_folder $device $corner sweep] sweep_points]
                lappend paths $path
            }
            width {
                foreach li [indices $lengths] {
                    lappend runs [list [width_deck $device $corner $li] [run_folder $device $corner width_$li] \
                        width_points]
                    lappend paths $path
                }
            }
            noise {
                lappend runs [list [noise_deck $device $corner] [run_folder $device $corner noise] [noise_expect]]
                lappend paths $path
            }
            switch {
                lappend runs [list [switch_deck $device $corner] [run_folder $device $corner switch] switch_points]
                lappend paths $path
            }
            junction {
                lappend runs [list [junction_deck $device $corner] [run_folder $device $corner junction] \
                    [junction_expect]]
                lappend paths $path
            }
        }
    }
    set seconds [dict create]
    set figures [dict create]
    foreach path $paths result [floz::ngspice::run_many $runs $parallel] {
        dict set seconds $path [expr {[dict_or_empty $seconds $path 0] + [dict get $result seconds]}]
        dict set figures $path [dict get $result figures]
    }
    set writes {}
    dict for {path figure} $figures {
        lassign [dict get $plans $path] device corner kind
        set expected [expected_header $device $corner $kind [dict get $sums $corner]]
        switch -- $kind {
            sweep {
                lappend writes [list floz::gmid::sweep_text $device $corner [run_folder $device $corner sweep] \
                    $expected] $path
            }
            width { lappend writes [list floz::gmid::width_text $device $corner $expected] $path }
            noise { store $path [noise_text $figure $expected] }
            switch {
                store $path [switch_text $device $corner [run_folder $device $corner switch] $expected]
            }
            junction { store $path [junction_text $figure $expected] }
        }
    }
    write_tables $writes $parallel

    # mismatch decks, which take their currents from the tt table
    set runs {}
    set paths {}
    set currents [dict create]
    foreach path $stale {
        lassign [dict get $plans $path] device corner kind
        if {$kind ne "mismatch"} {
            continue
        }
        dict set currents $path [mismatch_plan $device]
        foreach group $mismatch_groups seed [mismatch_seeds $device] index [indices $mismatch_groups] {
            lassign [mismatch_deck $device $group $seed [dict get $currents $path]] deck expect
            lappend runs [list $deck [run_folder $device tt mismatch_$index] $expect]
            lappend paths $path
        }
    }
    set figures [dict create]
    foreach path $paths result [floz::ngspice::run_many $runs $parallel] {
        dict set figures $path [dict merge [dict_or_empty $figures $path] [dict get $result figures]]
        dict set seconds $path [expr {[dict_or_empty $seconds $path 0] + [dict get $result seconds]}]
    }
    dict for {path values} $figures {
        set device [lindex [dict get $plans $path] 0]
        set expected [expected_header $device tt mismatch [dict get $sums tt]]
        store $path [mismatch_text $device [dict get $currents $path] $values $expected]
    }

    dict for {path plan} $plans {
        lassign $plan device corner kind
        switch -- $kind {
            sweep { set name "$device $corner" }
            mismatch { set name "$device mismatch" }
            default { set name "$device $corner $kind" }
        }
        if {[dict exists $seconds $path]} {
            puts [format "table %s: built in %.1f s" $name [dict get $seconds $path]]
        } else {
            puts "table $name: reused"
        }
    }
}

proc floz::gmid::dict_or_empty {values key {empty {}}} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $empty
}
