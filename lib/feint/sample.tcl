###########################################################################
# sample.tcl: pulse samples at template points
###########################################################################

feint::define_cmd_args "fe_sample" {[-arc name] [-points 4|9]}

# -points 9 places the cancellation width and eight pulses for the
# degradation channel; -points 4 a long pulse and three short ones for the
# exp-channel. Both sets are kept.
proc fe_sample {args} {
    feint::parse_key_args fe_sample args keys {-arc -points} flags {}
    feint::check_argc_eq0 fe_sample $args
    set kit [feint::kit::require fe_sample]
    set count [expr {[dict exists $keys -points] ? [dict get $keys -points] : 9}]
    if {$count ni {4 9}} {
        error "fe_sample: -points is 9 (cancellation width and eight pulses) or 4 (long pulse and three short ones), not '$count'"
    }
    set arcs [feint::idm::arcs_of $keys]
    feint::runner::in_stage [expr {$count == 9 ? "template" : "exp samples"}] {
        feint::idm::bisect $kit $arcs
        feint::idm::sample $kit $arcs $count
    }
    return [llength $arcs]
}

###########################################################################
# Placement
###########################################################################

# Degradation channel: three onset pulses with s up to sqrt(0.05), where k
# is read, and five spread to s = 2
proc feint::idm::table_widths {cancel scale} {
    variable onset_squares
    variable spread
    set widths {}
    foreach square $onset_squares {
        lappend widths [list [expr {$cancel + $square * $scale}] onset]
    }
    foreach s $spread {
        lappend widths [list [expr {$cancel + $s * $s * $scale}] spread]
    }
    return $widths
}

# Exp-channel: short widths from 1.1 times the cancellation width to about
# twice the first delay, then one long pulse
proc feint::idm::exp_widths {cancel first_delay values} {
    variable short_first
    set low [expr {$short_first * $cancel}]
    set high [expr {max(2.0 * $first_delay, 1.5 * $low)}]
    set widths {}
    foreach width [feint::table::geometric $low $high 3] {
        lappend widths [list $width short]
    }
    set long [expr {$high + 2.0 * abs($first_delay) \
        + 10.0 * max([dict get $values transition_rise], [dict get $values transition_fall])}]
    lappend widths [list $long long]
    return $widths
}

proc feint::idm::sample {kit arcs count} {
    variable samples
    variable polarities
    set jobs {}
    set failed {}
    foreach arc $arcs {
        set id [dict get $arc id]
        set points {}
        if {$count == 9} {
            set nodes [real_points $arc curve]
        } else {
            set nodes [template_points [dict get $arc cell]]
        }
        foreach pair $nodes {
            lassign $pair slew load
            set values [static_at $arc $slew $load]
            foreach polarity $polarities {
                set key [point_key $slew $load $polarity]
                if {[dict exists $samples $id $count $key]} {
                    continue
                }
                # A point without a cancellation width has no samples, and no channel later
                if {[catch {cancel_width $arc $slew $load $polarity} cancel]} {
                    dict set failed $id $key $cancel
                    continue
                }
                lassign [edge_delays $arc $values $polarity] first second
                if {$count == 9} {
                    set widths [table_widths $cancel [expr {max(abs($first), abs($second))}]]
                } else {
                    set widths [exp_widths $cancel $first $values]
                }
                foreach entry $widths {
                    lassign $entry width kind
                    set point [window $kit $values [dict create slew $slew load $load width $width \
                        polarity $polarity kind $kind]]
                    if {$kind eq "onset"} {
                        dict set point step [bisection_step $arc $slew $load $polarity]
                    }
                    lappend points $point
                }
            }
        }
        if {[llength $points] > 0 || [dict exists $failed $id]} {
            lappend jobs [list [dict get $arc cell] $arc $points]
        }
    }
    set total 0
    foreach job $jobs {
        incr total [llength [lindex $job 2]]
    }
    feint::progress "sample: [llength $jobs] arcs, $total pulses for [expr {$count == 9 ? "the degradation channel" : "the exp-channel"}]"
    set measured {}
    foreach job $jobs {
        if {[llength [lindex $job 2]] > 0} {
            lappend measured $job
        }
    }
    set outputs {}
    if {[llength $measured] > 0} {
        set outputs [feint::pulse::measure_jobs $kit $measured]
    }
    foreach job $jobs {
        lassign $job cell arc points
        set id [dict get $arc id]
        set results {}
        if {[llength $points] > 0} {
            set outputs [lassign $outputs results]
        }
        set found [expr {[dict exists $samples $id $count] ? [dict get $samples $id $count] : [dict create]}]
        foreach point $points result $results {
            dict lappend found [point_key [dict get $point slew] [dict get $point load] [dict get $point polarity]] \
                [dict merge $point $result]
        }
        if {[dict exists $failed $id]} {
            dict for {key reason} [dict get $failed $id] {
                dict set found $key [list [dict create failed $reason]]
            }
        }
        dict set samples $id $count $found
    }
}

# Window: both edges and the settling of the second
proc feint::idm::window {kit values point} {
    set ramp [expr {2.0 * [feint::pulse::half_ramp [dict get $point slew] $kit]}]
    dict set point stop [expr {$feint::pulse::start + 2.0 * $ramp + [dict get $point width] + [settle $values]}]
    dict set point step [step $values]
    return $point
}

# Step of the Wc bisection at a point, which the pulses read against that
# Wc run at: a coarser step moves a pulse's own cancellation by tenths of a
# ps, and so its output by several ps just above Wc
proc feint::idm::bisection_step {arc slew load polarity} {
    variable cancel
    set id [dict get $arc id]
    set key [point_key $slew $load $polarity]
    if {![dict exists $cancel $id $key step]} {
        error "$id has no step of a Wc bisection at $key"
    }
    return [dict get $cancel $id $key step]
}

# Onset samples of curve nodes whose Wc was bisected again at another step
# since they ran, placed on the new Wc and run at its step; the spread
# samples stay
proc feint::idm::onset_reruns {kit arcs} {
    variable samples
    set jobs {}
    foreach arc $arcs {
        set id [dict get $arc id]
        set points {}
        foreach node [curve_nodes [list $arc]] {
            lassign [lrange $node 1 end] slew load polarity
            set key [point_key $slew $load $polarity]
            if {![dict exists $samples $id 9 $key] || [catch {cancel_width $arc $slew $load $polarity} cancel]} {
                continue
            }
            set step [bisection_step $arc $slew $load $polarity]
            set stale 0
            foreach entry [dict get $samples $id 9 $key] {
                if {[dict exists $entry kind] && [dict get $entry kind] eq "onset"
                        && abs([dict get $entry step] - $step) > 1e-9 * $step} {
                    set stale 1
                }
            }
            if {!$stale} {
                continue
            }
            set values [static_at $arc $slew $load]
            lassign [edge_delays $arc $values $polarity] first second
            foreach entry [table_widths $cancel [expr {max(abs($first), abs($second))}]] {
                lassign $entry width kind
                if {$kind eq "onset"} {
                    set point [window $kit $values [dict create slew $slew load $load width $width \
                        polarity $polarity kind $kind]]
                    lappend points [dict replace $point step $step]
                }
            }
        }
        if {[llength $points] > 0} {
            lappend jobs [list [dict get $arc cell] $arc $points]
        }
    }
    if {[llength $jobs] == 0} {
        return
    }
    feint::progress "sample: [tcl::mathop::+ {*}[lmap job $jobs {llength [lindex $job 2]}]] onset pulses again at the step of their node's new Wc bisection"
    foreach job $jobs results [feint::pulse::measure_jobs $kit $jobs] {
        lassign $job cell arc points
        set id [dict get $arc id]
        set fresh [dict create]
        foreach point $points result $results {
            dict lappend fresh [point_key [dict get $point slew] [dict get $point load] [dict get $point polarity]] \
                [dict merge $point $result]
        }
        dict for {key onsets} $fresh {
            set kept [lmap entry [dict get $samples $id 9 $key] {
                expr {[dict exists $entry kind] && [dict get $entry kind] eq "onset" ? [continue] : $entry}
            }]
            dict set samples $id 9 $key [concat $onsets $kept]
        }
    }
}

proc feint::idm::samples_of {id count key} {
    variable samples
    if {![dict exists $samples $id $count]} {
        error "$id has no samples of -points $count; run fe_sample -points $count first"
    }
    if {![dict exists $samples $id $count $key]} {
        error "$id has no samples at $key"
    }
    set found [dict get $samples $id $count $key]
    if {[llength $found] == 1 && [dict exists [lindex $found 0] failed]} {
        error [dict get [lindex $found 0] failed]
    }
    return $found
}
