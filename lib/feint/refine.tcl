###########################################################################
# refine.tcl: curve and cancellation width grids of an arc
###########################################################################

namespace eval feint::idm {
    # Grids of an arc: curve and the cancellation width of each polarity
    variable grids  [dict create]
    variable limits [dict create]
    variable probes [dict create]
    variable before [dict create]
    variable stops  [dict create]

    variable axis_limit       16
    variable curve_checks     {0.1 0.7}
    variable curve_share      0.5
    variable onset_fraction   0.005
    variable tolerance_share  0.5
    variable node_divisor     5.0
    variable finest_step      0.5e-12
    variable step_share       20.0
    variable guess_share      0.02
    variable guess_least      1e-12
    variable node_margin      1.2
    variable refine_limit     16
}

###########################################################################
# Grids
###########################################################################

# Grid of an arc: curve, high or low; the cell's template until refined
proc feint::idm::arc_grid {arc which} {
    variable grids
    variable templates
    set id [dict get $arc id]
    if {[dict exists $grids $id $which]} {
        return [dict get $grids $id $which]
    }
    if {![dict exists $templates [dict get $arc cell]]} {
        error "no pulse template for [dict get $arc cell]; run fe_define_template first"
    }
    set template [dict get $templates [dict get $arc cell]]
    return [dict create slews [dict get $template slews] loads [dict get $template loads]]
}

proc feint::idm::grid_points {grid} {
    set points {}
    foreach slew [dict get $grid slews] {
        foreach load [dict get $grid loads] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

proc feint::idm::curve_points {arc} {
    return [grid_points [arc_grid $arc curve]]
}

# Adds a breakpoint to every grid of an arc, or to one
proc feint::idm::add_breakpoint {arc axis value {which {curve high low}}} {
    variable grids
    set id [dict get $arc id]
    foreach name $which {
        set grid [arc_grid $arc $name]
        dict set grid $axis [feint::table::insert [dict get $grid $axis] $value]
        dict set grids $id $name $grid
    }
}

###########################################################################
# Tolerance of a cancellation width node
###########################################################################

# Just above Wc the output grows as k sqrt(u). The tolerance is the least Wc
# error that moves the output by half the allowance at u = 0.005 Wc, in
# either direction.
proc feint::idm::wc_tolerance {k cancel} {
    variable onset_fraction
    variable tolerance_share
    if {![string is double -strict $k] || $k <= 0} {
        error "Wc tolerance: onset steepness '$k' is not positive"
    }
    if {![string is double -strict $cancel] || $cancel <= 0} {
        error "Wc tolerance: cancellation width '$cancel' is not positive"
    }
    set excess [expr {$onset_fraction * $cancel}]
    set output [expr {$k * sqrt($excess)}]
    set move [expr {$tolerance_share * [allowed $output] / $k}]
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

# Request of a node: its tolerance and the Wc that the model expects there
proc feint::idm::node_request {arc model slew load polarity} {
    return [list $arc $slew $load $polarity [node_tolerance $model $slew $load $polarity] \
        [model_cancel $model $slew $load $polarity]]
}

###########################################################################
# fe_refine_template
###########################################################################

feint::define_cmd_args "fe_refine_template" {[-arc name] [-limit count]}

proc fe_refine_template {args} {
    feint::parse_key_args fe_refine_template args keys {-arc -limit} flags {}
    feint::check_argc_eq0 fe_refine_template $args
    set kit [feint::kit::require fe_refine_template]
    set limit [expr {[dict exists $keys -limit] ? [dict get $keys -limit] : $feint::idm::axis_limit}]
    if {![string is integer -strict $limit] || $limit < 2} {
        error "fe_refine_template: -limit must be an integer of at least 2, not '$limit'"
    }
    set arcs [feint::idm::arcs_of $keys]
    set feint::idm::refine_limit $limit

    # Models before refinement, judged beside the refined ones
    foreach arc $arcs {
        dict set feint::idm::before [dict get $arc id] [feint::idm::model_of $arc]
    }
    feint::idm::refine_curves $kit $arcs $limit

    # Every curve node is bisected to its own tolerance already, so the Wc
    # grids start from the refined curve grid
    foreach arc $arcs {
        foreach polarity {high low} {
            dict set feint::idm::grids [dict get $arc id] $polarity [feint::idm::arc_grid $arc curve]
        }
    }
    feint::idm::refine_cancels $kit $arcs $limit
    foreach arc $arcs {
        feint::idm::write_channels $arc [feint::idm::channel_path $kit $arc]
    }
    set path [feint::idm::refine_report $kit $arcs]
    feint::progress "refine: grids of [llength $arcs] arcs in $path"
    return $path
}

###########################################################################
# Probes
###########################################################################

# Cells of a grid and the midpoints of their centre and two edges
proc feint::idm::cells {grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set found {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set s0 [lindex $slews $i]
            set s1 [lindex $slews [expr {$i + 1}]]
            set l0 [lindex $loads $j]
            set l1 [lindex $loads [expr {$j + 1}]]
            set slew_mid [expr {($s0 + $s1) / 2.0}]
            set load_mid [expr {($l0 + $l1) / 2.0}]
            lappend found [dict create slews [list $s0 $s1] loads [list $l0 $l1] \
                centre [list $slew_mid $load_mid] slew_edge [list $slew_mid $l0] load_edge [list $s0 $load_mid]]
        }
    }
    return $found
}

# Breakpoints of a missed cell: the axis whose edge misses, both where
# neither does (a twist that only the centre shows)
proc feint::idm::cell_breakpoints {cell slew_miss load_miss} {
    set found {}
    if {$slew_miss || !$load_miss} {
        lappend found [list slews [lindex [dict get $cell centre] 0]]
    }
    if {$load_miss || !$slew_miss} {
        lappend found [list loads [lindex [dict get $cell centre] 1]]
    }
    return $found
}

# Breakpoints of missed cells, each item {breakpoint cell miss}, worst
# miss first, so that the limit refuses the least missed ones
proc feint::idm::ranked {wanted} {
    set order [lsort -real -decreasing -index 2 $wanted]
    return [lmap item $order {lindex $item 0}]
}

# Adds breakpoints in their given order within the limit; returns those
# added and those refused
proc feint::idm::grow {grid breakpoints limit} {
    set added {}
    set refused {}
    set seen [dict create]
    foreach breakpoint $breakpoints {
        if {[dict exists $seen $breakpoint]} {
            continue
        }
        dict set seen $breakpoint 1
        lassign $breakpoint axis value
        set index [dict get $grid $axis]
        if {[feint::table::key $value] in [lmap entry $index {feint::table::key $entry}]} {
            continue
        }
        if {[llength $index] >= $limit} {
            lappend refused $breakpoint
            continue
        }
        dict set grid $axis [feint::table::insert $index $value]
        lappend added $breakpoint
    }
    return [list $grid $added $refused]
}

# A grid at the limit on both axes can take no breakpoint, so the edges of
# its missed cells, which only choose the axis, are not probed
proc feint::idm::full {grid limit} {
    return [expr {[llength [dict get $grid slews]] >= $limit && [llength [dict get $grid loads]] >= $limit}]
}

# A grid whose refinement cannot go on, because a node or a channel it
# needs failed, keeps its breakpoints; its arc's predictions near that node
# fail, so the arc misses and is listed with the reason
proc feint::idm::stop_refining {id which reason} {
    variable stops
    if {![dict exists $stops $id $which]} {
        dict set stops $id $which $reason
        feint::progress "refine: $id $which grid stops, $reason"
    }
}

proc feint::idm::refining {id which} {
    variable stops
    return [expr {![dict exists $stops $id $which]}]
}

###########################################################################
# Cancellation width grids
###########################################################################

proc feint::idm::cancel_key {slew load polarity} {
    return [point_key $slew $load $polarity]
}

# Bisections not done yet, or done coarser than a request's tolerance
# needs. A request is {arc slew load polarity tolerance ?guess?}, with an
# empty tolerance for the method's own resolution. A node done before is
# bisected again from its old bracket, and a new one from the guess; a
# narrow bracket that does not hold is bisected again from the full one.
proc feint::idm::bisect_nodes {kit requests} {
    variable cancel
    variable resolution
    variable guess_share
    variable guess_least
    variable bisect_low
    set keys [dict create]
    foreach request $requests {
        lassign $request arc slew load polarity tolerance guess
        set id [dict get $arc id]
        set key [cancel_key $slew $load $polarity]
        set values [static_at $arc $slew $load]
        if {$tolerance eq ""} {
            set point [bisection_point $values $slew $load $polarity]
            dict set point resolution $resolution
        } else {
            set point [node_point $values $slew $load $polarity $tolerance]
        }
        if {[dict exists $cancel $id $key]} {
            set done [dict get $cancel $id $key]
            set had [expr {[dict exists $done resolution] ? [dict get $done resolution] : $resolution}]
            if {$tolerance eq ""} {
                if {$had <= [dict get $point resolution] * 1.000001} {
                    continue
                }
            } elseif {[node_holds $done [step $values] $tolerance]} {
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
            dict set point low [expr {max($bisect_low, $guess - $half)}]
            dict set point high [expr {$guess + $half}]
            dict set point full [bisection_point $values $slew $load $polarity]
        }
        if {[dict exists $keys $id $key] && [dict get $keys $id $key resolution] <= [dict get $point resolution]} {
            continue
        }
        dict set keys $id $key $point
    }

    dict for {id found} [bisect_brackets $kit $keys] {
        dict for {key point} $found {
            dict set cancel $id $key $point
        }
    }
}

# Points by arc id and key, each with an optional 'full' bracket to bisect
# from where its own does not hold. Returns the points merged with their
# results, by arc id and key.
proc feint::idm::bisect_brackets {kit keys} {
    set done [dict create]
    foreach pass {narrow full} {
        if {[dict size $keys] == 0} {
            break
        }
        set list {}
        dict for {arc_id points} $keys {
            set arc [lindex [feint::cells::find_arcs $arc_id] 0]
            lappend list [list [dict get $arc cell] $arc [dict values $points]]
        }
        set total [tcl::mathop::+ {*}[lmap job $list {llength [lindex $job 2]}]]
        feint::progress "refine: $total bisections from [expr {$pass eq "narrow" ? "their own brackets" : "the full bracket"}]"
        set keys [dict create]
        foreach job $list results [feint::pulse::bisect_jobs $kit $list -steps $feint::idm::bisect_steps] {
            lassign $job cell arc points
            set id [dict get $arc id]
            foreach point $points result $results {
                set key [cancel_key [dict get $point slew] [dict get $point load] [dict get $point polarity]]
                if {![dict get $result bracket_ok] && [dict exists $point full]} {
                    dict set keys $id $key [dict merge [dict get $point full] \
                        [dict remove $point full slew load polarity low high stop_extra]]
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

# Refines the Wc grid of each arc and polarity by bisections alone. The
# bisector and the half-step check are commands, so a test can stand a
# synthetic surface in for ngspice.
proc feint::idm::refine_cancels {kit arcs limit {bisector feint::idm::bisect_nodes} {halver feint::idm::half_step_nodes}} {
    variable grids
    variable limits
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

        # Nodes and cell centres
        set requests {}
        foreach entry $active {
            lassign $entry arc polarity
            set model [dict get $models [dict get $arc id]]
            set grid [arc_grid $arc $polarity]
            try {
                set own {}
                foreach point [concat [grid_points $grid] [lmap cell [cells $grid] {dict get $cell centre}]] {
                    lassign $point slew load
                    lappend own [node_request $arc $model $slew $load $polarity]
                }
                lappend requests {*}$own
            } on error {message} {
                stop_refining [dict get $arc id] $polarity $message
            }
        }
        set active [lmap entry $active {expr {[refining [dict get [lindex $entry 0] id] [lindex $entry 1]] ? $entry : [continue]}}]
        feint::progress "refine Wc: round $round, [llength $active] grids, [llength $requests] nodes and centres"
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }

        # Missed centres, then their edges
        set missed {}
        set requests {}
        foreach entry $active {
            lassign $entry arc polarity
            set model [dict get $models [dict get $arc id]]
            set grid [arc_grid $arc $polarity]
            try {
                set table [cancel_table $arc $grid $polarity]
                set own_missed {}
                set own {}
                foreach cell [cells $grid] {
                    lassign [dict get $cell centre] slew load
                    set tolerance [node_tolerance $model $slew $load $polarity]
                    set error [expr {[feint::table::interpolate $table $slew $load] - [cancel_width $arc $slew $load $polarity]}]
                    if {abs($error) > $tolerance} {
                        lappend own_missed [list $entry $cell [expr {abs($error) / $tolerance}]]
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
            } on error {message} {
                stop_refining [dict get $arc id] $polarity $message
            }
        }
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }

        # Breakpoints
        set next {}
        set additions [dict create]
        foreach item $missed {
            lassign $item entry cell miss
            lassign $entry arc polarity
            if {![refining [dict get $arc id] $polarity]} {
                continue
            }
            set model [dict get $models [dict get $arc id]]
            try {
                set table [cancel_table $arc [arc_grid $arc $polarity] $polarity]
                set misses {1 1}
                if {![full [arc_grid $arc $polarity] $limit]} {
                    set misses {}
                    foreach edge {slew_edge load_edge} {
                        lassign [dict get $cell $edge] edge_slew edge_load
                        set error [expr {[feint::table::interpolate $table $edge_slew $edge_load] \
                            - [cancel_width $arc $edge_slew $edge_load $polarity]}]
                        lappend misses [expr {abs($error) > [node_tolerance $model $edge_slew $edge_load $polarity]}]
                    }
                }
                foreach breakpoint [cell_breakpoints $cell {*}$misses] {
                    dict lappend additions $entry [list $breakpoint $cell $miss]
                }
            } on error {message} {
                stop_refining [dict get $arc id] $polarity $message
            }
        }
        dict for {entry wanted} $additions {
            lassign $entry arc polarity
            if {![refining [dict get $arc id] $polarity]} {
                continue
            }
            lassign [grow [arc_grid $arc $polarity] [ranked $wanted] $limit] grid added refused
            dict set grids [dict get $arc id] $polarity $grid
            note_limits [dict get $arc id] $polarity $wanted $refused
            if {[llength $added] > 0} {
                lappend next $entry
            }
        }
        set active $next
    }

    # Every node again at half its step
    set requests {}
    foreach arc $arcs {
        foreach polarity {high low} {
            foreach point [grid_points [arc_grid $arc $polarity]] {
                lassign $point slew load
                lappend requests [list $arc $slew $load $polarity]
            }
        }
    }
    feint::runner::in_stage "half step" {
        {*}$halver $kit $requests $models
    }
}

# Wc table of a grid from its bisected nodes; an undecided or failed node fails it
proc feint::idm::cancel_table {arc grid polarity} {
    variable cancel
    set rows {}
    foreach slew [dict get $grid slews] {
        set row {}
        foreach load [dict get $grid loads] {
            set result [dict get $cancel [dict get $arc id] [cancel_key $slew $load $polarity]]
            if {[dict exists $result undecided]} {
                error "[dict get $arc id] Wc node at [cancel_key $slew $load $polarity] is undecided: [dict get $result undecided]"
            }
            lappend row [cancel_width $arc $slew $load $polarity]
        }
        lappend rows $row
    }
    return [dict create index_1 [dict get $grid slews] index_2 [dict get $grid loads] values $rows]
}

# Checks each Wc node at half its step. Two pulses a tolerance either side
# of its Wc decide it when the narrower does not cross and the wider does.
# Where they disagree it is bisected again at half the step, then at a
# quarter and an eighth, and a node whose bisections never agree twice in a
# row within its tolerance is undecided. The bracket runner is a command,
# so a test can stand its own results in for ngspice.
proc feint::idm::half_step_nodes {kit requests models {runner feint::idm::bisect_brackets}} {
    variable cancel
    set ends [dict create]
    foreach request $requests {
        lassign $request arc slew load polarity
        set id [dict get $arc id]
        set key [cancel_key $slew $load $polarity]
        set result [dict get $cancel $id $key]
        if {[dict exists $result half_ends] || [dict exists $result half_width] || [dict exists $result undecided] \
            || ![dict get $result bracket_ok]} {
            continue
        }
        # A node whose tolerance the model cannot give, because a channel
        # about it failed, cannot be checked and stays undecided
        if {[catch {node_tolerance [dict get $models $id] $slew $load $polarity} tolerance]} {
            dict set result undecided "no tolerance for the run at half the step: $tolerance"
            dict set cancel $id $key $result
            continue
        }
        dict set ends $id $key [ends_point $arc $result $tolerance]
    }
    if {[dict size $ends] == 0} {
        return
    }

    # Pulses a tolerance either side of Wc
    feint::progress "refine Wc: [tcl::mathop::+ {*}[lmap points [dict values $ends] {dict size $points}]] nodes at half the step, a pulse a tolerance either side of Wc"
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
    # a quarter and an eighth of it where two successive runs disagree, and
    # is decided from the coarser of the first two successive runs that
    # agree. Its half_width is the finer of those two.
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
                if {abs($finer - $coarse) <= $tolerance} {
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
                    dict set node undecided [format "Wc %s ps at the step and at a half, a quarter and an eighth of it, tolerance %.4f ps" \
                        [join [lmap width [dict get $node runs] {format %.4f [expr {$width*1e12}]}] ", "] [expr {$tolerance*1e12}]]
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

# Bisection at half a node's step, from its own bracket widened by its tolerance
proc feint::idm::finer_point {arc result tolerance} {
    set slew [dict get $result slew]
    set load [dict get $result load]
    set polarity [dict get $result polarity]
    set values [static_at $arc $slew $load]
    set point [node_point $values $slew $load $polarity $tolerance]
    set width [dict get $result width]
    set half [expr {[dict get $result high] - [dict get $result low] + 2.0 * $tolerance}]
    dict set point step [expr {[dict get $result step] / 2.0}]
    dict set point resolution [expr {[dict exists $result resolution] ? [dict get $result resolution] : $feint::idm::resolution}]
    dict set point low [expr {max($feint::idm::bisect_low, $width - $half)}]
    dict set point high [expr {$width + $half}]
    dict set point full [bisection_point $values $slew $load $polarity]
    dict set point tolerance $tolerance
    return $point
}

# Pulses a tolerance either side of a node's Wc at half its step, as a
# bisection point without a full bracket. Its resolution of 2.1 tolerances
# lies above their distance, so the bisection deck stops after its two end
# trials.
proc feint::idm::ends_point {arc result tolerance} {
    set point [dict remove [finer_point $arc $result $tolerance] full]
    set width [dict get $result width]
    dict set point low [expr {$width - $tolerance}]
    dict set point high [expr {$width + $tolerance}]
    dict set point resolution [expr {2.1 * $tolerance}]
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

    # The deck writes each width to seven digits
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

###########################################################################
# Curve grid
###########################################################################

# Midpoint pulses of a cell: Wc bisected there and pulses at s = 0.1 and 0.7
proc feint::idm::curve_probe_points {kit arc slew load} {
    variable curve_checks
    set values [static_at $arc $slew $load]
    set points {}
    foreach polarity {high low} {
        lassign [edge_delays $arc $values $polarity] d1 d2
        set cancel [cancel_width $arc $slew $load $polarity]
        set scale [expr {max(abs($d1), abs($d2))}]
        foreach s $curve_checks {
            lappend points [window $kit $values [dict create slew $slew load $load polarity $polarity \
                width [expr {$cancel + $s * $s * $scale}] kind probe cancel $cancel d1 $d1 d2 $d2]]
        }
    }
    return $points
}

# Worst ratio of a probe's pulses to half the bound, predicted with the
# probe's own Wc so that only the curve is judged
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

# Curve nodes bisected again to a fifth of their own tolerance, then the
# channels refitted: at s = 0.1 a Wc error of a twentieth of a picosecond
# already moves a steep arc's output by half the allowance
proc feint::idm::tighten {kit arcs} {
    variable channels
    set requests {}
    foreach node [curve_nodes $arcs] {
        lassign $node arc slew load polarity
        set channel [dict get $channels [dict get $arc id] [point_key $slew $load $polarity]]
        if {[dict get $channel status] eq "ok" && [dict get $channel k] ne ""} {
            lappend requests [list $arc $slew $load $polarity [wc_tolerance [dict get $channel k] [dict get $channel cancel]]]
        }
    }
    feint::runner::in_stage "curve nodes" {
        bisect_nodes $kit $requests
    }
    foreach arc $arcs {
        lassign [fit_table_arc $arc] found count
        dict set channels [dict get $arc id] $found
    }
}

proc feint::idm::refine_curves {kit arcs limit} {
    variable grids
    variable limits
    variable probes
    tighten $kit $arcs
    set active $arcs
    set round 0
    while {[llength $active] > 0} {
        incr round

        # Centres of every cell, then edges of missed ones
        set missed [dict create]
        set centre_miss [dict create]
        foreach stage {centre edges} {
            set wanted {}
            foreach arc $active {
                set id [dict get $arc id]
                foreach cell [cells [arc_grid $arc curve]] {
                    if {$stage eq "centre"} {
                        lappend wanted [list $arc [dict get $cell centre]]
                    } elseif {[dict exists $missed $id] && ![full [arc_grid $arc curve] $limit]
                              && [lsearch -exact [dict get $missed $id] $cell] >= 0} {
                        lappend wanted [list $arc [dict get $cell slew_edge]] [list $arc [dict get $cell load_edge]]
                    }
                }
            }
            feint::progress "refine curve: round $round, [llength $active] arcs, [llength $wanted] [expr {$stage eq "centre" ? "cell centres" : "cell edges"}]"
            feint::runner::in_stage "curve probes" {
                run_curve_probes $kit $wanted
            }
            set active [lmap arc $active {expr {[refining [dict get $arc id] curve] ? $arc : [continue]}}]
            if {$stage eq "centre"} {
                foreach arc $active {
                    set id [dict get $arc id]
                    try {
                        set model [model_of $arc]
                        set own {}
                        set worst 0.0
                        set all [cells [arc_grid $arc curve]]
                        foreach cell $all {
                            set miss [curve_miss $model [dict get $probes $id [dict get $cell centre]]]
                            set worst [expr {max($worst, $miss)}]
                            if {$miss > 1.0} {
                                lappend own $cell
                                dict set centre_miss $id $cell $miss
                            }
                        }
                        if {[llength $own] > 0} {
                            dict set missed $id $own
                        }
                        feint::progress [format "refine curve: %s round %d, %d of %d cells miss, worst %.2f times half the bound" \
                            $id $round [llength $own] [llength $all] $worst]
                    } on error {message} {
                        stop_refining $id curve $message
                    }
                }
                set active [lmap arc $active {expr {[refining [dict get $arc id] curve] ? $arc : [continue]}}]
            }
        }

        # Breakpoints with full samples
        set next {}
        set grown {}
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
                        foreach edge {slew_edge load_edge} {
                            lappend misses [expr {[curve_miss $model [dict get $probes $id [dict get $cell $edge]]] > 1.0}]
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
            lassign [grow [arc_grid $arc curve] [ranked $wanted] $limit] grid added refused
            dict set grids $id curve $grid
            note_limits $id curve $wanted $refused
            if {[llength $added] > 0} {
                lappend next $arc
                lappend grown $arc
            }
        }
        if {[llength $grown] > 0} {
            feint::runner::in_stage "curve nodes" {
                new_nodes $kit $grown $models
                bisect $kit $grown
            }
            feint::runner::in_stage "curve samples" {
                sample $kit $grown 9
            }
            foreach arc $grown {
                lassign [fit_table_arc $arc] found count
                dict set feint::idm::channels [dict get $arc id] $found
            }
            tighten $kit $grown
        }
        set active $next
    }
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
        if {![catch {node_request $arc [dict get $models $id] $slew $load $polarity} request]} {
            lappend requests $request
        }
    }
    {*}$bisector $kit $requests
}

# Every node and polarity of the arcs' curve grids, as {arc slew load polarity}
proc feint::idm::curve_nodes {arcs} {
    set found {}
    foreach arc $arcs {
        foreach point [curve_points $arc] {
            lassign $point slew load
            foreach polarity {high low} {
                lappend found [list $arc $slew $load $polarity]
            }
        }
    }
    return $found
}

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
                lappend own [node_request $arc [dict get $models $id] $slew $load $polarity]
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
    set list {}
    dict for {id by_point} $jobs {
        set arc [lindex [feint::cells::find_arcs $id] 0]
        set points {}
        dict for {point probe_points} $by_point {
            lappend points {*}$probe_points
        }
        lappend list [list [dict get $arc cell] $arc $points]
    }
    foreach job $list results [feint::pulse::measure_jobs $kit $list] {
        lassign $job cell arc points
        set id [dict get $arc id]
        set found [dict create]
        foreach point $points result $results {
            dict lappend found [list [dict get $point slew] [dict get $point load]] [dict merge $point $result]
        }
        dict for {point entries} $found {
            dict set probes $id $point $entries
        }
    }
}

# Cells whose breakpoint the limit refused, kept for the report
proc feint::idm::note_limits {id which wanted refused} {
    variable limits
    foreach item $wanted {
        lassign $item breakpoint cell
        if {[lsearch -exact $refused $breakpoint] >= 0} {
            set key [list [dict get $cell slews] [dict get $cell loads]]
            set axes {}
            if {[dict exists $limits $id $which $key]} {
                set axes [dict get $limits $id $which $key]
            }
            if {[lindex $breakpoint 0] ni $axes} {
                lappend axes [lindex $breakpoint 0]
            }
            dict set limits $id $which $key [lsort $axes]
        }
    }
}

###########################################################################
# Report
###########################################################################

proc feint::idm::refine_report {kit arcs} {
    variable limits
    set lines [list "FEINT refined grids at [dict get $kit corner]" "" \
        "Breakpoints of each arc's curve grid and of the Wc grid of each pulse polarity, the cells whose" \
        "breakpoint the limit of [set feint::idm::refine_limit] an axis refused, and the Wc nodes left undecided" \
        "by their runs at half, a quarter and an eighth of the step; then every cell at the limit, with Wc at" \
        "its corners." "" \
        [format "%-22s %-6s %6s %6s %8s %9s" arc grid slews loads "at limit" undecided]]
    set cells {}
    foreach arc $arcs {
        set id [dict get $arc id]
        foreach which {curve high low} {
            set grid [arc_grid $arc $which]
            set count 0
            if {[dict exists $limits $id $which]} {
                set count [dict size [dict get $limits $id $which]]
                dict for {cell axis} [dict get $limits $id $which] {
                    lappend cells [limit_line $arc $which $cell $axis]
                }
            }
            set undecided 0
            if {$which ne "curve"} {
                foreach point [grid_points $grid] {
                    set key [point_key {*}$point $which]
                    if {[dict exists $feint::idm::cancel $id $key undecided]} {
                        incr undecided
                    }
                }
            }
            lappend lines [format "%-22s %-6s %6d %6d %8d %9s" $id $which [llength [dict get $grid slews]] \
                [llength [dict get $grid loads]] $count [expr {$which eq "curve" ? "-" : $undecided}]]
        }
    }
    lappend lines "" "Cells at the limit" {*}[expr {[llength $cells] ? $cells : [list none]}]
    lappend lines "" "Grids whose refinement stopped on a failed node or channel"
    set stopped 0
    foreach arc $arcs {
        set id [dict get $arc id]
        if {[dict exists $feint::idm::stops $id]} {
            dict for {which reason} [dict get $feint::idm::stops $id] {
                lappend lines [format "%-22s %-6s %s" $id $which $reason]
                incr stopped
            }
        }
    }
    if {$stopped == 0} {
        lappend lines none
    }
    set path [file join $feint::build reports refine_[dict get $kit corner].txt]
    feint::write_file $path $lines
    return $path
}

proc feint::idm::limit_line {arc which cell axis} {
    lassign $cell slews loads
    set polarities [expr {$which eq "curve" ? {high low} : [list $which]}]
    set widths {}
    foreach polarity $polarities {
        foreach slew $slews {
            foreach load $loads {
                if {[catch {cancel_width $arc $slew $load $polarity} width]} {
                    lappend widths failed
                } else {
                    lappend widths [format %.2f [expr {$width*1e12}]]
                }
            }
        }
    }
    return [format "%-22s %-6s %-11s slew %s ps, load %s fF: Wc %s ps" [dict get $arc id] $which [join $axis ,] \
        [join [lmap value $slews {format %.4g [expr {$value*1e12}]}] ..] \
        [join [lmap value $loads {format %.4g [expr {$value*1e15}]}] ..] [join $widths " "]]
}
