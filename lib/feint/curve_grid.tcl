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

        # Centres of cells not checked yet, unless the estimates agree
        set wanted {}
        set unchecked [dict create]
        set passed_over [dict create]
        foreach arc $active {
            set id [dict get $arc id]
            try {
                set model [model_of $arc]
                set grid [arc_grid $arc curve]
                foreach cell [cells $grid] {
                    if {[check_of $id curve $cell] ne ""} {
                        continue
                    }
                    set estimate [estimate_check $arc $model $grid $cell]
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
                    if {[dict get $judged state] eq "undecided"} {
                        set_check $id curve $cell [dict create state undecided]
                        continue
                    }
                    set miss [dict get $judged miss]
                    set worst [expr {max($worst, $miss)}]
                    set state [expr {$miss > 1.0 ? "missed" : "passed"}]
                    set_check $id curve $cell [dict create state $state miss $miss]
                    if {[dict get $estimate agrees] && $miss > 1.0} {
                        count_nodes $id curve estimate_missed 1
                    }
                    if {$miss > 1.0} {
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
                feint::progress [format "refine curve: %s round %d, %d of %d cells probed miss, worst %.2f times the curve share" \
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
                        # An undecided edge adds no axis of its own
                        foreach edge {slew_edge load_edge} {
                            set probe [dict get $probes $id [dict get $cell $edge]]
                            note_undecided $id $cell $edge $probe
                            lappend misses [expr {[dict get [probe_state $model $probe] state] eq "missed"}]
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
        set active $next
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

# Bisections and pulses of probes not run yet
proc feint::idm::run_curve_probes {kit wanted} {
    variable probes
    set requests {}
    set models [dict create]
    foreach item $wanted {
        lassign $item arc point
        lassign $point slew load
        set id [dict get $arc id]
        if {[dict exists $probes $id $point]} {
            continue
        }
        if {![refining $id curve]} {
            continue
        }
        try {
            if {![dict exists $models $id]} {
                dict set models $id [model_of $arc]
            }
            set own {}
            foreach polarity {high low} {
                lappend own [node_request $arc [dict get $models $id] $slew $load $polarity 1]
            }
            lappend requests {*}$own
        } on error {message} {
            stop_refining $id curve $message
        }
    }
    if {[llength $requests] == 0} {
        return
    }
    bisect_nodes $kit $requests
    set jobs [dict create]
    foreach item $wanted {
        lassign $item arc point
        lassign $point slew load
        set id [dict get $arc id]
        if {[dict exists $probes $id $point] || [dict exists $jobs $id $point] || ![refining $id curve]} {
            continue
        }
        try {
            dict set jobs $id $point [curve_probe_points $kit $arc $slew $load]
        } on error {message} {
            stop_refining $id curve $message
        }
    }
    foreach id [dict keys $jobs] {
        if {![refining $id curve]} {
            dict unset jobs $id
        }
    }
    # Each pulse at its bisection's step and again at half of it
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
    set ladders {}
    set judged {}
    foreach job $list results [feint::pulse::measure_jobs $kit $list] {
        lassign $job cell arc points
        lappend ladders [list $cell $arc [lmap {point half} $points {set point}]]
        lappend judged [probe_entries $points $results]
    }

    # Pulses whose two runs disagree go down the ladder of near points
    foreach job $ladders entries [probe_ladder $kit $ladders $judged] {
        set id [dict get [lindex $job 1] id]
        set found [dict create]
        foreach entry $entries {
            dict lappend found [list [dict get $entry slew] [dict get $entry load]] $entry
        }
        dict for {point own} $found {
            dict set probes $id $point $own
        }
    }
}

# Midpoint pulses of a cell: Wc bisected there and pulses at s = 0.1 and
# 0.7, at the step of that bisection
proc feint::idm::curve_probe_points {kit arc slew load} {
    variable curve_checks
    set values [static_at $arc $slew $load]
    set points {}
    foreach polarity {high low} {
        lassign [edge_delays $arc $values $polarity] d1 d2
        set cancel [cancel_width $arc $slew $load $polarity]
        set step [bisection_step $arc $slew $load $polarity]
        set scale [expr {max(abs($d1), abs($d2))}]
        foreach s $curve_checks {
            set point [window $kit $values [dict create slew $slew load $load polarity $polarity \
                width [expr {$cancel + $s * $s * $scale}] kind probe check $s cancel $cancel d1 $d1 d2 $d2]]
            dict set point step $step
            lappend points $point
        }
    }
    return $points
}

# Entries of a probe's pulses from their runs at the bisection's step and
# at half of it, given in pairs. The finer run is judged, and a pulse whose
# two runs disagree is undecided.
proc feint::idm::probe_entries {points results} {
    set entries {}
    foreach {point half} $points {coarse fine} $results {
        set runs [list [list [dict get $point step] [dict get $coarse width_out]] \
            [list [dict get $half step] [dict get $fine width_out]]]
        lappend entries [dict merge $point $fine [dict create runs $runs \
            decided [decided [dict get $coarse width_out] [dict get $fine width_out]]]]
    }
    return $entries
}

# Probe pulses whose run at the bisection's step and at half of it
# disagree run again at a quarter and then an eighth of it, as near unseen
# points do. The finest run is judged, and a pulse is decided once two
# successive runs agree. JOBS are {cell arc points} with each pulse at its
# bisection's step, and ENTRIES their entries by job. The measuring command
# is an argument, so that a test can stand in for ngspice.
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
            if {![dict exists $result width_out] || ![string is double -strict [dict get $result width_out]]} {
                error "probe ladder: the run at [feint::pulse::describe $point] gave no output width"
            }
            set entry [lindex $entries $job_at $at]
            set runs [list {*}[dict get $entry runs] [list [dict get $point step] [dict get $result width_out]]]
            set entry [dict merge $entry $result [dict create runs $runs \
                decided [expr {[ladder_state [lmap run $runs {lindex $run 1}]] eq "decided"}]]]
            lset entries $job_at $at $entry
        }
    }
    return $entries
}

# State of a probe's pulses by their worst ratio to the curve share: missed
# when a decided pulse misses, undecided when none does and a pulse's two
# runs disagree, and passed otherwise. An undecided pulse neither passes
# nor adds a breakpoint, so the other polarity's miss still counts.
proc feint::idm::probe_state {model probe} {
    set decided [lmap entry $probe {expr {[dict get $entry decided] ? $entry : [continue]}}]
    set open [expr {[llength $probe] - [llength $decided]}]
    set miss [expr {[llength $decided] > 0 ? [curve_miss $model $decided] : 0.0}]
    if {$miss > 1.0} {
        set state missed
    } elseif {$open > 0} {
        set state undecided
    } else {
        set state passed
    }
    return [dict create state $state miss $miss undecided $open]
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

# Worst ratio of a probe's pulses to the curve share of the allowance,
# predicted with the probe's own Wc so that only the curve is judged
proc feint::idm::curve_miss {model probe} {
    variable curve_share
    set worst 0.0
    foreach entry $probe {
        set predicted [table_width $model [dict get $entry slew] [dict get $entry load] [dict get $entry polarity] \
            [dict get $entry d1] [dict get $entry d2] [dict get $entry width_in] [dict get $entry cancel]]
        set worst [expr {max($worst, [ratio $predicted [dict get $entry width_out]] / $curve_share)}]
    }
    return $worst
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
