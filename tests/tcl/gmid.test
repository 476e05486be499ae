package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
foreach part {util ngspice gmid} {
    source [file join $here .. .. lib floz $part.tcl]
}

# Hand-made tables are copied where the lookups look for them, under a scratch root
set scratch [file join [temporaryDirectory] gmid_root]
set saved_root $floz::root

proc install {case device corner kind} {
    set floz::root $::scratch
    set target [floz::gmid::table_file $device $corner $kind]
    file mkdir [file dirname $target]
    file copy -force [file join $::cases $case.tsv] $target
    array unset floz::gmid::tables
    return $target
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected {relative 1e-9}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc restore {} {
    set floz::root $::saved_root
    array unset floz::gmid::tables
}

# Interpolation on tables_sweep: every column is scale * f(li, di, bi, gi) with
# f = 1 + 2 li + 3 di + 5 bi + 7 gi + li gi + li di bi gi over the grid indices. The linear
# columns (vth .. cdd) give f at the point, and gm = 10 id at every node keeps gm/id at 10.
test point-inside {l 0.75, vds 1, vsb 0.25, vgs 0.6: f = 13.825} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.75 1.0 0.25 0.6]
    list [near [dict get $point vth] 1.3825] [near [dict get $point cdd] 5.53e-15] \
        [near [dict get $point gm_over_id] 10.0] [dict get $point vgs]
} -cleanup restore -result {1 1 1 0.6}

test point-corner {the far corner of the grid, f = 38} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 1 1.5 1 1.5]
    list [near [dict get $point id] 38e-6] [near [dict get $point vth] 3.8]
} -cleanup restore -result {1 1}

# id, gm, gds and gmbs follow their logarithm: halfway between 1e-6 and 8e-6 lies sqrt(8)e-6
test point-log-vgs {halfway in vgs at the first corner: id 2.8284271e-6, vth 0.45} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.25]
    list [near [dict get $point id] 2.8284271e-6 1e-7] [near [dict get $point vth] 0.45]
} -cleanup restore -result {1 1}

test point-log-vsb {vsb 0.8 between id 1e-6 and 6e-6: 6^0.8 e-6 = 4.1929627e-6} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    near [dict get [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0.8 0] id] 4.1929627e-6 1e-7
} -cleanup restore -result 1

# tables_sweep_log: id = 1e-6 * 2^li * 3^di * 5^bi * 10^gi, so the lookup gives exactly that
# product at fractional indices li 0.5, di 0.5, bi 0.25, gi 1.2: 5.8052126e-5
test point-log-inside {four fractions at once on a product of powers} -setup {
    install tables_sweep_log nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.75 1.0 0.25 0.6]
    list [near [dict get $point id] 5.8052126e-5 1e-7] [near [dict get $point gm] 5.8052126e-4 1e-7] \
        [near [dict get $point gds] 5.8052126e-6 1e-7] [near [dict get $point gmbs] 1.16104252e-4 1e-7] \
        [near [dict get $point vth] 1.3825] [near [dict get $point gm_over_id] 10.0]
} -cleanup restore -result {1 1 1 1 1 1}

test point-log-zero {an id of 0 at a node: the plain mean, 4e-6, and gm stays logarithmic} -setup {
    install tables_sweep_zero nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.25]
    list [near [dict get $point id] 4e-6] [near [dict get $point gm] 2.8284271e-5 1e-7]
} -cleanup restore -result {1 1}

test point-log-negative {a negative id is refused with its line} -setup {
    install tables_sweep_negative nfet_g5v0d10v5 tt sweep
} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.25}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt.tsv: line 15: id -1e-06 is negative in a table of magnitudes"

test point-keys {every key of a point} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    dict keys [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.25]
} -cleanup restore -result {vgs id gm gds gmbs vth vdsat cgg cgs cgd cdd gm_over_id}

# Just outside each coordinate, on both sides
foreach {name arguments message} {
    l-low {0.499 1 0 1} "l 0.499 is outside the table (0.5 .. 1)"
    l-high {1.001 1 0 1} "l 1.001 is outside the table (0.5 .. 1)"
    vds-low {0.75 0.499 0 1} "vds 0.499 is outside the table (0.5 .. 1.5)"
    vds-high {0.75 1.501 0 1} "vds 1.501 is outside the table (0.5 .. 1.5)"
    vsb-low {0.75 1 -0.001 1} "vsb -0.001 is outside the table (0 .. 1)"
    vsb-high {0.75 1 1.001 1} "vsb 1.001 is outside the table (0 .. 1)"
    vgs-low {0.75 1 0 -0.001} "vgs -0.001 is outside the table (0 .. 1.5)"
    vgs-high {0.75 1 0 1.501} "vgs 1.501 is outside the table (0 .. 1.5)"
} {
    test point-outside-$name "refused: $message" -setup {
        install tables_sweep nfet_g5v0d10v5 tt sweep
    } -body {
        failure [list floz::gmid::point nfet_g5v0d10v5 tt {*}$arguments]
    } -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt.tsv: $message"
}

test point-not-number {a coordinate that is not a number} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 tt 0.75 1 0 high}
} -cleanup restore -match glob -result "*: vgs high is outside the table (0 .. 1.5)"

# Width correction on tables_sweep (reference width 5) with tables_width: at w 2, 5 and 10 the
# id ratio is 4, 1 and 0.5, the cgg ratio 3, 1 and 0.5 and the vth difference 0.06, 0 and -0.03 V.
# The ratios follow 1/w, id in its logarithm, so w 4 lies 1/6 of the way from 5 to 2 and
# w 8 a quarter of the way from 10 to 5. The sweep node at l 0.5, vds 0.5, vsb 0, vgs 0.5
# holds id 8e-6, vth 0.8 and cgg 8e-15.
proc widths {{case tables_width}} {
    install tables_sweep nfet_g5v0d10v5 tt sweep
    install $case nfet_g5v0d10v5 tt width
}

test width-between {w 4: id times 4^(1/6), cgg times 4/3, vth plus 0.01} -setup widths -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 4]
    list [near [dict get $point id] 1.00793684e-5 1e-8] [near [dict get $point cgg] 1.06666667e-14 1e-8] \
        [near [dict get $point vth] 0.81] [near [dict get $point gm_over_id] 10.0]
} -cleanup restore -result {1 1 1 1}

test width-wide {w 8: id times 0.5^0.75, cgg times 0.625, vth minus 0.0225} -setup widths -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 8]
    list [near [dict get $point id] 4.75682846e-6 1e-8] [near [dict get $point cgg] 5e-15] \
        [near [dict get $point vth] 0.7775]
} -cleanup restore -result {1 1 1}

test width-node {w 2 is a node: id times 4, gds times 2} -setup widths -body {
    set point [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 2]
    list [near [dict get $point id] 3.2e-5] [near [dict get $point gds] 1.6e-6]
} -cleanup restore -result {1 1}

test width-reference {the reference width needs no width table} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
} -body {
    list [near [dict get [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 5] id] 8e-6] \
        [near [dict get [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5] id] 8e-6]
} -cleanup restore -result {1 1}

test width-missing {another width without the width table} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
    file delete [floz::gmid::table_file nfet_g5v0d10v5 tt width]
} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 4}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_width.tsv: table missing, run 'floz tables' first"

foreach {name finger message} {
    low 1.99 "w 1.99 is outside the table (2 .. 10)"
    high 10.01 "w 10.01 is outside the table (2 .. 10)"
    word wide "w wide is outside the table (2 .. 10)"
} {
    test width-outside-$name "refused: $message" -setup widths -body {
        failure [list floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 $finger]
    } -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_width.tsv: $message"
}

test width-garbled {a bad cell in the width rows that a lookup reads} -setup {
    widths tables_width_not_number
} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 4}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_width.tsv: line 17: 'x4' is not a number"

test width-other-reference {a width table relative to another width than the sweep's} -setup {
    widths tables_width_reference
} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 4}
} -cleanup restore -match glob -result "*_tt_width.tsv: relative to width 10, while *_tt.tsv holds width 5"

# A patch that points the tt lookups at the ss files in table_file moves the width correction too
test width-file-mapping {the width table comes through table_file} -setup {
    install tables_sweep nfet_g5v0d10v5 tt sweep
    install tables_width nfet_g5v0d10v5 tt width
    install tables_sweep nfet_g5v0d10v5 ss sweep
    install tables_width_other nfet_g5v0d10v5 ss width
    rename floz::gmid::table_file floz::gmid::table_file_kept
    proc floz::gmid::table_file {device corner kind} {
        return [floz::gmid::table_file_kept $device [string map {tt ss} $corner] $kind]
    }
} -body {
    near [dict get [floz::gmid::point nfet_g5v0d10v5 tt 0.5 0.5 0 0.5 2] id] 7.2e-5
} -cleanup {
    rename floz::gmid::table_file {}
    rename floz::gmid::table_file_kept floz::gmid::table_file
    restore
} -result 1

# gm/ID with the width: at w 2 the id ratio is 2 and the gm ratio 1, so the peak table's gm/id
# becomes 10 15 11 6 2.5, and 12.5 lies as far between 15 and 11 as 25 between 30 and 22
test width-gm-over-id {gm/ID 12.5 at w 2} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
    install tables_width_branch nfet_g5v0d10v5 tt width
} -body {
    set point [floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 12.5 2]
    list [format %.6f [dict get $point vgs]] [near [dict get $point gm_over_id] 12.5]
} -cleanup restore -result {0.793920 1}

test width-gm-over-id-above {gm/ID 25 is reached at the reference width only} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
    install tables_width_branch nfet_g5v0d10v5 tt width
} -body {
    list [format %.6f [dict get [floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 25 5] vgs]] \
        [failure {floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 25 2}]
} -cleanup restore -match glob -result "0.793920 {*at L 1, VDS 1, VSB 0, W 2: gm/ID 25 is above the largest value 15 there}"

# Unknown names
test device-unknown {a device of another kit} -body {
    failure {floz::gmid::point nokit tt 0.5 1 0 1}
} -result "unknown device 'nokit' (tables exist for nfet_g5v0d10v5, pfet_g5v0d10v5)"

test corner-unknown {a corner that has no table} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 nokit 0.5 1 0 1}
} -result "unknown corner 'nokit' (tables exist for tt, ss, ff)"

test table-missing {no table yet} -setup {
    set floz::root $scratch
    file delete -force [file join $scratch build tables]
} -body {
    failure {floz::gmid::point nfet_g5v0d10v5 ff 0.5 1 0 1}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_ff.tsv: table missing, run 'floz tables' first"

# Garbled tables, read by a lookup that needs every row
foreach {case message} {
    tables_sweep_no_cdd "*line 13: columns are 'l vds vsb vgs id gm gds gmbs vth vdsat cgg cgs cgd', expected*"
    tables_sweep_not_number "*line 19: 'abc' is not a number"
    tables_sweep_nan "*line 22: 'nan' is not a number"
    tables_sweep_short_row "*line 25: 13 cells, expected 14 separated by tabs"
    tables_sweep_row_missing "*: 31 rows, the sweep needs 32"
} {
    test garbled-$case "refused: $case" -setup {
        install $case nfet_g5v0d10v5 tt sweep
    } -body {
        failure {floz::gmid::point nfet_g5v0d10v5 tt 0.75 1 0.5 1}
    } -cleanup restore -match glob -result $message
}

# Rebuild decision
proc header_of {case} {
    set lines {}
    foreach line [split [floz::read_file [file join $::cases $case.tsv]] \n] {
        if {[string index $line 0] eq "#"} {
            lappend lines $line
        }
    }
    return $lines
}

test rebuild-same {same checksums and sweep: reused} -body {
    floz::gmid::rebuild_reason [file join $cases tables_sweep.tsv] [header_of tables_sweep] sweep
} -cleanup restore -result ""

test rebuild-comment {a differing free comment does not count} -body {
    floz::gmid::rebuild_reason [file join $cases tables_sweep.tsv] \
        [lreplace [header_of tables_sweep] 0 0 "# another comment"] sweep
} -cleanup restore -result ""

test rebuild-checksum {a model checksum differs} -body {
    set expected [lmap line [header_of tables_sweep] {string map {1111111111 2222222222} $line}]
    floz::gmid::rebuild_reason [file join $cases tables_sweep.tsv] $expected sweep
} -cleanup restore -result "model file changed: sky130A/libs.tech/combined/continuous/models_fet.spice"

test rebuild-model-added {a model file the table does not name} -body {
    set expected [linsert [header_of tables_sweep] 3 "# model sky130A/libs.tech/combined/corners/tt.spice [string repeat 3 64]"]
    floz::gmid::rebuild_reason [file join $cases tables_sweep.tsv] $expected sweep
} -cleanup restore -result "model file changed: sky130A/libs.tech/combined/corners/tt.spice"

test rebuild-sweep {the VGS grid differs} -body {
    set expected [lmap line [header_of tables_sweep] {string map {"vgs 0 0.5 1 1.5" "vgs 0 0.5 1 1.5 2"} $line}]
    floz::gmid::rebuild_reason [file join $cases tables_sweep.tsv] $expected sweep
} -cleanup restore -result "header differs: sweep vgs 0 0.5 1 1.5 2"

test rebuild-extra-line {the table names a line that is no longer expected} -body {
    set expected [lsearch -all -inline -not [header_of tables_sweep] "# sweep temp*"]
    floz::gmid::rebuild_reason [file join $cases tables_sweep.tsv] $expected sweep
} -cleanup restore -result "header has an unexpected line: sweep temp 27"

test rebuild-missing {no file} -body {
    floz::gmid::rebuild_reason [file join $cases tables_none.tsv] [header_of tables_sweep] sweep
} -result "missing"

# The decision reads the header and the last row only
foreach {case message} {
    tables_sweep_cut "garbled: *: the last row has vgs 0 where the sweep ends at 1.5"
    tables_sweep_last_garbled "garbled: *: last row: 'abc' is not a number"
    tables_sweep_last_short "garbled: *: last row has 13 cells, expected 14 separated by tabs"
    tables_sweep_no_cdd "garbled: *line 13: columns are 'l vds vsb vgs id gm gds gmbs vth vdsat cgg cgs cgd', expected*"
} {
    test rebuild-$case "rebuilt: $case" -body {
        floz::gmid::rebuild_reason [file join $cases $case.tsv] [header_of tables_sweep] sweep
    } -match glob -result $message
}

test rebuild-inner-nan {a bad row inside is left to the lookup that reads it} -setup {
    install tables_sweep_nan nfet_g5v0d10v5 tt sweep
} -body {
    list [floz::gmid::rebuild_reason [file join $cases tables_sweep_nan.tsv] [header_of tables_sweep_nan] sweep] \
        [failure {floz::gmid::point nfet_g5v0d10v5 tt 0.5 1.5 0 0.25}]
} -cleanup restore -match glob -result "{} {*nfet_g5v0d10v5_tt.tsv: line 22: 'nan' is not a number}"

test rebuild-width-same {a width table with its own header is reused} -body {
    floz::gmid::rebuild_reason [file join $cases tables_width.tsv] [header_of tables_width] width
} -result ""

test rebuild-width-grid {a width table whose finger widths changed} -body {
    set expected [lmap line [header_of tables_width] {string map {"w 2 5 10" "w 2 5 10 20"} $line}]
    floz::gmid::rebuild_reason [file join $cases tables_width.tsv] $expected width
} -result "header differs: sweep w 2 5 10 20"

# gm/ID on the falling branch; gm/id is 30 20 22 12 5 (bump) and 20 30 22 12 5 (peak)
# over VGS 0 0.5 1 1.5 2, with id 1e-9 rising tenfold a step. Between two nodes gm/id is
# log-linear, so gm/ID g between a and b lies at t = ln(g/a) / ln(b/a).
test branch-bump-inside {bump: gm/ID 21 between 22 and 12, t = 0.0767485} -setup {
    install tables_branch_bump nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 21]
    list [format %.6f [dict get $point vgs]] [near [dict get $point gm_over_id] 21.0]
} -cleanup restore -result {1.038374 1}

test branch-bump-above {bump: 25 lies only below the branch, in weak inversion} -setup {
    install tables_branch_bump nfet_g5v0d10v5 tt sweep
} -body {
    failure {floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 25}
} -cleanup restore -match glob -result "*at L 1, VDS 1, VSB 0: gm/ID 25 is above the largest value 22 there"

test branch-bump-end {bump: gm/ID 5 is the last node} -setup {
    install tables_branch_bump nfet_g5v0d10v5 tt sweep
} -body {
    format %.6f [dict get [floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 5] vgs]
} -cleanup restore -result 2.000000

test branch-peak-inside {peak: gm/ID 25 between 30 and 22, t = 0.5878403} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
} -body {
    set point [floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 25]
    list [format %.6f [dict get $point vgs]] [near [dict get $point gm_over_id] 25.0]
} -cleanup restore -result {0.793920 1}

test branch-peak-top {peak: gm/ID 30 is the peak node} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
} -body {
    format %.6f [dict get [floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 30] vgs]
} -cleanup restore -result 0.500000

test branch-peak-above {peak: just above the peak} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
} -body {
    failure {floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 30.01}
} -cleanup restore -match glob -result "*gm/ID 30.01 is above the largest value 30 there"

test branch-peak-below {peak: just below the last node} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
} -body {
    failure {floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1 0 4.99}
} -cleanup restore -match glob -result "*gm/ID 4.99 is below the smallest value 5 there"

test branch-outside {the bias itself outside the table} -setup {
    install tables_branch_peak nfet_g5v0d10v5 tt sweep
} -body {
    failure {floz::gmid::at_gm_over_id nfet_g5v0d10v5 tt 1 1.2 0 20}
} -cleanup restore -match glob -result "*: vds 1.2 is outside the table (1 .. 1)"

# Noise, tables_noise: gm/id 20 10 5 at L 0.5 and VDS 1.65, 20 12 4 at L 0.5 and VDS 0.4, and
# 24 12 6 at L 1. So gm/ID 15 falls at t = 1/11, 1/7 and 3/13 of the first VGS step.
# Gamma at VDS 1.65 and VSB 0 is 0.6 0.8 1 at L 0.5 and 0.7 0.9 1.2 at L 1, the old table's values.
test gamma-short {L 0.5, gm/ID 15: 0.6 + 0.2/11} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15]
} -cleanup restore -result 0.6181818

test gamma-long {L 1, gm/ID 15: 0.7 + 0.2 * 3/13} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 1 15]
} -cleanup restore -result 0.7461538

test gamma-between {L 0.75 is the mean of both} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 0.75 15]
} -cleanup restore -result 0.6821678

test gamma-default {no VDS and VSB is VDS 1.65 and VSB 0} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    list [expr {[floz::gmid::gamma nfet_g5v0d10v5 tt 0.75 15] == [floz::gmid::gamma nfet_g5v0d10v5 tt 0.75 15 1.65 0]}] \
        [expr {[floz::gmid::flicker_share nfet_g5v0d10v5 tt 0.6 12] == [floz::gmid::flicker_share nfet_g5v0d10v5 tt 0.6 12 1.65 0]}]
} -cleanup restore -result {1 1}

test gamma-corner {L 0.5, VDS 0.4, VSB 1 on the grid: 0.9 + 0.4/7} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15 0.4 1]
} -cleanup restore -result 0.9571429

# VDS 1.025 is halfway, VSB 0.25 a quarter of the way:
# 0.5 * (0.75 * 0.6181818 + 0.25 * 0.8181818) + 0.5 * (0.75 * 0.7285714 + 0.25 * 0.9571429)
test gamma-bias {L 0.5, VDS 1.025, VSB 0.25 by hand: 0.7269481} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15 1.025 0.25]
} -cleanup restore -result 0.7269481

# L 1 at the same bias: 0.5 * (0.7961538 + 0.8961538), then the mean with L 0.5
test gamma-all-between {L 0.75, VDS 1.025, VSB 0.25 by hand: 0.7865509} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 0.75 15 1.025 0.25]
} -cleanup restore -result 0.7865509

test flicker-bias {L 0.5, VDS 0.4, VSB 1: 0.3/7} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    format %.7f [floz::gmid::flicker_share nfet_g5v0d10v5 tt 0.5 15 0.4 1]
} -cleanup restore -result 0.0428571

# gm/ID 4.5 lies at t = 0.6 of the second step at VDS 0.4, but below the smallest value at VDS 1.65
test gamma-own-crossing {each grid point takes its own crossing: 0.9 + 0.6 * 0.2} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    list [format %.7f [floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 4.5 0.4 0]] \
        [failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 4.5 1.025 0}]
} -cleanup restore -match glob \
    -result "1.0200000 {*at L 0.5, VDS 1.65, VSB 0: gm/ID 4.5 is below the smallest value 5 there}"

test gamma-above {gm/ID 21 is reached at L 1 only} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.75 21}
} -cleanup restore -match glob -result "*at L 0.5, VDS 1.65, VSB 0: gm/ID 21 is above the largest value 20 there"

test gamma-below {gm/ID 5.5 is reached at L 0.5 only} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.75 5.5}
} -cleanup restore -match glob -result "*at L 1, VDS 1.65, VSB 0: gm/ID 5.5 is below the smallest value 6 there"

test gamma-length {L outside the noise table} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 1.2 15}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: l 1.2 is outside the table (0.5 .. 1)"

test gamma-vds-low {VDS just below the table} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15 0.399 0}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: vds 0.399 is outside the table (0.4 .. 1.65)"

test gamma-vds-high {VDS just above the table} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::flicker_share nfet_g5v0d10v5 tt 0.5 15 1.651 0}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: vds 1.651 is outside the table (0.4 .. 1.65)"

test gamma-vsb-low {VSB just below the table} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15 1 -0.001}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: vsb -0.001 is outside the table (0 .. 1)"

test gamma-vsb-high {VSB just above the table} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::flicker_share nfet_g5v0d10v5 tt 0.5 15 1 1.001}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: vsb 1.001 is outside the table (0 .. 1)"

test gamma-vds-word {a VDS that is not a number} -setup {
    install tables_noise nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15 low 0}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: vds 'low' is not a number"

# Garbled noise tables
test noise-row-missing {a row missing} -setup {
    install tables_noise_row_missing nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: 23 rows, the sweep needs 24"

test noise-rows-swapped {two blocks in the wrong order} -setup {
    install tables_noise_swapped nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: data row 1 has vsb 1 where the sweep puts 0"

test noise-no-vsb {no sweep vsb line in the header} -setup {
    install tables_noise_no_vsb nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: header has no sweep vsb line"

test noise-share-one {a flicker share of 1 leaves no white noise} -setup {
    install tables_noise_share_one nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15}
} -cleanup restore -match glob -result "*nfet_g5v0d10v5_tt_noise.tsv: data row 11: gm, id, gamma or flicker_share out of range"

test noise-old-format {a table of the single-bias format is refused} -setup {
    install tables_noise_old nfet_g5v0d10v5 tt noise
} -body {
    failure {floz::gmid::gamma nfet_g5v0d10v5 tt 0.5 15}
} -cleanup restore -match glob \
    -result "*nfet_g5v0d10v5_tt_noise.tsv: line 6: columns are 'l vgs id gm gamma flicker_share', expected 'l vds vsb vgs id gm gamma flicker_share'"

test noise-rebuild-grid {another VDS grid in the header rebuilds the table} -setup {
    set path [install tables_noise nfet_g5v0d10v5 tt noise]
} -body {
    set expected [lmap line [dict get [floz::gmid::parsed $path noise] header] {
        expr {$line eq "# sweep vds 0.4 1.65" ? "# sweep vds 0.4 0.8 1.65" : $line}
    }]
    floz::gmid::rebuild_reason $path $expected noise
} -cleanup restore -result "header differs: sweep vds 0.4 0.8 1.65"

# Rows from the printed figures, on a grid of one L, one VDS, two VSB and one VGS
proc small_noise_grid {} {
    foreach name {lengths noise_vds_grid noise_vsb_grid noise_vgs_first noise_vgs_steps} {
        set ::saved_noise($name) [set floz::gmid::$name]
    }
    set floz::gmid::lengths {0.5}
    set floz::gmid::noise_vds_grid {0.4}
    set floz::gmid::noise_vsb_grid {0 1}
    set floz::gmid::noise_vgs_first 0.5
    set floz::gmid::noise_vgs_steps 0
}

proc full_noise_grid {} {
    foreach name [array names ::saved_noise] {
        set floz::gmid::$name $::saved_noise($name)
    }
}

# 4 k T gm at 27 C and gm 1 mS, times 2 for the total and 0.5 for the flicker part: gamma 1.5, share 0.25
proc noise_figures {flicker_part} {
    set unit [expr {4 * 1.380649e-23 * 300.15 * 1e-3}]
    set figures [dict create]
    foreach suffix {0_0_0 0_0_1} {
        dict set figures total_${suffix}_0 [expr {sqrt(2 * $unit)}]
        dict set figures flicker_${suffix}_0 [expr {sqrt($flicker_part * $unit)}]
        dict set figures id_${suffix}_0 -1e-5
        dict set figures gm_${suffix}_0 1e-3
    }
    return $figures
}

test noise-text-row {per micron, gamma 1.5 and share 0.25, a negative id as its magnitude} -setup small_noise_grid -body {
    lindex [split [string trim [floz::gmid::noise_text [noise_figures 0.5] {{# device test}}]] \n] end
} -cleanup full_noise_grid -result "0.5\t0.4\t1\t0.5\t1e-06\t0.0001\t1.5\t0.25"

test noise-text-no-white {flicker equal to the total leaves no white noise} -setup small_noise_grid -body {
    failure {floz::gmid::noise_text [noise_figures 2] {{# device test}}}
} -cleanup full_noise_grid -result "noise table: the white noise is not above zero at L 0.5, VDS 0.4, VSB 0, VGS 0.5"

test noise-text-little-white {flicker just below the total} -setup small_noise_grid -body {
    set row [lindex [split [string trim [floz::gmid::noise_text [noise_figures 1.999] {{# device test}}]] \n] end]
    lrange [split $row \t] 6 7
} -cleanup full_noise_grid -result {0.001 0.9995}

# Mismatch: sigma 8 7 6 mV at L 0.5 and 4 3 2 mV at L 2, gm/ID 6 10 14, width 5
test sigma-table-width {L 0.5, gm/ID 12, W 5: 6.5 mV} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    format %.6e [floz::gmid::sigma_vgs nfet_g5v0d10v5 0.5 12 5 1]
} -cleanup restore -result 6.500000e-03

test sigma-width {W 20 halves sigma} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    format %.6e [floz::gmid::sigma_vgs nfet_g5v0d10v5 0.5 12 20 1]
} -cleanup restore -result 3.250000e-03

test sigma-multiplier {M 4 halves sigma as W 20 does} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    format %.6e [floz::gmid::sigma_vgs nfet_g5v0d10v5 0.5 12 5 4]
} -cleanup restore -result 3.250000e-03

test sigma-length {L 1.25 mixes sigma times sqrt(L W) of both lengths: 4.110961 mV} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    format %.6e [floz::gmid::sigma_vgs nfet_g5v0d10v5 1.25 10 5 1]
} -cleanup restore -result 4.110961e-03

test sigma-above {gm/ID above the mismatch points} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    failure {floz::gmid::sigma_vgs nfet_g5v0d10v5 0.5 14.5 5 1}
} -cleanup restore -match glob -result "*at L 0.5: gm/ID 14.5 is outside the table (6 .. 14)"

test sigma-below {gm/ID below the mismatch points} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    failure {floz::gmid::sigma_vgs nfet_g5v0d10v5 0.5 5.5 5 1}
} -cleanup restore -match glob -result "*at L 0.5: gm/ID 5.5 is outside the table (6 .. 14)"

test sigma-width-zero {W 0 is refused} -setup {
    install tables_mismatch nfet_g5v0d10v5 tt mismatch
} -body {
    failure {floz::gmid::sigma_vgs nfet_g5v0d10v5 0.5 10 0 1}
} -cleanup restore -match glob -result "*: W '0' must be a positive number"

# Decks
test deck-sweep {one instance per L, VDS and VSB, one thread, short save lines} -body {
    set deck [floz::gmid::sweep_deck nfet_g5v0d10v5 tt]
    set longest 0
    foreach line [regexp -all -inline -line {^save .*$} $deck] {
        set longest [expr {max($longest, [llength $line] - 1)}]
    }
    list [llength [regexp -all -inline -line {^x\d+_\d+_\d+ } $deck]] \
        [floz::ngspice::sets_one_thread $deck] [regexp -line {^dc vg 0 3.3 0.025$} $deck] $longest
} -result {539 1 1 84}

test deck-sweep-pfet {the pfet gate, drains and bodies take the other sign} -body {
    set deck [floz::gmid::sweep_deck pfet_g5v0d10v5 ss]
    list [regexp -line {^dc vg 0 -3.3 -0.025$} $deck] [regexp -line {^vd10 d10 0 -3.3$} $deck] \
        [regexp -line {^vb3 b3 0 0.75$} $deck] [regexp -line {parameters_fet_ss.spice$} $deck]
} -result {1 1 1 1}

test deck-width {one deck a length: every finger width at every VDS and VSB of the width grid} -body {
    set deck [floz::gmid::width_deck pfet_g5v0d10v5 tt 5]
    list [llength [regexp -all -inline -line {^x\d+_\d+_\d+ } $deck]] [floz::ngspice::sets_one_thread $deck] \
        [regexp -line {^x0_0_0 d0 g 0 b0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1$} $deck] \
        [regexp -line {^x12_4_3 d4 g 0 b3 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 nf=1$} $deck] \
        [regexp -line {^vd4 d4 0 -3.3$} $deck] [regexp -line {^print width_points$} $deck]
} -result {260 1 1 1 1 1}

test deck-noise {84 devices, their H sources in series from o to ground, VGS up to 2.5 V} -body {
    set deck [floz::gmid::noise_deck nfet_g5v0d10v5 tt]
    list [llength [regexp -all -inline -line {^x\d_\d_\d } $deck]] [floz::ngspice::sets_one_thread $deck] \
        [regexp -line {^h0_0_0 o s0 vam0_0_0 1$} $deck] [regexp -line {^h6_2_3 s82 0 vam6_2_3 1$} $deck] \
        [regexp -line {^x6_2_3 d6_2_3 g 0 b3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1$} $deck] \
        [regexp -line {^vam6_2_3 dd2 d6_2_3 0$} $deck] [lindex [regexp -all -inline -line {^alter vg dc = .*$} $deck] end] \
        [llength [regexp -all -inline -line {^echo } $deck]] [llength [floz::gmid::noise_expect]]
} -result {84 1 1 1 1 1 {alter vg dc = 2.5} 16464 16464}

test deck-noise-pfet {the pfet drains, bodies and gate take the other sign} -body {
    set deck [floz::gmid::noise_deck pfet_g5v0d10v5 ss]
    list [regexp -line {^vd0 dd0 0 -0.4$} $deck] [regexp -line {^vb3 b3 0 1.5$} $deck] \
        [lindex [regexp -all -inline -line {^alter vg dc = .*$} $deck] end] [regexp -line {parameters_fet_ss.spice$} $deck] \
        [regexp -line {^echo gm_0_1_2_7 = \$&@m.x0_1_2.msky130_fd_pr__pfet_g5v0d10v5\[gm\]$} $deck]
} -result {1 1 {alter vg dc = -2.5} 1 1}

test noise-header {the sweep lines name the VDS, VSB and VGS grids} -body {
    lsearch -all -inline -regexp [floz::gmid::noise_lines] {sweep (vds|vsb|vgs) }
} -result [list "# sweep vds 0.4 0.8 1.65" "# sweep vsb 0 0.5 1 1.5" "# sweep vgs [floz::gmid::steps 0.1 0.05 48]"]

test deck-mismatch {80 devices a length, mismatch drawn, a length that misses a point is not printed} -body {
    set plan [dict create 0.5 {6 {id 1e-5 vgs 1} 10 {id 5e-6 vgs 0.9}} 4 {6 {id 1e-6 vgs 1}}]
    lassign [floz::gmid::mismatch_deck nfet_g5v0d10v5 {0.5 4} 7 $plan] deck expect
    list [llength [regexp -all -inline -line {^x\d+_\d+ } $deck]] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck] \
        [regexp -line {^\.option seed=7$} $deck] [llength $expect] [lsearch -inline -glob $expect vgs_6_1_*]
} -result {160 1 1 240 {}}

# Mismatch rows from printed VGS: pair j differs by +2 mV or -2 mV in turn
test mismatch-row {sample deviation over 40 pairs, 2 mV * sqrt(40/39)} -body {
    set figures [dict create]
    for {set pair 0} {$pair < 40} {incr pair} {
        dict set figures vgs_0_0_[expr {2 * $pair}] [expr {1.0 + ($pair % 2 ? -0.002 : 0.002)}]
        dict set figures vgs_0_0_[expr {2 * $pair + 1}] 1.0
    }
    set plan [dict create 0.5 {6 {id 1e-5 vgs 0.99}}]
    set text [floz::gmid::mismatch_text nfet_g5v0d10v5 $plan $figures {{# device test}}]
    lindex [split [string trim $text] \n] end
} -result "0.5\t6\t1e-05\t0.99\t1\t2.025479\t40"

test deviation-order {the same values in another order give the same deviation} -body {
    list [format %.6f [floz::gmid::sample_deviation {1 2 3 4}]] [format %.6f [floz::gmid::sample_deviation {4 1 3 2}]]
} -result {1.290994 1.290994}

test deviation-one {one value has no sample deviation} -body {
    failure {floz::gmid::sample_deviation {1}}
} -result "sample deviation needs at least two values"

restore
file delete -force $scratch
cleanupTests
