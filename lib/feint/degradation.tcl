###########################################################################
# degradation.tcl: measured degradation channel of an arc
###########################################################################

namespace eval feint::idm {
    variable least_degradation 0.1e-12
    variable channel_format    "# feint degradation channel, format 3"
}

###########################################################################
# Channel of one template point and polarity
###########################################################################

# Samples are dicts of width_in and width_out. The channel holds (s, y)
# pairs from the anchor (0, -1), where s = sqrt((Wi - Wc) / D) and
# y = (Wo - (Wi + d2 - d1)) / (Wc + d2 - d1).
proc feint::idm::build_channel {where d1 d2 cancel results resolution} {
    variable least_degradation
    set scale [expr {max(abs($d1), abs($d2))}]
    set degradation [expr {$cancel + $d2 - $d1}]
    set values [format "Wc %.4g ps, d1 %.4g ps, d2 %.4g ps" [expr {$cancel*1e12}] [expr {$d1*1e12}] [expr {$d2*1e12}]]
    if {$scale <= 0} {
        error "$where: long-pulse delays are both zero ($values)"
    }
    if {$degradation < $least_degradation} {
        error "$where: Wc + d2 - d1 is [format %.4g [expr {$degradation*1e12}]] ps, below\
            [format %.2g [expr {$least_degradation*1e12}]] ps ($values)"
    }
    if {[llength $results] == 0} {
        error "$where: no samples"
    }

    # Monotone in the input width within the bisection resolution
    set pairs [list {0.0 -1.0}]
    set onset {}
    set last_in $cancel
    set last_out 0.0
    foreach result [lsort -real -index 1 [lmap result $results {list $result [dict get $result width_in]}]] {
        set result [lindex $result 0]
        set width_in [dict get $result width_in]
        set width_out [dict get $result width_out]
        set shown [format "Wi %.4g ps, Wo %.4g ps" [expr {$width_in*1e12}] [expr {$width_out*1e12}]]
        if {$width_in <= $last_in} {
            error "$where: a sample at $shown lies at or below the one before it or Wc ($values)"
        }
        if {$width_out <= 0 && $width_in > $cancel + $resolution} {
            error "$where: the sample at $shown is swallowed above the cancellation width ($values)"
        }
        if {$width_out < $last_out - $resolution} {
            error "$where: samples are not monotone, $shown after Wo\
                [format %.4g [expr {$last_out*1e12}]] ps ($values)"
        }
        set excess [expr {$width_in - $cancel}]
        lappend pairs [list [expr {sqrt($excess / $scale)}] \
            [expr {($width_out - ($width_in + $d2 - $d1)) / $degradation}]]
        if {[dict exists $result kind] && [dict get $result kind] eq "onset"} {
            lappend onset [list $excess $width_out]
        }
        set last_in $width_in
        set last_out $width_out
    }

    # Onset steepness, Wo = k sqrt(Wi - Wc) in the least-squares sense
    set k ""
    if {[llength $onset] > 0} {
        set numerator 0.0
        set denominator 0.0
        foreach entry $onset {
            lassign $entry excess width_out
            set numerator [expr {$numerator + $width_out * sqrt($excess)}]
            set denominator [expr {$denominator + $excess}]
        }
        set k [expr {$numerator / $denominator}]
    }
    return [dict create status ok cancel $cancel d1 $d1 d2 $d2 scale $scale k $k pairs $pairs]
}

###########################################################################
# Monotone cubic
###########################################################################

# Fritsch-Carlson tangents of pairs sorted by s. RULE mean takes each inner
# tangent as the mean of its two secants and each end one as its secant.
# RULE three_point takes the slope of the parabola through a node and its
# neighbours, weighted by the intervals, and at each end the parabola's end
# slope, so that a quadratic is exact on an uneven grid; an end slope
# against its secant's sign is zero. Either is then limited to the
# monotone region.
proc feint::idm::tangents {pairs {rule mean}} {
    set count [llength $pairs]
    if {$count < 2} {
        error "monotone cubic: needs two pairs or more, not $count"
    }
    if {$rule ni {mean three_point}} {
        error "monotone cubic: tangent rule '$rule' is not mean or three_point"
    }
    set secants {}
    set widths {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $pairs $i] x0 y0
        lassign [lindex $pairs [expr {$i + 1}]] x1 y1
        if {$x1 <= $x0} {
            error "monotone cubic: s does not rise at pair [expr {$i + 1}]"
        }
        lappend secants [expr {($y1 - $y0) / ($x1 - $x0)}]
        lappend widths [expr {double($x1 - $x0)}]
    }
    if {$rule eq "mean" || $count == 2} {
        set slopes [list [lindex $secants 0]]
        for {set i 1} {$i < $count - 1} {incr i} {
            set left [lindex $secants [expr {$i - 1}]]
            set right [lindex $secants $i]
            lappend slopes [expr {$left * $right <= 0 ? 0.0 : ($left + $right) / 2.0}]
        }
        lappend slopes [lindex $secants end]
    } else {
        set slopes [list [end_slope [lindex $secants 0] [lindex $secants 1] [lindex $widths 0] [lindex $widths 1]]]
        for {set i 1} {$i < $count - 1} {incr i} {
            set left [lindex $secants [expr {$i - 1}]]
            set right [lindex $secants $i]
            set before [lindex $widths [expr {$i - 1}]]
            set after [lindex $widths $i]
            lappend slopes [expr {$left * $right <= 0 ? 0.0 : ($after * $left + $before * $right) / ($before + $after)}]
        }
        lappend slopes [end_slope [lindex $secants end] [lindex $secants end-1] [lindex $widths end] [lindex $widths end-1]]
    }

    # Limit the tangents to the monotone region
    for {set i 0} {$i < $count - 1} {incr i} {
        set secant [lindex $secants $i]
        if {$secant == 0} {
            lset slopes $i 0.0
            lset slopes [expr {$i + 1}] 0.0
            continue
        }
        set alpha [expr {[lindex $slopes $i] / $secant}]
        set beta [expr {[lindex $slopes [expr {$i + 1}]] / $secant}]
        set size [expr {$alpha * $alpha + $beta * $beta}]
        if {$size > 9.0} {
            set tau [expr {3.0 / sqrt($size)}]
            lset slopes $i [expr {$tau * $alpha * $secant}]
            lset slopes [expr {$i + 1}] [expr {$tau * $beta * $secant}]
        }
    }
    return $slopes
}

# Slope at the end of a parabola through three nodes, from the end
# interval's secant and width and the next one's
proc feint::idm::end_slope {secant next width next_width} {
    set slope [expr {((2.0 * $width + $next_width) * $secant - $width * $next) / ($width + $next_width)}]
    return [expr {$slope * $secant <= 0 ? 0.0 : $slope}]
}

# y at s; beyond the last pair y holds its last value
proc feint::idm::curve {pairs slopes s} {
    if {$s <= [lindex $pairs 0 0]} {
        return [lindex $pairs 0 1]
    }
    if {$s >= [lindex $pairs end 0]} {
        return [lindex $pairs end 1]
    }
    set at 0
    while {[lindex $pairs [expr {$at + 1}] 0] < $s} {
        incr at
    }
    lassign [lindex $pairs $at] x0 y0
    lassign [lindex $pairs [expr {$at + 1}]] x1 y1
    set m0 [lindex $slopes $at]
    set m1 [lindex $slopes [expr {$at + 1}]]
    set h [expr {$x1 - $x0}]
    set t [expr {($s - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2*$t3 - 3*$t2 + 1) * $y0 + ($t3 - 2*$t2 + $t) * $h * $m0 \
        + (-2*$t3 + 3*$t2) * $y1 + ($t3 - $t2) * $h * $m1}]
}

###########################################################################
# Monotone cubic on a grid
###########################################################################

# Value at X of a monotone cubic through nodes XS and YS. Only the interval
# about X and one node either side of it are read, and a side node that is
# not a number narrows the window, so a failed node outside the interval
# never stops a value. On a node its own value is taken. Outside the nodes
# the end interval extends as a line, as a bilinear table would.
proc feint::idm::monotone_at {xs ys x} {
    if {[llength $xs] == 1} {
        return [node_number $ys 0]
    }
    set at [segment $xs $x]
    set x0 [lindex $xs $at]
    set x1 [lindex $xs [expr {$at + 1}]]
    if {$x == $x0} {
        return [node_number $ys $at]
    }
    if {$x == $x1} {
        return [node_number $ys [expr {$at + 1}]]
    }
    set y0 [node_number $ys $at]
    set y1 [node_number $ys [expr {$at + 1}]]
    if {$x < $x0 || $x > $x1} {
        return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
    }

    # Window of the interval and its neighbours
    set first $at
    set last [expr {$at + 1}]
    if {$first > 0 && [string is double -strict [lindex $ys [expr {$first - 1}]]]} {
        incr first -1
    }
    if {$last < [llength $xs] - 1 && [string is double -strict [lindex $ys [expr {$last + 1}]]]} {
        incr last
    }
    set pairs {}
    for {set node $first} {$node <= $last} {incr node} {
        lappend pairs [list [expr {double([lindex $xs $node])}] [expr {double([lindex $ys $node])}]]
    }
    return [curve $pairs [tangents $pairs three_point] $x]
}

proc feint::idm::node_number {ys at} {
    set value [lindex $ys $at]
    if {![string is double -strict $value]} {
        error "monotone cubic: node [expr {$at + 1}] holds no value"
    }
    return $value
}

# Tensor-product monotone cubic on linear axes: along the loads of each
# slew row that the slew interval reads, then along the slews. VALUE_OF is
# a command prefix that gives the node at a slew and load index, or an empty
# string where the node failed.
proc feint::idm::grid_cubic {slews loads value_of slew load} {
    set rows [grid_window $slews $slew]
    set columns [grid_window $loads $load]
    set own_rows [grid_window $slews $slew 0]
    set along {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set value ""
        if {$i in $rows} {
            set ys [lrepeat [llength $loads] ""]
            foreach j $columns {
                lset ys $j [{*}$value_of $i $j]
            }
            if {[catch {monotone_at $loads $ys $load} value]} {
                if {$i in $own_rows} {
                    error "slew row [expr {$i + 1}]: $value"
                }
                set value ""
            }
        }
        lappend along $value
    }
    return [monotone_at $slews $along $slew]
}

# Node indices that a value on an axis may read: its interval and one node
# either side, or the interval alone with WIDE 0. On a node, or outside the
# nodes, fewer are read.
proc feint::idm::grid_window {values value {wide 1}} {
    set last [expr {[llength $values] - 1}]
    if {$last == 0} {
        return 0
    }
    set at [segment $values $value]
    set x0 [lindex $values $at]
    set x1 [lindex $values [expr {$at + 1}]]
    if {$value == $x0} {
        return $at
    }
    if {$value == $x1} {
        return [expr {$at + 1}]
    }
    if {!$wide || $value < $x0 || $value > $x1} {
        return [list $at [expr {$at + 1}]]
    }
    return [lmap node [list [expr {$at - 1}] $at [expr {$at + 1}] [expr {$at + 2}]] {
        expr {$node < 0 || $node > $last ? [continue] : $node}
    }]
}

# Wc between the nodes of a table of index_1 slews, index_2 loads and
# values. A table may hold split cells by cell key, each with its own three
# slews, loads and values; a point inside one is read from the innermost.
proc feint::idm::cancel_between {table slew load} {
    set splits [expr {[dict exists $table splits] ? [dict get $table splits] : {}}]
    set split [split_holding $splits [dict get $table index_1] [dict get $table index_2] $slew $load]
    if {$split ne ""} {
        set table $split
    }
    return [grid_cubic [dict get $table index_1] [dict get $table index_2] \
        [list apply {{rows i j} {lindex $rows $i $j}} [dict get $table values]] $slew $load]
}

###########################################################################
# Split cells
###########################################################################

# Innermost split cell that holds a point, or an empty string. SPLITS holds
# by cell key a dict whose index_1 and index_2 are the three slews and
# loads of the split cell. A cell of the grid holds a point on its lower
# edges, as a table's interval does, and a point outside the grid is read
# from the grid alone.
proc feint::idm::split_holding {splits slews loads slew load} {
    if {[dict size $splits] == 0} {
        return ""
    }
    set i [segment $slews $slew]
    set j [segment $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set l0 [lindex $loads $j]
    set l1 [lindex $loads [expr {$j + 1}]]
    set found ""
    while {$slew >= $s0 && $slew <= $s1 && $load >= $l0 && $load <= $l1} {
        set key "[node_name $s0 $l0] [node_name $s1 $l1]"
        if {![dict exists $splits $key]} {
            break
        }
        set found [dict get $splits $key]
        set slew_mid [lindex [dict get $found index_1] 1]
        set load_mid [lindex [dict get $found index_2] 1]
        if {$slew < $slew_mid} {
            set s1 $slew_mid
        } else {
            set s0 $slew_mid
        }
        if {$load < $load_mid} {
            set l1 $load_mid
        } else {
            set l0 $load_mid
        }
    }
    return $found
}

###########################################################################
# Model of an arc
###########################################################################

# A model is a dict of the curve grid's slews and loads, its channels by
# point_key, and per polarity the Wc grid with its nodes by point_key, each
# {status ok width W} or {status failed reason R}. Each channel gains its
# tangents here.
proc feint::idm::model {slews loads channels cancels} {
    set ready [dict create]
    dict for {key channel} $channels {
        if {[dict get $channel status] eq "ok"} {
            dict set channel slopes [tangents [dict get $channel pairs]]
        }
        dict set ready $key $channel
    }

    # A filled channel is a weighted sum of sampled ones, and fails with them
    dict for {key channel} $ready {
        if {[dict get $channel status] ne "filled"} {
            continue
        }
        foreach part [dict get $channel from] {
            lassign $part from_key weight
            if {![dict exists $ready $from_key]} {
                dict set ready $key [dict create status failed reason "filled from $from_key, which the grid does not hold"]
                break
            }
            if {[dict get $ready $from_key status] ne "ok"} {
                dict set ready $key [dict create status failed reason "filled from $from_key, which is not a sampled channel"]
                break
            }
        }
    }
    foreach polarity {high low} {
        if {![dict exists $cancels $polarity]} {
            error "model: no Wc grid for $polarity pulses"
        }
    }
    return [dict create slews $slews loads $loads channels $ready cancels $cancels]
}

proc feint::idm::model_of {arc} {
    variable channels
    set id [dict get $arc id]
    if {![dict exists $channels $id]} {
        error "$id has no degradation channel; run fe_fit -channel table first"
    }
    set curve [arc_grid $arc curve]
    return [model [dict get $curve slews] [dict get $curve loads] [dict get $channels $id] [cancel_grids $arc]]
}

# Wc grids of an arc from its bisected nodes
proc feint::idm::cancel_grids {arc} {
    variable cancel
    set id [dict get $arc id]
    set cancels [dict create]
    foreach polarity {high low} {
        set grid [arc_grid $arc $polarity]
        set splits [arc_splits $arc $polarity]
        set nodes [dict create]
        foreach point [concat [grid_points $grid] [split_points $splits $grid]] {
            lassign $point slew load
            set key [point_key $slew $load $polarity]
            if {![dict exists $cancel $id $key]} {
                dict set nodes $key [dict create status failed reason "not bisected"]
            } elseif {[dict exists $cancel $id $key undecided]} {
                dict set nodes $key [dict create status failed reason "undecided, [dict get $cancel $id $key undecided]"]
            } elseif {[catch {held_width $id $key [dict get $cancel $id $key]} width]} {
                dict set nodes $key [dict create status failed reason $width]
            } else {
                dict set nodes $key [dict create status ok width $width]
            }
            if {[filled_at $arc $polarity $slew $load]} {
                dict set nodes $key [dict create status ok width [filled_value $arc $polarity $slew $load] filled 1]
            }
        }
        dict set cancels $polarity [dict create slews [dict get $grid slews] loads [dict get $grid loads] nodes $nodes \
            splits [dict map {key split} $splits {dict filter $split key index_1 index_2}]]
    }
    return $cancels
}

# Channel of a template point for a pulse polarity
proc feint::idm::corner_channel {model slew load polarity} {
    set key [point_key $slew $load $polarity]
    if {![dict exists $model channels $key]} {
        error "no degradation channel at template point $key"
    }
    set channel [dict get $model channels $key]
    if {[dict get $channel status] ni {ok filled}} {
        error "no degradation channel at template point $key: [dict get $channel reason]"
    }
    return $channel
}

# y of a channel at s; a filled channel sums its sampled ones
proc feint::idm::channel_curve {model channel s} {
    if {[dict get $channel status] eq "ok"} {
        return [curve [dict get $channel pairs] [dict get $channel slopes] $s]
    }
    set y 0.0
    foreach part [dict get $channel from] {
        lassign $part key weight
        set own [dict get $model channels $key]
        set y [expr {$y + $weight * [curve [dict get $own pairs] [dict get $own slopes] $s]}]
    }
    return $y
}

# Filled channel of a node: the weights of sampled channels of its polarity
# that the grid before it gave there, with the values they imply
proc feint::idm::filled_channel {channels from polarity d1 d2} {
    set parts {}
    set cancel 0.0
    set k 0.0
    foreach part $from {
        lassign $part slew load weight
        set key [point_key $slew $load $polarity]
        lappend parts [list $key $weight]
        if {![dict exists $channels $key] || [dict get $channels $key status] ne "ok"} {
            return [dict create status failed reason "filled from $key, which is not a sampled channel" d1 $d1 d2 $d2]
        }
        set own [dict get $channels $key]
        set cancel [expr {$cancel + $weight * [dict get $own cancel]}]
        if {$k ne "" && [dict get $own k] ne ""} {
            set k [expr {$k + $weight * [dict get $own k]}]
        } else {
            set k ""
        }
    }
    return [dict create status filled from $parts cancel $cancel d1 $d1 d2 $d2 \
        scale [expr {max(abs($d1), abs($d2))}] k $k]
}

# Bilinear weights of the grid points about (slew, load), on linear axes as
# OpenSTA interpolates; outside the grid the end intervals extend. A corner
# of weight zero is left out, so that a value on a breakpoint never reads a
# neighbour, which may have failed.
proc feint::idm::grid_corners {slews loads slew load} {
    set i [segment $slews $slew]
    set j [segment $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set l0 [lindex $loads $j]
    set l1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    set found {}
    foreach corner [list \
            [list $s0 $l0 [expr {(1 - $u) * (1 - $v)}]] [list $s0 $l1 [expr {(1 - $u) * $v}]] \
            [list $s1 $l0 [expr {$u * (1 - $v)}]] [list $s1 $l1 [expr {$u * $v}]]] {
        if {[lindex $corner 2] != 0.0} {
            lappend found $corner
        }
    }
    return $found
}

proc feint::idm::corners {model slew load} {
    return [grid_corners [dict get $model slews] [dict get $model loads] $slew $load]
}

# Cancellation width between Wc nodes, by the monotone cubic, or by the
# cubic on the three slews and loads of the innermost split cell that holds
# the point. A failed node of the cell is named with its reason.
proc feint::idm::model_cancel {model slew load polarity} {
    set grid [dict get $model cancels $polarity]
    set splits [expr {[dict exists $grid splits] ? [dict get $grid splits] : {}}]
    set split [split_holding $splits [dict get $grid slews] [dict get $grid loads] $slew $load]
    if {$split ne ""} {
        set slews [dict get $split index_1]
        set loads [dict get $split index_2]
        set grid [dict create slews $slews loads $loads nodes [dict get $grid nodes]]
        set points {}
        foreach s $slews {
            foreach l $loads {
                lappend points [list $s $l]
            }
        }
    } else {
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        set points [lmap corner [grid_corners $slews $loads $slew $load] {lrange $corner 0 1}]
    }
    foreach point $points {
        set key [point_key {*}$point $polarity]
        if {![dict exists $grid nodes $key]} {
            error "no Wc node at $key"
        }
        set node [dict get $grid nodes $key]
        if {[dict get $node status] ne "ok"} {
            error "no Wc at node $key: [dict get $node reason]"
        }
    }
    return [grid_cubic $slews $loads [list feint::idm::node_width $grid $polarity] $slew $load]
}

# Bilinear Wc between the same nodes, reported beside the cubic's error
proc feint::idm::model_cancel_bilinear {model slew load polarity} {
    set grid [dict get $model cancels $polarity]
    set cancel 0.0
    foreach corner [grid_corners [dict get $grid slews] [dict get $grid loads] $slew $load] {
        lassign $corner s l weight
        set width [node_width $grid $polarity [lsearch -exact -real [dict get $grid slews] $s] \
            [lsearch -exact -real [dict get $grid loads] $l]]
        if {$width eq ""} {
            error "no Wc at node [point_key $s $l $polarity]"
        }
        set cancel [expr {$cancel + $weight * $width}]
    }
    return $cancel
}

# Wc of a node by its indices, or an empty string where it failed
proc feint::idm::node_width {grid polarity i j} {
    set key [point_key [lindex [dict get $grid slews] $i] [lindex [dict get $grid loads] $j] $polarity]
    if {![dict exists $grid nodes $key] || [dict get $grid nodes $key status] ne "ok"} {
        return ""
    }
    return [dict get $grid nodes $key width]
}

proc feint::idm::model_steepness {model slew load polarity} {
    set k 0.0
    foreach corner [corners $model $slew $load] {
        lassign $corner s l weight
        set own [dict get [corner_channel $model $s $l $polarity] k]
        if {$own eq ""} {
            return ""
        }
        set k [expr {$k + $weight * $own}]
    }
    return $k
}

# Output width of a pulse of width Wi with long-pulse delays d1 and d2 at
# the point. In the Involution Delay Model's terms T is the time from the
# first output edge to the second input edge, the channel's effective pure
# delay is d1 - Wc, and the second edge's delay is
#   δ2(T) = d2 + (d2 - pure) y(sqrt((T + pure) / D)),
# so that Wo = T + δ2(T). CANCEL overrides the interpolated Wc.
proc feint::idm::table_width {model slew load polarity d1 d2 width {cancel ""}} {
    if {$cancel eq ""} {
        set cancel [model_cancel $model $slew $load $polarity]
    }
    set scale [expr {max(abs($d1), abs($d2))}]
    set pure [expr {$d1 - $cancel}]
    set t [expr {$width - $d1}]
    if {$t + $pure <= 0} {
        return 0.0
    }
    set s [expr {sqrt(($t + $pure) / $scale)}]
    set y 0.0
    foreach corner [corners $model $slew $load] {
        lassign $corner s_corner l_corner weight
        set channel [corner_channel $model $s_corner $l_corner $polarity]
        set y [expr {$y + $weight * [channel_curve $model $channel $s]}]
    }
    set delay [expr {$d2 + ($d2 - $pure) * $y}]
    return [expr {max(0.0, $t + $delay)}]
}

###########################################################################
# fe_fit -channel table
###########################################################################

proc feint::idm::fit_table_arc {arc {subset {}}} {
    variable polarities
    variable resolution
    set id [dict get $arc id]
    set found [dict create]
    set failed 0
    set fills {}
    foreach pair [curve_points $arc] {
        lassign $pair slew load
        set values [static_at $arc $slew $load]
        foreach polarity $polarities {
            set key [point_key $slew $load $polarity]
            set where "$id at [feint::pulse::describe [dict create slew $slew load $load polarity $polarity]]"
            lassign [edge_delays $arc $values $polarity] d1 d2
            if {[filled_at $arc curve $slew $load]} {
                lappend fills [list $key [filled_value $arc curve $slew $load] $polarity $d1 $d2]
                continue
            }
            if {[catch {
                set results [samples_of $id 9 $key]
                if {$subset ne ""} {
                    set results [lmap index $subset {lindex $results $index}]
                }
                build_channel $where $d1 $d2 [cancel_width $arc $slew $load $polarity] $results $resolution
            } channel]} {
                set channel [dict create status failed reason $channel d1 $d1 d2 $d2]
                incr failed
            }
            dict set found $key $channel
        }
    }

    # Filled nodes from the sampled channels
    foreach fill $fills {
        lassign $fill key from polarity d1 d2
        set channel [filled_channel $found $from $polarity $d1 $d2]
        if {[dict get $channel status] eq "failed"} {
            incr failed
        }
        dict set found $key $channel
    }
    return [list $found $failed]
}

###########################################################################
# Channel files
###########################################################################

# Format: a title line, then 'grid slews' and 'grid loads' lines of the
# curve grid, a 'point SLEW LOAD POLARITY ok CANCEL D1 D2 K' line per grid
# point and polarity followed by its 'pair S Y' lines, a 'point SLEW LOAD
# POLARITY filled CANCEL D1 D2 K' line followed by 'from SLEW LOAD WEIGHT'
# lines of the sampled channels it sums, or 'point SLEW LOAD POLARITY failed
# REASON'; then per polarity 'cancel POLARITY slews' and 'cancel POLARITY
# loads' lines of its Wc grid, a 'split POLARITY S0 S1 S2 L0 L1 L2' line per
# split cell with its three slews and loads, and a 'node POLARITY SLEW LOAD
# ok WC', 'node POLARITY SLEW LOAD filled WC' or 'node POLARITY SLEW LOAD
# failed REASON' line per node of the grid and of its split cells. Times in
# seconds, loads in farads.
proc feint::idm::write_channels {arc path} {
    variable channel_format
    set id [dict get $arc id]
    set model [model_of $arc]
    set lines [list "$channel_format: $id, written by fe_fit -channel table"]
    lappend lines "grid slews [join [lmap value [dict get $model slews] {format %.9e $value}]]"
    lappend lines "grid loads [join [lmap value [dict get $model loads] {format %.9e $value}]]"
    dict for {key channel} [dict get $model channels] {
        lassign [split $key ,] slew load polarity
        if {[dict get $channel status] eq "filled"} {
            set k [dict get $channel k]
            lappend lines [format "point %s %s %s filled %.9e %.9e %.9e %s" $slew $load $polarity \
                [dict get $channel cancel] [dict get $channel d1] [dict get $channel d2] \
                [expr {$k eq "" ? "-" : [format %.9e $k]}]]
            foreach part [dict get $channel from] {
                lassign $part from_key weight
                lassign [split $from_key ,] from_slew from_load
                lappend lines [format "from %s %s %.17g" $from_slew $from_load $weight]
            }
            continue
        }
        if {[dict get $channel status] ne "ok"} {
            lappend lines "point $slew $load $polarity failed [string map {\n " "} [dict get $channel reason]]"
            continue
        }
        set k [dict get $channel k]
        lappend lines [format "point %s %s %s ok %.9e %.9e %.9e %s" $slew $load $polarity \
            [dict get $channel cancel] [dict get $channel d1] [dict get $channel d2] \
            [expr {$k eq "" ? "-" : [format %.9e $k]}]]
        foreach pair [dict get $channel pairs] {
            lappend lines [format "pair %.12e %.12e" {*}$pair]
        }
    }
    dict for {polarity grid} [dict get $model cancels] {
        lappend lines "cancel $polarity slews [join [lmap value [dict get $grid slews] {format %.9e $value}]]"
        lappend lines "cancel $polarity loads [join [lmap value [dict get $grid loads] {format %.9e $value}]]"
        dict for {key split} [dict get $grid splits] {
            lappend lines "split $polarity [join [lmap value [concat [dict get $split index_1] [dict get $split index_2]] {
                format %.9e $value}]]"
        }
        dict for {key node} [dict get $grid nodes] {
            lassign [split $key ,] slew load
            if {[dict get $node status] eq "ok"} {
                lappend lines [format "node %s %s %s %s %.12e" $polarity $slew $load \
                    [expr {[dict exists $node filled] ? "filled" : "ok"}] [dict get $node width]]
            } else {
                lappend lines "node $polarity $slew $load failed [string map {\n " "} [dict get $node reason]]"
            }
        }
    }
    feint::write_file $path $lines
    return $path
}

proc feint::idm::read_channels {path} {
    variable channel_format
    set text [feint::read_file $path "degradation channel"]
    set lines [split [string trimright $text \n] \n]
    if {![string match "$channel_format:*" [lindex $lines 0]]} {
        error "degradation channel: $path does not start with '$channel_format'"
    }
    set slews {}
    set loads {}
    set channels [dict create]
    set cancels [dict create]
    set split_lines {}
    set key ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set garbled "degradation channel: $path line $number is garbled: '$line'"
        switch [lindex $words 0] {
            grid {
                set values [lrange $words 2 end]
                if {[llength $values] < 2 || ![all_numbers $values]} {
                    error $garbled
                }
                switch [lindex $words 1] {
                    slews { set slews $values }
                    loads { set loads $values }
                    default { error $garbled }
                }
            }
            point {
                lassign $words - slew load polarity status
                if {$polarity ni {high low} || ![all_numbers [list $slew $load]]} {
                    error $garbled
                }
                set key [point_key $slew $load $polarity]
                if {[dict exists $channels $key]} {
                    error "degradation channel: $path line $number repeats point $key"
                }
                if {$status eq "failed"} {
                    dict set channels $key [dict create status failed reason [join [lrange $words 5 end]]]
                    set key ""
                } elseif {$status in {ok filled} && [llength $words] == 9 && [all_numbers [lrange $words 5 7]]} {
                    lassign [lrange $words 5 end] cancel d1 d2 k
                    if {$k eq "-"} {
                        set k ""
                    } elseif {![string is double -strict $k]} {
                        error $garbled
                    }
                    dict set channels $key [dict create status $status cancel $cancel d1 $d1 d2 $d2 \
                        scale [expr {max(abs($d1), abs($d2))}] k $k]
                    dict set channels $key [expr {$status eq "ok" ? "pairs" : "from"}] {}
                } else {
                    error $garbled
                }
            }
            pair {
                if {$key eq "" || [dict get $channels $key status] ne "ok" || [llength $words] != 3
                        || ![all_numbers [lrange $words 1 2]]} {
                    error $garbled
                }
                dict set channels $key pairs [linsert [dict get $channels $key pairs] end [lrange $words 1 2]]
            }
            from {
                if {$key eq "" || [dict get $channels $key status] ne "filled" || [llength $words] != 4
                        || ![all_numbers [lrange $words 1 3]]} {
                    error $garbled
                }
                lassign $words - from_slew from_load weight
                dict set channels $key from [linsert [dict get $channels $key from] end \
                    [list [point_key $from_slew $from_load [lindex [split $key ,] 2]] $weight]]
            }
            cancel {
                lassign $words - polarity axis
                set values [lrange $words 3 end]
                if {$polarity ni {high low} || $axis ni {slews loads} || [llength $values] < 2 || ![all_numbers $values]} {
                    error $garbled
                }
                dict set cancels $polarity $axis $values
                set key ""
            }
            split {
                set values [lrange $words 2 end]
                if {[lindex $words 1] ni {high low} || [llength $values] != 6 || ![all_numbers $values]} {
                    error $garbled
                }
                lappend split_lines [list [lindex $words 1] [lrange $values 0 2] [lrange $values 3 5] $number]
                set key ""
            }
            node {
                lassign $words - polarity slew load status width
                if {$polarity ni {high low} || ![all_numbers [list $slew $load]]} {
                    error $garbled
                }
                set node_key [point_key $slew $load $polarity]
                if {[dict exists $cancels $polarity nodes $node_key]} {
                    error "degradation channel: $path line $number repeats node $node_key"
                }
                if {$status in {ok filled} && [llength $words] == 6 && [string is double -strict $width]} {
                    dict set cancels $polarity nodes $node_key [dict create status ok width $width]
                    if {$status eq "filled"} {
                        dict set cancels $polarity nodes $node_key filled 1
                    }
                } elseif {$status eq "failed"} {
                    dict set cancels $polarity nodes $node_key [dict create status failed reason [join [lrange $words 5 end]]]
                } else {
                    error $garbled
                }
                set key ""
            }
            default {
                error $garbled
            }
        }
    }
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "degradation channel: $path has no grid"
    }
    set expected [expr {2 * [llength $slews] * [llength $loads]}]
    if {[dict size $channels] != $expected} {
        error "degradation channel: $path holds [dict size $channels] points, not the $expected of its grid"
    }
    foreach slew $slews {
        foreach load $loads {
            foreach polarity {high low} {
                set key [point_key $slew $load $polarity]
                if {![dict exists $channels $key]} {
                    error "degradation channel: $path has no point $key"
                }
                set channel [dict get $channels $key]
                if {[dict get $channel status] eq "ok" && [llength [dict get $channel pairs]] < 2} {
                    error "degradation channel: $path point $key has fewer than two pairs"
                }
                if {[dict get $channel status] eq "filled" && [llength [dict get $channel from]] == 0} {
                    error "degradation channel: $path point $key is filled from no channel"
                }
            }
        }
    }
    foreach polarity {high low} {
        if {![dict exists $cancels $polarity slews] || ![dict exists $cancels $polarity loads]} {
            error "degradation channel: $path has no Wc grid for $polarity pulses"
        }
        set grid [dict get $cancels $polarity]
        set splits [read_splits $path $polarity $grid [lmap line $split_lines {
            expr {[lindex $line 0] eq $polarity ? [lrange $line 1 end] : [continue]}}]]
        dict set cancels $polarity splits $splits
        set points [concat [grid_points $grid] [split_points $splits $grid]]
        if {![dict exists $grid nodes] || [dict size [dict get $grid nodes]] != [llength $points]} {
            error "degradation channel: $path holds [expr {[dict exists $grid nodes] ? [dict size [dict get $grid nodes]] : 0}]\
                Wc nodes for $polarity pulses, not the [llength $points] of its grid and split cells"
        }
        foreach point $points {
            if {![dict exists $grid nodes [point_key {*}$point $polarity]]} {
                error "degradation channel: $path has no Wc node [point_key {*}$point $polarity]"
            }
        }
    }
    return [model $slews $loads $channels $cancels]
}

# Split cells of one polarity from their lines, each {slews loads number}.
# A split cell must be a cell of the grid or a quarter of another split
# cell, and its middle slew and load the means of its ends.
proc feint::idm::read_splits {path polarity grid lines} {
    set cells [dict create]
    foreach cell [cells $grid] {
        dict set cells [cell_key $cell] 1
    }
    set splits [dict create]
    set waiting $lines
    while {[llength $waiting] > 0} {
        set left {}
        foreach line $waiting {
            lassign $line slews loads number
            lassign $slews s0 s1 s2
            lassign $loads l0 l1 l2
            set where "degradation channel: $path line $number"
            if {!($s0 < $s1 && $s1 < $s2 && $l0 < $l1 && $l1 < $l2)} {
                error "$where: a split cell's slews and loads do not rise"
            }
            if {abs($s1 - ($s0 + $s2) / 2.0) > 1e-6 * $s2 || abs($l1 - ($l0 + $l2) / 2.0) > 1e-6 * $l2} {
                error "$where: a split cell's middle slew or load is not the mean of its ends"
            }
            set key "[node_name $s0 $l0] [node_name $s2 $l2]"
            if {[dict exists $splits $key]} {
                error "$where repeats the split cell $key of $polarity pulses"
            }
            if {![dict exists $cells $key]} {
                lappend left $line
                continue
            }
            dict set splits $key [dict create index_1 $slews index_2 $loads]
            foreach child [cells [dict create slews $slews loads $loads]] {
                dict set cells [cell_key $child] 1
            }
        }
        if {[llength $left] == [llength $waiting]} {
            lassign [lindex $left 0] slews loads number
            error "degradation channel: $path line $number splits a cell that is neither a cell of the $polarity Wc grid nor a quarter of a split cell"
        }
        set waiting $left
    }
    return $splits
}

proc feint::idm::all_numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}
