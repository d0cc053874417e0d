###########################################################################
# convergence.tcl: Wc against integration method, pieces, step and reltol
###########################################################################

fe_load_kit -pdk sky130A -corner tt -netlist extracted
fe_read_cells {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__or2_2}
fe_write_liberty
fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty

# The present step rule, against which the choices scale the step
set feint::idm::step_factor 1.0
set feint::idm::step_share  20.0
set feint::idm::finest_step 0.5e-12

namespace eval convergence {
    variable arcs             {nor2_1:A->Y or2_2:A->X}
    variable resolution       0.002e-12
    variable resolution_share 0.02
    variable steps            40
    variable half_span        0.02
    variable least_span       1e-12
    variable decks_an_arc     2

    # Choices, compared in this order: method, ramp pieces, step factor, reltol
    variable choices {}
    foreach method_pieces {{trap 8} {gear 1} {trap 1} {gear 8}} {
        foreach factor {1 2 4} {
            foreach reltol {1e-3 1e-4} {
                lappend choices [list {*}$method_pieces $factor $reltol]
            }
        }
    }
    # Finer steps, added after factors 1, 2 and 4 had run, because none of
    # those met a tenth of every node's tolerance
    lappend choices {trap 8 0.5 1e-3} {trap 8 0.5 1e-4} {trap 8 0.25 1e-3} {trap 8 0.25 1e-4} \
        {gear 1 0.5 1e-3} {gear 1 0.25 1e-3}

    # Choices whose error at every node the report lists
    variable detailed {{trap 8 0.25 1e-4} {trap 8 0.5 1e-4} {trap 8 1 1e-4} {trap 8 2 1e-4} {gear 1 1 1e-3}}

    variable present   {gear 1 1 1e-3}
    variable reference {trap 8 0.0625 1e-4}

    # Nodes: every template node of both arcs and both polarities, unless
    # FEINT_CONVERGENCE_NODES names a fixed subset
    variable subset all
    if {[info exists ::env(FEINT_CONVERGENCE_NODES)]} {
        set subset $::env(FEINT_CONVERGENCE_NODES)
    }

    variable report [file join $feint::build reports convergence_tt.txt]
    variable nodes {}
    variable results [dict create]
}

###########################################################################
# Nodes
###########################################################################

# Template nodes of an arc: all 25, or the four corners, the centre and the
# heavy-load row
proc convergence::node_places {grid} {
    variable subset
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set last [expr {[llength $loads] - 1}]
    set places {}
    foreach i [lsearch -all $slews *] {
        foreach j [lsearch -all $loads *] {
            set corner [expr {($i == 0 || $i == [llength $slews] - 1) && ($j == 0 || $j == $last)}]
            set centre [expr {$i == [llength $slews] / 2 && $j == [llength $loads] / 2}]
            if {$subset eq "all" || ($subset eq "corners" && ($corner || $centre || $j == $last))} {
                lappend places [list [lindex $slews $i] [lindex $loads $j]]
            }
        }
    }
    if {$subset ni {all corners}} {
        error "FEINT_CONVERGENCE_NODES is '$subset', not all or corners"
    }
    return $places
}

###########################################################################
# Runs
###########################################################################

# Settings of a choice for the decks built while SCRIPT runs
proc convergence::with_choice {choice script} {
    lassign $choice method pieces
    set saved [list $feint::pulse::method $feint::pulse::ramp_pieces]
    set feint::pulse::method $method
    set feint::pulse::ramp_pieces $pieces
    try {
        uplevel 1 $script
    } finally {
        lassign $saved feint::pulse::method feint::pulse::ramp_pieces
    }
}

# Bisection points of the nodes under a choice, each bracketed around its
# WIDTHS entry or from the full bracket where that is empty
proc convergence::points {choice widths base_steps resolutions own} {
    variable nodes
    variable half_span
    variable least_span
    lassign $choice method pieces factor reltol
    set points {}
    foreach node $nodes width $widths base $base_steps resolution $resolutions {
        lassign $node arc slew load polarity
        set values [feint::idm::static_at $arc $slew $load]
        set point [feint::idm::bisection_point $values $slew $load $polarity]
        if {$width ne ""} {
            set half [expr {max($least_span, $half_span * $width)}]
            dict set point low [expr {max($feint::idm::bisect_low, $width - $half)}]
            dict set point high [expr {$width + $half}]
        }
        dict set point step [expr {$factor * $base}]
        dict set point resolution $resolution
        dict set point reltol $reltol
        if {$own} {
            dict set point own $feint::idm::onset_fraction
        }
        lappend points $point
    }
    return $points
}

# Bisects POINTS, one per node, under a choice, from their own brackets and
# then from the full bracket where those did not hold. A deck that ngspice
# fails is run again point by point, and a point that fails alone comes back
# as a dict of failed and the reason. Returns the results and the
# transients and core seconds of the decks that ran to the end.
proc convergence::bisect {choice points} {
    variable nodes
    variable decks_an_arc
    set results [lrepeat [llength $points] {}]
    set transients 0
    set seconds 0.0
    set pending [lsearch -all $points *]
    set pass 0
    while {[llength $pending] > 0} {
        incr pass
        set owners {}
        foreach name [lsort -unique [lmap index $pending {dict get [lindex $nodes $index 0] id}]] {
            set mine [lmap index $pending {
                if {[dict get [lindex $nodes $index 0] id] ne $name} continue
                set index
            }]
            set size [expr {max(1, int(ceil([llength $mine] / double($decks_an_arc))))}]
            for {set first 0} {$first < [llength $mine]} {incr first $size} {
                lappend owners [lrange $mine $first [expr {$first + $size - 1}]]
            }
        }
        set decks [lmap part $owners {deck_of $choice $points $part}]
        feint::progress "convergence: [join $choice /], pass $pass, [llength $pending] bisections in [llength $decks] decks"
        set outputs [run_each $decks]

        set pending {}
        foreach part $owners output $outputs {
            if {[dict exists $output failed]} {
                set found {}
                set alone [run_each [lmap index $part {deck_of $choice $points [list $index]}]]
                foreach index $part output $alone {
                    if {[dict exists $output failed]} {
                        lappend found [list $index $output]
                        continue
                    }
                    lappend found [list $index [lindex [feint::pulse::collect_bisect [list [lindex $points $index]] $output] 0]]
                    incr transients [expr {int(round([dict get $output transients]))}]
                    set seconds [expr {$seconds + [dict get $output run_seconds]}]
                }
            } else {
                incr transients [expr {int(round([dict get $output transients]))}]
                set seconds [expr {$seconds + [dict get $output run_seconds]}]
                set found [lmap index $part result [feint::pulse::collect_bisect [lmap index $part {lindex $points $index}] $output] {
                    list $index $result
                }]
            }
            foreach pair $found {
                lassign $pair index result
                set point [lindex $points $index]
                if {[dict exists $result failed]} {
                    lset results $index $result
                    continue
                }
                set values [feint::idm::static_at [lindex $nodes $index 0] [dict get $point slew] [dict get $point load]]
                lassign [feint::idm::bracket $values] low high
                if {![dict get $result bracket_ok] && $pass == 1
                        && ([dict get $point low] != $low || [dict get $point high] != $high)} {
                    lset points $index [dict merge $point [dict create low $low high $high]]
                    lappend pending $index
                    continue
                }
                lset results $index [dict merge $point $result]
            }
        }
    }
    return [list $results $transients $seconds]
}

# Outputs of DECKS, with a dict of failed and the reason for each deck that
# ngspice fails. The runner names a failed deck by its log, whose number is
# the deck's place in the batch, and the batch runs again without it; the
# decks that ran are cached.
proc convergence::run_each {decks} {
    set outputs [lrepeat [llength $decks] {}]
    set left [lsearch -all $decks *]
    while {[llength $left] > 0} {
        if {![catch {feint::runner::run [lmap index $left {lindex $decks $index}]} found]} {
            foreach index $left output $found {
                lset outputs $index $output
            }
            break
        }
        if {![regexp {log \S*/(\d+)\.log} $found -> sequence] || $sequence < 1 || $sequence > [llength $left]} {
            error "convergence: a failed batch names no deck: $found"
        }
        set index [lindex $left [expr {$sequence - 1}]]
        feint::progress "convergence: deck [expr {$index + 1}] of [llength $decks] failed, the others run again"
        lset outputs $index [dict create failed $found]
        set left [lreplace $left [expr {$sequence - 1}] [expr {$sequence - 1}]]
    }
    return $outputs
}

# Bisection deck of the nodes of PART, all of one arc, under a choice
proc convergence::deck_of {choice points part} {
    variable nodes
    variable steps
    variable resolution
    set arc [lindex $nodes [lindex $part 0] 0]
    with_choice $choice {
        set deck [feint::pulse::bisect_deck [feint::pulse::bench $feint::kit [dict get $arc cell] $arc] \
            [lmap index $part {lindex $points $index}] $resolution $steps]
    }
    return $deck
}

# Held width of a result, or an empty string with the reason in REASON
proc convergence::held {node result reason_var} {
    upvar 1 $reason_var reason
    lassign $node arc slew load polarity
    if {[dict exists $result failed]} {
        set reason "[dict get $arc id] at [feint::idm::point_key $slew $load $polarity]: [dict get $result failed]"
        return ""
    }
    if {[catch {feint::idm::held_width [dict get $arc id] [feint::idm::point_key $slew $load $polarity] $result} width]} {
        set reason $width
        return ""
    }
    return $width
}

# Tolerance of a node from its own-k pulse
proc convergence::tolerance {width result} {
    if {![dict exists $result own_run]} {
        error "no own-k pulse ran"
    }
    set own [dict get $result own_run]
    set k [feint::idm::own_k_of $width [dict create width [dict get $own width_in]] $own]
    return [list [feint::idm::wc_tolerance $k $width] $k]
}

###########################################################################
# Report
###########################################################################

proc convergence::ps {seconds {digits 4}} {
    return [format %.${digits}f [expr {$seconds * 1e12}]]
}

proc convergence::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

proc convergence::write {reference_cost} {
    variable nodes
    variable choices
    variable results
    variable report
    variable subset
    variable present
    set lines [list "FEINT convergence of the cancellation width, corner tt" ""]
    lappend lines "Arcs nor2_1:A->Y and or2_2:A->X, template nodes: $subset, both polarities, [llength $nodes] nodes." \
        "Present setting: gear, 1 piece, the present node step, reltol 1e-3, Wc bisected to 0.1 ps with its own-k pulse." \
        "Reference: trap, 8 pieces, a sixteenth of the present node step, reltol 1e-4." \
        "Each choice runs at its step factor times the present node step." \
        "The reference and every choice bisect Wc to 0.002 ps or a fiftieth of the node's present tolerance, the finer." \
        "Errors are |Wc - reference Wc| in node tolerances, the tolerance from the reference's own k at u = 0.005 Wc." \
        [format "Reference runs: %d transients, %.1f core s." {*}$reference_cost] ""
    lappend lines [format "%-5s %6s %6s %7s %6s %9s %9s %8s %8s %11s %8s" \
        method pieces factor reltol nodes "worst tol" "median" "over 0.1" transients "core s" "ms a tran"]
    foreach choice $choices {
        lassign $choice method pieces factor reltol
        if {![dict exists $results $choice]} {
            lappend lines [format "%-5s %6s %6s %7s  not run" $method $pieces $factor $reltol]
            continue
        }
        set entry [dict get $results $choice]
        if {[dict exists $entry failed]} {
            lappend lines [format "%-5s %6s %6s %7s  failed: %s" $method $pieces $factor $reltol [dict get $entry failed]]
            continue
        }
        set errors [dict get $entry errors]
        if {[llength $errors] == 0} {
            lappend lines [format "%-5s %6s %6s %7s  no node held its bracket" $method $pieces $factor $reltol]
            continue
        }
        set missing [dict get $entry missing]
        set over [expr {[llength [lsearch -all -exact [lmap error $errors {expr {$error > 0.1}}] 1]] + $missing}]
        lappend lines [format "%-5s %6s %6s %7s %6s %9.3f %9.3f %8s %8d %11.1f %8.1f" $method $pieces $factor $reltol \
            [expr {[llength $errors]}][expr {$missing > 0 ? "+$missing" : ""}] \
            [tcl::mathfunc::max {*}$errors] [median $errors] $over \
            [dict get $entry transients] [dict get $entry seconds] \
            [expr {1000.0 * [dict get $entry seconds] / max(1, [dict get $entry transients])}]]
    }
    lappend lines "" "A count with +N had N nodes whose bisection did not hold, each counted as a miss." \
        "The step factors 0.5 and 0.25 were added after the factors 1, 2 and 4 had run, because none of those met" \
        "a tenth of every node's tolerance."

    # Worst node of each choice
    lappend lines "" "Worst node of each choice" \
        [format "%-5s %6s %6s %7s  %-12s %-4s %8s %8s %9s %9s %8s" method pieces factor reltol arc pulse "slew ps" "load fF" "Wc ps" "ref ps" "tol ps"]
    foreach choice $choices {
        if {![dict exists $results $choice] || [dict exists $results $choice failed]} {
            continue
        }
        set entry [dict get $results $choice]
        foreach reason [dict get $entry reasons] {
            lappend lines "  [join $choice /]: $reason"
        }
        set at [dict get $entry worst]
        if {$at eq ""} {
            continue
        }
        lassign [lindex $nodes $at] arc slew load polarity
        lassign $choice method pieces factor reltol
        set node [dict get $convergence::references $at]
        lappend lines [format "%-5s %6s %6s %7s  %-12s %-4s %8.4g %8.4g %9s %9s %8s" $method $pieces $factor $reltol \
            [dict get $arc id] $polarity [expr {$slew * 1e12}] [expr {$load * 1e15}] \
            [ps [lindex [dict get $entry widths] $at]] [ps [dict get $node width]] [ps [dict get $node tolerance]]]
    }

    # Half-step agreement
    lappend lines "" "Runs at half the step against runs at the step, in node tolerances, as the run-time check compares them" \
        [format "%-18s %-18s %6s %9s %9s %8s" choice "half step" nodes worst median "over 0.1"]
    foreach {coarse fine} {{trap 8 1 1e-4} {trap 8 0.5 1e-4} {trap 8 1 1e-3} {trap 8 0.5 1e-3} {gear 1 1 1e-3} {gear 1 0.5 1e-3}} {
        if {![dict exists $results $coarse widths] || ![dict exists $results $fine widths]} {
            continue
        }
        set moves {}
        foreach a [dict get $results $coarse widths] b [dict get $results $fine widths] index [lsearch -all $nodes *] {
            if {$a ne "" && $b ne ""} {
                lappend moves [expr {abs($a - $b) / [dict get $convergence::references $index tolerance]}]
            }
        }
        set over [llength [lsearch -all -exact [lmap move $moves {expr {$move > 0.1}}] 1]]
        lappend lines [format "%-18s %-18s %6d %9.3f %9.3f %8d" [join $coarse /] [join $fine /] [llength $moves] \
            [tcl::mathfunc::max {*}$moves] [median $moves] $over]
    }

    # Errors by node
    variable detailed
    set header [format "%-12s %-4s %8s %8s" arc pulse "slew ps" "load fF"]
    foreach choice $detailed {
        append header [format " %14s" [join $choice /]]
    }
    lappend lines "" "Error in node tolerances at every node, by choice (method/pieces/factor/reltol)" $header
    foreach node $nodes index [lsearch -all $nodes *] {
        lassign $node arc slew load polarity
        set line [format "%-12s %-4s %8.4g %8.4g" [dict get $arc id] $polarity [expr {$slew * 1e12}] [expr {$load * 1e15}]]
        foreach choice $detailed {
            set text -
            if {[dict exists $results $choice widths] && [dict exists $convergence::references $index]} {
                set width [lindex [dict get $results $choice widths] $index]
                set reference [dict get $convergence::references $index]
                if {$width ne ""} {
                    set text [format %.3f [expr {abs($width - [dict get $reference width]) / [dict get $reference tolerance]}]]
                } else {
                    set text failed
                }
            }
            append line [format " %14s" $text]
        }
        lappend lines $line
    }

    # Nodes
    lappend lines "" "Nodes" [format "%-12s %-4s %8s %8s %10s %8s %8s %9s %9s" arc pulse "slew ps" "load fF" \
        "ref Wc ps" "tol ps" "k" "step ps" "Wc 0 ps"]
    foreach node $nodes index [lsearch -all $nodes *] {
        lassign $node arc slew load polarity
        if {![dict exists $convergence::references $index]} {
            lappend lines [format "%-12s %-4s %8.4g %8.4g  %s" [dict get $arc id] $polarity [expr {$slew * 1e12}] \
                [expr {$load * 1e15}] [dict get $convergence::dropped $index]]
            continue
        }
        set entry [dict get $convergence::references $index]
        lappend lines [format "%-12s %-4s %8.4g %8.4g %10s %8s %8.2f %9s %9s" [dict get $arc id] $polarity \
            [expr {$slew * 1e12}] [expr {$load * 1e15}] [ps [dict get $entry width]] [ps [dict get $entry tolerance]] \
            [expr {[dict get $entry k] * 1e6}] [ps [dict get $entry step] 3] [ps [dict get $entry present] 3]]
    }
    lappend lines "" "k is in ps per square-root ps. Wc 0 is the present setting's bisection, which set the present node step."
    dict for {index reason} $convergence::retried {
        lassign [lindex $nodes $index] arc slew load polarity
        lappend lines [format "The reference of %s %s at %.4g ps, %.4g fF ran again at 0.97 of its step after: %s" \
            [dict get $arc id] $polarity [expr {$slew * 1e12}] [expr {$load * 1e15}] $reason]
    }

    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    return $lines
}

###########################################################################
# Study
###########################################################################

foreach name $convergence::arcs {
    set arc [lindex [feint::cells::find_arcs $name] 0]
    foreach place [convergence::node_places [feint::idm::arc_grid $arc curve]] {
        foreach polarity {high low} {
            lappend convergence::nodes [list $arc {*}$place $polarity]
        }
    }
}
set convergence::dropped [dict create]
set convergence::retried [dict create]
set convergence::references [dict create]

# Present setting, for the present node step from each node's own tolerance
set count [llength $convergence::nodes]
set present_points [convergence::points $convergence::present [lrepeat $count ""] [lrepeat $count 0.0] \
    [lrepeat $count $feint::idm::resolution] 1]
set present_points [lmap point $present_points node $convergence::nodes {
    lassign $node arc slew load polarity
    dict merge $point [dict create step [feint::idm::step [feint::idm::static_at $arc $slew $load]] \
        resolution $feint::idm::resolution]
}]
lassign [convergence::bisect $convergence::present $present_points] present_results
set base_steps {}
set present_widths {}
set resolutions {}
foreach node $convergence::nodes result $present_results index [lsearch -all $convergence::nodes *] {
    lassign $node arc slew load polarity
    set width [convergence::held $node $result reason]
    if {$width ne "" && [catch {convergence::tolerance $width $result} found]} {
        set reason $found
        set width ""
    }
    if {$width eq ""} {
        dict set convergence::dropped $index "present setting: $reason"
        lappend base_steps 0.0
        lappend present_widths ""
        lappend resolutions $convergence::resolution
        continue
    }
    set values [feint::idm::static_at $arc $slew $load]
    lappend base_steps [dict get [feint::idm::node_point $values $slew $load $polarity [lindex $found 0]] step]
    lappend present_widths $width
    lappend resolutions [expr {min($convergence::resolution, $convergence::resolution_share * [lindex $found 0])}]
}

# Reference
set reference_points [convergence::points $convergence::reference $present_widths $base_steps $resolutions 1]
lassign [convergence::bisect $convergence::reference $reference_points] reference_results transients seconds

# A reference that ngspice fails runs again at 0.97 of its step. A fine
# step once failed every run of a node with "timestep too small" at one
# step size alone, and a step 1 % either side of it ran.
set retries [lsearch -all [lmap result $reference_results {dict exists $result failed}] 1]
if {[llength $retries] > 0} {
    set saved_nodes $convergence::nodes
    set convergence::nodes [lmap index $retries {lindex $saved_nodes $index}]
    set points [lmap index $retries {
        set point [lindex $reference_points $index]
        dict set point step [expr {0.97 * [dict get $point step]}]
    }]
    lassign [convergence::bisect $convergence::reference $points] found more_transients more_seconds
    set convergence::nodes $saved_nodes
    foreach index $retries result $found {
        dict set convergence::retried $index [dict get [lindex $reference_results $index] failed]
        lset reference_results $index $result
    }
    incr transients $more_transients
    set seconds [expr {$seconds + $more_seconds}]
}
set reference_cost [list $transients $seconds]
set reference_widths {}
foreach node $convergence::nodes result $reference_results index [lsearch -all $convergence::nodes *] {
    if {[dict exists $convergence::dropped $index]} {
        lappend reference_widths ""
        continue
    }
    set width [convergence::held $node $result reason]
    if {$width ne "" && [catch {convergence::tolerance $width $result} found]} {
        set reason $found
        set width ""
    }
    if {$width eq ""} {
        dict set convergence::dropped $index "reference: $reason"
        lappend reference_widths ""
        continue
    }
    lassign $found tolerance k
    dict set convergence::references $index [dict create width $width tolerance $tolerance k $k \
        step [lindex $base_steps $index] present [lindex $present_widths $index]]
    lappend reference_widths $width
}
puts [join [convergence::write $reference_cost] \n]

# Choices
set kept [dict keys $convergence::references]
foreach choice $convergence::choices {
    set points [convergence::points $choice $reference_widths $base_steps $resolutions 0]
    set chosen [lmap index $kept {lindex $points $index}]
    set saved $convergence::nodes
    set convergence::nodes [lmap index $kept {lindex $saved $index}]
    set failed [catch {convergence::bisect $choice $chosen} outcome]
    set convergence::nodes $saved
    if {$failed} {
        dict set convergence::results $choice [dict create failed $outcome]
        puts [join [convergence::write $reference_cost] \n]
        continue
    }
    lassign $outcome found transients seconds
    set errors {}
    set widths [lrepeat [llength $saved] ""]
    set reasons {}
    set missing 0
    set worst ""
    set worst_error 0.0
    foreach index $kept result $found {
        set node [lindex $saved $index]
        set width [convergence::held $node $result reason]
        if {$width eq ""} {
            incr missing
            lappend reasons $reason
            continue
        }
        lset widths $index $width
        set reference [dict get $convergence::references $index]
        set error [expr {abs($width - [dict get $reference width]) / [dict get $reference tolerance]}]
        if {$worst eq "" || $error > $worst_error} {
            set worst $index
            set worst_error $error
        }
        lappend errors $error
    }
    dict set convergence::results $choice [dict create errors $errors widths $widths reasons $reasons \
        missing $missing worst $worst transients $transients seconds $seconds]
    puts [join [convergence::write $reference_cost] \n]
}
