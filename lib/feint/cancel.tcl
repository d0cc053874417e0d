###########################################################################
# cancel.tcl: cancellation width by bisection
###########################################################################

feint::define_cmd_args "fe_bisect_cancel" {[-arc name]}

proc fe_bisect_cancel {args} {
    feint::parse_key_args fe_bisect_cancel args keys {-arc} flags {}
    feint::check_argc_eq0 fe_bisect_cancel $args
    set kit [feint::kit::require fe_bisect_cancel]
    set arcs [feint::idm::arcs_of $keys]
    feint::runner::in_stage template {
        feint::idm::bisect $kit $arcs
    }
    set path [feint::idm::cancel_report $kit $arcs]
    feint::progress "cancellation widths of [llength $arcs] arcs in $path"
    return $path
}

# Bisection points of one (slew, load) and polarity
proc feint::idm::bisection_point {values slew load polarity} {
    lassign [bracket $values] low high
    return [dict create slew $slew load $load polarity $polarity low $low high $high \
        stop_extra [settle $values] step [step $values]]
}

# Bisect every curve grid point and polarity of the arcs not done yet
proc feint::idm::bisect {kit arcs} {
    variable cancel
    variable polarities
    variable resolution
    variable bisect_steps
    set jobs {}
    set total 0
    foreach arc $arcs {
        set id [dict get $arc id]
        set points {}
        foreach pair [real_points $arc curve] {
            lassign $pair slew load
            set values [static_at $arc $slew $load]
            foreach polarity $polarities {
                if {![dict exists $cancel $id [point_key $slew $load $polarity]]} {
                    lappend points [bisection_point $values $slew $load $polarity]
                }
            }
        }
        if {[llength $points] > 0} {
            lappend jobs [list [dict get $arc cell] $arc $points]
            incr total [llength $points]
        }
    }
    if {[llength $jobs] == 0} {
        return
    }
    feint::progress "bisect: [llength $jobs] arcs, $total points to [format %.2g [expr {$resolution * 1e12}]] ps"
    foreach job $jobs results [feint::pulse::bisect_jobs $kit $jobs -resolution $resolution -steps $bisect_steps] {
        lassign $job cell arc points
        foreach point $points result $results {
            set key [point_key [dict get $point slew] [dict get $point load] [dict get $point polarity]]
            dict set cancel [dict get $arc id] $key [dict merge $point $result]
        }
    }
}

# Cancellation width of a bisection result
proc feint::idm::held_width {id key result} {
    variable resolution
    set limit $resolution
    if {[dict exists $result resolution]} {
        set limit [dict get $result resolution]
    }
    set left [expr {[dict get $result high] - [dict get $result low]}]
    if {[dict get $result bracket_ok] && $left <= 1.000001 * $limit} {
        return [dict get $result width]
    }
    if {[dict get $result low_crosses]} {
        error "$id at $key: a pulse of [format %.4g [expr {[dict get $result low]*1e12}]] ps already crosses,\
            so the cancellation width lies below the bracket"
    }
    if {![dict get $result high_crosses]} {
        error "$id at $key: a pulse of [format %.4g [expr {[dict get $result high]*1e12}]] ps never crosses, so the bracket failed"
    }
    error "$id at $key: the bisection stopped after [dict get $result steps] steps with\
        [format %.3g [expr {$left*1e12}]] ps left, wider than [format %.2g [expr {$limit*1e12}]] ps"
}

proc feint::idm::cancel_width {arc slew load polarity} {
    variable cancel
    set key [point_key $slew $load $polarity]
    set id [dict get $arc id]
    if {![dict exists $cancel $id $key]} {
        error "no cancellation width of $id at $key"
    }
    if {[dict exists $cancel $id $key no_own_k]} {
        error "$id at $key has no own k, [dict get $cancel $id $key no_own_k]"
    }
    return [held_width $id $key [dict get $cancel $id $key]]
}

proc feint::idm::cancel_report {kit arcs} {
    variable resolution
    set path [file join $feint::build reports cancel_[dict get $kit corner].txt]
    set lines [list "FEINT cancellation widths, bisected in ngspice to [format %.2g [expr {$resolution*1e12}]] ps" "" \
        [format "%-22s %-5s %9s %9s %11s %10s %10s %10s" arc pulse "slew ps" "load fF" "cancel ps" "excess ps" "d1inf ps" "half ramp"]]
    foreach arc $arcs {
        foreach pair [real_points $arc curve] {
            lassign $pair slew load
            set values [static_at $arc $slew $load]
            set half_ramp [feint::pulse::half_ramp $slew $kit]
            foreach polarity $feint::idm::polarities {
                set first [lindex [edge_delays $arc $values $polarity] 0]
                if {[catch {cancel_width $arc $slew $load $polarity} width]} {
                    set cancel_text [format "%11s %10s" failed -]
                } else {
                    set cancel_text [format "%11.2f %10.2f" [expr {$width*1e12}] [expr {($width - $first)*1e12}]]
                }
                lappend lines [format "%-22s %-5s %9.4g %9.4g %s %10.2f %10.2f" [dict get $arc id] $polarity \
                    [expr {$slew*1e12}] [expr {$load*1e15}] $cancel_text [expr {$first*1e12}] [expr {$half_ramp*1e12}]]
            }
        }
    }
    feint::write_file $path $lines
    return $path
}

# Cancellation width between template points, bilinear on linear axes.
# Only the unseen draw places its widths by it, so that a change of the
# model's interpolant leaves the drawn points as they were.
proc feint::idm::interpolated_cancel {arc slew load polarity} {
    variable templates
    set template [dict get $templates [dict get $arc cell]]
    set rows {}
    foreach s [dict get $template slews] {
        set row {}
        foreach l [dict get $template loads] {
            lappend row [cancel_width $arc $s $l $polarity]
        }
        lappend rows $row
    }
    return [feint::table::interpolate [dict create index_1 [dict get $template slews] \
        index_2 [dict get $template loads] values $rows] $slew $load]
}
