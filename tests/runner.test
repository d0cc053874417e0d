###########################################################################
# runner.test: ngspice worker pool, result parsing and cache
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc read_case {name} {
    set channel [open [file join $::cases_dir $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rc_deck {label {needs {tdelay vpeak}}} {
    return [dict create label $label deck [read_case runner_rc.sp] needs $needs]
}

proc cache_entries {build} {
    return [glob -nocomplain -tails -directory [file join $build cache] *]
}

# Every test runs in its own build folder.
proc use_build {name} {
    set build [scratch_dir runner-$name]
    feint::runner::configure -build $build -jobs 2
    return $build
}

###########################################################################
# Parsing without ngspice
###########################################################################

test parse-meas-and-print-lines {meas and print lines give their first number} -body {
    feint::runner::parse_output [join {
        {tdelay              =  6.931510e-10 targ=  1.698151e-09 trig=  1.005000e-09}
        {vpeak               =  9.932283e-01 at=  6.000000e-09}
        {vpeak = 9.932283e-01}
        {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
        {TSlew = 3.0e-9 ns}
    } \n] {TDELAY}
} -result {tdelay 6.931510e-10 vpeak 9.932283e-01 tslew 3.0e-9}

test parse-failed-needed-measure {a needed measure that failed raises the run error} -body {
    feint::runner::parse_output [join {
        {Error: measure  tlate  trig(TARG) : out of interval}
        { meas tran tlate trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!}
    } \n] {tlate}
} -returnCodes error -errorCode {FEINT RUN} -match glob -result {needed measure tlate failed*}

test parse-failed-optional-measure {an optional failed measure is absent} -body {
    feint::runner::parse_output [join {
        {Error: measure  tlate  trig(TARG) : out of interval}
        { meas tran tlate trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!}
        {tdelay              =  6.931510e-10 targ=  1.698151e-09 trig=  1.005000e-09}
    } \n] {tdelay}
} -result {tdelay 6.931510e-10}

test parse-missing-needed-measure {a needed measure that never printed fails} -body {
    feint::runner::parse_output "vpeak = 9.9e-01" {tdelay}
} -returnCodes error -result {needed measure tdelay is missing}

test parse-unit-glued-to-number {a number with a glued unit is not a number} -body {
    feint::runner::parse_output "tdelay = 3.0ns" {tdelay}
} -returnCodes error -result {needed measure tdelay is not a number ('tdelay = 3.0ns')}

test parse-nan-needed {nan is not a number} -body {
    feint::runner::parse_output "tdelay = nan" {tdelay}
} -returnCodes error -match glob -result {needed measure tdelay is not a number*}

test parse-error-line {an error line fails the deck even without needs} -body {
    feint::runner::parse_output [join {
        {Warning: 'r1 in out' is not a valid resistor instance line, ignored!}
        {tdelay = 1e-10}
    } \n] {}
} -returnCodes error -match glob -result {ngspice reported 'Warning: 'r1 in out' is not a valid*}

test parse-measure-no-such-vector {a measure on a missing vector is an error, not a failed crossing} -body {
    feint::runner::parse_output \
        "Error: measure  tdelay  trig(TARG) : no such vector as 'v(nosuch)'" {}
} -returnCodes error -match glob -result {ngspice reported 'Error: measure  tdelay*no such vector*}

test parse-duplicate-values {one name with two different values fails} -body {
    feint::runner::parse_output "tdelay = 1e-10\ntdelay = 2e-10" {}
} -returnCodes error -result {measure tdelay printed twice with different values, 1e-10 and 2e-10}

###########################################################################
# Settings
###########################################################################

test jobs-env-zero {FEINT_JOBS=0 is refused} -setup {
    set saved [array get ::env FEINT_JOBS]
    set ::env(FEINT_JOBS) 0
} -body {
    feint::runner::configure -jobs {}
} -cleanup {
    unset ::env(FEINT_JOBS)
    array set ::env $saved
} -returnCodes error -errorCode {FEINT CONFIG} -result {FEINT_JOBS must be a positive integer, got '0'}

test jobs-env-garbage {FEINT_JOBS=two is refused} -setup {
    set saved [array get ::env FEINT_JOBS]
    set ::env(FEINT_JOBS) two
} -body {
    feint::runner::configure -jobs {}
} -cleanup {
    unset ::env(FEINT_JOBS)
    array set ::env $saved
} -returnCodes error -result {FEINT_JOBS must be a positive integer, got 'two'}

test jobs-env-one {FEINT_JOBS=1 is the least accepted} -setup {
    set saved [array get ::env FEINT_JOBS]
    set ::env(FEINT_JOBS) 1
} -body {
    dict get [feint::runner::configure -jobs {}] jobs
} -cleanup {
    unset ::env(FEINT_JOBS)
    array set ::env $saved
} -result 1

test jobs-option-zero {-jobs 0 is refused} -body {
    feint::runner::configure -jobs 0
} -returnCodes error -match glob -result {*-jobs must be a positive integer, got '0'}

###########################################################################
# Runs and cache
###########################################################################

test run-good-then-cached {a good deck gives its measures, the second run comes from the cache} -setup {
    set build [use_build good]
} -body {
    set before [feint::runner::stats]
    set first [lindex [feint::runner::run [list [rc_deck "rc tdelay good"]]] 0]
    set middle [feint::runner::stats]
    set second [lindex [feint::runner::run [list [rc_deck "rc tdelay good"]]] 0]
    set after [feint::runner::stats]
    list [dict keys $first] [dict get $first tdelay] [expr {$first eq $second}] \
        [expr {[dict get $middle run] - [dict get $before run]}] \
        [expr {[dict get $after run] - [dict get $middle run]}] \
        [expr {[dict get $after cached] - [dict get $middle cached]}] \
        [llength [cache_entries $build]]
} -result {{tdelay vpeak run_seconds} 6.931510e-10 1 1 0 1 1}

test run-optional-failed-absent {the failed optional measure is absent and the deck passes} -setup {
    use_build optional
} -body {
    dict exists [lindex [feint::runner::run [list [rc_deck "rc optional"]]] 0] tnever
} -result 0

test run-needed-failed {a failed needed measure fails and leaves no entry} -setup {
    set build [use_build needed]
} -body {
    list [catch {feint::runner::run [list [rc_deck "rc tnever needed" {tdelay tnever}]]} \
              message options] \
        [dict get $options -errorcode] \
        [string match "run of 'rc tnever needed' failed, needed measure tnever failed*log $build/runs/w1/1.log" $message] \
        [cache_entries $build]
} -result {1 {FEINT RUN} 1 {}}

test run-syntax-error {a syntax error fails naming label and log, no entry} -setup {
    set build [use_build syntax]
} -body {
    set deck [dict create label "rc syntax" deck [read_case runner_syntax.sp] needs {}]
    list [catch {feint::runner::run [list $deck]} message] \
        [string match "run of 'rc syntax' failed, ngspice reported*not a valid*log $build/runs/w1/1.log" $message] \
        [file exists $build/runs/w1/1.log] [cache_entries $build]
} -result {1 1 1 {}}

test run-nonzero-exit {an unknown subcircuit makes ngspice exit 1, the run fails} -setup {
    set build [use_build exit]
} -body {
    set text [string map {"C1 out 0 1p" "X1 out nokit_cap"} [read_case runner_rc.sp]]
    feint::runner::run [list [dict create label "rc exit" deck $text needs {}]]
} -returnCodes error -match glob -result {run of 'rc exit' failed, ngspice exited with status 1 after 'Error: unknown subckt*log */runs/w1/1.log}

test run-without-threads {a deck without set num_threads=1 is refused} -setup {
    use_build threads
} -body {
    set text [string map {"set num_threads=1\n" ""} [read_case runner_rc.sp]]
    feint::runner::run [list [dict create label "rc threads" deck $text needs {}]]
} -returnCodes error -errorCode {FEINT RUN} -result {deck 'rc threads' refused, has no 'set num_threads=1' in its .control block}

test run-two-threads {a deck with set num_threads=2 is refused} -setup {
    use_build threads2
} -body {
    set text [string map {"num_threads=1" "num_threads=2"} [read_case runner_rc.sp]]
    feint::runner::run [list [dict create label "rc threads" deck $text needs {}]]
} -returnCodes error -match glob -result {deck 'rc threads' refused, sets num_threads by 'set num_threads=2'*}

test run-order-two-jobs {two decks with -jobs 2 come back in input order} -setup {
    use_build order
} -body {
    set slow [string map {"tran 1p 6n" "tran 0.2p 6n"} [read_case runner_rc.sp]]
    set fast [string map {"rval=1k" "rval=2k"} [read_case runner_rc.sp]]
    set results [feint::runner::run [list \
        [dict create label "rc slow" deck $slow needs tdelay] \
        [dict create label "rc fast" deck $fast needs tdelay]]]
    set first  [dict get [lindex $results 0] tdelay]
    set second [dict get [lindex $results 1] tdelay]
    list [expr {$first < 0.8e-9}] [expr {$second > 1.2e-9}]
} -result {1 1}

test cache-truncated-entry {a truncated entry raises an error and is deleted} -setup {
    set build [use_build truncated]
} -body {
    feint::runner::run [list [rc_deck "rc truncated"]]
    set entry [file join $build cache [lindex [cache_entries $build] 0]]
    set channel [open $entry r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    write_file $entry [join [lrange $lines 0 end-1] \n]\n
    list [catch {feint::runner::run [list [rc_deck "rc truncated"]]} message options] \
        [dict get $options -errorcode] $message [file exists $entry]
} -match glob -result {1 {FEINT CACHE} {cache entry */cache/* is truncated, it has no end line, entry deleted} 0}

test cache-garbled-entry {a garbled value line raises an error naming the line} -setup {
    set build [use_build garbled]
} -body {
    feint::runner::run [list [rc_deck "rc garbled"]]
    set entry [file join $build cache [lindex [cache_entries $build] 0]]
    set channel [open $entry r]
    set text [read $channel]
    close $channel
    write_file $entry [string map {"tdelay = " "tdelay = x"} $text]
    list [catch {feint::runner::run [list [rc_deck "rc garbled"]]} message] \
        $message [file exists $entry]
} -match glob -result {1 {cache entry * is garbled at line 3 'tdelay = x*', entry deleted} 0}

###########################################################################
# Includes
###########################################################################

test include-missing {a missing included project netlist fails naming it} -setup {
    set build [use_build missing]
} -body {
    set netlist [file join $build load.sp]
    set text [string map [list @NETLIST@ $netlist] [read_case runner_include.sp]]
    feint::runner::run [list [dict create label "rc include" deck $text needs {}]]
} -returnCodes error -errorCode {FEINT RUN} -match glob -result "deck 'rc include' refused, included project file */runner-missing/load.sp does not exist"

test include-change-changes-key {editing an included project netlist changes the key} -setup {
    set build [use_build include]
} -body {
    set netlist [file join $build load.sp]
    set text [string map [list @NETLIST@ $netlist] [read_case runner_include.sp]]
    write_file $netlist ".subckt load out\nC1 out 0 1p\n.ends\n"
    set small [feint::runner::key $text]
    set result [lindex [feint::runner::run \
        [list [dict create label "rc include" deck $text needs tdelay]]] 0]
    write_file $netlist ".subckt load out\nC1 out 0 2p\n.ends\n"
    set large [feint::runner::key $text]
    list [expr {$small ne $large}] [regexp {^[0-9a-f]{40}$} $large] [dict get $result tdelay]
} -result {1 1 6.931510e-10}

test include-relative {a relative include in a deck is refused} -body {
    feint::runner::key ".include load.sp\n.end\n"
} -returnCodes error -match glob -result {includes relative path 'load.sp'*}

feint::runner::configure -build {} -jobs {}
test cut-by-cost {parts close when their cost reaches the target} -body {
    list [feint::runner::cut {3 1 1 2 5} 4 10] [feint::runner::cut {5 2 1 1 3} 4 10]
} -result {{{0 1} {2 3 4}} {0 {1 2 3} 4}}

test cut-by-count {parts close at the point limit} -body {
    feint::runner::cut {1 1 1 1 1} 100 2
} -result {{0 1} {2 3} 4}

test run-account-pulse-decks {pulse and bisection decks add their transients and run time to their arc, static ones do not} -body {
    set saved $feint::runner::costs
    set feint::runner::costs [dict create]
    feint::runner::account "sky130_fd_sc_hd__nor2_1 nor2_1:A->Y pulse, 3 points" {pk_0 1.7 transients 3 run_seconds 1.5}
    feint::runner::account "sky130_fd_sc_hd__nor2_1 nor2_1:A->Y bisection, 2 points" {bl_0 1e-10 transients 30 run_seconds 4.25}
    feint::runner::account "sky130_fd_sc_hd__nor2_1 nor2_1:A->Y round 1, 40 points" {transients 80 run_seconds 9.0}
    set found [list [feint::runner::cost nor2_1:A->Y] [feint::runner::cost or2_2:A->X]]
    set feint::runner::costs $saved
    set found
} -result {{transients 33 seconds 5.75 decks 2 stages {other {transients 33 seconds 5.75 decks 2}}} {transients 0 seconds 0.0 decks 0 stages {}}}

test run-account-stages {decks are accounted to the innermost step that in_stage names, and the step is restored after an error} -body {
    set saved $feint::runner::costs
    set feint::runner::costs [dict create]
    feint::runner::in_stage "curve probes" {
        feint::runner::account "sky130_fd_sc_hd__nor2_1 nor2_1:A->Y bisection, 2 points" {transients 10 run_seconds 2.0}
        feint::runner::in_stage "curve nodes" {
            feint::runner::account "sky130_fd_sc_hd__nor2_1 nor2_1:A->Y bisection, 1 points" {transients 7 run_seconds 1.0}
        }
        catch {feint::runner::in_stage "half step" {error stop}}
        feint::runner::account "sky130_fd_sc_hd__nor2_1 nor2_1:A->Y pulse, 4 points" {transients 4 run_seconds 0.5}
    }
    set found [list [dict get [feint::runner::cost nor2_1:A->Y] stages] $feint::runner::stage]
    set feint::runner::costs $saved
    set found
} -result {{{curve probes} {transients 14 seconds 2.5 decks 2} {curve nodes} {transients 7 seconds 1.0 decks 1}} {}}

cleanupTests
