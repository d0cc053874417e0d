###########################################################################
# pulse.tcl: pulse response and cancellation width of an arc
###########################################################################

namespace eval feint::pulse {
    # Decks
    variable start              2e-12
    variable points_a_deck      400
    variable crossing_tolerance 0.01e-12

    # An arc is cut into no more decks than there are workers, and a deck
    # holds at least 96 pulses or 24 bisections. The floor was set when
    # every deck loaded the whole corner section, about 5.5 s of a core.
    variable least_pulses      96
    variable least_bisections  24

    # Bisection
    variable resolution 0.1e-12
    variable step_limit 24

    # Integration of the pulse and bisection decks, and the collinear pieces
    # of each input ramp, from the convergence study of the cancellation width
    variable method      trap
    variable reltol      1e-4
    variable ramp_pieces 8
}

###########################################################################
# Benches
###########################################################################

# Circuit around one arc, as the pulse decks take it
proc feint::pulse::bench {kit cell arc} {
    if {![dict exists $feint::cells $cell]} {
        error "pulse: cell $cell has not been read"
    }
    set record [dict get $feint::cells $cell]
    set sense [dict get $arc sense]
    if {$sense ni {positive_unate negative_unate}} {
        error "pulse: $cell [dict get $arc id] is $sense, only unate arcs have a pulse polarity"
    }

    set ports {}
    foreach port [dict get $record ports] {
        lappend ports [feint::static::node $port]
    }
    set lines [list \
        [feint::kit::model_lines $kit [list [dict get $record netlist]]] \
        ".include \"[dict get $record netlist]\"" \
        ".temp [dict get $kit temp]" \
        "" \
        "* Supplies" \
        "vvpwr vpwr 0 {vdd}" \
        "vvgnd vgnd 0 0" \
        "vvpb  vpb  0 {vdd}" \
        "vvnb  vnb  0 0" \
        "" \
        "* Side inputs"]
    dict for {side level} [dict get $arc side] {
        set node [feint::static::node $side]
        lappend lines "vside_$node $node 0 [expr {$level ? "{vdd}" : "0"}]"
    }
    lappend lines "" "xdut [join $ports] $cell" "cload [feint::static::node [dict get $arc output]] 0 {load}"

    return [dict create \
        where         "$cell [dict get $arc id]" \
        circuit       [join $lines \n] \
        pin           [feint::static::node [dict get $arc pin]] \
        output        [feint::static::node [dict get $arc output]] \
        vdd           [dict get $kit vdd] \
        ramp_per_slew [feint::static::ramp_per_slew $kit] \
        sense         $sense]
}

###########################################################################
# Points
###########################################################################

# A pulse of the deck's family is two straight ramps of the slew, their
# starts WIDTH apart. Its 50 % width is WIDTH whenever it reaches half the
# supply, which takes more than half the full ramp.
proc feint::pulse::half_ramp {slew {kit {}}} {
    if {$kit eq ""} {
        set kit [feint::kit::require feint::pulse::half_ramp]
    }
    return [expr {0.5 * $slew * [feint::static::ramp_per_slew $kit]}]
}

proc feint::pulse::describe {point} {
    set parts [list "slew [ps [dict get $point slew]] ps" \
        "load [format %.4g [expr {[dict get $point load] * 1e15}]] fF"]
    if {[dict exists $point width]} {
        lappend parts "width [ps [dict get $point width]] ps"
    }
    lappend parts "[dict get $point polarity] pulse"
    return [join $parts ", "]
}

proc feint::pulse::ps {seconds} {
    return [format %.6g [expr {$seconds * 1e12}]]
}

proc feint::pulse::check_point {bench point keys} {
    foreach key $keys {
        if {![dict exists $point $key]} {
            error "pulse: [dict get $bench where] point '$point' has no $key"
        }
        set value [dict get $point $key]
        if {$key eq "polarity"} {
            if {$value ni {high low}} {
                error "pulse: [dict get $bench where] point '$point' has polarity '$value', not high or low"
            }
        } elseif {![string is double -strict $value]} {
            error "pulse: [dict get $bench where] point '$point' has $key '$value', not a number"
        } elseif {$value < 0 || ($value == 0 && $key ni {load stop_extra})} {
            error "pulse: [dict get $bench where] point '$point' has $key '$value', out of range"
        }
    }
}

# Sign of the output pulse, 1 when it is high
proc feint::pulse::output_sign {bench polarity} {
    set sign [expr {$polarity eq "high" ? 1 : -1}]
    if {[dict get $bench sense] eq "negative_unate"} {
        set sign [expr {-$sign}]
    }
    return $sign
}

proc feint::pulse::rest_level {bench polarity} {
    return [expr {$polarity eq "high" ? 0.0 : [dict get $bench vdd]}]
}

###########################################################################
# Deck text
###########################################################################

proc feint::pulse::deck {bench template count lists fields} {
    variable start
    set integration [feint::static::integration pulse]
    set pieces [dict get $integration pieces]
    set map [list \
        @WHERE@         [dict get $bench where] \
        @VDD@           [dict get $bench vdd] \
        @RAMP_PER_SLEW@ [dict get $bench ramp_per_slew] \
        @HALF@          [expr {[dict get $bench vdd] / 2.0}] \
        @START@         $start \
        @CIRCUIT@       [dict get $bench circuit] \
        @PIN@           [dict get $bench pin] \
        @OUTPUT@        [dict get $bench output] \
        @COUNT@         $count \
        @METHOD@        [dict get $integration method] \
        @RELTOL@        [dict get $integration reltol] \
        @FRONT@         [feint::static::ramp_corners start ramp 0 swing $pieces] \
        @BACK@          [feint::static::ramp_corners start+width ramp 0 -swing $pieces]]
    dict for {name values} $lists {
        set words {}
        foreach value $values {
            lappend words [format %.6e $value]
        }
        lappend map @$name@ [join $words]
    }
    dict for {name value} $fields {
        lappend map @$name@ $value
    }
    return [string map $map [feint::static::template $template]]
}


###########################################################################
# Pulse response
###########################################################################

feint::define_cmd_args "feint::pulse::measure" {kit cell arc points}

# Points are dicts of slew, load, width, polarity, stop and step
proc feint::pulse::measure {kit cell arc points} {
    return [run_measure [bench $kit $cell $arc] $points]
}

# Decks an arc of COUNT points is cut into
proc feint::pulse::deck_count {count least} {
    set workers [dict get [feint::runner::configure] jobs]
    return [expr {max(1, min($workers, $count / $least))}]
}

# Cost a deck of the arc aims at, from the arc's own points alone. The deck
# text is the cache key, so it must not move when another arc of the batch
# gains or loses points.
proc feint::pulse::arc_target {costs least} {
    return [expr {double([tcl::mathop::+ {*}$costs]) / [deck_count [llength $costs] $least]}]
}

proc feint::pulse::run_measure {bench points} {
    variable least_pulses
    set costs [measure_costs $bench $points]
    set plan [measure_plan $bench $points $costs [arc_target $costs $least_pulses]]
    return [collect_measure $bench $points $plan [feint::runner::run [lmap entry $plan {lindex $entry 0}]]]
}

# Jobs are {cell arc points}. Each arc is cut on its own and one batch runs
# the decks of every arc.
proc feint::pulse::measure_jobs {kit jobs {collector feint::pulse::collect_measure}} {
    variable least_pulses
    set benches {}
    set plans {}
    set decks {}
    foreach job $jobs {
        lassign $job cell arc points
        set bench [bench $kit $cell $arc]
        set costs [measure_costs $bench $points]
        set plan [measure_plan $bench $points $costs [arc_target $costs $least_pulses]]
        lappend benches $bench
        lappend plans $plan
        lappend decks {*}[lmap entry $plan {lindex $entry 0}]
    }
    set outputs [feint::runner::run $decks]
    set results {}
    set first 0
    foreach job $jobs bench $benches plan $plans {
        set last [expr {$first + [llength $plan] - 1}]
        lappend results [{*}$collector $bench [lindex $job 2] $plan [lrange $outputs $first $last]]
        set first [expr {$last + 1}]
    }
    return $results
}

# As measure_jobs, but a point whose output cannot be read comes back as a
# dict of failed and the reason, and the other points keep their results
proc feint::pulse::measure_each {kit jobs} {
    return [measure_jobs $kit $jobs feint::pulse::collect_each]
}

proc feint::pulse::measure_costs {bench points} {
    if {[llength $points] == 0} {
        error "pulse: [dict get $bench where] has no points to measure"
    }
    set costs {}
    foreach point $points {
        check_point $bench $point {slew load width polarity stop step}
        lappend costs [expr {[dict get $point stop] / [dict get $point step]}]
    }
    return $costs
}

# Decks of about TARGET cost, each with the indices of its points
proc feint::pulse::measure_plan {bench points costs target} {
    variable points_a_deck
    set plan {}
    foreach part [feint::runner::cut $costs $target $points_a_deck] {
        set lists [dict create SLEWS {} LOADS {} WBASES {} WDELTAS {} RESTS {} SENSES {} STOPS {} MAX_STEPS {}]
        set needs {}
        set local 0
        foreach index $part {
            set point [lindex $points $index]
            set polarity [dict get $point polarity]
            dict lappend lists SLEWS     [dict get $point slew]
            dict lappend lists LOADS     [dict get $point load]
            lassign [width_parts [dict get $point width]] base delta
            dict lappend lists WBASES    $base
            dict lappend lists WDELTAS   $delta
            dict lappend lists RESTS     [rest_level $bench $polarity]
            dict lappend lists SENSES    [output_sign $bench $polarity]
            # A window that ends between steps once stopped a fine-step run
            # with "timestep too small", so it ends on a whole step past its stop
            set step [dict get $point step]
            dict lappend lists STOPS     [expr {(floor([dict get $point stop] / $step) + 2) * $step}]
            dict lappend lists MAX_STEPS [dict get $point step]
            lappend needs pk_$local
            incr local
        }
        lappend plan [list [dict create label "[dict get $bench where] pulse, [llength $part] points" \
            deck [deck $bench pulse.sp [llength $part] $lists {}] needs $needs] $part]
    }
    return $plan
}

# A width as its six-significant-digit part, which ngspice's $ substitution
# keeps, and the remainder
proc feint::pulse::width_parts {width} {
    set base [format %.5e $width]
    return [list $base [expr {$width - $base}]]
}

proc feint::pulse::collect_measure {bench points plan outputs} {
    set results {}
    foreach entry $plan values $outputs {
        set local 0
        foreach index [lindex $entry 1] {
            lappend results [reduce $bench [lindex $points $index] $values $local]
            incr local
        }
    }
    return $results
}

proc feint::pulse::collect_each {bench points plan outputs} {
    set results {}
    foreach entry $plan values $outputs {
        set local 0
        foreach index [lindex $entry 1] {
            if {[catch {reduce $bench [lindex $points $index] $values $local} result]} {
                set result [dict create failed $result]
            }
            lappend results $result
            incr local
        }
    }
    return $results
}

# Output width, peak and delays of one point. Input edges are timed at their
# nominal half-supply instants, which the measured crossings must match where
# the pulse reaches them. Three output crossings stand for three or more.
proc feint::pulse::reduce {bench point values index} {
    variable start
    variable crossing_tolerance
    set where "[dict get $bench where] at [describe $point]"
    set width [dict get $point width]
    set half_ramp [expr {0.5 * [dict get $point slew] * [dict get $bench ramp_per_slew]}]
    set first [expr {$start + $half_ramp}]
    set second [expr {$first + $width}]
    set result [dict create width_in $width width_out 0.0 \
        peak [dict get $values pk_$index] crossings 0 glitch 0 input_crossings 0]

    # Input crossings against the nominal instants
    set inputs 0
    foreach tag {ia ib} nominal [list $first $second] {
        if {[dict exists $values ${tag}_$index]} {
            incr inputs
            set measured [dict get $values ${tag}_$index]
            # ngspice substitutes and prints six significant digits
            if {abs($measured - $nominal) > $crossing_tolerance + 2e-6 * abs($nominal)} {
                error "pulse: $where: input crossing ${tag}_$index at [ps $measured] ps, not at its nominal [ps $nominal] ps"
            }
        }
    }
    if {$inputs == 1 || ($inputs == 0 && $width > $half_ramp + $crossing_tolerance)} {
        error "pulse: $where: input crossed half the supply $inputs times, a pulse of this width crosses twice"
    }
    dict set result input_crossings $inputs

    # Output crossings in order
    if {[catch {crossing_times $values {oa ob oc} $index} times]} {
        error "pulse: $where has $times"
    }
    set crossings [llength $times]
    dict set result crossings $crossings
    if {$crossings == 1} {
        error "pulse: $where: output crossed half the supply once, its window ends too early"
    }
    if {$crossings >= 2} {
        lassign $times rise_time fall_time
        dict set result width_out    [expr {$fall_time - $rise_time}]
        dict set result delay_first  [expr {$rise_time - $first}]
        dict set result delay_second [expr {$fall_time - $second}]
    }
    if {$crossings >= 3} {
        dict set result glitch 1
    }
    return $result
}

###########################################################################
# Cancellation width by bisection
###########################################################################

feint::define_cmd_args "feint::pulse::bisect" {kit cell arc points [-resolution seconds] [-steps count]}

# Points are dicts of slew, load, polarity, low, high, stop_extra and step.
# One ngspice session bisects every point of the arc.
proc feint::pulse::bisect {args} {
    variable resolution
    variable step_limit
    set command feint::pulse::bisect
    feint::parse_key_args $command args keys {-resolution -steps} flags {}
    if {[llength $args] != 4} {
        error "$command: needs kit, cell, arc and points; usage: [feint::usage $command]"
    }
    lassign $args kit cell arc points
    set chosen_resolution [expr {[dict exists $keys -resolution] ? [dict get $keys -resolution] : $resolution}]
    set chosen_steps [expr {[dict exists $keys -steps] ? [dict get $keys -steps] : $step_limit}]
    return [run_bisect [bench $kit $cell $arc] $points $chosen_resolution $chosen_steps]
}

proc feint::pulse::run_bisect {bench points resolution steps} {
    set deck [bisect_deck $bench $points $resolution $steps]
    return [collect_bisect $points [lindex [feint::runner::run [list $deck]] 0]]
}

# Jobs are {cell arc points}. Each arc is cut on its own and one batch runs
# the decks of every arc.
proc feint::pulse::bisect_jobs {kit jobs args} {
    variable resolution
    variable step_limit
    variable points_a_deck
    variable least_bisections
    set command feint::pulse::bisect_jobs
    feint::parse_key_args $command args keys {-resolution -steps} flags {}
    feint::check_argc_eq0 $command $args
    set chosen_resolution [expr {[dict exists $keys -resolution] ? [dict get $keys -resolution] : $resolution}]
    set chosen_steps [expr {[dict exists $keys -steps] ? [dict get $keys -steps] : $step_limit}]
    if {[llength $jobs] == 0} {
        error "$command: no jobs"
    }
    set decks {}
    set owners {}
    foreach job $jobs {
        lassign $job cell arc points
        set bench [bench $kit $cell $arc]

        # Point cost, longest window in steps times netlist size
        set weight [feint::static::netlist_weight $cell]
        set costs [lmap point $points {
            expr {$weight * ([dict get $point high] + [dict get $point stop_extra]) / [dict get $point step]}
        }]

        set target [arc_target $costs $least_bisections]
        foreach part [feint::runner::cut $costs $target $points_a_deck] {
            set chosen [lmap index $part {lindex $points $index}]
            lappend decks [bisect_deck $bench $chosen $chosen_resolution $chosen_steps]
            lappend owners [llength $chosen]
        }
    }
    set outputs [feint::runner::run $decks]
    set results {}
    set at 0
    foreach job $jobs {
        set found {}
        set points [lindex $job 2]
        set first 0
        while {$first < [llength $points]} {
            set count [lindex $owners $at]
            lappend found {*}[collect_bisect [lrange $points $first [expr {$first + $count - 1}]] [lindex $outputs $at]]
            incr first $count
            incr at
        }
        lappend results $found
    }
    return $results
}

proc feint::pulse::bisect_deck {bench points resolution steps} {
    set where [dict get $bench where]
    if {![string is double -strict $resolution] || $resolution <= 0} {
        error "pulse: $where bisection resolution '$resolution' is not a positive time"
    }
    if {![regexp {^[1-9][0-9]*$} $steps]} {
        error "pulse: $where bisection step limit '$steps' is not a positive count"
    }
    if {[llength $points] == 0} {
        error "pulse: $where has no points to bisect"
    }
    set integration [feint::static::integration pulse]

    set lists [dict create SLEWS {} LOADS {} RESTS {} SENSES {} LOWS {} HIGHS {} LOW_RESTS {} HIGH_RESTS {} \
        SETTLES {} MAX_STEPS {} \
        RESOLUTIONS {} RELTOLS {} OWNS {}]
    set needs {}
    set index 0
    foreach point $points {
        check_point $bench $point {slew load polarity low high stop_extra step}
        if {[dict get $point high] <= [dict get $point low]} {
            error "pulse: $where at [describe $point] has high [ps [dict get $point high]] ps\
                not above low [ps [dict get $point low]] ps"
        }
        set polarity [dict get $point polarity]
        dict lappend lists SLEWS     [dict get $point slew]
        dict lappend lists LOADS     [dict get $point load]
        dict lappend lists RESTS     [rest_level $bench $polarity]
        dict lappend lists SENSES    [output_sign $bench $polarity]
        lassign [width_parts [dict get $point low]] base rest
        dict lappend lists LOWS       $base
        dict lappend lists LOW_RESTS  $rest
        lassign [width_parts [dict get $point high]] base rest
        dict lappend lists HIGHS      $base
        dict lappend lists HIGH_RESTS $rest
        dict lappend lists SETTLES   [dict get $point stop_extra]
        dict lappend lists MAX_STEPS [dict get $point step]

        # A point may carry its own resolution and reltol
        set own [expr {[dict exists $point resolution] ? [dict get $point resolution] : $resolution}]
        if {![string is double -strict $own] || $own <= 0} {
            error "pulse: $where at [describe $point] has resolution '$own', not a positive time"
        }
        dict lappend lists RESOLUTIONS $own
        set reltol [expr {[dict exists $point reltol] ? [dict get $point reltol] : [dict get $integration reltol]}]
        feint::static::check_reltol "pulse: $where at [describe $point]: reltol" $reltol
        dict lappend lists RELTOLS $reltol

        # A point may ask for one pulse a fraction above its held width
        set own [expr {[dict exists $point own] ? [dict get $point own] : 0.0}]
        if {![string is double -strict $own] || $own < 0 || $own >= 1} {
            error "pulse: $where at [describe $point] has own-k fraction '$own', not from 0 to below 1"
        }
        dict lappend lists OWNS $own
        foreach name {bl bh ok lx hx n or} {
            lappend needs ${name}_$index
        }
        incr index
    }
    set text [deck $bench bisect.sp [llength $points] $lists [dict create STEP_LIMIT $steps]]
    return [dict create label "$where bisection, [llength $points] points" deck $text needs $needs]
}

# Whether a point's own-k pulse ran, from its printed flag
proc feint::pulse::own_ran {values index} {
    if {![dict exists $values or_$index]} {
        error "pulse: bisection result $index has no own-k flag"
    }
    set flag [dict get $values or_$index]
    if {$flag != 0 && $flag != 1} {
        error "pulse: bisection result $index has own-k flag '$flag', not 0 or 1"
    }
    return [expr {$flag == 1}]
}

# Output crossings of a point in order, up to the first missing one; a
# crossing after a missing one is an error
proc feint::pulse::crossing_times {values tags index} {
    set times {}
    set gap 0
    foreach tag $tags {
        if {![dict exists $values ${tag}_$index]} {
            set gap 1
        } elseif {$gap} {
            error "output crossing ${tag}_$index after a missing one"
        } else {
            lappend times [dict get $values ${tag}_$index]
        }
    }
    return $times
}

# Own-k pulse of a bisected point: its input width, the output's crossings
# of half the supply and the width between the first two. A crossing
# measured after a missing one, or a single crossing, fails the run, as
# in a pulse deck.
proc feint::pulse::own_result {point result values index} {
    set width [expr {(1.0 + [dict get $point own]) * [dict get $result width]}]
    if {[catch {crossing_times $values {wa wb wc} $index} times]} {
        return [dict create failed "own-k pulse has $times"]
    }
    set crossings [llength $times]
    if {$crossings == 1} {
        return [dict create failed "own-k pulse's output crossed half the supply once, its window ends too early"]
    }
    set own [dict create width_in $width crossings $crossings width_out 0.0 glitch [expr {$crossings >= 3}]]
    if {$crossings >= 2} {
        dict set own width_out [expr {[lindex $times 1] - [lindex $times 0]}]
    }
    return $own
}

# Brackets
proc feint::pulse::collect_bisect {points values} {
    set results {}
    set index 0
    foreach point $points {
        set low  [dict get $values bl_$index]
        set high [dict get $values bh_$index]
        set result [dict create low $low high $high \
            steps [expr {int(round([dict get $values n_$index]))}] \
            bracket_ok [expr {int(round([dict get $values ok_$index]))}] \
            low_crosses [expr {int(round([dict get $values lx_$index]))}] \
            high_crosses [expr {int(round([dict get $values hx_$index]))}]]
        if {[dict get $result bracket_ok]} {
            dict set result width [expr {($low + $high) / 2.0}]
        }
        if {[own_ran $values $index]} {
            dict set result own_run [own_result $point $result $values $index]
        }
        lappend results $result
        incr index
    }
    return $results
}
