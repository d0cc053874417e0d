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
    variable onset_fraction   0.005
    variable node_divisor     5.0
    variable finest_step      0.5e-12
    variable step_share       20.0
    variable guess_share      0.02
    variable guess_least      1e-12
    variable guess_tolerances 10.0
    variable close_least      0.2e-12
    variable node_margin      1.2
    variable refine_limit     16

    # Shares of a near point's allowance, so that what the Wc check, the
    # curve check and the half-step rerun each accept cannot add up past it
    variable wc_share    [expr {1.0 / 3.0}]
    variable curve_share [expr {1.0 / 3.0}]
    variable run_share   0.1

    # Local refinement: filled nodes, checked cells, node counts, old errors
    variable filled     [dict create]
    variable checked    [dict create]
    variable counts     [dict create]
    variable old_errors [dict create]
    variable history    [dict create]

    # Curve probes: cells whose bilinear and cubic estimates agree within
    # this share of the allowance are not probed, but for one in probe_every
    variable estimate_share 0.25
    variable probe_every    4

    # Curve probes whose run and rerun at half the step disagree, by arc
    variable undecided_probes [dict create]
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

###########################################################################
# Filled nodes
###########################################################################

# A node of a new breakpoint line that no missed cell reads is filled from
# the grid before it: a curve node with the weights of the sampled nodes
# that the old grid gives there, a Wc node with the old grid's Wc. Curve
# cells about it then predict exactly as before. The Wc cubic reads a node
# either side of a cell, so cells next to a new line move a little.
proc feint::idm::node_name {slew load} {
    return [feint::table::point_key $slew $load]
}

proc feint::idm::filled_at {arc which slew load} {
    variable filled
    return [dict exists $filled [dict get $arc id] $which [node_name $slew $load]]
}

proc feint::idm::filled_value {arc which slew load} {
    variable filled
    return [dict get $filled [dict get $arc id] $which [node_name $slew $load]]
}

# Nodes of a grid that are sampled or bisected, not filled
proc feint::idm::real_points {arc which} {
    return [lmap point [grid_points [arc_grid $arc $which]] {
        expr {[filled_at $arc $which {*}$point] ? [continue] : $point}
    }]
}

# Weights of sampled curve nodes that a grid gives at a point, as {slew load weight}
proc feint::idm::composition {arc grid slew load} {
    set weights [dict create]
    set places [dict create]
    foreach corner [grid_corners [dict get $grid slews] [dict get $grid loads] $slew $load] {
        lassign $corner s l weight
        set parts [expr {[filled_at $arc curve $s $l] ? [filled_value $arc curve $s $l] : [list [list $s $l 1.0]]}]
        foreach part $parts {
            lassign $part part_slew part_load part_weight
            set name [node_name $part_slew $part_load]
            dict set places $name [list $part_slew $part_load]
            dict set weights $name [expr {([dict exists $weights $name] ? [dict get $weights $name] : 0.0) \
                + $weight * $part_weight}]
        }
    }
    return [lmap name [dict keys $weights] {list {*}[dict get $places $name] [dict get $weights $name]}]
}

proc feint::idm::count_nodes {id which name number} {
    variable counts
    dict set counts $id $which $name [expr {([dict exists $counts $id $which $name] \
        ? [dict get $counts $id $which $name] : 0) + $number}]
}

###########################################################################
# Local growth of a grid
###########################################################################

proc feint::idm::cell_key {cell} {
    lassign [dict get $cell slews] s0 s1
    lassign [dict get $cell loads] l0 l1
    return "[node_name $s0 $l0] [node_name $s1 $l1]"
}

# Nodes of a grown grid that the old one lacks: those on a new line of a
# missed cell that asked for it, within that cell, and the rest. ASKED holds
# {cell axes} of the missed cells whose breakpoints were added.
proc feint::idm::split_new_nodes {old new asked} {
    set known [dict create]
    foreach point [grid_points $old] {
        dict set known [node_name {*}$point] 1
    }
    set read {}
    set rest {}
    foreach point [grid_points $new] {
        lassign $point slew load
        if {[dict exists $known [node_name $slew $load]]} {
            continue
        }
        set inside 0
        foreach item $asked {
            lassign $item cell axes
            lassign [dict get $cell slews] s0 s1
            lassign [dict get $cell loads] l0 l1
            if {$slew < $s0 || $slew > $s1 || $load < $l0 || $load > $l1} {
                continue
            }
            lassign [dict get $cell centre] slew_mid load_mid
            if {("slews" in $axes && [feint::table::key $slew] eq [feint::table::key $slew_mid])
                    || ("loads" in $axes && [feint::table::key $load] eq [feint::table::key $load_mid])} {
                set inside 1
            }
        }
        if {$inside} {
            lappend read $point
        } else {
            lappend rest $point
        }
    }
    return [list $read $rest]
}

# Missed cells whose breakpoints were added, as {cell axes}
proc feint::idm::asked_cells {wanted added} {
    set found [dict create]
    foreach item $wanted {
        lassign $item breakpoint cell
        if {[lsearch -exact $added $breakpoint] >= 0} {
            dict lappend found $cell [lindex $breakpoint 0]
        }
    }
    return [lmap cell [dict keys $found] {list $cell [dict get $found $cell]}]
}

# Checks carried to a grown grid: a cell none of whose corners is a new
# sampled or bisected node predicts as the old cell that holds it, so it
# keeps that cell's check; the others are checked again
proc feint::idm::carry_checks {id which old new fresh} {
    variable checked
    set names [dict create]
    foreach point $fresh {
        dict set names [node_name {*}$point] 1
    }
    set before [expr {[dict exists $checked $id $which] ? [dict get $checked $id $which] : [dict create]}]
    set after [dict create]
    foreach cell [cells $new] {
        lassign [dict get $cell slews] s0 s1
        lassign [dict get $cell loads] l0 l1
        set touched 0
        foreach slew [list $s0 $s1] {
            foreach load [list $l0 $l1] {
                if {[dict exists $names [node_name $slew $load]]} {
                    set touched 1
                }
            }
        }
        if {$touched} {
            continue
        }
        lassign [dict get $cell centre] slew_mid load_mid
        set i [segment [dict get $old slews] $slew_mid]
        set j [segment [dict get $old loads] $load_mid]
        set parent [cell_key [dict create \
            slews [lrange [dict get $old slews] $i [expr {$i + 1}]] \
            loads [lrange [dict get $old loads] $j [expr {$j + 1}]]]]
        if {[dict exists $before $parent]} {
            dict set after [cell_key $cell] [dict get $before $parent]
        }
    }
    dict set checked $id $which $after
}

proc feint::idm::check_of {id which cell} {
    variable checked
    set key [cell_key $cell]
    if {[dict exists $checked $id $which $key]} {
        return [dict get $checked $id $which $key]
    }
    return ""
}

proc feint::idm::set_check {id which cell check} {
    variable checked
    dict set checked $id $which [cell_key $cell] $check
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

    # The Wc grids go first, so that every curve probe starts its
    # bisection from a Wc that is close already
    feint::idm::tighten $kit $arcs
    feint::idm::refine_cancels $kit $arcs $limit
    feint::idm::refine_curves $kit $arcs $limit

    # Wc nodes that do not meet their own tolerance, or have none yet, go
    # again, then every node at half its step
    set models [dict create]
    set requests {}
    foreach arc $arcs {
        set id [dict get $arc id]
        dict set models $id [feint::idm::model_of $arc]
        foreach polarity {high low} {
            foreach point [feint::idm::real_points $arc $polarity] {
                if {![catch {feint::idm::node_request $arc [dict get $models $id] {*}$point $polarity} request]} {
                    lappend requests $request
                }
            }
        }
    }
    feint::runner::in_stage "Wc nodes" {
        feint::idm::bisect_nodes $kit $requests
    }
    feint::idm::half_step_all $kit $arcs $models feint::idm::half_step_nodes

    # A curve node bisected again above has its onset samples run at its
    # new step, and every channel is fitted to its node's last Wc
    feint::runner::in_stage "curve samples" {
        feint::idm::onset_reruns $kit $arcs
    }
    foreach arc $arcs {
        lassign [feint::idm::fit_table_arc $arc] found count
        dict set feint::idm::channels [dict get $arc id] $found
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
        set requests [centre_requests $active $unchecked $models]
        feint::progress "refine Wc: round $round, [llength $requests] cell centres, each first by two pulses a tolerance either side of its interpolated Wc"
        feint::runner::in_stage "Wc nodes" {
            {*}$bisector $kit $requests
        }
        foreach request $requests {
            lassign $request arc slew load polarity
            set key [cancel_key $slew $load $polarity]
            if {[dict exists $feint::idm::cancel [dict get $arc id] $key steps]
                    && [dict get $feint::idm::cancel [dict get $arc id] $key steps] eq "0"} {
                count_nodes [dict get $arc id] $polarity centre_pulses 1
            }
        }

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
                    lassign [dict get $cell centre] slew load
                    set tolerance [node_own_tolerance $arc $slew $load $polarity]
                    set error [expr {[cancel_between $table $slew $load] - [cancel_width $arc $slew $load $polarity]}]
                    set miss [expr {abs($error) / $tolerance}]
                    if {abs($error) > $tolerance} {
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

    half_step_all $kit $arcs $models $halver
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

# Wc table of a grid from its bisected nodes; an undecided or failed node fails it
proc feint::idm::cancel_table {arc grid polarity} {
    variable cancel
    set rows {}
    foreach slew [dict get $grid slews] {
        set row {}
        foreach load [dict get $grid loads] {
            if {[filled_at $arc $polarity $slew $load]} {
                lappend row [filled_value $arc $polarity $slew $load]
                continue
            }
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

###########################################################################
# Curve grid
###########################################################################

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
    variable counts
    set lines [list "FEINT refined grids at [dict get $kit corner]" "" \
        "Breakpoints of each arc's curve grid and of the Wc grid of each pulse polarity, the cells whose" \
        "breakpoint the limit of [set feint::idm::refine_limit] an axis refused, and the Wc nodes left undecided" \
        "by their runs at half, a quarter and an eighth of the step or without their own k. New nodes of a" \
        "curve grid are sampled where a missed cell reads them and filled from the grid before elsewhere; new" \
        "nodes of a Wc grid are bisected where a missed cell reads them and outward along their line, and" \
        "filled elsewhere. Curve cells passed over are those whose bilinear and cubic estimates agree; of those" \
        "that agree, one in [set feint::idm::probe_every] by place is probed all the same, and a miss or an undecided" \
        "probe among them refutes the estimate of its arc in that round, whose other agreeing cells are then" \
        "probed too and counted as refuted. A Wc grid's passed column counts the cell centres that two pulses" \
        "a tolerance either side of the interpolated Wc decided without a bisection. Then every cell at the" \
        "limit, with Wc at its corners, the old grid's error at every bisected Wc node, the own k of every" \
        "bisection read against a tolerance, and the undecided probe pulses." "" \
        [format "%-22s %-6s %6s %6s %8s %9s %8s %7s %7s %12s" arc grid slews loads "at limit" undecided \
            "new real" filled "passed" "sample/miss/refuted"]]
    set cells {}
    foreach arc $arcs {
        set id [dict get $arc id]
        foreach which {curve high low} {
            set grid [arc_grid $arc $which]
            set number [dict create sampled 0 bisected 0 filled 0 estimated 0 estimate_probed 0 estimate_missed 0 \
                estimate_refuted 0 centre_pulses 0]
            if {[dict exists $counts $id $which]} {
                set number [dict merge $number [dict get $counts $id $which]]
            }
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
            lappend lines [format "%-22s %-6s %6d %6d %8d %9s %8d %7d %7s %12s" $id $which [llength [dict get $grid slews]] \
                [llength [dict get $grid loads]] $count [expr {$which eq "curve" ? "-" : $undecided}] \
                [expr {[dict get $number sampled] + [dict get $number bisected]}] [dict get $number filled] \
                [dict get $number [expr {$which eq "curve" ? "estimated" : "centre_pulses"}]] \
                [expr {$which eq "curve" ? "[dict get $number estimate_probed]/[dict get $number estimate_missed]/[dict get $number estimate_refuted]" : "-"}]]
        }
    }
    lappend lines "" "Cells at the limit" {*}[expr {[llength $cells] ? $cells : [list none]}]
    lappend lines "" "Old error at bisected Wc nodes: the old grid's Wc less the bisected one, over the node's own tolerance"
    set errors 0
    foreach arc $arcs {
        set id [dict get $arc id]
        foreach polarity {high low} {
            if {![dict exists $feint::idm::old_errors $id $polarity]} {
                continue
            }
            foreach item [dict get $feint::idm::old_errors $id $polarity] {
                lassign $item slew load error tolerance
                if {$error eq "failed"} {
                    lappend lines [format "%-22s %-6s slew %8.4g ps load %8.4g fF failed, %s" \
                        $id $polarity [expr {$slew*1e12}] [expr {$load*1e15}] $tolerance]
                    incr errors
                    continue
                }
                lappend lines [format "%-22s %-6s slew %8.4g ps load %8.4g fF error %9.4f ps tolerance %7.4f ps ratio %6.2f" \
                    $id $polarity [expr {$slew*1e12}] [expr {$load*1e15}] [expr {$error*1e12}] [expr {$tolerance*1e12}] \
                    [expr {abs($error) / $tolerance}]]
                incr errors
            }
        }
    }
    if {$errors == 0} {
        lappend lines none
    }
    lappend lines {*}[own_lines $arcs]
    lappend lines {*}[undecided_probe_lines $arcs]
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

# Own k of every bisection of the arcs, beside the guess it replaced
proc feint::idm::own_lines {arcs} {
    variable cancel
    set lines [list "" \
        "Own k of each Wc bisection, at nodes, cell midpoints and probes: k from one run 0.5 % above its Wc at its" \
        "step, in ps per square-root ps, and the tolerance that k gives, beside the k and tolerance guessed for its" \
        "first bisection. 'again' marks a node bisected once more to its own tolerance, 'short' one whose last" \
        "bisection is still coarser than its own tolerance asks, and a node without own k is undecided."]
    set listed 0
    foreach arc $arcs {
        set id [dict get $arc id]
        if {![dict exists $cancel $id]} {
            continue
        }
        set found [dict create high {} low {}]
        dict for {key node} [dict get $cancel $id] {
            if {[dict exists $node own_rounds]} {
                dict lappend found [dict get $node polarity] [list [dict get $node slew] [dict get $node load] $node]
            }
        }
        dict for {polarity nodes} $found {
            if {[llength $nodes] == 0} {
                continue
            }
            set counts [dict create own 0 again 0 short 0 none 0]
            set rows {}
            foreach item [lsort -real -index 0 [lsort -real -index 1 $nodes]] {
                lassign $item slew load node
                lappend rows [own_line $id $node]
                if {[dict exists $node no_own_k]} {
                    dict incr counts none
                    continue
                }
                dict incr counts own
                if {[dict get $node own_rounds] > 1} {
                    dict incr counts again
                }
                if {![dict get $node own_met]} {
                    dict incr counts short
                }
            }
            lappend lines [format "%-22s %-6s %d with own k, %d bisected again, %d short, %d without own k" \
                $id $polarity {*}[dict values $counts]] {*}$rows
            incr listed
        }
    }
    if {$listed == 0} {
        lappend lines none
    }
    return $lines
}

proc feint::idm::own_line {id node} {
    set place [format "%-22s %-6s slew %8.4g ps load %8.4g fF" $id [dict get $node polarity] \
        [expr {[dict get $node slew]*1e12}] [expr {[dict get $node load]*1e15}]]
    if {[dict exists $node no_own_k]} {
        return "$place no own k, [dict get $node no_own_k]"
    }
    set guess_k -
    if {[dict exists $node guess_k] && [string is double -strict [dict get $node guess_k]]} {
        set guess_k [format %.2f [expr {[dict get $node guess_k]*1e6}]]
    }
    set guess_tolerance -
    if {[dict exists $node guess_tolerance] && [string is double -strict [dict get $node guess_tolerance]]} {
        set guess_tolerance [format %.4f [expr {[dict get $node guess_tolerance]*1e12}]]
    }
    set marks [concat [expr {[dict get $node own_rounds] > 1 ? "again" : ""}] [expr {[dict get $node own_met] ? "" : "short"}]]
    return [string trimright [format "%s Wc %9.3f ps k %7.2f guess %7s tolerance %7.4f ps guess %7s ps %s" $place \
        [expr {[dict get $node width]*1e12}] [expr {[dict get $node own_k]*1e6}] $guess_k \
        [expr {[dict get $node own_tolerance]*1e12}] $guess_tolerance [join $marks " "]]]
}

proc feint::idm::limit_line {arc which cell axis} {
    lassign $cell slews loads
    set polarities [expr {$which eq "curve" ? {high low} : [list $which]}]
    set widths {}
    foreach polarity $polarities {
        foreach slew $slews {
            foreach load $loads {
                if {[filled_at $arc $which $slew $load]} {
                    lappend widths [expr {$which eq "curve" ? "filled" : [format %.2f [expr {[filled_value $arc $which $slew $load]*1e12}]]}]
                } elseif {[catch {cancel_width $arc $slew $load $polarity} width]} {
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

# Undecided curve probes by arc and cell, with the runs of each pulse that
# disagree, and their count by arc
proc feint::idm::undecided_probe_lines {arcs} {
    variable undecided_probes
    set lines [list "" "Curve probe pulses undecided, whose runs at the step of the probe's Wc bisection, at half of it, a" \
        "quarter and an eighth never agree twice in a row within a tenth of the allowance; they neither pass nor" \
        "add a breakpoint, and a cell whose other pulses hold is left undecided" \
        [format "%-22s %-9s %-32s %s" arc place cell "pulse, s: output width at each step, ps"]]
    set total 0
    foreach arc $arcs {
        set id [dict get $arc id]
        if {![dict exists $undecided_probes $id]} {
            continue
        }
        set items [dict get $undecided_probes $id]
        foreach item $items {
            lassign $item slews loads place runs
            set cell [format "%s..%s ps, %s..%s fF" {*}[lmap value $slews {format %.4g [expr {$value*1e12}]}] \
                {*}[lmap value $loads {format %.4g [expr {$value*1e15}]}]]
            set texts {}
            foreach run $runs {
                lassign $run polarity check pairs
                lappend texts [format "%s %.1f: %s" $polarity $check [join [lmap pair $pairs {
                    format "%.3f at %.4f" [expr {[lindex $pair 1]*1e12}] [expr {[lindex $pair 0]*1e12}]}] ", "]]
            }
            lappend lines [format "%-22s %-9s %-32s %s" $id [string map {_ " "} $place] $cell [join $texts "; "]]
        }
        set count [tcl::mathop::+ {*}[lmap item $items {llength [lindex $item 3]}]]
        lappend lines [format "%-22s %d undecided pulses" $id $count]
        incr total $count
    }
    if {$total == 0} {
        lappend lines none
    }
    return $lines
}
