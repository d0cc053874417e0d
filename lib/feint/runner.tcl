###########################################################################
# runner.tcl: ngspice worker pool, result parsing and cache
###########################################################################

package require sha1

namespace eval feint::runner {
    variable settings [dict create jobs {} build {} ngspice ngspice]
    variable version  {}
    variable counts   [dict create run 0 cached 0]
    variable costs    [dict create]
    variable stage    ""
    variable pool
    array set pool {}
    variable wake     0

    variable key_format   "feint runner key, format 1"
    variable cache_format "# feint runner cache, format 1"
    variable number       {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # ngspice lines that fail a deck
    variable error_patterns {
        {\merror\M}
        {\mfatal\M}
        {\mabort(ed)?\M}
        {timestep too small}
        {no such (vector|function|command|parameter)}
        {(could not|can't|cannot|unable to) find}
        {not found}
        {not a valid}
        {not available}
        {\munknown\M}
        {\mundefined\M}
        {\mignored\M}
        {singular matrix}
        {\minterrupted\M}
        {no simulations run}
        {unspecified}
        {no convergence|failed to converge|convergence (problem|failure)}
        {out of memory}
        {segmentation fault|core dumped}
    }

    # Measure failures. A failure other than "out of interval" also prints an
    # error line, which fails the deck.
    variable measure_failures {
        {^\s*error:\s+measure\s+(\S+)\s+\S*\s*:\s*out of interval\s*$}
        {^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\mfailed!\s*$}
        {^\s*measure\s+'([^']+)'\s+failed\s*$}
    }
}

###########################################################################
# Settings
###########################################################################

feint::define_cmd_args "feint::runner::configure" {[-jobs count] [-build folder] [-ngspice path]}

# An empty value returns a setting to its default.
proc feint::runner::configure {args} {
    variable settings
    variable version
    set command feint::runner::configure
    feint::parse_key_args $command args keys {-jobs -build -ngspice} flags {}
    feint::check_argc_eq0 $command $args

    if {[dict exists $keys -jobs]} {
        set jobs [dict get $keys -jobs]
        if {$jobs ne "" && ![positive_integer $jobs]} {
            config_error "$command: -jobs must be a positive integer, got '$jobs'"
        }
        dict set settings jobs $jobs
    }
    if {[dict exists $keys -build]} {
        dict set settings build [dict get $keys -build]
    }
    if {[dict exists $keys -ngspice]} {
        set program [dict get $keys -ngspice]
        if {$program eq ""} {
            set program ngspice
        }
        dict set settings ngspice $program
        set version {}
    }
    return [resolve_settings]
}

proc feint::runner::resolve_settings {} {
    variable settings
    set jobs [dict get $settings jobs]
    if {$jobs eq ""} {
        if {[info exists ::env(FEINT_JOBS)]} {
            set jobs $::env(FEINT_JOBS)
            if {![positive_integer $jobs]} {
                config_error "FEINT_JOBS must be a positive integer, got '$jobs'"
            }
        } else {
            set jobs [core_count]
        }
    }

    return [dict create \
        jobs    $jobs \
        build   [build_folder] \
        ngspice [dict get $settings ngspice]]
}

proc feint::runner::build_folder {} {
    variable settings
    set build [dict get $settings build]
    if {$build eq ""} {
        set build $feint::build
    }
    return [file normalize $build]
}

proc feint::runner::positive_integer {text} {
    return [regexp {^[1-9][0-9]*$} $text]
}

proc feint::runner::core_count {} {
    try {
        set cores [string trim [exec nproc]]
    } on error {message} {
        config_error "core count could not be read with nproc ($message), set FEINT_JOBS"
    }
    if {![positive_integer $cores]} {
        config_error "nproc printed '$cores', not a core count, set FEINT_JOBS"
    }
    return $cores
}

proc feint::runner::config_error {message} {
    return -code error -level 2 -errorcode {FEINT CONFIG} $message
}

proc feint::runner::stats {} {
    variable counts
    return $counts
}

# Read once per session, and again after -ngspice changes.
proc feint::runner::ngspice_version {} {
    variable version
    variable settings
    if {$version ne ""} {
        return $version
    }
    set program [dict get $settings ngspice]
    try {
        set text [exec $program -v </dev/null 2>@1]
    } on error {message} {
        config_error "ngspice version could not be read with '$program -v' ($message)"
    }
    if {![regexp {ngspice-\S+} $text found]} {
        config_error "'$program -v' printed no ngspice-N version line"
    }
    set version $found
    return $version
}

###########################################################################
# Deck keys
###########################################################################

proc feint::runner::key {deck_text} {
    return [key_of [expand $deck_text]]
}

proc feint::runner::key_of {expansion} {
    variable key_format
    set material "$key_format\nngspice [ngspice_version]\n"
    foreach model [dict get $expansion models] {
        append material "model $model\n"
    }
    append material "deck\n" [dict get $expansion text]
    return [sha1::sha1 -hex [encoding convertto utf-8 $material]]
}

# Project includes are inlined so that an edited netlist changes the key.
# Kit files outside the repository and the build folder stay as lines.
proc feint::runner::expand {deck_text} {
    set project [list [file normalize $feint::root] [build_folder]]
    set models {}
    set text [expand_text $deck_text {} {} $project models]
    return [dict create text $text models $models]
}

proc feint::runner::expand_text {text folder chain project models_var} {
    upvar 1 $models_var models
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)(?:\s+(\S+))?} $line -> path section]} {
            lappend models [string trim "$path $section"]
        }
        if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(?:"([^"]*)"|'([^']*)'|(\S+))} $line \
                -> double single bare]} {
            lappend result $line
            continue
        }

        set path "$double$single$bare"
        if {[file pathtype $path] ne "absolute"} {
            if {$folder eq ""} {
                run_error "includes relative path '$path', decks run from a worker\
                    folder and need absolute include paths"
            }
            set path [file join $folder $path]
        }
        set path [file normalize $path]
        if {![inside $path $project]} {
            lappend result $line
            continue
        }

        if {$path in $chain} {
            run_error "include loop through $path"
        }
        if {![file isfile $path]} {
            run_error "included project file $path does not exist"
        }
        set channel [open $path r]
        set content [read $channel]
        close $channel
        lappend result "* begin include $path"
        lappend result [expand_text $content [file dirname $path] \
            [linsert $chain end $path] $project models]
        lappend result "* end include $path"
    }
    return [join $result \n]
}

proc feint::runner::inside {path folders} {
    set parts [file split $path]
    foreach folder $folders {
        set prefix [file split $folder]
        if {[lrange $parts 0 [llength $prefix]-1] eq $prefix} {
            return 1
        }
    }
    return 0
}

proc feint::runner::run_error {message} {
    return -code error -level 2 -errorcode {FEINT RUN} $message
}

# Thread setting
proc feint::runner::check_threads {text} {
    set in_control 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control\M} $line]} {
            set in_control 1
        } elseif {[regexp -nocase {^\.endc\M} $line]} {
            set in_control 0
        } elseif {[string match *num_threads* [string tolower $line]]
                && ![string match {[*]*} $line]} {
            if {!$in_control || ![regexp -nocase {^set\s+num_threads\s*=\s*1$} $line]} {
                run_error "sets num_threads by '$line', only 'set num_threads=1' in\
                    the .control block is allowed"
            }
            set found 1
        }
    }
    if {!$found} {
        run_error "has no 'set num_threads=1' in its .control block"
    }
}

###########################################################################
# Output parsing
###########################################################################

proc feint::runner::parse_output {text needs} {
    variable error_patterns
    variable measure_failures
    variable number
    set values  [dict create]
    set failed  [dict create]
    set garbled [dict create]

    foreach line [split $text \n] {
        set line [string trimright $line \r]

        # Measure failures
        set name {}
        foreach pattern $measure_failures {
            if {[regexp -nocase $pattern $line -> name]} {
                break
            }
        }
        if {$name ne ""} {
            dict set failed [string tolower $name] [string trim $line]
            continue
        }

        # Error lines
        foreach pattern $error_patterns {
            if {[regexp -nocase $pattern $line]} {
                run_error "ngspice reported '[string trim $line]'"
            }
        }

        # Values
        if {![regexp {^\s*([^\s=]+)\s*=\s*(.*)$} $line -> name rest]} {
            continue
        }
        set name [string tolower $name]
        if {[regexp -nocase {^failed\M} $rest]} {
            dict set failed $name [string trim $line]
        } elseif {[regexp "^($number)(?:\[\\s,\]|\$)" $rest -> value]} {
            if {[dict exists $values $name] && [dict get $values $name] != $value} {
                run_error "measure $name printed twice with different values,\
                    [dict get $values $name] and $value"
            }
            dict set values $name $value
        } else {
            dict set garbled $name [string trim $line]
        }
    }

    # Needed measures
    foreach need $needs {
        set need [string tolower $need]
        if {[dict exists $failed $need]} {
            run_error "needed measure $need failed ('[dict get $failed $need]')"
        }
        if {[dict exists $garbled $need] && ![dict exists $values $need]} {
            run_error "needed measure $need is not a number ('[dict get $garbled $need]')"
        }
        if {![dict exists $values $need]} {
            run_error "needed measure $need is missing"
        }
    }

    # A name that both failed and printed a value is ambiguous.
    dict for {name line} $failed {
        if {[dict exists $values $name]} {
            run_error "measure $name both failed ('$line') and printed a value"
        }
    }
    return $values
}

proc feint::runner::first_error_line {text} {
    variable error_patterns
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}

###########################################################################
# Cache entries
###########################################################################

# An entry holds a format line, a label comment, one 'name = value' line a
# measure and a closing 'end' line.
proc feint::runner::write_entry {entry label sequence result} {
    variable cache_format
    file mkdir [file dirname $entry]
    set temporary "$entry.[pid].$sequence.tmp"
    set channel [open $temporary w]
    puts $channel $cache_format
    puts $channel "# label [string map {\n { } \r { }} $label]"
    dict for {name value} $result {
        puts $channel "$name = $value"
    }
    puts $channel end
    close $channel
    file rename -force $temporary $entry
}

proc feint::runner::read_entry {entry} {
    variable cache_format
    variable number
    set channel [open $entry r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines end] ne "end"} {
        cache_error $entry "is truncated, it has no end line"
    }
    if {[lindex $lines 0] ne $cache_format} {
        cache_error $entry "has a wrong format line '[lindex $lines 0]'"
    }
    if {![string match "# label *" [lindex $lines 1]]} {
        cache_error $entry "has no label line"
    }

    set result [dict create]
    set line_number 2
    foreach line [lrange $lines 2 end-1] {
        incr line_number
        if {![regexp "^(\[^\\s=\]+) = ($number)\$" $line -> name value]} {
            cache_error $entry "is garbled at line $line_number '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc feint::runner::cache_error {entry message} {
    file delete $entry
    return -code error -level 2 -errorcode {FEINT CACHE} \
        "cache entry $entry $message, entry deleted"
}

###########################################################################
# Batch runs
###########################################################################

# Decks are dicts of label, deck and needs. Results come back in their order.
proc feint::runner::run {decks} {
    variable counts
    set config [resolve_settings]
    set build [dict get $config build]

    # Keys and cache look-up
    set results {}
    set pending {}
    set sequence 0
    foreach deck $decks {
        incr sequence
        foreach field {label deck needs} {
            if {![dict exists $deck $field]} {
                run_error "feint::runner::run: deck $sequence has no $field"
            }
        }
        set label [dict get $deck label]
        set needs [string tolower [dict get $deck needs]]
        try {
            set expansion [expand [dict get $deck deck]]
            check_threads [dict get $expansion text]
        } trap {FEINT RUN} {message} {
            run_error "deck '$label' refused, $message"
        }
        set entry [file join $build cache [key_of $expansion]]

        if {![file exists $entry]} {
            lappend results {}
            lappend pending [list $sequence $label [dict get $deck deck] $needs $entry]
            continue
        }
        set result [read_entry $entry]
        foreach need $needs {
            if {![dict exists $result $need]} {
                run_error "deck '$label' needs measure $need, which its cache entry\
                    $entry lacks"
            }
        }
        lappend results $result
        dict incr counts cached
        account $label $result
    }

    if {[llength $pending] == 0} {
        return $results
    }
    set outcome [run_pool $pending [dict get $config jobs] $build \
        [dict get $config ngspice]]
    dict for {sequence result} $outcome {
        lset results $sequence-1 $result
        account [lindex $pending [lsearch -index 0 $pending $sequence] 1] $result
    }
    return $results
}

# Transients and core time of the pulse method by arc and by step of the
# method, from each deck's own count and its run time, which a cache entry
# keeps from when it ran. A deck label names its cell, then its arc; the
# step is the one that in_stage names while the deck runs.
proc feint::runner::account {label result} {
    variable costs
    variable stage
    if {![regexp {^\S+ (\S+) (pulse|bisection), } $label -> id]} {
        return
    }
    set name [expr {$stage eq "" ? "other" : $stage}]
    foreach {entry field} {transients transients run_seconds seconds} {
        if {[dict exists $result $entry]} {
            set value [dict get $result $entry]
            dict set costs $id $field [expr {([dict exists $costs $id $field] ? [dict get $costs $id $field] : 0) + $value}]
            dict set costs $id stages $name $field \
                [expr {([dict exists $costs $id stages $name $field] ? [dict get $costs $id stages $name $field] : 0) + $value}]
        }
    }
    dict set costs $id decks [expr {([dict exists $costs $id decks] ? [dict get $costs $id decks] : 0) + 1}]
    dict set costs $id stages $name decks \
        [expr {([dict exists $costs $id stages $name decks] ? [dict get $costs $id stages $name decks] : 0) + 1}]
}

# Runs a script in the caller's frame with the decks it runs accounted to a
# step of the method; steps nest, the innermost counts
proc feint::runner::in_stage {name script} {
    variable stage
    set saved $stage
    set stage $name
    try {
        uplevel 1 $script
    } finally {
        set stage $saved
    }
}

proc feint::runner::cost {id} {
    variable costs
    if {![dict exists $costs $id]} {
        return [dict create transients 0 seconds 0.0 decks 0 stages {}]
    }
    return [dict merge [dict create transients 0 seconds 0.0 decks 0 stages {}] [dict get $costs $id]]
}

proc feint::runner::run_pool {pending jobs build program} {
    variable pool
    variable wake
    if {[info exists pool(running)] && $pool(running) > 0} {
        run_error "feint::runner::run called while a batch is running"
    }
    array unset pool
    set worker_count [expr {min($jobs, [llength $pending])}]

    # Worker folders
    set pool(free) {}
    for {set worker 1} {$worker <= $worker_count} {incr worker} {
        set folder [file join $build runs w$worker]
        file mkdir $folder
        foreach stale [glob -nocomplain -directory $folder *.log *.sp] {
            file delete $stale
        }
        lappend pool(free) $folder
    }

    array set pool [list \
        queue    $pending \
        program  $program \
        running  0 \
        done     0 \
        total    [llength $pending] \
        step     [expr {max(1, ([llength $pending] + 9) / 10)}] \
        failures {} \
        results  [dict create]]

    fill
    while {$pool(running) > 0} {
        vwait [namespace which -variable wake]
    }
    if {[llength $pool(failures)] == 0 && [dict size $pool(results)] != $pool(total)} {
        run_error "batch ended with [dict size $pool(results)] of $pool(total) results"
    }

    if {[llength $pool(failures)] > 0} {
        set message [lindex $pool(failures) 0]
        set others [expr {[llength $pool(failures)] - 1}]
        if {$others > 0} {
            append message " ($others more decks of the batch failed)"
        }
        run_error $message
    }
    return $pool(results)
}

# Queue to free workers
proc feint::runner::fill {} {
    variable pool
    while {[llength $pool(free)] > 0 && [llength $pool(queue)] > 0
            && [llength $pool(failures)] == 0} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set folder [lindex $pool(free) 0]
        set pool(free) [lrange $pool(free) 1 end]
        launch $folder $job
    }
}

proc feint::runner::launch {folder job} {
    variable pool
    variable counts
    lassign $job sequence label text
    set deck_file [file join $folder $sequence.sp]
    set log_file  [file join $folder $sequence.log]

    # ngspice resolves its own files from the worker folder.
    set here [pwd]
    try {
        set channel [open $deck_file w]
        puts $channel $text
        close $channel
        set log [open $log_file w]
        fconfigure $log -translation binary
        cd $folder
        set output [open |[list $pool(program) -b $sequence.sp </dev/null 2>@1] r]
    } on error {message} {
        if {[info exists log]} {
            close $log
        }
        lappend pool(failures) "run of '$label' failed, ngspice could not start\
            ($message), log $log_file"
        lappend pool(free) $folder
        return
    } finally {
        cd $here
    }
    fconfigure $output -blocking 0 -translation binary
    set pool(started,$sequence) [clock milliseconds]
    fileevent $output readable [list feint::runner::collect $output $log $folder $job]
    incr pool(running)
    dict incr counts run
}

# Event handler, so every error has to end as a failure of the deck.
proc feint::runner::collect {output log folder job} {
    set status {}
    set open 1
    try {
        puts -nonewline $log [read $output]
        if {![eof $output]} {
            return
        }
        fileevent $output readable {}
        fconfigure $output -blocking 1
        set open 0
        close $output
    } trap {CHILDSTATUS} {- options} {
        set status "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    } trap {CHILDKILLED} {- options} {
        set status "ngspice was killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set status "ngspice output could not be collected ($message)"
        if {$open} {
            try {
                close $output
            } on error {closing} {
                append status ", closing the pipe failed too ($closing)"
            }
        }
    }
    try {
        close $log
    } on error {message} {
        append status [expr {$status eq "" ? "" : ", "}] "log could not be closed ($message)"
    }
    finish $folder $job $status
}

proc feint::runner::finish {folder job status} {
    variable pool
    variable wake
    lassign $job sequence label text needs entry
    set log_file [file join $folder $sequence.log]
    incr pool(running) -1
    incr pool(done)
    lappend pool(free) $folder

    # The batch loop wakes even if this handler fails.
    try {
        # Outcome
        try {
            set channel [open $log_file r]
            set output [read $channel]
            close $channel
            if {$status ne ""} {
                set line [first_error_line $output]
                if {$line ne ""} {
                    append status " after '$line'"
                }
                error $status
            }
            set result [parse_output $output $needs]
            dict set result run_seconds [format %.3f [expr {([clock milliseconds] - $pool(started,$sequence)) / 1000.0}]]
            write_entry $entry $label $sequence $result
            dict set pool(results) $sequence $result
        } on error {message} {
            lappend pool(failures) "run of '$label' failed, $message, log $log_file"
        }

        # Progress
        if {$pool(total) > 1
                && ($pool(done) % $pool(step) == 0 || $pool(done) == $pool(total))} {
            feint::progress "ngspice runs $pool(done)/$pool(total) done, last $label"
        }

        fill
    } finally {
        set wake $pool(done)
    }
}

###########################################################################
# Deck cutting
###########################################################################

# Consecutive points of decks in parts of about TARGET cost and at most LIMIT points
proc feint::runner::cut {costs target limit} {
    set parts {}
    set part {}
    set sum 0.0
    set index 0
    foreach cost $costs {
        lappend part $index
        set sum [expr {$sum + $cost}]
        if {$sum >= $target || [llength $part] >= $limit} {
            lappend parts $part
            set part {}
            set sum 0.0
        }
        incr index
    }
    if {[llength $part] > 0} {
        lappend parts $part
    }
    return $parts
}
