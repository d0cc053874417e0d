###########################################################################
# wc_grid.tcl: cancellation width grids, their nodes and checks
###########################################################################

namespace eval feint::idm {
    # Bisection of a node
    variable node_divisor     5.0
    variable finest_step      0.5e-12
    variable step_share       20.0
    variable guess_share      0.02
    variable guess_least      1e-12
    variable guess_tolerances 10.0
    variable close_least      0.2e-12
    variable node_margin      1.2
}

###########################################################################
# Tolerance of a cancellation width node
###########################################################################

# Just above Wc the output grows as k sqrt(u). The tolerance is the least Wc
# error that moves the output by the Wc share of the allowance at
# u = 0.005 Wc, in either direction.
proc feint::idm::wc_tolerance {k cancel} {
    variable onset_fraction
    variable wc_share
    if {![string is double -strict $k] || $k <= 0} {
        error "Wc tolerance: onset steepness '$k' is not positive"
    }
    if {![string is double -strict $cancel] || $cancel <= 0} {
        error "Wc tolerance: cancellation width '$cancel' is not positive"
    }
    set excess [expr {$onset_fraction * $cancel}]
    set output [expr {$k * sqrt($excess)}]
    set move [expr {$wc_share * [allowed $output] / $k}]
    set root [expr {sqrt($excess)}]
    if {$move >= $root} {
        return $excess
    }
    return [expr {$excess - ($root - $move) ** 2}]
}

# Bisection of a node to a fifth of its tolerance. Its step is at most
# twenty tolerances, nor above the point's own, because a coarse step moves
# Wc itself; the run at half the step checks it. A new bisection goes a
# margin finer than both, so that a node whose k moves a little when its
# channel is refitted still holds and is not bisected again.
proc feint::idm::node_point {values slew load polarity tolerance} {
    variable node_margin
    set point [bisection_point $values $slew $load $polarity]
    lassign [node_limits [dict get $point step] $tolerance] resolution step
    dict set point resolution [expr {$resolution / $node_margin}]
    dict set point step [expr {min($step, max($feint::idm::finest_step, $step / $node_margin))}]
    return $point
}

# Coarsest resolution and step that a node of a tolerance may have been
# bisected with, given the point's own step
proc feint::idm::node_limits {own_step tolerance} {
    variable node_divisor
    variable resolution
    variable finest_step
    variable step_share
    return [list [expr {min($resolution, $tolerance / $node_divisor)}] \
        [expr {min($own_step, max($finest_step, $step_share * $tolerance))}]]
}

# A node done before holds for a tolerance when its resolution and step lie
# within that tolerance's limits
proc feint::idm::node_holds {done own_step tolerance} {
    lassign [node_limits $own_step $tolerance] resolution step
    set had [expr {[dict exists $done resolution] ? [dict get $done resolution] : $feint::idm::resolution}]
    set had_step [expr {[dict exists $done step] ? [dict get $done step] : $own_step}]
    return [expr {$had <= $resolution * 1.000001 && $had_step <= $step * 1.000001}]
}

# Request of a node: the tolerance and k that the model gives there and the
# Wc that it expects. The model's k only guesses the tolerance of a first
# bisection, which the node's own k then replaces. CLOSE marks a guess from
# refined Wc grids, which a bracket of a few tolerances holds; a guess from
# a grid still being refined is often many tolerances off, and a narrow
# bracket that fails costs a full bisection.
proc feint::idm::node_request {arc model slew load polarity {close 0}} {
    return [list $arc $slew $load $polarity [node_tolerance $model $slew $load $polarity] \
        [model_cancel $model $slew $load $polarity] $close [model_steepness $model $slew $load $polarity]]
}

###########################################################################
# Bisection of nodes
###########################################################################

proc feint::idm::cancel_key {slew load polarity} {
    return [point_key $slew $load $polarity]
}

# Bisections not done yet, or done coarser than a request's tolerance
# needs. A request is {arc slew load polarity tolerance ?guess? ?close?
# ?k?}, with an empty tolerance for the method's own resolution. A node done
# before is bisected again from its old bracket, and a new one from the
# guess; a narrow bracket that does not hold is bisected again from the
# full one. Every node bisected to a tolerance then reads its own k, and a
# node with its own k is held to its own tolerance, not the request's. The
# bracket and pulse runners are commands, so a test can stand in for ngspice.
proc feint::idm::bisect_nodes {kit requests {bracketer feint::idm::bisect_brackets} \
        {measurer feint::pulse::measure_each} {round 1}} {
    variable cancel
    variable resolution
    variable guess_share
    variable guess_least
    variable guess_tolerances
    variable close_least
    variable bisect_low
    set keys [dict create]
    set owned [dict create]
    foreach request $requests {
        lassign $request arc slew load polarity tolerance guess close k
        set id [dict get $arc id]
        set key [cancel_key $slew $load $polarity]
        set values [static_at $arc $slew $load]

        # Guessed k and tolerance, kept from the node's first bisection
        set guessed [dict create guess_k $k guess_tolerance $tolerance]
        if {[dict exists $cancel $id $key guess_tolerance]} {
            set guessed [dict filter [dict get $cancel $id $key] key guess_k guess_tolerance]
        }
        if {$tolerance ne "" && [dict exists $cancel $id $key own_tolerance]} {
            set tolerance [dict get $cancel $id $key own_tolerance]
        }
        if {$tolerance eq ""} {
            set point [bisection_point $values $slew $load $polarity]
            dict set point resolution $resolution
        } else {
            set point [node_point $values $slew $load $polarity $tolerance]
        }
        if {[dict exists $cancel $id $key] && $close eq "centre" && [centre_ends [dict get $cancel $id $key]] ne ""} {
            set done [dict get $cancel $id $key]
            if {[centre_holds $done [step $values] $tolerance]} {
                continue
            }
            set guess [dict get $done width]
            set half [expr {max($guess_least, $guess_share * $guess)}]
            dict set point low [expr {max($bisect_low, $guess - $half)}]
            dict set point high [expr {$guess + $half}]
            dict set point full [bisection_point $values $slew $load $polarity]
            set point [centre_point $point $guess $tolerance $values]
        } elseif {[dict exists $cancel $id $key]} {
            set done [dict get $cancel $id $key]
            set had [expr {[dict exists $done resolution] ? [dict get $done resolution] : $resolution}]
            if {$tolerance eq ""} {
                if {$had <= [dict get $point resolution] * 1.000001} {
                    continue
                }
            } elseif {[node_holds $done [step $values] $tolerance]} {
                if {![dict exists $done own_k] && ![dict exists $done no_own_k]} {
                    dict set cancel $id $key [dict merge $done $guessed]
                    dict set owned $id $key 1
                }
                continue
            }
            if {[dict get $done bracket_ok]} {
                set guess [dict get $done width]
                set half [expr {[dict get $done high] - [dict get $done low] + 2.0 * $had}]
                dict set point low [expr {max($bisect_low, $guess - $half)}]
                dict set point high [expr {$guess + $half}]
                dict set point full [bisection_point $values $slew $load $polarity]
            }
        } elseif {$guess ne "" && $guess > 0} {
            set half [expr {max($guess_least, $guess_share * $guess)}]
            if {$tolerance ne "" && $close eq "1"} {
                set half [expr {max($close_least, min($half, $guess_tolerances * $tolerance))}]
            }
            dict set point low [expr {max($bisect_low, $guess - $half)}]
            dict set point high [expr {$guess + $half}]
            dict set point full [bisection_point $values $slew $load $polarity]
            if {$tolerance ne "" && $close eq "centre"} {
                set point [centre_point $point $guess $tolerance $values]
            }
        }
        if {[dict exists $keys $id $key] && [dict get $keys $id $key resolution] <= [dict get $point resolution]} {
            continue
        }
        if {$tolerance ne ""} {
            set point [own_asked [dict merge $point $guessed]]
        }
        dict set keys $id $key $point
    }

    dict for {id found} [{*}$bracketer $kit $keys] {
        dict for {key point} $found {
            dict set cancel $id $key $point
            if {[dict exists $point guess_tolerance]} {
                dict set owned $id $key 1
            }
        }
    }

    # Own k, and one more bisection of the nodes whose own tolerance is
    # tighter than the one they met
    set again [own_steepness $kit $owned $round $measurer]
    if {$round == 1 && [llength $again] > 0} {
        bisect_nodes $kit $again $bracketer $measurer 2
    }
}

# A bisection read against a tolerance runs its own-k pulse in its deck,
# and so does the full bracket it falls back to
proc feint::idm::own_asked {point} {
    variable onset_fraction
    dict set point own $onset_fraction
    if {[dict exists $point full]} {
        dict set point full [own_asked [dict get $point full]]
    }
    return $point
}

# Point of a cell centre: two pulses a tolerance either side of GUESS,
# which stop the deck where they straddle Wc, and POINT's own bracket to
# bisect from where they do not
proc feint::idm::centre_point {point guess tolerance values} {
    variable bisect_low
    if {$guess - $tolerance <= $bisect_low} {
        return $point
    }
    set point [dict merge $point [dict create low [expr {$guess - $tolerance}] high [expr {$guess + $tolerance}] \
        resolution [expr {2.1 * $tolerance}] centre $guess full $point]]
    return $point
}

# Half the distance of a centre's two pulses where they decided it, or an
# empty string for a bisected node
proc feint::idm::centre_ends {node} {
    if {![dict exists $node centre] || ![dict exists $node steps] || [dict get $node steps] ne "0"
            || ![dict exists $node bracket_ok] || ![dict get $node bracket_ok]} {
        return ""
    }
    return [expr {([dict get $node high] - [dict get $node low]) / 2.0}]
}

# Two pulses hold for a tolerance no narrower than their distance from the
# guess, at a step within that tolerance's limit
proc feint::idm::centre_holds {node own_step tolerance} {
    lassign [node_limits $own_step $tolerance] resolution step
    return [expr {[centre_ends $node] <= $tolerance * 1.000001 && [dict get $node step] <= $step * 1.000001}]
}

# Own k of bisected nodes, from one pulse at u = 0.005 Wc above each one's
# Wc at its bisection's own step, and the tolerance that it gives. NODES
# holds the keys by arc id. A node whose run fails or never crosses has no
# own k and is undecided. Returns requests of the nodes whose own tolerance
# is tighter than the one their bisection met.
proc feint::idm::own_steepness {kit nodes round measurer} {
    variable cancel
    set asked {}
    set ran {}
    set ran_results {}
    set jobs {}
    dict for {id keys} $nodes {
        set arc [lindex [feint::cells::find_arcs $id] 0]
        set points {}
        foreach key [dict keys $keys] {
            set node [dict get $cancel $id $key]

            # A failed bisection fails the node on its own
            if {[catch {held_width $id $key $node} width]} {
                continue
            }

            # The bisection deck ran the pulse where its point asked for it
            if {[dict exists $node own_run]} {
                set own [dict get $node own_run]
                lappend ran [list $arc $key $width [dict create width [expr {[dict exists $own width_in] \
                    ? [dict get $own width_in] : (1.0 + $feint::idm::onset_fraction) * $width}]]]
                lappend ran_results $own
                continue
            }
            if {[catch {own_point $kit $arc $node $width} point]} {
                dict set cancel $id $key [no_own_k $node $round "its run could not be placed: $point"]
                continue
            }
            lappend points $point
            lappend asked [list $arc $key $width $point]
        }
        if {[llength $points] > 0} {
            lappend jobs [list [dict get $arc cell] $arc $points]
        }
    }

    # Runs of their own in one batch. A deck that fails leaves every node of
    # the batch without its k, and an arc whose results do not match its
    # runs one by one every node of that arc.
    set results {}
    if {[llength $jobs] > 0} {
        feint::progress "refine: [llength $asked] runs at u = 0.005 Wc for each bisection's own k"
        try {
            set outputs [{*}$measurer $kit $jobs]
        } trap {FEINT RUN} {message} {
            set outputs [lmap job $jobs {lrepeat [llength [lindex $job 2]] [dict create failed $message]}]
        }
        foreach job $jobs found $outputs {
            set count [llength [lindex $job 2]]
            if {[llength $found] != $count} {
                set found [lrepeat $count [dict create failed "[llength $found] of $count results came back"]]
            }
            lappend results {*}$found
        }
    }
    lappend asked {*}$ran
    lappend results {*}$ran_results
    if {[llength $asked] == 0} {
        return {}
    }

    set again {}
    foreach item $asked result $results {
        lassign $item arc key width point
        set id [dict get $arc id]
        set node [dict get $cancel $id $key]
        if {[catch {
            set k [own_k_of $width $point $result]
            set tolerance [wc_tolerance $k $width]
        } message]} {
            dict set cancel $id $key [no_own_k $node $round $message]
            continue
        }
        set values [static_at $arc [dict get $node slew] [dict get $node load]]
        set centre [expr {[centre_ends $node] ne ""}]
        set met [expr {$centre ? [centre_holds $node [step $values] $tolerance] : [node_holds $node [step $values] $tolerance]}]
        dict set cancel $id $key [dict merge $node [dict create own_k $k own_tolerance $tolerance \
            own_width_out [dict get $result width_out] own_rounds $round own_met $met]]
        if {!$met} {
            lappend again [list $arc [dict get $node slew] [dict get $node load] [dict get $node polarity] \
                $tolerance [expr {$centre ? $width : ""}] [expr {$centre ? "centre" : 0}] $k]
        }
    }
    return $again
}

# Pulse at u = 0.005 Wc above a node's Wc, at its bisection's step
proc feint::idm::own_point {kit arc node width} {
    variable onset_fraction
    set slew [dict get $node slew]
    set load [dict get $node load]
    set point [window $kit [static_at $arc $slew $load] [dict create slew $slew load $load \
        polarity [dict get $node polarity] width [expr {(1.0 + $onset_fraction) * $width}] kind own_k]]
    dict set point step [dict get $node step]
    return $point
}

# k = Wo / sqrt(u) from a node's run at u = 0.005 Wc. A missing, failed or
# garbled result, or an output that never crosses, is an error.
proc feint::idm::own_k_of {cancel point result} {
    if {$result eq ""} {
        error "no result came back"
    }
    if {[catch {dict size $result}]} {
        error "the result '$result' is not a dictionary"
    }
    if {[dict exists $result failed]} {
        error [dict get $result failed]
    }
    foreach name {crossings width_out} {
        if {![dict exists $result $name]} {
            error "the result has no $name"
        }
    }
    set crossings [dict get $result crossings]
    set width_out [dict get $result width_out]
    set excess [expr {[dict get $point width] - $cancel}]
    if {![string is integer -strict $crossings] || $crossings < 0} {
        error "crossings is '$crossings', not a count"
    }
    if {$crossings == 0} {
        error [format "the output of a pulse %.4g ps above Wc never crossed" [expr {$excess*1e12}]]
    }
    if {![string is double -strict $width_out] || $width_out <= 0} {
        error "the output width is '$width_out', not a positive time"
    }
    return [expr {$width_out / sqrt($excess)}]
}

proc feint::idm::no_own_k {node round reason} {
    return [dict merge $node [dict create no_own_k $reason own_rounds $round undecided "no own k, $reason"]]
}

# Tolerance of a bisected node from its own k
proc feint::idm::node_own_tolerance {arc slew load polarity} {
    variable cancel
    set id [dict get $arc id]
    set key [cancel_key $slew $load $polarity]
    if {![dict exists $cancel $id $key]} {
        error "no cancellation width of $id at $key"
    }
    set node [dict get $cancel $id $key]
    held_width $id $key $node
    if {[dict exists $node no_own_k]} {
        error "$id at $key has no own k, [dict get $node no_own_k]"
    }
    if {![dict exists $node own_tolerance]} {
        error "$id at $key has no own k, it had no run at u = 0.005 Wc"
    }
    return [dict get $node own_tolerance]
}

# Points by arc id and key, each with an optional 'full' bracket to bisect
# from where its own does not hold. A full bracket may hold a full bracket
# of its own in turn, and one that names its resolution keeps it. Returns
# the points merged with their results, by arc id and key.
proc feint::idm::bisect_brackets {kit keys} {
    set done [dict create]
    set pass 0
    while {[dict size $keys] > 0} {
        incr pass
        set list {}
        dict for {arc_id points} $keys {
            set arc [lindex [feint::cells::find_arcs $arc_id] 0]
            lappend list [list [dict get $arc cell] $arc [dict values $points]]
        }
        set total [tcl::mathop::+ {*}[lmap job $list {llength [lindex $job 2]}]]
        feint::progress "refine: $total bisections from [expr {$pass == 1 ? "their own brackets" : "wider brackets"}]"
        set keys [dict create]
        foreach job $list results [feint::pulse::bisect_jobs $kit $list -steps $feint::idm::bisect_steps] {
            lassign $job cell arc points
            set id [dict get $arc id]
            foreach point $points result $results {
                set key [cancel_key [dict get $point slew] [dict get $point load] [dict get $point polarity]]
                if {![dict get $result bracket_ok] && [dict exists $point full]} {
                    set wider [dict get $point full]
                    set own {full slew load polarity low high stop_extra}
                    if {[dict exists $wider resolution]} {
                        lappend own resolution
                    }
                    dict set keys $id $key [dict merge $wider [dict remove $point {*}$own]]
                    continue
                }
                dict set done $id $key [dict merge [dict remove $point full] $result]
            }
        }
    }
    return $done
}

# Steepness and Wc from the curve model at a point, for the tolerance
proc feint::idm::node_tolerance {model slew load polarity} {
    set k [model_steepness $model $slew $load $polarity]
    if {$k eq ""} {
        error "no onset steepness at slew [format %.4g [expr {$slew*1e12}]] ps, load [format %.4g [expr {$load*1e15}]] fF"
    }
    return [wc_tolerance $k [model_cancel $model $slew $load $polarity]]
}

###########################################################################
# Refinement of the Wc grids
###########################################################################

# Refines the Wc grid of each arc and polarity by bisections alone, from
# the template. The bisector and the half-step check are commands, so a
# test can stand a synthetic surface in for ngspice.
proc feint::idm::refine_cancels {kit arcs limit {bisector feint::idm::bisect_nodes} {halver feint::idm::half_step_nodes}} {
    variable grids
    set models [dict create]
    set active {}
    foreach arc $arcs {
        dict set models [dict get $arc id] [model_of $arc]
        foreach polarity {high low} {
            lappend active [list $arc $polarity]
        }
    }
    set round 0
    while {[llength $active] > 0} {
        incr round

        # Nodes, then the centres of cells not checked yet
        set requests {}
        set unchecked [dict create]
        foreach entry $active {
            lassign $entry arc polarity
            set id [dict get $arc id]
            set model [dict get $models $id]
            try {
                set own {}
                foreach point [real_points $arc $polarity] {
                    lappend own [node_request $arc $model {*}$point $polarity]
                }
                lappend requests {*}$own
                foreach cell [cells [arc_grid $arc $polarity]] {
                    if {[check_of $id $polarity $cell] eq ""} {
                        dict lappend unchecked $entry $cell
                    }
                }
            } on error {message} {
                stop_refining $id $polarity $message
            }
        }
        set active [lmap entry $active {expr {[refining [dict get [lindex $entry 0] id] [lindex $entry 1]] ? $entry : [continue]}}]
        feint::progress "refine Wc: round $round, [llength $active] grids, [llength $requests] nodes"
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }
        bisect_centres $kit $active $unchecked $models $bisector "round $round, %d cell centres"

        # Missed centres, then their edges
        set missed {}
        set requests {}
        foreach entry $active {
            lassign $entry arc polarity
            set id [dict get $arc id]
            set model [dict get $models $id]
            set grid [arc_grid $arc $polarity]
            if {![dict exists $unchecked $entry]} {
                continue
            }
            try {
                set table [cancel_table $arc $grid $polarity]
                set own_missed {}
                set own {}
                foreach cell [dict get $unchecked $entry] {
                    set miss [centre_miss $arc $table $polarity $cell]
                    if {$miss > 1.0} {
                        lappend own_missed [list $entry $cell $miss]
                        if {[full $grid $limit]} {
                            continue
                        }
                        foreach edge {slew_edge load_edge} {
                            lassign [dict get $cell $edge] edge_slew edge_load
                            lappend own [node_request $arc $model $edge_slew $edge_load $polarity]
                        }
                    }
                }
                lappend missed {*}$own_missed
                lappend requests {*}$own
                foreach cell [dict get $unchecked $entry] {
                    set_check $id $polarity $cell [dict create state passed]
                }
                foreach item $own_missed {
                    set_check $id $polarity [lindex $item 1] [dict create state missed miss [lindex $item 2]]
                }
            } on error {message} {
                stop_refining $id $polarity $message
            }
        }
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }

        # Breakpoints
        set additions [dict create]
        foreach item $missed {
            lassign $item entry cell miss
            lassign $entry arc polarity
            if {![refining [dict get $arc id] $polarity]} {
                continue
            }
            try {
                set table [cancel_table $arc [arc_grid $arc $polarity] $polarity]
                set misses {1 1}
                if {![full [arc_grid $arc $polarity] $limit]} {
                    set misses {}
                    foreach edge {slew_edge load_edge} {
                        lassign [dict get $cell $edge] edge_slew edge_load
                        set error [expr {[cancel_between $table $edge_slew $edge_load] \
                            - [cancel_width $arc $edge_slew $edge_load $polarity]}]
                        lappend misses [expr {abs($error) > [node_own_tolerance $arc $edge_slew $edge_load $polarity]}]
                    }
                }
                foreach breakpoint [cell_breakpoints $cell {*}$misses] {
                    dict lappend additions $entry [list $breakpoint $cell $miss]
                }
            } on error {message} {
                stop_refining [dict get $arc id] $polarity $message
            }
        }
        set next {}
        set lines {}
        dict for {entry wanted} $additions {
            lassign $entry arc polarity
            set id [dict get $arc id]
            if {![refining $id $polarity]} {
                continue
            }
            set old [arc_grid $arc $polarity]
            lassign [grow $old [ranked $wanted] $limit] grid added refused
            note_limits $id $polarity $wanted $refused
            if {[llength $added] == 0} {
                continue
            }
            lassign [split_new_nodes $old $grid [asked_cells $wanted $added]] read rest
            lappend lines [dict create entry $entry old $old grid $grid added $added read $read rest $rest]
            lappend next $entry
        }
        grow_cancels $kit $lines $models $bisector
        set active $next
    }

    split_cancels $kit $arcs $models $bisector
    half_step_all $kit $arcs $models $halver
}

# Interpolated Wc less the bisected one at a cell's centre, over the
# centre's own tolerance
proc feint::idm::centre_miss {arc table polarity cell} {
    lassign [dict get $cell centre] slew load
    set tolerance [node_own_tolerance $arc $slew $load $polarity]
    return [expr {abs([cancel_between $table $slew $load] - [cancel_width $arc $slew $load $polarity]) / $tolerance}]
}

# Cells that still miss once the grid takes no breakpoint are quartered
# about their centres, down to split_depth below the grid: the midpoints of
# their edges are bisected, and each quarter's centre is judged as a cell
# of the grid is. A quarter reads the cubic on its split cell's three slews
# and loads, so its neighbours keep their checks.
proc feint::idm::split_cancels {kit arcs models bisector} {
    variable splits
    variable split_depth
    variable cancel
    set round 0
    while {1} {
        incr round

        # Missed cells above the depth limit and their edge midpoints
        set requests {}
        set quartered {}
        foreach arc $arcs {
            set id [dict get $arc id]
            foreach polarity {high low} {
                if {![refining $id $polarity]} {
                    continue
                }
                try {
                    set own {}
                    set cells {}
                    foreach cell [leaves [arc_grid $arc $polarity] [arc_splits $arc $polarity]] {
                        set check [check_of $id $polarity $cell]
                        if {$check eq "" || [dict get $check state] ne "missed" || [dict get $cell depth] >= $split_depth} {
                            continue
                        }
                        lassign [dict get $cell slews] s0 s1
                        lassign [dict get $cell loads] l0 l1
                        lassign [dict get $cell centre] slew_mid load_mid
                        foreach point [list [list $slew_mid $l0] [list $slew_mid $l1] [list $s0 $load_mid] [list $s1 $load_mid]] {
                            if {![dict exists $cancel $id [cancel_key {*}$point $polarity]]} {
                                lappend own [node_request $arc [dict get $models $id] {*}$point $polarity]
                            }
                        }
                        lappend cells $cell
                    }
                    lappend requests {*}$own
                    foreach cell $cells {
                        lappend quartered [list $arc $polarity $cell]
                    }
                } on error {message} {
                    stop_refining $id $polarity $message
                }
            }
        }
        if {[llength $quartered] == 0} {
            return
        }
        feint::progress "refine Wc: split round $round, [llength $quartered] cells quartered, [llength $requests] edge midpoints"
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }

        # Quarters, each unchecked
        set unchecked [dict create]
        foreach item $quartered {
            lassign $item arc polarity cell
            set id [dict get $arc id]
            if {![refining $id $polarity]} {
                continue
            }
            lassign [dict get $cell slews] s0 s1
            lassign [dict get $cell loads] l0 l1
            lassign [dict get $cell centre] slew_mid load_mid
            set split [dict create index_1 [list $s0 $slew_mid $s1] index_2 [list $l0 $load_mid $l1] \
                depth [expr {[dict get $cell depth] + 1}]]
            dict set splits $id $polarity [cell_key $cell] $split
            count_nodes $id $polarity split 1
            foreach child [cells [dict create slews [dict get $split index_1] loads [dict get $split index_2]]] {
                dict lappend unchecked [list $arc $polarity] $child
            }
        }
        set active [dict keys $unchecked]
        bisect_centres $kit $active $unchecked $models $bisector "split round $round, %d quarter centres"

        # Quarters judged as cells of the grid
        foreach entry $active {
            lassign $entry arc polarity
            set id [dict get $arc id]
            if {![refining $id $polarity]} {
                continue
            }
            try {
                set table [cancel_table $arc [arc_grid $arc $polarity] $polarity]
                foreach cell [dict get $unchecked $entry] {
                    set miss [centre_miss $arc $table $polarity $cell]
                    set_check $id $polarity $cell [dict create state [expr {$miss > 1.0 ? "missed" : "passed"}] miss $miss]
                }
            } on error {message} {
                stop_refining $id $polarity $message
            }
        }
    }
}

# Unchecked cell centres bisected, each first by two pulses about its
# interpolated Wc, and those the two pulses decided counted. WHAT names the
# batch in the progress line, with %d for its count.
proc feint::idm::bisect_centres {kit active unchecked models bisector what} {
    variable cancel
    set requests [centre_requests $active $unchecked $models]
    feint::progress "refine Wc: [format $what [llength $requests]], each first by two pulses a tolerance either side of its interpolated Wc"
    feint::runner::in_stage "Wc nodes" {
        {*}$bisector $kit $requests
    }
    foreach request $requests {
        lassign $request arc slew load polarity
        set key [cancel_key $slew $load $polarity]
        if {[dict exists $cancel [dict get $arc id] $key steps] && [dict get $cancel [dict get $arc id] $key steps] eq "0"} {
            count_nodes [dict get $arc id] $polarity centre_pulses 1
        }
    }
}

# Requests of the unchecked cell centres, each about the Wc that the grid's
# cubic gives there. Two pulses a tolerance either side of it decide a
# centre that holds, and only one that misses is bisected.
proc feint::idm::centre_requests {active unchecked models} {
    set requests {}
    foreach entry $active {
        lassign $entry arc polarity
        set id [dict get $arc id]
        if {![dict exists $unchecked $entry] || ![refining $id $polarity]} {
            continue
        }
        set model [dict get $models $id]
        try {
            set table [cancel_table $arc [arc_grid $arc $polarity] $polarity]
            set own {}
            foreach cell [dict get $unchecked $entry] {
                lassign [dict get $cell centre] slew load
                lappend own [list $arc $slew $load $polarity [node_tolerance $model $slew $load $polarity] \
                    [cancel_between $table $slew $load] centre [model_steepness $model $slew $load $polarity]]
            }
            lappend requests {*}$own
        } on error {message} {
            stop_refining $id $polarity $message
        }
    }
    return $requests
}

# Every bisected node of the Wc and curve grids again at half its step;
# nodes checked before are passed over by the check
proc feint::idm::half_step_all {kit arcs models halver} {
    set requests {}
    set seen [dict create]
    foreach arc $arcs {
        foreach polarity {high low} {
            foreach which [list $polarity curve] {
                foreach point [real_points $arc $which] {
                    lassign $point slew load
                    set key [list [dict get $arc id] [cancel_key $slew $load $polarity]]
                    if {![dict exists $seen $key]} {
                        dict set seen $key 1
                        lappend requests [list $arc $slew $load $polarity]
                    }
                }
            }
        }
    }
    feint::runner::in_stage "half step" {
        {*}$halver $kit $requests $models
    }
}

# Old grid's Wc less the bisected one at a node, with the node's own tolerance
proc feint::idm::old_error {arc old_table slew load polarity} {
    return [list [expr {[cancel_between $old_table $slew $load] - [cancel_width $arc $slew $load $polarity]}] \
        [node_own_tolerance $arc $slew $load $polarity]]
}

# New Wc lines: the nodes that missed cells read are bisected, then each
# line is bisected outward from them until two successive nodes show an
# error of the old grid within their tolerance; the rest is filled from the
# old grid. LINES are dicts of entry, old and new grid, added breakpoints,
# and the new nodes read and not read.
proc feint::idm::grow_cancels {kit lines models bisector} {
    variable grids
    variable filled
    variable old_errors
    if {[llength $lines] == 0} {
        return
    }

    # Old Wc tables and the nodes that missed cells read
    set old_tables [dict create]
    set requests {}
    set walks {}
    set bisected [dict create]
    set kept {}
    foreach line $lines {
        set entry [dict get $line entry]
        lassign $entry arc polarity
        set id [dict get $arc id]
        set model [dict get $models $id]
        try {
            dict set old_tables $entry [cancel_table $arc [dict get $line old] $polarity]
            set own {}
            foreach point [dict get $line read] {
                lappend own [node_request $arc $model {*}$point $polarity]
            }
        } on error {message} {
            stop_refining $id $polarity $message
            continue
        }
        lappend kept $line
        lappend requests {*}$own
        foreach point [dict get $line read] {
            dict set bisected $entry [node_name {*}$point] $point
        }

        # Walks outward along each added line from the nodes read
        foreach breakpoint [dict get $line added] {
            lassign $breakpoint axis value
            set along [expr {$axis eq "slews" ? "loads" : "slews"}]
            set values [dict get $line grid $along]
            set on {}
            foreach other $values {
                lappend on [expr {$axis eq "slews" ? [list $value $other] : [list $other $value]}]
            }
            set read_at {}
            for {set at 0} {$at < [llength $on]} {incr at} {
                if {[dict exists $bisected $entry [node_name {*}[lindex $on $at]]]} {
                    lappend read_at $at
                }
            }
            foreach at $read_at {
                foreach direction {-1 1} {
                    set next [expr {$at + $direction}]
                    if {$next < 0 || $next >= [llength $on] || $next in $read_at} {
                        continue
                    }
                    lappend walks [dict create entry $entry on $on at $next direction $direction within 0]
                }
            }
        }
    }
    feint::runner::in_stage "Wc nodes" {
        {*}$bisector $kit $requests
    }

    # Outward, one node a walk and batch
    set unjudged [dict create]
    while {[llength $walks] > 0} {
        set requests {}
        set stepping {}
        foreach walk $walks {
            set entry [dict get $walk entry]
            lassign $entry arc polarity
            set point [lindex [dict get $walk on] [dict get $walk at]]
            if {[dict exists $bisected $entry [node_name {*}$point]] || [dict exists $unjudged $entry [node_name {*}$point]]} {
                continue
            }

            # A node whose tolerance the model cannot give is neither bisected
            # nor filled, so that the cells about it fail, and its grid stops
            if {[catch {node_request $arc [dict get $models [dict get $arc id]] {*}$point $polarity} request]} {
                dict set unjudged $entry [node_name {*}$point] 1
                stop_refining [dict get $arc id] $polarity "the outward walk of a new line has no tolerance at a node: $request"
                continue
            }
            dict set bisected $entry [node_name {*}$point] $point
            lappend requests $request
            lappend stepping $walk
        }
        if {[llength $requests] == 0} {
            break
        }
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }
        set walks {}
        foreach walk $stepping {
            set entry [dict get $walk entry]
            lassign $entry arc polarity
            lassign [lindex [dict get $walk on] [dict get $walk at]] slew load

            # A node whose bisection failed ends its walk; the grid that
            # holds it stops refining when it is next read
            if {[catch {old_error $arc [dict get $old_tables $entry] $slew $load $polarity} found]} {
                continue
            }
            lassign $found error tolerance
            set within [expr {abs($error) <= $tolerance ? [dict get $walk within] + 1 : 0}]
            set next [expr {[dict get $walk at] + [dict get $walk direction]}]
            if {$within < 2 && $next >= 0 && $next < [llength [dict get $walk on]]} {
                dict set walk at $next
                dict set walk within $within
                lappend walks $walk
            }
        }
    }

    # Old errors of the bisected nodes, fills of the rest, checks carried
    foreach line $kept {
        set entry [dict get $line entry]
        lassign $entry arc polarity
        set id [dict get $arc id]
        set fresh {}
        foreach point [dict values [dict get $bisected $entry]] {
            lassign $point slew load
            if {[catch {old_error $arc [dict get $old_tables $entry] $slew $load $polarity} found]} {
                set found [list failed $found]
            }
            set known [expr {[dict exists $old_errors $id $polarity] ? [dict get $old_errors $id $polarity] : {}}]
            dict set old_errors $id $polarity [linsert $known end [list $slew $load {*}$found]]
            lappend fresh $point
        }
        set fills 0
        foreach point [concat [dict get $line read] [dict get $line rest]] {
            if {![dict exists $bisected $entry [node_name {*}$point]] && ![dict exists $unjudged $entry [node_name {*}$point]]} {
                dict set filled $id $polarity [node_name {*}$point] \
                    [cancel_between [dict get $old_tables $entry] {*}$point]
                incr fills
            }
        }
        count_nodes $id $polarity bisected [llength $fresh]
        count_nodes $id $polarity filled $fills
        dict set grids $id $polarity [dict get $line grid]
        carry_checks $id $polarity [dict get $line old] [dict get $line grid] $fresh
    }
}

# Wc table of a grid from its bisected nodes, with the arc's split cells
# unless SPLITS is 0; an undecided or failed node fails it
proc feint::idm::cancel_table {arc grid polarity {splits 1}} {
    set rows {}
    foreach slew [dict get $grid slews] {
        set row {}
        foreach load [dict get $grid loads] {
            lappend row [table_node $arc $slew $load $polarity]
        }
        lappend rows $row
    }
    set table [dict create index_1 [dict get $grid slews] index_2 [dict get $grid loads] values $rows splits {}]
    if {!$splits} {
        return $table
    }
    dict for {key split} [arc_splits $arc $polarity] {
        set values [lmap slew [dict get $split index_1] {
            lmap load [dict get $split index_2] {table_node $arc $slew $load $polarity}
        }]
        dict set table splits $key [dict merge $split [dict create values $values]]
    }
    return $table
}

# Wc of a node of a table, filled or bisected; a split cell's corner may be
# a filled node of the grid
proc feint::idm::table_node {arc slew load polarity} {
    variable cancel
    if {[filled_at $arc $polarity $slew $load]} {
        return [filled_value $arc $polarity $slew $load]
    }
    set result [dict get $cancel [dict get $arc id] [cancel_key $slew $load $polarity]]
    if {[dict exists $result undecided]} {
        error "[dict get $arc id] Wc node at [cancel_key $slew $load $polarity] is undecided: [dict get $result undecided]"
    }
    return [cancel_width $arc $slew $load $polarity]
}

###########################################################################
# Half-step check of a node
###########################################################################

# Checks each Wc node at half its step. Two pulses the run share of its
# tolerance either side of its Wc decide it when the narrower does not cross
# and the wider does. Where they disagree it is bisected again at half the
# step, then at a quarter and an eighth, and a node whose bisections never
# agree twice in a row within that share is undecided. The bracket runner
# is a command, so a test can stand its own results in for ngspice.
proc feint::idm::half_step_nodes {kit requests models {runner feint::idm::bisect_brackets}} {
    variable cancel
    variable run_share
    set ends [dict create]
    foreach request $requests {
        lassign $request arc slew load polarity
        set id [dict get $arc id]
        set key [cancel_key $slew $load $polarity]

        # A node never bisected fails in the model as it is
        if {![dict exists $cancel $id $key]} {
            continue
        }
        set result [dict get $cancel $id $key]
        if {[dict exists $result half_ends] || [dict exists $result half_width] || [dict exists $result undecided] \
            || ![dict get $result bracket_ok]} {
            continue
        }
        # A node without its own k has no tolerance, cannot be checked and
        # stays undecided
        if {[catch {node_own_tolerance $arc $slew $load $polarity} tolerance]} {
            dict set result undecided "no tolerance for the run at half the step: $tolerance"
            dict set cancel $id $key $result
            continue
        }
        dict set ends $id $key [ends_point $arc $result $tolerance]
    }
    if {[dict size $ends] == 0} {
        return
    }

    # Pulses a run share of the tolerance either side of Wc
    feint::progress "refine Wc: [tcl::mathop::+ {*}[lmap points [dict values $ends] {dict size $points}]] nodes at half the step, a pulse $run_share of a tolerance either side of Wc"
    set found [{*}$runner $kit $ends]
    set keys [dict create]
    dict for {id points} $ends {
        dict for {key point} $points {
            set node [dict get $cancel $id $key]
            set result [expr {[dict exists $found $id $key] ? [dict get $found $id $key] : ""}]
            if {[catch {ends_found $point $result} record]} {
                dict set node undecided "the pulses at half the step failed: $record"
            } else {
                dict set node half_ends $record
                if {![dict get $record agree]} {
                    dict set keys $id $key [finer_point [lindex [feint::cells::find_arcs $id] 0] \
                        $node [dict get $point tolerance]]
                }
            }
            dict set cancel $id $key $node
        }
    }
    if {[dict size $keys] == 0} {
        return
    }

    # A node whose ends disagree is bisected again at half the step, then at
    # a quarter and an eighth of it where two successive runs disagree by
    # more than the run share of its tolerance, and is decided from the
    # coarser of the first two successive runs that agree. Its half_width is
    # the finer of those two.
    set attempts {half quarter eighth}
    foreach attempt $attempts {
        feint::progress "refine Wc: [tcl::mathop::+ {*}[lmap points [dict values $keys] {dict size $points}]] nodes again at [expr {$attempt eq "eighth" ? "an" : "a"}] $attempt of the step"
        set retry [dict create]
        set found [{*}$runner $kit $keys]
        dict for {id points} $keys {
            dict for {key asked} $points {
                set node [dict get $cancel $id $key]
                set tolerance [dict get $asked tolerance]
                if {[dict exists $found $id $key]} {
                    set point [dict get $found $id $key]
                    set failed [catch {held_width $id $key $point} finer]
                } else {
                    lassign {1 "no result came back"} failed finer
                }
                if {$failed} {
                    dict set node undecided "the run at [expr {$attempt eq "eighth" ? "an" : "a"}] $attempt of the step failed: $finer"
                    dict unset node finer
                    dict unset node runs
                    dict set cancel $id $key $node
                    continue
                }
                if {$attempt eq "half"} {
                    set coarse [dict get $node width]
                    dict set node runs [list $coarse]
                } else {
                    set coarse [dict get $node finer width]
                }
                dict lappend node runs $finer
                if {abs($finer - $coarse) <= $run_share * $tolerance} {
                    if {$attempt ne "half"} {
                        set node [dict merge $node [dict get $node finer]]
                    }
                    dict set node half_width $finer
                    dict unset node finer
                    dict unset node runs
                } elseif {$attempt ne [lindex $attempts end]} {
                    dict set node finer [dict filter $point key low high width step resolution bracket_ok \
                        low_crosses high_crosses steps]
                    dict set retry $id $key [finer_point [lindex [feint::cells::find_arcs $id] 0] \
                        [dict merge $node [dict get $node finer]] $tolerance]
                } else {
                    dict set node undecided [format "Wc %s ps at the step and at a half, a quarter and an eighth of it, tolerance %.4f ps, runs to agree within %.4f ps" \
                        [join [lmap width [dict get $node runs] {format %.4f [expr {$width*1e12}]}] ", "] [expr {$tolerance*1e12}] \
                        [expr {$run_share * $tolerance * 1e12}]]
                    dict unset node finer
                    dict unset node runs
                }
                dict set cancel $id $key $node
            }
        }
        if {[dict size $retry] == 0} {
            break
        }
        set keys $retry
    }
}

# Bisection at half a node's step, from its own bracket widened by its
# tolerance. It is resolved to half the run share of the tolerance at most,
# so that two runs that agree within the share are not told apart by their
# brackets alone.
proc feint::idm::finer_point {arc result tolerance} {
    variable run_share
    set slew [dict get $result slew]
    set load [dict get $result load]
    set polarity [dict get $result polarity]
    set values [static_at $arc $slew $load]
    set point [node_point $values $slew $load $polarity $tolerance]
    set width [dict get $result width]
    set half [expr {[dict get $result high] - [dict get $result low] + 2.0 * $tolerance}]
    dict set point step [expr {[dict get $result step] / 2.0}]
    set had [expr {[dict exists $result resolution] ? [dict get $result resolution] : $feint::idm::resolution}]
    dict set point resolution [expr {min($had, $run_share * $tolerance / 2.0)}]
    dict set point low [expr {max($feint::idm::bisect_low, $width - $half)}]
    dict set point high [expr {$width + $half}]
    dict set point full [bisection_point $values $slew $load $polarity]
    dict set point tolerance $tolerance
    return $point
}

# Pulses the run share of a tolerance either side of a node's Wc at half
# its step, as a bisection point without a full bracket. Its resolution of
# 2.1 such shares lies above their distance, so the bisection deck stops
# after its two end trials.
proc feint::idm::ends_point {arc result tolerance} {
    variable run_share
    set point [dict remove [finer_point $arc $result $tolerance] full]
    set width [dict get $result width]
    set share [expr {$run_share * $tolerance}]
    dict set point low [expr {$width - $share}]
    dict set point high [expr {$width + $share}]
    dict set point resolution [expr {2.1 * $share}]
    return $point
}

# What the two pulses of an ends point found. A missing or garbled result,
# or one whose deck went on to bisect, is an error.
proc feint::idm::ends_found {point result} {
    if {$result eq ""} {
        error "no result came back"
    }
    if {[catch {dict size $result}]} {
        error "the result '$result' is not a dictionary"
    }
    foreach name {bracket_ok low_crosses high_crosses steps low high} {
        if {![dict exists $result $name]} {
            error "the result has no $name"
        }
    }
    foreach name {bracket_ok low_crosses high_crosses} {
        if {[dict get $result $name] ni {0 1}} {
            error "$name is '[dict get $result $name]', not 0 or 1"
        }
    }
    if {[dict get $result steps] ne "0"} {
        error "the deck ran '[dict get $result steps]' bisection steps past the two pulses"
    }

    # The deck takes each end exactly, as its six printed digits and the rest
    foreach end {low high} {
        set asked [dict get $point $end]
        set ran [dict get $result $end]
        if {![string is double -strict $ran] || abs($ran - $asked) > 1e-6 * $asked} {
            error "the $end pulse ran at '$ran', not [format %.4f [expr {$asked*1e12}]] ps"
        }
    }
    set agree [expr {![dict get $result low_crosses] && [dict get $result high_crosses]}]
    if {$agree != [dict get $result bracket_ok]} {
        error "bracket_ok [dict get $result bracket_ok] does not follow from its crossings"
    }
    return [dict create low [dict get $result low] high [dict get $result high] \
        low_crosses [dict get $result low_crosses] high_crosses [dict get $result high_crosses] agree $agree]
}
