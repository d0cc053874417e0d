###########################################################################
# refine.tcl: template refinement driver and shared grid state
###########################################################################

namespace eval feint::idm {
    # Grids of an arc: curve and the cancellation width of each polarity
    variable grids  [dict create]
    variable limits [dict create]
    variable before [dict create]
    variable stops  [dict create]

    variable axis_limit       16
    variable onset_fraction   0.005
    variable refine_limit     16

    # Split cells of the Wc grids by arc and polarity, each quartered cell
    # with its three slews and loads and its depth below the tensor grid
    variable splits      [dict create]
    variable split_depth 3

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

# Nodes of a grid that are sampled or bisected, not filled, with those of
# a Wc grid's split cells
proc feint::idm::real_points {arc which} {
    set points [lmap point [grid_points [arc_grid $arc $which]] {
        expr {[filled_at $arc $which {*}$point] ? [continue] : $point}
    }]
    if {$which ne "curve"} {
        lappend points {*}[split_points [arc_splits $arc $which] [arc_grid $arc $which]]
    }
    return $points
}

###########################################################################
# Split cells
###########################################################################

# A Wc grid at its breakpoint limit follows a bend by quartering the cells
# that still miss, each about its centre, without a breakpoint across the
# whole grid. SPLITS maps a cell key to the split's three slews (index_1),
# three loads (index_2) and depth, 1 for a quartered cell of the grid.
proc feint::idm::arc_splits {arc polarity} {
    variable splits
    set id [dict get $arc id]
    if {[dict exists $splits $id $polarity]} {
        return [dict get $splits $id $polarity]
    }
    return [dict create]
}

# Nodes of split cells that GRID does not hold, each once
proc feint::idm::split_points {splits grid} {
    set seen [dict create]
    foreach point [grid_points $grid] {
        dict set seen [node_name {*}$point] 1
    }
    set found {}
    dict for {key split} $splits {
        foreach slew [dict get $split index_1] {
            foreach load [dict get $split index_2] {
                set name [node_name $slew $load]
                if {![dict exists $seen $name]} {
                    dict set seen $name 1
                    lappend found [list $slew $load]
                }
            }
        }
    }
    return $found
}

# Cells that no split divides, each with its depth below the grid
proc feint::idm::leaves {grid splits} {
    set found {}
    set waiting [lmap cell [cells $grid] {dict set cell depth 0}]
    while {[llength $waiting] > 0} {
        set cell [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set key [cell_key $cell]
        if {![dict exists $splits $key]} {
            lappend found $cell
            continue
        }
        set split [dict get $splits $key]
        foreach child [cells [dict create slews [dict get $split index_1] loads [dict get $split index_2]]] {
            lappend waiting [dict set child depth [expr {[dict get $cell depth] + 1}]]
        }
    }
    return $found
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
# Cells and breakpoints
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

# Cells of a grid, or of a Wc grid and its split cells, whose last check
# missed, or that no check reached because the grid stopped refining: once
# refinement ends, those at the limit
proc feint::idm::missed_cells {arc which} {
    set id [dict get $arc id]
    set stopped [expr {![refining $id $which]}]
    set grid [arc_grid $arc $which]
    set found {}
    foreach cell [expr {$which eq "curve" ? [cells $grid] : [leaves $grid [arc_splits $arc $which]]}] {
        set check [check_of $id $which $cell]
        if {($check eq "" && $stopped) || ($check ne "" && [dict get $check state] eq "missed")} {
            lappend found [expr {[dict exists $cell depth] ? $cell : [dict set cell depth 0]}]
        }
    }
    return $found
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
        "a tolerance either side of the interpolated Wc decided without a bisection. A Wc grid that takes no" \
        "more breakpoints quarters each cell that still misses, down to [set feint::idm::split_depth] levels below the grid, and its split" \
        "column counts the cells quartered. Then every cell at the limit that still misses, with Wc at its" \
        "corners, the old grid's error at every bisected Wc node, the own k of every bisection read against a" \
        "tolerance, and the undecided probe pulses." "" \
        [format "%-22s %-6s %6s %6s %6s %8s %9s %8s %7s %7s %12s" arc grid slews loads split "at limit" undecided \
            "new real" filled "passed" "sample/miss/refuted"]]
    set cells {}
    foreach arc $arcs {
        set id [dict get $arc id]
        foreach which {curve high low} {
            set grid [arc_grid $arc $which]
            set number [dict create sampled 0 bisected 0 filled 0 estimated 0 estimate_probed 0 estimate_missed 0 \
                estimate_refuted 0 centre_pulses 0 split 0]
            if {[dict exists $counts $id $which]} {
                set number [dict merge $number [dict get $counts $id $which]]
            }
            set missed [missed_cells $arc $which]
            set count [llength $missed]
            foreach cell $missed {
                set key [list [dict get $cell slews] [dict get $cell loads]]
                if {$which ne "curve"} {
                    set axis "depth [dict get $cell depth]"
                } elseif {[dict exists $limits $id $which $key]} {
                    set axis [join [dict get $limits $id $which $key] ,]
                } else {
                    set axis -
                }
                lappend cells [limit_line $arc $which $key $axis]
            }
            set undecided 0
            if {$which ne "curve"} {
                foreach point [real_points $arc $which] {
                    set key [point_key {*}$point $which]
                    if {[dict exists $feint::idm::cancel $id $key undecided]} {
                        incr undecided
                    }
                }
            }
            lappend lines [format "%-22s %-6s %6d %6d %6s %8d %9s %8d %7d %7s %12s" $id $which [llength [dict get $grid slews]] \
                [llength [dict get $grid loads]] [expr {$which eq "curve" ? "-" : [dict get $number split]}] \
                $count [expr {$which eq "curve" ? "-" : $undecided}] \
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
    return [format "%-22s %-6s %-11s slew %s ps, load %s fF: Wc %s ps" [dict get $arc id] $which $axis \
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
