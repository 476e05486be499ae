package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
foreach part {util ngspice} {
    source [file join $here .. .. lib floz $part.tcl]
}
set runs [file join [temporaryDirectory] ngspice_runs]

proc case_text {name} {
    return [floz::read_file [file join $::cases $name.sp]]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A kit tree with empty model files, one of them left out
proc fake_kit {root missing} {
    file delete -force $root
    set combined [file join $root sky130A libs.tech combined]
    foreach name {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        if {$name eq $missing} {
            continue
        }
        file mkdir [file dirname [file join $combined $name]]
        close [open [file join $combined $name] w]
    }
    return $combined
}

set kit_root $env(PDK_ROOT)

# Runs
test run-divider {3 V over 2k and 1k gives 1 V} -body {
    floz::ngspice::run [case_text ngspice_divider] [file join $runs divider] -expect {vout iout_ua}
} -result {vout 1.0 iout_ua 1000.0}

test run-folder {the deck and the log stay in the run folder, which was emptied first} -setup {
    file mkdir [file join $runs folder]
    close [open [file join $runs folder stale.txt] w]
} -body {
    floz::ngspice::run [case_text ngspice_divider] [file join $runs folder]
    lsort [glob -tails -directory [file join $runs folder] *]
} -result {run.log run.sp}

test run-syntax {a malformed instance line, which ngspice only warns about} -body {
    failure {floz::ngspice::run [case_text ngspice_syntax] [file join $runs syntax]}
} -match glob -result "*syntax/run.log: line *: Warning: 'r2 b' is not a valid resistor instance line, ignored!"

test run-unknown-model {an error from the parser} -body {
    failure {floz::ngspice::run [case_text ngspice_unknown_model] [file join $runs unknown_model]}
} -match glob -result "*unknown_model/run.log: line *rror*"

test run-missing-figure {an expected figure that was not printed} -body {
    failure {floz::ngspice::run [case_text ngspice_divider] [file join $runs missing] -expect {vout vgain}}
} -match glob -result "*missing/run.log: expected figures not printed: vgain"

test run-not-number {a figure that is not a number} -body {
    failure {floz::ngspice::run [case_text ngspice_not_number] [file join $runs not_number]}
} -match glob -result "*not_number/run.log: line *: 'vout' has no numeric value: vout = high"

test run-no-threads {a deck without num_threads=1 is refused before it runs} -body {
    set deck [string map {"set num_threads=1\n" ""} [case_text ngspice_divider]]
    set message [failure {floz::ngspice::run $deck [file join $runs no_threads]}]
    return "$message | folder made: [file exists [file join $runs no_threads]]"
} -match glob -result "*no_threads: deck refused, its .control block does not set num_threads=1 | folder made: 0"

test run-threads-outside {num_threads outside the .control block does not count} -body {
    set deck [string map {"set num_threads=1\n" "" ".end\n" "* set num_threads=1\n.end\n"} [case_text ngspice_divider]]
    floz::ngspice::sets_one_thread $deck
} -result 0

test run-no-ngspice {ngspice not on PATH} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join [temporaryDirectory] no_tools]
    array unset ::auto_execs
} -body {
    failure {floz::ngspice::run [case_text ngspice_divider] [file join $runs no_tool]}
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
} -match glob -result "*no_tool: ngspice not found on PATH"

test run-many {two decks at once, results in the given order} -body {
    set divider [case_text ngspice_divider]
    set other [string map {"r2 b 0 1k" "r2 b 0 4k"} $divider]
    set results [floz::ngspice::run_many [list \
        [list $other [file join $runs many_a] vout] [list $divider [file join $runs many_b] vout]] 2]
    lmap result $results {dict get $result figures vout}
} -result {2.0 1.0}

test run-many-failure {one failing deck fails the whole set} -body {
    failure {floz::ngspice::run_many [list \
        [list [case_text ngspice_divider] [file join $runs many_c] vout] \
        [list [case_text ngspice_not_number] [file join $runs many_d] vout]] 2}
} -match glob -result "*many_d/run.log: line *: 'vout' has no numeric value: vout = high"

# Log lines
test log-figures {measure tails are allowed, and a figure may be called error_something} -body {
    floz::ngspice::parse_output "tpd                 =  1.5e-09 targ=  3.5e-09 trig=  2e-09\nerror_end = 2e-3\n" test.log
} -result {tpd 1.5e-9 error_end 0.002}

foreach {name line} {
    timestep "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node \"x\""
    error-start "ERROR on line 5"
    error-colon "Warning: control error: vector missing"
    nan "vout = nan"
    tail "vout = 1.0 volts"
} {
    test log-$name "refused: $line" -body {
        failure [list floz::ngspice::parse_output "ok = 1\n$line\n" test.log]
    } -match glob -result "test.log: line 2: *"
}

# Model lines
test header-lines {the model lines as signoff writes them} -setup {
    set combined [fake_kit [file join [temporaryDirectory] kit_full] none]
    set env(PDK_ROOT) [file join [temporaryDirectory] kit_full]
} -body {
    split [string map [list $combined KIT] [floz::ngspice::header tt 27 -seed 5 -mismatch 1]] \n
} -cleanup {
    set env(PDK_ROOT) $kit_root
} -result [list {.param MC_MM_SWITCH=1} {.param MC_PR_SWITCH=0} {.param corner_factor=1} \
    {.param process_mc_factor=1} {.param mismatch_factor=1} \
    {.include KIT/continuous/parameters_fet_tt.spice} {.include KIT/continuous/parameters_res_nom.spice} \
    {.include KIT/continuous/parameters_cap_nom.spice} {.include KIT/continuous/models_global.spice} \
    {.include KIT/continuous/models_fet.spice} {.include KIT/continuous/models_bjt.spice} \
    {.include KIT/continuous/models_diodes.spice} {.include KIT/continuous/models_resistors.spice} \
    {.include KIT/continuous/models_capacitors.spice} {.include KIT/corners/tt.spice} \
    {.include KIT/corners/tt/specialized_cells.spice} \
    {.include KIT/rescap/res_typical__cap_typical.spice} \
    {.include KIT/rescap/res_typical__cap_typical__lin.spice} {.option seed=5} {.temp 27} {}]

test header-passive-corner {a passive corner other than nom, low or high is refused} -body {
    failure {floz::ngspice::header tt 27 -res typical}
} -result {model files: res corner 'typical' is not one of nom, high, low}

test start-up-file {every run folder gets the start-up lines that signoff writes} -body {
    floz::ngspice::run [case_text ngspice_divider] [file join $runs startup]
    set handle [open [file join $runs startup .spiceinit]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines
} -result {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}

test header-missing-file {a model file missing from the kit is named} -setup {
    fake_kit [file join [temporaryDirectory] kit_short] continuous/models_bjt.spice
    set env(PDK_ROOT) [file join [temporaryDirectory] kit_short]
} -body {
    failure {floz::ngspice::header tt 27}
} -cleanup {
    set env(PDK_ROOT) $kit_root
} -match glob -result "*kit_short/sky130A/libs.tech/combined/continuous/models_bjt.spice: model file missing (process tt)"

test header-no-kit {PDK_ROOT unset} -setup {
    unset env(PDK_ROOT)
} -body {
    failure {floz::ngspice::header tt 27}
} -cleanup {
    set env(PDK_ROOT) $kit_root
} -result "PDK_ROOT is not set, so the sky130A model files cannot be found"

test header-wrong-process {a process of another kit} -body {
    failure {floz::ngspice::model_files nokit}
} -match glob -result "*/continuous/parameters_fet_nokit.spice: model file missing (process nokit)"

test header-bad-option {mismatch must be 0 or 1} -body {
    failure {floz::ngspice::header tt 27 -mismatch yes}
} -result "header: -mismatch must be 0 or 1, got 'yes'"

# wrdata files
test wrdata-good {rows of numbers, names on the first line} -body {
    set rows [floz::ngspice::read_wrdata [file join $cases ngspice_wrdata_good.dat] names]
    list $names $rows
} -result {{v-sweep v(out) i(vdd)} {{0.000000e+00 1.000000e-01 -2.5e-06} {5.000000e-01 2.000000e-01 -3.5e-06}}}

foreach {case message} {
    ngspice_wrdata_garbled "*ngspice_wrdata_garbled.dat: line 3: not a row of numbers"
    ngspice_wrdata_short "*ngspice_wrdata_short.dat: line 3: 2 columns, expected 3"
    ngspice_wrdata_empty "*ngspice_wrdata_empty.dat: wrdata file is empty"
} {
    test wrdata-$case "refused: $case" -body {
        failure {floz::ngspice::read_wrdata [file join $cases $case.dat] names}
    } -match glob -result $message
}

test wrdata-missing {no file} -body {
    failure {floz::ngspice::read_wrdata [file join $cases ngspice_wrdata_none.dat]}
} -match glob -result "*ngspice_wrdata_none.dat: wrdata file missing"

test wrdata-from-ngspice {a file that ngspice wrote} -body {
    floz::ngspice::run [case_text ngspice_wrdata] [file join $runs wrdata]
    set rows [floz::ngspice::read_wrdata [file join $runs wrdata out.dat] names]
    list [llength $names] [llength $rows] [lindex $rows end 1]
} -result {3 4 1.5000000000e+00}

file delete -force $runs [file join [temporaryDirectory] kit_full] [file join [temporaryDirectory] kit_short]
cleanupTests
