# ngspice decks: model lines, batch runs in a run folder, printed figures and wrdata files

namespace eval floz::ngspice {
    variable model_files {
        continuous/parameters_fet_{process}.spice
        continuous/parameters_res_{res}.spice
        continuous/parameters_cap_{cap}.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/{process}.spice
        corners/{process}/specialized_cells.spice
        rescap/res_{passive}.spice
        rescap/res_{passive}__lin.spice
    }

    # start-up lines of every run, as signoff writes them for this kit; hsa changes the models' results
    variable init {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    }
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable jobs
    variable finished 0
    variable counter 0
}

proc floz::ngspice::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Options

proc floz::ngspice::options {arguments defaults what} {
    set options $defaults
    if {[llength $arguments] % 2 != 0} {
        floz::fail "$what: options must come in pairs, got '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            floz::fail "$what: unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# Model files

proc floz::ngspice::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        floz::fail "PDK_ROOT is not set, so the sky130A model files cannot be found"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

# Passive corner file of rescap/, as the kit's library sections name it
proc floz::ngspice::passive {res cap} {
    set names {nom typical high high low low}
    foreach {key value} [list res $res cap $cap] {
        if {![dict exists $names $value]} {
            floz::fail "model files: $key corner '$value' is not one of nom, high, low"
        }
    }
    return "[dict get $names $res]__cap_[dict get $names $cap]"
}

proc floz::ngspice::init_lines {} {
    variable init
    return $init
}

proc floz::ngspice::model_files {process args} {
    variable model_files
    set options [options $args {-res nom -cap nom} "model_files"]
    set root [library]
    set paths {}
    foreach name $model_files {
        set passive [passive [dict get $options -res] [dict get $options -cap]]
        set relative [string map [list "{process}" $process "{res}" [dict get $options -res] \
            "{cap}" [dict get $options -cap] "{passive}" $passive] $name]
        set path [file join $root $relative]
        if {![file isfile $path]} {
            floz::fail "$path: model file missing (process $process)"
        }
        lappend paths $path
    }
    return $paths
}

proc floz::ngspice::header {process temp args} {
    set options [options $args {-seed 1 -mismatch 0 -res nom -cap nom} "header"]
    if {![is_number $temp]} {
        floz::fail "header: temperature '$temp' is not a number"
    }
    set seed [dict get $options -seed]
    if {![string is digit -strict $seed]} {
        floz::fail "header: seed '$seed' is not a whole number"
    }
    set mismatch [dict get $options -mismatch]
    if {$mismatch ni {0 1}} {
        floz::fail "header: -mismatch must be 0 or 1, got '$mismatch'"
    }

    set lines [list \
        ".param MC_MM_SWITCH=$mismatch" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach path [model_files $process -res [dict get $options -res] -cap [dict get $options -cap]] {
        lappend lines ".include $path"
    }
    lappend lines ".option seed=$seed" ".temp $temp"
    return "[join $lines \n]\n"
}

# Deck checks

proc floz::ngspice::sets_one_thread {deck} {
    set inside 0
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.endc\M} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^set\s+num_threads\s*=\s*1$} $line]} {
            return 1
        }
    }
    return 0
}

# Empty the run folder, refusing the few places that are never a run folder
proc floz::ngspice::prepare_folder {folder} {
    global env
    set folder [file normalize $folder]
    set forbidden [list / [file normalize [floz::path]]]
    if {[info exists env(HOME)]} {
        lappend forbidden [file normalize $env(HOME)]
    }
    if {$folder in $forbidden} {
        floz::fail "$folder: refusing to use this folder as a run folder"
    }
    file mkdir $folder
    foreach entry [glob -nocomplain -directory $folder -tails * .*] {
        if {$entry in {. ..}} {
            continue
        }
        file delete -force [file join $folder $entry]
    }
    return $folder
}

# Starting and finishing runs

proc floz::ngspice::start {deck folder} {
    variable jobs
    variable counter
    if {![sets_one_thread $deck]} {
        floz::fail "$folder: deck refused, its .control block does not set num_threads=1"
    }
    set program [auto_execok ngspice]
    if {$program eq ""} {
        floz::fail "$folder: ngspice not found on PATH"
    }
    set folder [prepare_folder $folder]
    set handle [open [file join $folder run.sp] w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $deck
    close $handle

    set handle [open [file join $folder .spiceinit] w]
    fconfigure $handle -translation lf
    puts $handle [join [init_lines] \n]
    close $handle

    global env
    set here [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        # stderr goes to its own file, because it splits stdout lines when both share a pipe
        set channel [open |[list {*}$program -b run.sp </dev/null 2> run.err] r]
    } on error {message} {
        floz::fail "$folder: cannot start ngspice: $message"
    } finally {
        cd $here
        unset env(SPICE_USERINIT_DIR)
        array set env $saved
    }
    fconfigure $channel -blocking 0 -translation binary
    # channel names come back after a close, so jobs are numbered
    set id job[incr counter]
    set jobs($id) [dict create folder $folder channel $channel output "" \
        started [clock milliseconds] status running]
    fileevent $channel readable [list floz::ngspice::collect $id]
    return $id
}

proc floz::ngspice::collect {id} {
    variable jobs
    variable finished
    set channel [dict get $jobs($id) channel]
    dict append jobs($id) output [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "killed by [lindex $code 2]"
        } else {
            set status $message
        }
    }
    dict set jobs($id) status $status
    dict set jobs($id) seconds [expr {([clock milliseconds] - [dict get $jobs($id) started]) / 1000.0}]
    incr finished
}

proc floz::ngspice::wait {id} {
    variable jobs
    variable finished
    while {[dict get $jobs($id) status] eq "running"} {
        vwait [namespace current]::finished
    }
}

# Check the log and return the printed figures, with every problem as one line naming the log
proc floz::ngspice::finish {id args} {
    variable jobs
    set options [options $args {-expect {}} "ngspice run"]
    wait $id
    set job $jobs($id)
    unset jobs($id)
    set folder [dict get $job folder]
    set log [file join $folder run.log]
    set errors [file join $folder run.err]
    set output [dict get $job output]
    if {[file exists $errors]} {
        append output [floz::read_file $errors]
        file delete $errors
    }
    floz::write_atomic $log $output

    set figures [parse_output $output $log]
    set status [dict get $job status]
    if {$status ne "0"} {
        floz::fail "$log: ngspice exited with status $status"
    }
    set missing {}
    foreach name [dict get $options -expect] {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        floz::fail "$log: expected figures not printed: [join $missing {, }]"
    }
    return $figures
}

proc floz::ngspice::seconds {id} {
    variable jobs
    wait $id
    return [dict get $jobs($id) seconds]
}

proc floz::ngspice::parse_output {output log} {
    set figures [dict create]
    set number 0
    foreach line [split [string map {"\r" ""} $output] \n] {
        incr number
        set where "$log: line $number"
        # ngspice drops a malformed instance line with only a warning
        if {[regexp -nocase {error:} $line]
                || [regexp {is not a valid .* line, ignored} $line]
                || [string first "no such command" $line] >= 0
                || [string first "Timestep too small" $line] >= 0
                || [string first "doAnalyses" $line] >= 0} {
            floz::fail "$where: [string trim $line]"
        }

        # A figure may be called error_something, so figures are told apart first
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name rest]} {
            if {[regexp -nocase {^\s*error} $line]} {
                floz::fail "$where: [string trim $line]"
            }
            continue
        }
        # Measure lines may carry trig, targ, from, to or at after the value
        set words [regexp -all -inline {\S+} [string map {"=" "= "} $rest]]
        set value [lindex $words 0]
        set tail [lrange $words 1 end]
        if {![is_number $value] || ![measure_tail $tail]} {
            floz::fail "$where: '$name' has no numeric value: [string trim $line]"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc floz::ngspice::measure_tail {words} {
    if {[llength $words] % 2 != 0} {
        return 0
    }
    foreach {key value} $words {
        if {[string tolower $key] ni {trig= targ= from= to= at=} || ![is_number $value]} {
            return 0
        }
    }
    return 1
}

proc floz::ngspice::run {deck folder args} {
    # -limit is accepted for callers that pass one, but limits belong to the deck as counts
    set options [options $args {-expect {} -limit {}} "ngspice run"]
    set id [start $deck $folder]
    return [finish $id -expect [dict get $options -expect]]
}

# Several decks at once, at most PARALLEL running, with results in the order given
proc floz::ngspice::run_many {runs {parallel 1}} {
    set pending $runs
    set running {}
    set ids {}
    set failures {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $pending] > 0 && [llength $running] < $parallel} {
            lassign [lindex $pending 0] deck folder
            set pending [lrange $pending 1 end]
            if {[catch {start $deck $folder} id]} {
                lappend failures $id
                lappend ids ""
                continue
            }
            lappend running $id
            lappend ids $id
        }
        if {[llength $running] > 0} {
            wait_any $running
            set still {}
            foreach id $running {
                if {[dict get $floz::ngspice::jobs($id) status] eq "running"} {
                    lappend still $id
                }
            }
            set running $still
        }
    }

    set results {}
    foreach id $ids run $runs {
        if {$id eq ""} {
            continue
        }
        set expect [lindex $run 2]
        set seconds [seconds $id]
        if {[catch {finish $id -expect $expect} figures]} {
            lappend failures $figures
            continue
        }
        lappend results [dict create figures $figures seconds $seconds]
    }
    if {[llength $failures] > 0} {
        floz::fail [lindex $failures 0]
    }
    return $results
}

proc floz::ngspice::wait_any {ids} {
    variable jobs
    foreach id $ids {
        if {[dict get $jobs($id) status] ne "running"} {
            return
        }
    }
    vwait [namespace current]::finished
}

# wrdata files

# With NAMES_VARIABLE the first line holds the vector names (set wr_vecnames)
proc floz::ngspice::read_wrdata {path {names_variable ""}} {
    variable number_pattern
    if {![file readable $path]} {
        floz::fail "$path: wrdata file missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set number_text [string range $number_pattern 1 end-1]
    set line_pattern "^\\s*${number_text}(?:\\s+${number_text})*\\s*\$"
    set lines [split $text \n]
    set number 0
    if {$names_variable ne ""} {
        upvar 1 $names_variable names
        set names {}
        while {$number < [llength $lines] && [llength $names] == 0} {
            set names [regexp -all -inline {\S+} [lindex $lines $number]]
            incr number
        }
        if {[llength $names] == 0} {
            floz::fail "$path: wrdata file is empty"
        }
        set lines [lrange $lines $number end]
    }

    set rows {}
    set width [expr {$names_variable ne "" ? [llength $names] : -1}]
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $line_pattern $line]} {
            floz::fail "$path: line $number: not a row of numbers"
        }
        set words [regexp -all -inline {\S+} $line]
        if {$width < 0} {
            set width [llength $words]
        } elseif {[llength $words] != $width} {
            floz::fail "$path: line $number: [llength $words] columns, expected $width"
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        floz::fail "$path: wrdata file has no rows"
    }
    return $rows
}
