###########################################################################
# static.tcl: static sweeps of delay, transition, power and leakage
###########################################################################

namespace eval feint::static {
    # Grid and refinement
    variable start_points  7
    variable axis_limit    16
    variable refine_pct    2.5
    variable refine_ps     1e-12
    variable points_a_deck 400

    # Window and step
    variable calibration_settle 20e-9
    variable settle_factor      1.5
    variable settled_fraction   0.02
    variable step_divisor       50.0
    variable capacitance_slew   50e-12

    # Integration of the static decks, and the collinear pieces of each input
    # ramp that give ngspice a time point at every corner. The convergence
    # study measured the cancellation width alone, so these stay as they were.
    variable method      gear
    variable reltol      1e-3
    variable ramp_pieces 1

    # Results by cell, then by group or arc
    variable results [dict create]
}

###########################################################################
# Deck text
###########################################################################

proc feint::static::template {name} {
    return [feint::read_file [file join $feint::root decks $name] "deck template"]
}

proc feint::static::node {port} {
    return [string tolower $port]
}

proc feint::static::ramp_per_slew {kit} {
    set lower [feint::kit::threshold $kit slew_lower rise]
    set upper [feint::kit::threshold $kit slew_upper rise]
    if {$upper <= $lower} {
        error "slew thresholds of the kit header do not rise"
    }
    return [expr {[dict get $kit header slew_derate_from_library] / ($upper - $lower)}]
}

# Method, reltol and ramp pieces of the static or the pulse decks, each checked
proc feint::static::integration {kind} {
    if {$kind ni {static pulse}} {
        error "deck settings of '$kind', not static or pulse"
    }
    foreach name {method reltol ramp_pieces} {
        if {![info exists ::feint::${kind}::$name] || [set ::feint::${kind}::$name] eq ""} {
            error "$kind deck setting $name is missing"
        }
    }
    set method [set ::feint::${kind}::method]
    set reltol [set ::feint::${kind}::reltol]
    set pieces [set ::feint::${kind}::ramp_pieces]
    if {$method ni {gear trap}} {
        error "$kind deck setting method is '$method', not gear or trap"
    }
    check_reltol "$kind deck setting reltol" $reltol
    if {![regexp {^[1-9][0-9]*$} $pieces]} {
        error "$kind deck setting ramp_pieces is '$pieces', not a positive whole number"
    }
    return [dict create method $method reltol $reltol pieces $pieces]
}

proc feint::static::check_reltol {what reltol} {
    if {![string is double -strict $reltol] || $reltol <= 0 || $reltol >= 0.1} {
        error "$what is '$reltol', not between 0 and 0.1"
    }
}

# ngspice line after each reset
proc feint::static::option_line {method reltol} {
    return "option klu method=$method reltol=$reltol"
}

# Corners of a straight ramp in PIECES collinear pieces, as ngspice
# expressions, from level FIRST at START to LAST a RAMP later. One piece
# gives the plain ramp's two corners.
proc feint::static::ramp_corners {start ramp first last pieces} {
    set corners [list "{$start}" [expr {$first eq "0" ? "0" : "{$first}"}]]
    for {set piece 1} {$piece < $pieces} {incr piece} {
        set fraction "$piece/$pieces"
        if {$first eq "0"} {
            set level "{$last*$fraction}"
        } else {
            set level "{$first+($last-$first)*$fraction}"
        }
        lappend corners "{$start+$ramp*$fraction}" $level
    }
    lappend corners "{$start+$ramp}" "{$last}"
    return [join $corners]
}

# Output edges of an arc: the first follows the input rise
proc feint::static::output_edges {arc} {
    if {[dict get $arc sense] eq "positive_unate"} {
        return {rise fall}
    }
    return {fall rise}
}

proc feint::static::measures {kit arc index point tag} {
    set vdd [dict get $kit vdd]
    set pin [node [dict get $arc pin]]
    set out [node [dict get $arc output]]
    set edge [lindex [output_edges $arc] [expr {$tag eq "a" ? 0 : 1}]]
    set input_edge [expr {$tag eq "a" ? "rise" : "fall"}]
    set input_level [expr {$vdd * [feint::kit::threshold $kit input $input_edge]}]
    set output_level [expr {$vdd * [feint::kit::threshold $kit output $edge]}]
    set lower [expr {$vdd * [feint::kit::threshold $kit slew_lower $edge]}]
    set upper [expr {$vdd * [feint::kit::threshold $kit slew_upper $edge]}]
    set lines [list "meas tran d${tag}_$index trig v($pin) val=$input_level $input_edge=1 targ v($out) val=$output_level $edge=1"]
    if {$edge eq "rise"} {
        lappend lines "meas tran t${tag}_$index trig v($out) val=$lower rise=1 targ v($out) val=$upper rise=1"
    } else {
        lappend lines "meas tran t${tag}_$index trig v($out) val=$upper fall=1 targ v($out) val=$lower fall=1"
    }
    set end [format %.6e [expr {[dict get $point stop] - 2 * [dict get $point step]}]]
    lappend lines \
        "meas tran v${tag}_$index find v($out) at=$end" \
        "meas tran q${tag}_$index integ i(vin) from=0 to=$end" \
        "meas tran s${tag}_$index integ i(vvpwr) from=0 to=$end" \
        "meas tran w${tag}_$index integ i(vvpb) from=0 to=$end" \
        "meas tran l${tag}_$index find i(vvpwr) at=$end"
    return $lines
}

proc feint::static::measure_names {index} {
    set names {}
    foreach name {da db ta tb va vb qa qb sa sb wa wb la lb} {
        lappend names ${name}_$index
    }
    return $names
}

# One deck of one arc over a list of points
proc feint::static::deck {kit cell arc points} {
    set record [dict get $feint::cells $cell]
    set pin [dict get $arc pin]
    set sides {}
    dict for {side level} [dict get $arc side] {
        set volts [expr {$level ? "{vdd}" : "0"}]
        lappend sides "vside_[node $side] [node $side] 0 $volts"
    }
    set ports {}
    foreach port [dict get $record ports] {
        lappend ports [node $port]
    }
    set integration [integration static]
    set option [option_line [dict get $integration method] [dict get $integration reltol]]
    set body {}
    set index 0
    foreach point $points {
        foreach tag {a b} from [list 0 [dict get $kit vdd]] to [list [dict get $kit vdd] 0] {
            lappend body \
                "alterparam slew=[format %.6e [dict get $point slew]]" \
                "alterparam load=[format %.6e [dict get $point load]]" \
                "alterparam start=[format %.6e [dict get $point start]]" \
                "alterparam from=$from" \
                "alterparam to=$to" \
                "reset" \
                $option \
                "tran [format %.4e [dict get $point step]] [format %.6e [dict get $point stop]] 0 [format %.4e [dict get $point step]]"
            lappend body {*}[measures $kit $arc $index $point $tag]
            lappend body "destroy all"
        }
        incr index
    }
    return [string map [list \
        @CELL@ $cell \
        @ARC@ [dict get $arc id] \
        @MODELS@ [feint::kit::model_lines $kit [list [dict get $record netlist]]] \
        @NETLIST@ [dict get $record netlist] \
        @TEMP@ [dict get $kit temp] \
        @VDD@ [dict get $kit vdd] \
        @RAMP_PER_SLEW@ [ramp_per_slew $kit] \
        @SIDES@ [join $sides \n] \
        @PIN@ [node $pin] \
        @RAMP@ [ramp_corners start ramp from to [dict get $integration pieces]] \
        @PORTS@ [join $ports] \
        @OUTPUT@ [node [dict get $arc output]] \
        @POINTS@ [join $body \n]] [template static.sp]]
}

###########################################################################
# Windows and steps
###########################################################################

# A long window for the four corners, from which every other window is set
proc feint::static::calibration_point {kit slew load} {
    variable calibration_settle
    set ramp [expr {$slew * [ramp_per_slew $kit]}]
    return [dict create slew $slew load $load start 2e-12 \
        stop [expr {2e-12 + $ramp + $calibration_settle}] step 2e-12]
}

# Estimates are bilinear on linear axes through the measured corners
proc feint::static::estimate {corners slew load} {
    lassign [dict get $corners slews] s0 s1
    lassign [dict get $corners loads] l0 l1
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    set found {}
    foreach quantity {delay transition} {
        set q00 [dict get $corners $quantity 0 0]
        set q01 [dict get $corners $quantity 0 1]
        set q10 [dict get $corners $quantity 1 0]
        set q11 [dict get $corners $quantity 1 1]
        set value [expr {(1-$u)*(1-$v)*$q00 + (1-$u)*$v*$q01 + $u*(1-$v)*$q10 + $u*$v*$q11}]
        set least [expr {min($q00, $q01, $q10, $q11)}]
        dict set found $quantity [expr {max($value, $least)}]
    }
    return $found
}

proc feint::static::point {kit corners slew load} {
    variable settle_factor
    variable step_divisor
    set ramp [expr {$slew * [ramp_per_slew $kit]}]
    set estimate [estimate $corners $slew $load]
    set delay [expr {max(0.0, [dict get $estimate delay])}]
    set transition [dict get $estimate transition]
    set settle [expr {$settle_factor * ($delay + 2.5 * $transition) + 20e-12}]

    # The input ramp ends on breakpoints that ngspice steps to exactly, so only the
    # output edge sets the largest step.
    set step [expr {$transition / $step_divisor}]
    if {$delay < 100e-12} {
        set step [expr {min($step, 1e-12)}]
    }
    set step [expr {max($step, 0.05e-12)}]
    return [dict create slew $slew load $load start 2e-12 \
        stop [expr {2e-12 + $ramp + $settle}] step $step]
}

###########################################################################
# Results of one point
###########################################################################

# Delay and transition by output edge, supply energy beyond leakage and load, input charge
proc feint::static::reduce {kit cell arc point values index} {
    variable settled_fraction
    set vdd [dict get $kit vdd]
    set where "$cell [dict get $arc id] at slew [format %.4g [expr {[dict get $point slew]*1e12}]] ps, load [format %.4g [expr {[dict get $point load]*1e15}]] fF"
    lassign [output_edges $arc] first second
    set result [dict create]

    # Settled output
    foreach tag {a b} edge [list $first $second] {
        set level [dict get $values v${tag}_$index]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs($level - $rail) > $settled_fraction * $vdd} {
            error "$where: output at [format %.3f $level] V has not settled at the end of its window"
        }
    }

    # Timing
    foreach tag {a b} edge [list $first $second] {
        dict set result delay_$edge [dict get $values d${tag}_$index]
        dict set result transition_$edge [dict get $values t${tag}_$index]
    }

    # Energy
    set length [expr {[dict get $point stop] - 2 * [dict get $point step]}]
    foreach tag {a b} edge [list $first $second] {
        set drawn [expr {-$vdd * ([dict get $values s${tag}_$index] + [dict get $values w${tag}_$index])}]
        set leakage [expr {-$vdd * [dict get $values l${tag}_$index] * $length}]
        set energy [expr {$drawn - $leakage}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - [dict get $point load] * $vdd * $vdd}]
        }
        dict set result energy_$edge $energy
    }

    # Input charge over swing
    dict set result capacitance_rise [expr {abs([dict get $values qa_$index]) / $vdd}]
    dict set result capacitance_fall [expr {abs([dict get $values qb_$index]) / $vdd}]
    return $result
}

# Lines of the cell's netlist, a measure of its transient cost
proc feint::static::netlist_weight {cell} {
    set path [dict get $feint::cells $cell netlist]
    set channel [open $path r]
    set count [llength [split [read $channel] \n]]
    close $channel
    return $count
}

proc feint::static::key {slew load} {
    return [format "%.6e,%.6e" $slew $load]
}

###########################################################################
# Batches
###########################################################################

# Jobs are {cell arc points}. Decks are cut by estimated cost, time steps
# times netlist size, into about two a worker and sent heaviest first, because
# loading the models costs as much as many light transients.
proc feint::static::simulate {kit jobs purpose} {
    variable points_a_deck
    set workers [dict get [feint::runner::configure] jobs]
    set total 0.0
    set costs {}
    foreach job $jobs {
        lassign $job cell arc points
        set weight [netlist_weight $cell]
        set job_costs {}
        foreach point $points {
            set cost [expr {$weight * [dict get $point stop] / [dict get $point step]}]
            lappend job_costs $cost
            set total [expr {$total + $cost}]
        }
        lappend costs $job_costs
    }
    set target [expr {$total / (2.0 * $workers)}]

    set parts {}
    foreach job $jobs job_costs $costs {
        lassign $job cell arc points
        foreach indices [feint::runner::cut $job_costs $target $points_a_deck] {
            set sum 0.0
            set part {}
            foreach index $indices {
                set sum [expr {$sum + [lindex $job_costs $index]}]
                lappend part [lindex $points $index]
            }
            lappend parts [list $sum $cell $arc $part]
        }
    }

    set decks {}
    set owners {}
    foreach entry [lsort -real -decreasing -index 0 $parts] {
        lassign $entry sum cell arc part
        set needs {}
        for {set index 0} {$index < [llength $part]} {incr index} {
            lappend needs {*}[measure_names $index]
        }
        lappend decks [dict create label "$cell [dict get $arc id] $purpose, [llength $part] points" \
            deck [deck $kit $cell $arc $part] needs $needs]
        lappend owners [list $cell $arc $part]
    }
    if {[llength $decks] == 0} {
        return {}
    }
    set outputs [feint::runner::run $decks]
    set found {}
    foreach owner $owners values $outputs {
        lassign $owner cell arc part
        set index 0
        foreach point $part {
            dict set found [dict get $arc id] [key [dict get $point slew] [dict get $point load]] \
                [reduce $kit $cell $arc $point $values $index]
            incr index
        }
    }
    return $found
}

###########################################################################
# Timing groups
###########################################################################

# Arcs that share an input pin and a sense share one Liberty timing group
proc feint::static::groups {record} {
    set groups [dict create]
    foreach arc [dict get $record arcs] {
        dict lappend groups "[dict get $arc pin] [dict get $arc sense]" $arc
    }
    return $groups
}

proc feint::static::value {memo arc quantity slew load} {
    set id [dict get $arc id]
    set key [key $slew $load]
    if {![dict exists $memo $id $key]} {
        error "no result of $id at $key"
    }
    return [dict get $memo $id $key $quantity]
}

# The group's table holds, entry by entry, the slowest of its side states
proc feint::static::table_of {memo arcs quantity slews loads} {
    set tables {}
    foreach arc $arcs {
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                lappend row [value $memo $arc $quantity $slew $load]
            }
            lappend rows $row
        }
        lappend tables [dict create index_1 $slews index_2 $loads values $rows]
    }
    return [feint::table::slowest $tables]
}

proc feint::static::merged {memo arcs quantity slew load} {
    set values {}
    foreach arc $arcs {
        lappend values [value $memo $arc $quantity $slew $load]
    }
    return [tcl::mathfunc::max {*}$values]
}

###########################################################################
# Sweep with refinement
###########################################################################

proc feint::static::sweep {kit} {
    variable start_points
    variable axis_limit
    variable refine_pct
    variable refine_ps
    variable capacitance_slew
    variable results

    set quantities {delay_rise delay_fall transition_rise transition_fall}

    # Calibration corners
    set jobs {}
    dict for {cell record} $feint::cells {
        lassign [dict get $record slew_range] slew_min slew_max
        lassign [dict get $record load_range] load_min load_max
        foreach arc [dict get $record arcs] {
            set points {}
            foreach slew [list $slew_min $slew_max] {
                foreach load [list $load_min $load_max] {
                    lappend points [calibration_point $kit $slew $load]
                }
            }
            lappend jobs [list $cell $arc $points]
        }
    }
    feint::progress "static: window calibration, [llength $jobs] arcs"
    set memo [simulate $kit $jobs calibration]
    set corners [dict create]
    dict for {cell record} $feint::cells {
        lassign [dict get $record slew_range] slew_min slew_max
        lassign [dict get $record load_range] load_min load_max
        foreach arc [dict get $record arcs] {
            set id [dict get $arc id]
            set corner [dict create slews [list $slew_min $slew_max] loads [list $load_min $load_max]]
            foreach i {0 1} slew [list $slew_min $slew_max] {
                foreach j {0 1} load [list $load_min $load_max] {
                    set result [dict get $memo $id [key $slew $load]]
                    dict set corner delay $i $j [expr {max([dict get $result delay_rise], [dict get $result delay_fall])}]
                    dict set corner transition $i $j [expr {max([dict get $result transition_rise], [dict get $result transition_fall])}]
                }
            }
            dict set corners $id $corner
        }
    }

    # Starting grids, one per timing group
    set state [dict create]
    dict for {cell record} $feint::cells {
        lassign [dict get $record slew_range] slew_min slew_max
        lassign [dict get $record load_range] load_min load_max
        dict for {group arcs} [groups $record] {
            dict set state "$cell $group" [dict create cell $cell arcs $arcs \
                slews [feint::table::geometric $slew_min $slew_max $start_points] \
                loads [feint::table::geometric $load_min $load_max $start_points] \
                done 0 converged 0 rounds 0 worst {}]
        }
    }

    # Rounds over every group at once
    for {set round 1} {1} {incr round} {
        set jobs {}
        set pending 0
        dict for {name group} $state {
            if {[dict get $group done]} {
                continue
            }
            incr pending
            set slews [dict get $group slews]
            set loads [dict get $group loads]
            set wanted {}
            foreach slew $slews {
                foreach load $loads {
                    lappend wanted [list $slew $load]
                }
            }
            lappend wanted {*}[feint::table::probes $slews $loads]
            if {$round == 1} {
                lappend wanted [list $capacitance_slew [lindex $loads 0]]
            }
            foreach arc [dict get $group arcs] {
                set points {}
                foreach pair $wanted {
                    lassign $pair slew load
                    if {![dict exists $memo [dict get $arc id] [key $slew $load]]} {
                        lappend points [point $kit [dict get $corners [dict get $arc id]] $slew $load]
                    }
                }
                if {[llength $points] > 0} {
                    lappend jobs [list [dict get $group cell] $arc $points]
                }
            }
        }
        if {$pending == 0} {
            break
        }
        set count 0
        foreach job $jobs {
            incr count [llength [lindex $job 2]]
        }
        feint::progress "static: round $round, $pending groups, $count points"
        set memo [dict_merge2 $memo [simulate $kit $jobs "round $round"]]

        # Breakpoints
        dict for {name group} $state {
            if {[dict get $group done]} {
                continue
            }
            set slews [dict get $group slews]
            set loads [dict get $group loads]
            set arcs [dict get $group arcs]
            set probes [feint::table::probes $slews $loads]
            set tables [dict create]
            set probe_values [dict create]
            foreach quantity $quantities {
                dict set tables $quantity [table_of $memo $arcs $quantity $slews $loads]
                foreach probe $probes {
                    dict lappend probe_values $quantity [merged $memo $arcs $quantity {*}$probe]
                }
            }
            set next [feint::table::next_grid $tables $probes $probe_values \
                -pct $refine_pct -ps $refine_ps -limit $axis_limit]
            dict set group worst [dict get $next worst]
            dict set group rounds $round
            dict set group slews [dict get $next index_1]
            dict set group loads [dict get $next index_2]
            if {[dict get $next done]} {
                dict set group done 1
                dict set group converged [dict get $next converged]
                if {![dict get $next converged]} {
                    feint::progress "static: $name stops at the limit of $axis_limit points an axis"
                }
            }
            dict set state $name $group
        }
    }

    # Tables and figures
    set results [dict create memo $memo groups $state corners $corners]
    return $results
}

# Nested merge of point results by arc
proc feint::static::dict_merge2 {memo fresh} {
    dict for {id points} $fresh {
        if {[dict exists $memo $id]} {
            dict set memo $id [dict merge [dict get $memo $id] $points]
        } else {
            dict set memo $id $points
        }
    }
    return $memo
}

###########################################################################
# Leakage
###########################################################################

proc feint::static::leakage_deck {kit cell} {
    set record [dict get $feint::cells $cell]
    set inputs [dict get $record inputs]
    set lines [list "FEINT leakage $cell" \
        [feint::kit::model_lines $kit [list [dict get $record netlist]]] \
        ".include \"[dict get $record netlist]\"" \
        ".temp [dict get $kit temp]" \
        "vvpwr vpwr 0 [dict get $kit vdd]" \
        "vvgnd vgnd 0 0" \
        "vvpb vpb 0 [dict get $kit vdd]" \
        "vvnb vnb 0 0"]
    foreach pin $inputs {
        lappend lines "vin_[node $pin] [node $pin] 0 0"
    }
    set ports {}
    foreach port [dict get $record ports] {
        lappend ports [node $port]
    }
    lappend lines "xdut [join $ports] $cell" ".control" "set num_threads=1"
    set states [expr {1 << [llength $inputs]}]
    set vdd [dict get $kit vdd]
    set needs {}
    for {set state 0} {$state < $states} {incr state} {
        set terms [list "i(vvpwr)" "i(vvpb)"]
        set bit [llength $inputs]
        foreach pin $inputs {
            incr bit -1
            set level [expr {($state >> $bit) & 1}]
            lappend lines "alter vin_[node $pin] dc=[expr {$level ? $vdd : 0}]"
            if {$level} {
                lappend terms "i(vin_[node $pin])"
            }
        }
        lappend lines "op" "let lk_$state = -$vdd*([join $terms +])" "print lk_$state" "destroy all"
        lappend needs lk_$state
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n] $needs]
}

proc feint::static::leakage {kit} {
    set decks {}
    set names {}
    dict for {cell record} $feint::cells {
        lassign [leakage_deck $kit $cell] text needs
        lappend decks [dict create label "$cell leakage" deck $text needs $needs]
        lappend names $cell
    }
    set found [dict create]
    foreach cell $names values [feint::runner::run $decks] {
        set inputs [dict get $feint::cells $cell inputs]
        set states {}
        for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
            set when {}
            set bit [llength $inputs]
            foreach pin $inputs {
                incr bit -1
                lappend when [expr {(($state >> $bit) & 1) ? $pin : "!$pin"}]
            }
            lappend states [join $when &] [dict get $values lk_$state]
        }
        dict set found $cell $states
    }
    return $found
}

###########################################################################
# Report
###########################################################################

proc feint::static::report {kit static path} {
    set lines [list "FEINT static sweep, corner [dict get $kit corner], [dict get $kit netlist] netlists" ""]
    lappend lines [format "%-34s %-16s %6s %6s %6s %-9s %s" group sense slews loads rounds converged "worst between points (error / allowed)"]
    dict for {name group} [dict get $static groups] {
        lassign $name cell pin sense
        set worst {}
        dict for {quantity found} [dict get $group worst] {
            lappend worst "$quantity [format %.2f [expr {[dict get $found error] / [dict get $found allowed]}]]"
        }
        lappend lines [format "%-34s %-16s %6d %6d %6d %-9s %s" "[feint::cells::short_name $cell] $pin" $sense \
            [llength [dict get $group slews]] [llength [dict get $group loads]] [dict get $group rounds] \
            [expr {[dict get $group converged] ? "yes" : "no"}] [join $worst ", "]]
    }
    lappend lines "" "Nets whose R and C total differs from C-only by more than 5 %"
    dict for {cell record} $feint::cells {
        foreach miss [dict get $record cap_misses] {
            lappend lines [format "  %-28s %-14s rc %8.3f fF  c %8.3f fF  %+7.1f %%" [feint::cells::short_name $cell] \
                [dict get $miss net] [expr {[dict get $miss rc]*1e15}] [expr {[dict get $miss c]*1e15}] [dict get $miss diff_pct]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Misses of the run, keyed as on the pending list
proc feint::static::write_misses {kit static missed path} {
    set corner [dict get $kit corner]
    set lines [list "# misses of the static run at $corner, one key and its measured figure a line"]
    dict for {cell record} $feint::cells {
        foreach miss [dict get $record cap_misses] {
            lappend lines [format "extraction:%s:%s  R and C total %.3f fF against %.3f fF C-only (%+.1f %%)" \
                [feint::cells::short_name $cell] [dict get $miss net] [expr {[dict get $miss rc]*1e15}] \
                [expr {[dict get $miss c]*1e15}] [dict get $miss diff_pct]]
        }
    }
    foreach cell $missed {
        set worst {}
        dict for {name group} [dict get $static groups] {
            if {[dict get $group cell] ne $cell || [dict get $group converged]} {
                continue
            }
            dict for {quantity found} [dict get $group worst] {
                lappend worst "[lrange $name 1 end] $quantity [format %.2f [expr {[dict get $found error]*1e12}]] ps against [format %.2f [expr {[dict get $found allowed]*1e12}]] ps allowed"
            }
        }
        lappend lines "feint:liberty:$cell/$corner/present  left out, between-point refinement stopped at the limit: [join $worst {; }]"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
