###########################################################################
# curve_grid.tcl: curve grid, its probes, estimates and growth
###########################################################################

namespace eval feint::idm {
    variable probes       [dict create]
    variable curve_checks {0.1 0.7}

    # Curve probes: cells whose bilinear and cubic estimates agree within
    # this share of the allowance are not probed, but for one in probe_every
    variable estimate_share 0.25
    variable probe_every    4

    # Curve probes whose run and rerun at half the step disagree, by arc
    variable undecided_probes [dict create]
}

###########################################################################
# Refinement of the curve grid
###########################################################################

# Curve nodes bisected again to a fifth of their own tolerance, then the
# channels refitted: at s = 0.1 a Wc error of a twentieth of a picosecond
# already moves a steep arc's output by a third of the allowance
proc feint::idm::tighten {kit arcs} {
    variable channels
    set requests {}
    foreach node [curve_nodes $arcs] {
        lassign $node arc slew load polarity
        set channel [dict get $channels [dict get $arc id] [point_key $slew $load $polarity]]
        if {[dict get $channel status] eq "ok" && [dict get $channel k] ne ""} {
            lappend requests [list $arc $slew $load $polarity [wc_tolerance [dict get $channel k] [dict get $channel cancel]] \
                "" 0 [dict get $channel k]]
        }
    }
    feint::runner::in_stage "curve nodes" {
        bisect_nodes $kit $requests
    }
    feint::runner::in_stage "curve samples" {
        onset_reruns $kit $arcs
    }
    foreach arc $arcs {
        lassign [fit_table_arc $arc] found count
        dict set channels [dict get $arc id] $found
    }
}

proc feint::idm::refine_curves {kit arcs limit} {
    variable probes
    tighten $kit $arcs
    set active $arcs
    set round 0
    while {[llength $active] > 0} {
        incr round

        # Centres of cells not checked yet, unless the estimates agree, and
        # of cells to probe again whatever their estimates
        set wanted {}
        set unchecked [dict create]
        set passed_over [dict create]
        foreach arc $active {
            set id [dict get $arc id]
            try {
                set model [model_of $arc]
                set grid [arc_grid $arc curve]
                foreach cell [cells $grid] {
                    set check [check_of $id curve $cell]
                    if {$check ne "" && [dict get $check state] ne "again"} {
                        continue
                    }
                    if {$check ne ""} {
                        set estimate [dict create probe 1 agrees 0 disagreement 0.0]
                    } else {
                        set estimate [estimate_check $arc $model $grid $cell]
                    }
                    if {[dict get $estimate probe]} {
                        lappend wanted [list $arc [dict get $cell centre]]
                        dict lappend unchecked $id [list $cell $estimate]
                    } else {
                        dict lappend passed_over $id [list $cell $estimate]
                    }
                }
            } on error {message} {
                stop_refining $id curve $message
            }
        }
        feint::progress "refine curve: round $round, [llength $active] arcs, [llength $wanted] cell centres"
        feint::runner::in_stage "curve probes" {
            run_curve_probes $kit $wanted
        }
        set active [lmap arc $active {expr {[refining [dict get $arc id] curve] ? $arc : [continue]}}]

        # An estimate that one of its own sampled cells refutes, or leaves
        # unconfirmed with an undecided probe, is not trusted on that arc in
        # this round, so its other cells are probed
        set wanted {}
        foreach arc $active {
            set id [dict get $arc id]
            if {![dict exists $passed_over $id]} {
                continue
            }
            set refuted 0
            try {
                set model [model_of $arc]
                if {[dict exists $unchecked $id]} {
                    foreach item [dict get $unchecked $id] {
                        lassign $item cell estimate
                        if {[dict get $estimate agrees]
                                && [dict get [probe_state $model [dict get $probes $id [dict get $cell centre]]] state] ne "passed"} {
                            set refuted 1
                        }
                    }
                }
            } on error {message} {
                stop_refining $id curve $message
                continue
            }
            if {$refuted} {
                foreach item [dict get $passed_over $id] {
                    lassign $item cell estimate
                    lappend wanted [list $arc [dict get $cell centre]]
                    dict lappend unchecked $id [list $cell [dict merge $estimate {agrees 0 refuted 1}]]
                    count_nodes $id curve estimate_refuted 1
                }
            } else {
                foreach item [dict get $passed_over $id] {
                    set_check $id curve [lindex $item 0] [dict create state estimated]
                    count_nodes $id curve estimated 1
                }
            }
        }
        if {[llength $wanted] > 0} {
            feint::progress "refine curve: round $round, [llength $wanted] cell centres whose estimate a sampled cell refuted"
            feint::runner::in_stage "curve probes" {
                run_curve_probes $kit $wanted
            }
            set active [lmap arc $active {expr {[refining [dict get $arc id] curve] ? $arc : [continue]}}]
        }

        # Missed centres, then the edges that choose their axes
        set wc_missed {}
        set missed [dict create]
        set centre_miss [dict create]
        set wanted {}
        foreach arc $active {
            set id [dict get $arc id]
            if {![dict exists $unchecked $id]} {
                continue
            }
            try {
                set model [model_of $arc]
                set own {}
                set worst 0.0
                foreach item [dict get $unchecked $id] {
                    lassign $item cell estimate
                    set probe [dict get $probes $id [dict get $cell centre]]
                    set judged [probe_state $model $probe]
                    if {[dict get $estimate agrees]} {
                        count_nodes $id curve estimate_probed 1
                    }

                    # A centre whose only misses are undecided neither passes nor adds a breakpoint
                    note_undecided $id $cell centre $probe
                    foreach polarity [dict get $judged wc] {
                        lappend wc_missed [probe_wc_miss $arc $polarity [dict get $cell centre] $probe]
                    }
                    set state [dict get $judged state]
                    if {$state eq "undecided"} {
                        set_check $id curve $cell [dict create state undecided]
                        continue
                    }
                    set miss [dict get $judged miss]
                    set worst [expr {max($worst, $miss)}]
                    set_check $id curve $cell [dict create state $state miss $miss point [dict get $cell centre] \
                        wc [wc_reads $model {*}[dict get $cell centre]]]
                    if {[dict get $estimate agrees] && $miss > 1.0} {
                        count_nodes $id curve estimate_missed 1
                    }
                    if {$state eq "missed"} {
                        lappend own $cell
                        dict set centre_miss $id $cell $miss
                        if {![full [arc_grid $arc curve] $limit]} {
                            lappend wanted [list $arc [dict get $cell slew_edge]] [list $arc [dict get $cell load_edge]]
                        }
                    }
                }
                if {[llength $own] > 0} {
                    dict set missed $id $own
                }
                feint::progress [format "refine curve: %s round %d, %d of %d cells probed miss on the curve, worst %.2f times the Wc and curve shares" \
                    $id $round [llength $own] [llength [dict get $unchecked $id]] $worst]
            } on error {message} {
                stop_refining $id curve $message
            }
        }
        feint::runner::in_stage "curve probes" {
            run_curve_probes $kit $wanted
        }
        set active [lmap arc $active {expr {[refining [dict get $arc id] curve] ? $arc : [continue]}}]

        # Breakpoints, sampled only at the nodes that the missed cells read
        set next {}
        set lines {}
        set models [dict create]
        foreach arc $active {
            set id [dict get $arc id]
            if {![dict exists $missed $id]} {
                continue
            }
            set wanted {}
            try {
                set model [model_of $arc]
                dict set models $id $model
                set at_limit [full [arc_grid $arc curve] $limit]
                foreach cell [dict get $missed $id] {
                    set misses {1 1}
                    if {!$at_limit} {
                        set misses {}
                        # An undecided edge adds no axis of its own, nor does one whose miss is the Wc grid's
                        foreach edge {slew_edge load_edge} {
                            set probe [dict get $probes $id [dict get $cell $edge]]
                            note_undecided $id $cell $edge $probe
                            set judged [probe_state $model $probe]
                            lappend misses [expr {[dict get $judged state] eq "missed"}]
                            foreach polarity [dict get $judged wc] {
                                lappend wc_missed [probe_wc_miss $arc $polarity [dict get $cell $edge] $probe]
                            }
                        }
                    }
                    foreach breakpoint [cell_breakpoints $cell {*}$misses] {
                        lappend wanted [list $breakpoint $cell [dict get $centre_miss $id $cell]]
                    }
                }
            } on error {message} {
                stop_refining $id curve $message
                continue
            }
            if {[llength [grow_curve $arc $wanted $limit]] > 0} {
                lappend next $arc
            }
        }
        if {[llength $next] > 0} {
            feint::runner::in_stage "curve nodes" {
                new_nodes $kit $next $models
                bisect $kit $next
            }
            feint::runner::in_stage "curve samples" {
                sample $kit $next 9
            }
            foreach arc $next {
                lassign [fit_table_arc $arc] found count
                dict set feint::idm::channels [dict get $arc id] $found
            }
            tighten $kit $next
        }

        # Misses of the Wc grids go to their growth, and every cell whose
        # probe read Wc nodes that changed is probed again
        foreach arc [probe_wc_growth $kit $wc_missed $limit] {
            if {[dict get $arc id] ni [lmap item $next {dict get $item id}]} {
                lappend next $arc
            }
        }
        foreach arc $arcs {
            set id [dict get $arc id]
            if {![refining $id curve]} {
                continue
            }
            try {
                set stale [stale_cells $arc [model_of $arc]]
            } on error {message} {
                stop_refining $id curve $message
                continue
            }
            if {$stale > 0 && $id ni [lmap item $next {dict get $item id}]} {
                lappend next $arc
            }
        }
        set active [lmap arc $next {expr {[refining [dict get $arc id] curve] ? $arc : [continue]}}]
    }
}

# Grows a curve grid by the breakpoints of its missed cells, each item of
# WANTED {breakpoint cell miss}. The new nodes that a missed cell reads are
# returned to be sampled; the others are filled from the grid before.
proc feint::idm::grow_curve {arc wanted limit} {
    variable grids
    variable filled
    variable history
    set id [dict get $arc id]
    set old [arc_grid $arc curve]
    lassign [grow $old [ranked $wanted] $limit] grid added refused
    note_limits $id curve $wanted $refused
    if {[llength $added] == 0} {
        return {}
    }
    if {![dict exists $history $id]} {
        dict set history $id [list $old]
    }
    dict set history $id [linsert [dict get $history $id] end $grid]
    lassign [split_new_nodes $old $grid [asked_cells $wanted $added]] read rest
    foreach point $rest {
        dict set filled $id curve [node_name {*}$point] [composition $arc $old {*}$point]
    }
    dict set grids $id curve $grid
    carry_checks $id curve $old $grid $read
    count_nodes $id curve sampled [llength $read]
    count_nodes $id curve filled [llength $rest]
    return $read
}

# New curve nodes bisected to the tolerance that the model before growth
# gives them, from the Wc it expects; a node without one is left to the
# method's own bisection
proc feint::idm::new_nodes {kit arcs models {bisector feint::idm::bisect_nodes}} {
    variable cancel
    set requests {}
    foreach node [curve_nodes $arcs] {
        lassign $node arc slew load polarity
        set id [dict get $arc id]
        if {[dict exists $cancel $id [cancel_key $slew $load $polarity]]} {
            continue
        }
        if {![catch {node_request $arc [dict get $models $id] $slew $load $polarity 1} request]} {
            lappend requests $request
        }
    }
    {*}$bisector $kit $requests
}

# Every node and polarity of the arcs' curve grids, as {arc slew load polarity}
proc feint::idm::curve_nodes {arcs} {
    set found {}
    foreach arc $arcs {
        foreach point [real_points $arc curve] {
            lassign $point slew load
            foreach polarity {high low} {
                lappend found [list $arc $slew $load $polarity]
            }
        }
    }
    return $found
}

###########################################################################
# Probes
###########################################################################

# Pulses of the probes not run yet, on the Wc that the Wc grids give at
# each probe: each pulse at the step of the nearest Wc bisection and again
# at half of it, and down the ladder where the two disagree. Wc is then
# bisected at a probe only for a polarity whose pulses miss. The measuring
# command and the bisector are arguments, so that a test can stand in for
# ngspice.
proc feint::idm::run_curve_probes {kit wanted {measure feint::pulse::measure_jobs} {bisector feint::idm::bisect_nodes}} {
    variable probes
    set models [dict create]
    set jobs [dict create]
    foreach item $wanted {
        lassign $item arc point
        lassign $point slew load
        set id [dict get $arc id]
        if {[dict exists $probes $id $point] || [dict exists $jobs $id $point] || ![refining $id curve]} {
            continue
        }
        try {
            if {![dict exists $models $id]} {
                dict set models $id [model_of $arc]
            }
            dict set jobs $id $point [curve_probe_points $kit $arc [dict get $models $id] $slew $load]
        } on error {message} {
            stop_refining $id curve $message
        }
    }
    foreach id [dict keys $jobs] {
        if {![refining $id curve]} {
            dict unset jobs $id
        }
    }
    if {[dict size $jobs] == 0} {
        return
    }

    # Each pulse at its step and again at half of it
    set list {}
    dict for {id by_point} $jobs {
        set arc [lindex [feint::cells::find_arcs $id] 0]
        set points {}
        dict for {point probe_points} $by_point {
            foreach probe_point $probe_points {
                lappend points $probe_point [dict replace $probe_point step [expr {[dict get $probe_point step] / 2.0}]]
            }
        }
        lappend list [list [dict get $arc cell] $arc $points]
    }
    feint::progress "refine curve: [tcl::mathop::+ {*}[lmap job $list {llength [lindex $job 2]}]] probe pulses on the Wc of the grids, at the step of the nearest Wc bisection and at half of it"
    set outputs [{*}$measure $kit $list]
    if {[llength $outputs] != [llength $list]} {
        error "probe: [llength $list] jobs asked, [llength $outputs] came back"
    }
    set ladders {}
    set judged {}
    foreach job $list results $outputs {
        lassign $job cell arc points
        lappend ladders [list $cell $arc [lmap {point half} $points {set point}]]
        lappend judged [probe_entries $points $results]
    }

    # Pulses whose two runs disagree go down the ladder of near points
    set found [dict create]
    foreach job $ladders entries [probe_ladder $kit $ladders $judged $measure] {
        set id [dict get [lindex $job 1] id]
        set by_point [dict create]
        foreach entry $entries {
            dict lappend by_point [list [dict get $entry slew] [dict get $entry load]] $entry
        }
        dict set found $id $by_point
        dict for {point own} $by_point {
            dict set probes $id $point $own
        }
        count_nodes $id curve probes [dict size $by_point]
        count_nodes $id curve probe_pulses [tcl::mathop::+ {*}[lmap entry $entries {llength [dict get $entry runs]}]]
    }

    # Wc bisected where a pulse misses, for the grid that caused the miss
    probe_bisections $kit $found $models $bisector
}

# Pulses of a probe for each polarity on the Wc that the Wc grid gives at
# the point: at s = 0.1 and 0.7 and at u = 0.005 Wc, each at the step of
# the nearest Wc bisection
proc feint::idm::curve_probe_points {kit arc model slew load} {
    variable curve_checks
    variable onset_fraction
    set values [static_at $arc $slew $load]
    set points {}
    foreach polarity {high low} {
        lassign [edge_delays $arc $values $polarity] d1 d2
        set cancel [model_cancel $model $slew $load $polarity]
        set step [grid_step $arc $slew $load $polarity]
        set scale [expr {max(abs($d1), abs($d2))}]
        set widths [list onset [expr {(1.0 + $onset_fraction) * $cancel}]]
        foreach s $curve_checks {
            lappend widths $s [expr {$cancel + $s * $s * $scale}]
        }
        foreach {check width} $widths {
            set point [window $kit $values [dict create slew $slew load $load polarity $polarity \
                width $width kind probe check $check cancel $cancel d1 $d1 d2 $d2]]
            dict set point step $step
            lappend points $point
        }
    }
    return $points
}

# Step of the Wc grid at a point, which the pulses read against its Wc run
# at: that of a Wc bisection at the point itself, or else that of the
# nearest bisected node of the Wc grid, in cells along each axis, the finer
# of nodes equally near. The corners of the cell about the point may all
# be filled nodes of new lines, which no bisection placed.
proc feint::idm::grid_step {arc slew load polarity} {
    variable cancel
    set id [dict get $arc id]
    if {[dict exists $cancel $id [cancel_key $slew $load $polarity] step]} {
        return [bisection_step $arc $slew $load $polarity]
    }
    set grid [arc_grid $arc $polarity]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set x [grid_place $slews $slew]
    set y [grid_place $loads $load]
    set best ""
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set node_slew [lindex $slews $i]
            set node_load [lindex $loads $j]
            if {![dict exists $cancel $id [cancel_key $node_slew $node_load $polarity] step]} {
                continue
            }
            set distance [expr {hypot($i - $x, $j - $y)}]
            set step [bisection_step $arc $node_slew $node_load $polarity]
            if {$best eq ""} {
                set best [list $distance $step]
                continue
            }
            lassign $best best_distance best_step
            if {$distance < $best_distance - 1e-9 || (abs($distance - $best_distance) <= 1e-9 && $step < $best_step)} {
                set best [list $distance $step]
            }
        }
    }
    if {$best eq ""} {
        error [format "%s has no Wc bisection in its %s pulse grid to take the step of a probe at slew %.4g ps, load %.4g fF from" \
            $id $polarity [expr {$slew*1e12}] [expr {$load*1e15}]]
    }
    return [lindex $best 1]
}

# Place of a value on a grid axis in node indices, a fraction within its
# interval and beyond the end intervals outside the nodes
proc feint::idm::grid_place {values value} {
    set at [segment $values $value]
    set low [lindex $values $at]
    set high [lindex $values [expr {$at + 1}]]
    return [expr {$at + ($value - $low) / ($high - $low)}]
}

# Entries of a probe's pulses from their runs at the grid's step and at
# half of it, given in pairs. The finer run is judged, and a pulse whose
# two runs disagree is undecided.
proc feint::idm::probe_entries {points results} {
    if {[llength $results] != [llength $points]} {
        error "probe: [llength $points] runs asked, [llength $results] results came back"
    }
    set entries {}
    foreach {point half} $points {coarse fine} $results {
        set coarse_width [probe_width probe $point $coarse]
        set fine_width [probe_width probe $half $fine]
        set runs [list [list [dict get $point step] $coarse_width] [list [dict get $half step] $fine_width]]
        lappend entries [dict merge $point $fine [dict create runs $runs decided [decided $coarse_width $fine_width]]]
    }
    return $entries
}

# Output width of one run of a probe pulse; a missing or garbled result fails
proc feint::idm::probe_width {who point result} {
    if {$result eq ""} {
        error "$who: the run at [feint::pulse::describe $point] gave no result"
    }
    if {[catch {dict size $result}]} {
        error "$who: the run at [feint::pulse::describe $point] gave '$result', not a dictionary"
    }
    if {![dict exists $result width_out] || [dict get $result width_out] eq ""} {
        error "$who: the run at [feint::pulse::describe $point] gave no output width"
    }
    set width [dict get $result width_out]
    if {![string is double -strict $width] || $width < 0} {
        error "$who: the run at [feint::pulse::describe $point] gave the output width '$width', not a time"
    }
    return $width
}

# Probe pulses whose run at the grid's step and at half of it disagree run
# again at a quarter and then an eighth of it, as near unseen points do. The
# finest run is judged, and a pulse is decided once two successive runs
# agree. JOBS are {cell arc points} with each pulse at its grid's step, and
# ENTRIES their entries by job. The measuring command is an argument, so
# that a test can stand in for ngspice.
proc feint::idm::probe_ladder {kit jobs entries {measure feint::pulse::measure_jobs}} {
    variable ladder_steps
    if {[llength $jobs] != [llength $entries]} {
        error "probe ladder: [llength $jobs] jobs and [llength $entries] lists of entries"
    }
    for {set round 2} {$round < [llength $ladder_steps]} {incr round} {
        set fraction [lindex $ladder_steps $round]
        set batch {}
        set owners {}
        for {set job_at 0} {$job_at < [llength $jobs]} {incr job_at} {
            lassign [lindex $jobs $job_at] cell arc points
            set own [lindex $entries $job_at]
            if {[llength $points] != [llength $own]} {
                error "probe ladder: [dict get $arc id] has [llength $points] pulses and [llength $own] entries"
            }
            set chosen {}
            for {set at 0} {$at < [llength $points]} {incr at} {
                set runs [dict get [lindex $own $at] runs]
                if {[ladder_state [lmap run $runs {lindex $run 1}]] eq "more"} {
                    set point [lindex $points $at]
                    lappend chosen [dict replace $point step [expr {$fraction * [dict get $point step]}]]
                    lappend owners [list $job_at $at]
                }
            }
            if {[llength $chosen] > 0} {
                lappend batch [list $cell $arc $chosen]
            }
        }
        if {[llength $batch] == 0} {
            break
        }
        feint::progress "refine curve: [llength $owners] probe pulses again at [format %g $fraction] of the step, their last two runs disagree"
        set results [concat {*}[{*}$measure $kit $batch]]
        set points [concat {*}[lmap job $batch {lindex $job 2}]]
        if {[llength $results] != [llength $points]} {
            error "probe ladder: [llength $points] runs asked, [llength $results] results came back"
        }
        foreach owner $owners point $points result $results {
            lassign $owner job_at at
            set width [probe_width "probe ladder" $point $result]
            set entry [lindex $entries $job_at $at]
            set runs [list {*}[dict get $entry runs] [list [dict get $point step] $width]]
            set entry [dict merge $entry $result [dict create runs $runs \
                decided [expr {[ladder_state [lmap run $runs {lindex $run 1}]] eq "decided"}]]]
            lset entries $job_at $at $entry
        }
    }
    return $entries
}

# Worst ratio of the decided pulses of each polarity of a probe to the Wc
# and curve shares of the allowance together, predicted with the grid's Wc
# that they ran on, as a dict by polarity
proc feint::idm::probe_misses {model probe} {
    variable wc_share
    variable curve_share
    set share [expr {$wc_share + $curve_share}]
    set found [dict create]
    foreach entry $probe {
        if {![dict get $entry decided]} {
            continue
        }
        set polarity [dict get $entry polarity]
        if {![dict exists $entry width_in] || ![string is double -strict [dict get $entry width_in]]
                || [dict get $entry width_in] <= 0} {
            error "probe: the run at [feint::pulse::describe $entry] gave no input width"
        }
        set predicted [table_width $model [dict get $entry slew] [dict get $entry load] $polarity \
            [dict get $entry d1] [dict get $entry d2] [dict get $entry width_in] [dict get $entry cancel]]
        set miss [expr {[ratio $predicted [dict get $entry width_out]] / $share}]
        if {![dict exists $found $polarity] || $miss > [dict get $found $polarity]} {
            dict set found $polarity $miss
        }
    }
    return $found
}

# Worst ratio of a polarity's pulses to the curve share, predicted with the
# Wc bisected at the probe. A miss that the Wc grid caused can hide a curve
# error beside it, and a Wc grid at its limit takes no new line, so the
# curve is judged on its own as well.
proc feint::idm::probe_curve_miss {model probe polarity} {
    variable curve_share
    set worst 0.0
    foreach entry $probe {
        if {[dict get $entry polarity] ne $polarity || ![dict get $entry decided]} {
            continue
        }
        if {![dict exists $entry wc_bisected]} {
            error "probe: the [dict get $entry polarity] pulses at [feint::pulse::describe $entry] have no bisected Wc to judge the curve on"
        }
        set predicted [table_width $model [dict get $entry slew] [dict get $entry load] $polarity \
            [dict get $entry d1] [dict get $entry d2] [dict get $entry width_in] [dict get $entry wc_bisected]]
        set worst [expr {max($worst, [ratio $predicted [dict get $entry width_out]] / $curve_share)}]
    }
    return $worst
}

# State of a probe's pulses: missed when a decided pulse misses and the
# curve is at fault, because the bisected Wc there is within tolerance of
# the grid's or because the curve misses its own share on the bisected Wc,
# wc_missed when every miss is the Wc grid's alone, undecided when none
# misses and a pulse's runs disagree, and passed otherwise. WC lists the polarities whose miss is the Wc
# grid's. An undecided pulse neither passes nor adds a breakpoint, so the
# other polarity's miss still counts. A miss that no bisection has placed
# yet is the curve's.
proc feint::idm::probe_state {model probe} {
    set open [llength [lmap entry $probe {expr {[dict get $entry decided] ? [continue] : $entry}}]]
    set misses [probe_misses $model $probe]
    set curve 0
    set wc {}
    dict for {polarity miss} $misses {
        if {$miss <= 1.0} {
            continue
        }
        if {![wc_missed $probe $polarity]} {
            set curve 1
            continue
        }
        lappend wc $polarity
        if {[probe_curve_miss $model $probe $polarity] > 1.0} {
            set curve 1
        }
    }
    if {$curve} {
        set state missed
    } elseif {[llength $wc] > 0} {
        set state wc_missed
    } elseif {$open > 0} {
        set state undecided
    } else {
        set state passed
    }
    return [dict create state $state miss [tcl::mathfunc::max 0.0 {*}[dict values $misses]] undecided $open wc $wc]
}

# Whether the bisection at a probe put a polarity's miss on the Wc grid
proc feint::idm::wc_missed {probe polarity} {
    foreach entry $probe {
        if {[dict get $entry polarity] eq $polarity && [dict exists $entry wc_miss]} {
            return [dict get $entry wc_miss]
        }
    }
    return 0
}

# Wc bisected at the probes of FOUND, by arc id and point, for each
# polarity whose pulses miss. Where the grid's Wc is off the bisected one
# by more than the node's own tolerance the miss is the Wc grid's, and
# otherwise the curve's; either is kept in the probe's entries of that
# polarity. A probe whose pulses hold is not bisected.
proc feint::idm::probe_bisections {kit found models bisector} {
    variable probes
    set requests {}
    set asked {}
    dict for {id by_point} $found {
        if {![refining $id curve]} {
            continue
        }
        set arc [lindex [feint::cells::find_arcs $id] 0]
        set model [dict get $models $id]
        try {
            set own {}
            set own_asked {}
            dict for {point probe} $by_point {
                dict for {polarity miss} [probe_misses $model $probe] {
                    if {$miss > 1.0} {
                        lappend own [node_request $arc $model {*}$point $polarity 1]
                        lappend own_asked [list $arc $point $polarity]
                    }
                }
            }
            lappend requests {*}$own
            lappend asked {*}$own_asked
        } on error {message} {
            stop_refining $id curve $message
        }
    }
    if {[llength $requests] == 0} {
        return
    }
    feint::progress "refine curve: Wc bisected at [llength $requests] probes, for each polarity whose pulses miss"
    {*}$bisector $kit $requests
    foreach item $asked {
        lassign $item arc point polarity
        set id [dict get $arc id]
        set probe [dict get $probes $id $point]
        set grid_wc [lindex [lmap entry $probe {expr {[dict get $entry polarity] eq $polarity ? [dict get $entry cancel] : [continue]}}] 0]
        if {[catch {probe_wc $arc {*}$point $polarity $grid_wc} record]} {
            stop_refining $id curve $record
            continue
        }
        count_nodes $id curve probe_bisections 1
        if {[dict get $record wc_miss]} {
            count_nodes $id curve wc_misses 1
        }
        dict set probes $id $point [lmap entry $probe {
            expr {[dict get $entry polarity] eq $polarity ? [dict merge $entry $record] : $entry}
        }]
    }
}

# Bisected Wc at a probe against the grid's, with the node's own tolerance
proc feint::idm::probe_wc {arc slew load polarity grid_wc} {
    set bisected [cancel_width $arc $slew $load $polarity]
    set tolerance [node_own_tolerance $arc $slew $load $polarity]
    set error [expr {$grid_wc - $bisected}]
    return [dict create wc_bisected $bisected wc_error $error wc_tolerance $tolerance \
        wc_miss [expr {abs($error) > $tolerance}]]
}

# A probe's Wc miss as a missed cell of the Wc grid, {entry cell miss}: the
# Wc cell about the probe with the probe's point as its centre, and its
# edges at the probe's slew and load, so that the new line of the existing
# growth passes through the point that missed
proc feint::idm::probe_wc_miss {arc polarity point probe} {
    set grid [arc_grid $arc $polarity]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    lassign $point slew load
    set i [segment $slews $slew]
    set j [segment $loads $load]
    set s0 [lindex $slews $i]
    set l0 [lindex $loads $j]
    set cell [dict create slews [lrange $slews $i [expr {$i + 1}]] loads [lrange $loads $j [expr {$j + 1}]] \
        centre $point slew_edge [list $slew $l0] load_edge [list $s0 $load]]
    set miss 0.0
    foreach entry $probe {
        if {[dict get $entry polarity] eq $polarity && [dict exists $entry wc_error]} {
            set miss [expr {max($miss, abs([dict get $entry wc_error]) / [dict get $entry wc_tolerance])}]
        }
    }
    return [list [list $arc $polarity] $cell $miss]
}

# Wc nodes that the monotone cubic reads at a point in each polarity, with
# their widths; a probe that passed is run again when these change
proc feint::idm::wc_reads {model slew load} {
    set reads {}
    foreach polarity {high low} {
        set grid [dict get $model cancels $polarity]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        foreach i [grid_window $slews $slew] {
            foreach j [grid_window $loads $load] {
                lappend reads [list [point_key [lindex $slews $i] [lindex $loads $j] $polarity] \
                    [node_width $grid $polarity $i $j]]
            }
        }
    }
    return $reads
}

# Curve cells that passed, or missed on Wc alone, whose probe read Wc nodes
# that changed since are marked to be probed again, whatever their
# estimates, and lose their probe: a later Wc line can remove a Wc error
# that had hidden a curve error. Returns their count.
proc feint::idm::stale_cells {arc model} {
    variable probes
    set id [dict get $arc id]
    set count 0
    foreach cell [cells [arc_grid $arc curve]] {
        set check [check_of $id curve $cell]
        if {$check eq "" || [dict get $check state] ni {passed wc_missed} || ![dict exists $check wc]} {
            continue
        }
        if {[wc_reads $model {*}[dict get $check point]] eq [dict get $check wc]} {
            continue
        }
        set_check $id curve $cell [dict create state again]
        if {[dict exists $probes $id [dict get $cell centre]]} {
            dict unset probes $id [dict get $cell centre]
        }
        incr count
    }
    if {$count > 0} {
        count_nodes $id curve reprobed $count
    }
    return $count
}

# Wc misses of probes given to the Wc grids by their growth path, whose new
# cells are then checked in turn; returns the arcs whose Wc grids grew
proc feint::idm::probe_wc_growth {kit missed limit} {
    if {[llength $missed] == 0} {
        return {}
    }
    set models [dict create]
    set kept {}
    foreach item $missed {
        lassign [lindex $item 0] arc polarity
        set id [dict get $arc id]
        if {![dict exists $models $id] && [catch {dict set models $id [model_of $arc]} message]} {
            stop_refining $id $polarity $message
            continue
        }
        lappend kept $item
    }
    feint::progress "refine curve: [llength $kept] probe misses given to the Wc grids"
    set grown [dict create]
    foreach entry [grow_wc $kit $kept $models $limit feint::idm::bisect_nodes] {
        set arc [lindex $entry 0]
        dict set grown [dict get $arc id] $arc
    }
    if {[dict size $grown] > 0} {
        refine_cancels $kit [dict values $grown] $limit
    }
    return [dict values $grown]
}

# Undecided pulses of a probe, counted and kept for the report by cell with
# their runs
proc feint::idm::note_undecided {id cell place probe} {
    variable undecided_probes
    set runs {}
    foreach entry $probe {
        if {![dict get $entry decided]} {
            lappend runs [list [dict get $entry polarity] [dict get $entry check] [dict get $entry runs]]
        }
    }
    if {[llength $runs] == 0} {
        return
    }
    dict lappend undecided_probes $id [list [dict get $cell slews] [dict get $cell loads] $place $runs]
    count_nodes $id curve undecided [llength $runs]
}

###########################################################################
# Estimates
###########################################################################

# Whether a cell's centre needs a probe: where the bilinear prediction and
# a monotone cubic through the neighbouring nodes agree within a share of
# the allowance at both check widths and polarities, the cell is passed
# over, except one in probe_every by its place, which checks the estimate.
# Returns a dict of probe, agrees and the worst disagreement over the share.
proc feint::idm::estimate_check {arc model grid cell} {
    variable curve_checks
    lassign [dict get $cell centre] slew load
    set values [static_at $arc $slew $load]
    set worst 0.0
    foreach polarity {high low} {
        lassign [edge_delays $arc $values $polarity] d1 d2
        set cancel [model_cancel $model $slew $load $polarity]
        set scale [expr {max(abs($d1), abs($d2))}]
        foreach s $curve_checks {
            set width [expr {$cancel + $s * $s * $scale}]
            set bilinear [table_width $model $slew $load $polarity $d1 $d2 $width $cancel]
            set cubic [cubic_width $model $grid $slew $load $polarity $d1 $d2 $width $cancel]
            set worst [expr {max($worst, [estimate_ratio $bilinear $cubic])}]
        }
    }
    set i [lsearch -exact [lmap value [dict get $grid slews] {feint::table::key $value}] \
        [feint::table::key [lindex [dict get $cell slews] 0]]]
    set j [lsearch -exact [lmap value [dict get $grid loads] {feint::table::key $value}] \
        [feint::table::key [lindex [dict get $cell loads] 0]]]
    return [probe_decision $worst $i $j]
}

# Disagreement of the two estimates over their share of the bilinear one's allowance
proc feint::idm::estimate_ratio {bilinear cubic} {
    variable estimate_share
    return [expr {abs($bilinear - $cubic) / ($estimate_share * [allowed $bilinear])}]
}

# A cell of slew index I and load index J is probed when its estimates
# disagree, or when it falls on one place in probe_every
proc feint::idm::probe_decision {ratio i j} {
    variable probe_every
    set agrees [expr {$ratio <= 1.0}]
    set sampled [expr {($i + $j) % $probe_every == 0}]
    return [dict create probe [expr {!$agrees || $sampled}] agrees $agrees disagreement $ratio]
}

# Output width with y read by a monotone cubic along each axis through the
# four nearest nodes of the curve grid, in place of the bilinear weights
proc feint::idm::cubic_width {model grid slew load polarity d1 d2 width cancel} {
    set scale [expr {max(abs($d1), abs($d2))}]
    set pure [expr {$d1 - $cancel}]
    set t [expr {$width - $d1}]
    if {$t + $pure <= 0} {
        return 0.0
    }
    set s [expr {sqrt(($t + $pure) / $scale)}]
    set slews [near_nodes [dict get $grid slews] $slew]
    set loads [near_nodes [dict get $grid loads] $load]
    set along {}
    foreach load_node $loads {
        set pairs {}
        foreach slew_node $slews {
            set channel [corner_channel $model $slew_node $load_node $polarity]
            lappend pairs [list $slew_node [channel_curve $model $channel $s]]
        }
        lappend along [list $load_node [curve $pairs [tangents $pairs] $slew]]
    }
    set y [curve $along [tangents $along] $load]
    set delay [expr {$d2 + ($d2 - $pure) * $y}]
    return [expr {max(0.0, $t + $delay)}]
}

# Up to four grid values about a value, two each side where there are
proc feint::idm::near_nodes {values value} {
    set at [segment $values $value]
    set first [expr {max(0, $at - 1)}]
    set last [expr {min([llength $values] - 1, $at + 2)}]
    return [lrange $values $first $last]
}
