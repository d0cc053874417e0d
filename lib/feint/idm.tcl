###########################################################################
# idm.tcl: pulse method state and shared pieces
###########################################################################

namespace eval feint::idm {
    variable templates [dict create]
    variable cancel    [dict create]
    variable samples   [dict create]
    variable fits      [dict create]
    variable channels  [dict create]
    variable compared  [dict create]

    # Bounds of the specification
    variable bound_pct 5.0
    variable bound_ps  2e-12

    # Cancellation width
    variable resolution   0.1e-12
    variable bisect_steps 24
    variable bisect_low   0.5e-12

    # Largest transient step of a point, as a multiple of the output-edge rule
    variable step_factor 1.0

    # Exp-channel samples
    variable short_first 1.1

    # Degradation channel samples in s = sqrt((Wi - Wc) / D)
    variable onset_squares {0.005 0.02 0.05}
    variable spread        {0.4 0.65 1.0 1.4 2.0}
    variable subsets       {3 {2 5 7} 5 {0 2 3 5 7} 8 {0 1 2 3 4 5 6 7}}

    # Unseen points
    variable unseen_seed 20261220
    variable polarities  {high low}
}

###########################################################################
# Static values of an arc
###########################################################################

# The arc's own tables on its group's grid, so each side state keeps its delays
proc feint::idm::static_tables {arc} {
    variable static_cache
    set id [dict get $arc id]
    if {[info exists static_cache($id)]} {
        return $static_cache($id)
    }
    set results $feint::static::results
    if {$results eq ""} {
        error "no static results; run fe_write_liberty first"
    }
    set found {}
    dict for {name group} [dict get $results groups] {
        foreach member [dict get $group arcs] {
            if {[dict get $member id] eq $id} {
                set found $group
            }
        }
    }
    if {$found eq ""} {
        error "arc $id has no static group"
    }
    set tables [dict create]
    foreach quantity {delay_rise delay_fall transition_rise transition_fall} {
        dict set tables $quantity [feint::static::table_of [dict get $results memo] [list $arc] $quantity \
            [dict get $found slews] [dict get $found loads]]
    }
    set static_cache($id) $tables
    return $tables
}

proc feint::idm::static_at {arc slew load} {
    set values [dict create]
    dict for {quantity table} [static_tables $arc] {
        dict set values $quantity [feint::table::interpolate $table $slew $load]
    }
    return $values
}

# Output edge of the first input edge of a pulse
proc feint::idm::first_edge {arc polarity} {
    set rises [expr {$polarity eq "high"}]
    if {[dict get $arc sense] eq "negative_unate"} {
        set rises [expr {!$rises}]
    }
    return [expr {$rises ? "up" : "down"}]
}

proc feint::idm::long_delay {values edge} {
    return [dict get $values [expr {$edge eq "up" ? "delay_rise" : "delay_fall"}]]
}

# Long-pulse delays of the first and second output edge of a pulse
proc feint::idm::edge_delays {arc values polarity} {
    set first [first_edge $arc $polarity]
    set second [expr {$first eq "up" ? "down" : "up"}]
    return [list [long_delay $values $first] [long_delay $values $second]]
}

# Bisection bracket: from a pulse too short to move the input far, to one
# that settles both output edges
proc feint::idm::bracket {values} {
    variable bisect_low
    set reach [expr {2.0 * max(abs([dict get $values delay_rise]), abs([dict get $values delay_fall])) \
        + 6.0 * max([dict get $values transition_rise], [dict get $values transition_fall]) + 50e-12}]
    return [list $bisect_low [expr {$bisect_low + $reach}]]
}

###########################################################################
# Windows
###########################################################################

# The output's extreme and its last 50 % crossing come within the second
# edge's delay and one transition of the last input edge
proc feint::idm::settle {values} {
    set delay [expr {max(0.0, [dict get $values delay_rise], [dict get $values delay_fall])}]
    set transition [expr {max([dict get $values transition_rise], [dict get $values transition_fall])}]
    return [expr {$delay + 2.0 * $transition + 20e-12}]
}

proc feint::idm::step {values} {
    variable step_factor
    if {![string is double -strict $step_factor] || $step_factor <= 0} {
        error "step factor '$step_factor' is not a positive number"
    }
    set delay [expr {max([dict get $values delay_rise], [dict get $values delay_fall])}]
    set step [expr {min([dict get $values transition_rise], [dict get $values transition_fall]) / 50.0}]
    if {$delay < 100e-12} {
        set step [expr {min($step, 1e-12)}]
    }
    return [expr {$step_factor * max($step, 0.05e-12)}]
}

###########################################################################
# Errors and regions
###########################################################################

proc feint::idm::allowed {simulated} {
    variable bound_pct
    variable bound_ps
    return [expr {max($bound_pct / 100.0 * abs($simulated), $bound_ps)}]
}

proc feint::idm::ratio {predicted simulated} {
    return [expr {abs($predicted - $simulated) / [allowed $simulated]}]
}

# Region of an input width: near cancellation, middle, or long
proc feint::idm::region {width cancel long_delay} {
    if {$cancel ne "" && $width < 1.1 * $cancel} {
        return near
    }
    if {$width <= 2.0 * $long_delay} {
        return middle
    }
    return long
}

# An arc holds when its worst unseen point and its edge delays are within the bound
proc feint::idm::verdict {unseen_ratio delay_ratio} {
    return [expr {$unseen_ratio <= 1.0 && $delay_ratio <= 1.0}]
}

# The entry with the greatest ratio; the first of equals
proc feint::idm::worst {entries} {
    if {[llength $entries] == 0} {
        error "no entries to pick the worst of"
    }
    set found [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry ratio] > [dict get $found ratio]} {
            set found $entry
        }
    }
    return $found
}

###########################################################################
# Fixed-seed draws
###########################################################################

# A linear congruential generator, so draws do not depend on Tcl's own rand
proc feint::idm::draw {state_var} {
    upvar 1 $state_var state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {double($state) / 2147483648.0}]
}

proc feint::idm::seed_of {text} {
    variable unseen_seed
    set seed $unseen_seed
    foreach char [split $text ""] {
        set seed [expr {(31 * $seed + [scan $char %c]) % 2147483648}]
    }
    return $seed
}

# A value strictly inside interval `at` of a grid, away from both ends
proc feint::idm::inside {grid at fraction} {
    set low [lindex $grid $at]
    set high [lindex $grid [expr {$at + 1}]]
    return [expr {$low + (0.15 + 0.7 * $fraction) * ($high - $low)}]
}

###########################################################################
# Arcs of a command
###########################################################################

# -arc takes one arc name or prefix, or a list of them
proc feint::idm::arcs_of {keys} {
    if {![dict exists $keys -arc]} {
        return [feint::cells::find_arcs ""]
    }
    set found {}
    set seen {}
    foreach pattern [dict get $keys -arc] {
        foreach arc [feint::cells::find_arcs $pattern] {
            if {[dict get $arc id] ni $seen} {
                lappend seen [dict get $arc id]
                lappend found $arc
            }
        }
    }
    if {[llength $found] == 0} {
        error "-arc names no arc"
    }
    return $found
}

proc feint::idm::point_key {slew load polarity} {
    return [format "%.6e,%.6e,%s" $slew $load $polarity]
}


# Interval of a grid that OpenSTA's interpolation uses for a value
proc feint::idm::segment {grid value} {
    set at 0
    while {$at < [llength $grid] - 2 && $value >= [lindex $grid [expr {$at + 1}]]} {
        incr at
    }
    return $at
}
