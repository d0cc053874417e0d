###########################################################################
# compare.tcl: unseen points against ngspice
###########################################################################

namespace eval feint::idm {
    variable unseen_format "# feint unseen points, format 2"
    variable review_format "# feint review points, format 1"

    # Steps of a near point's runs, as fractions of its Wc bisection's step
    variable ladder_steps {1.0 0.5 0.25 0.125}
}

feint::define_cmd_args "fe_compare" {[-arc name] -spice [-unseen count] [-review path] [-histogram]}

proc fe_compare {args} {
    feint::parse_key_args fe_compare args keys {-arc -unseen -review} flags {-spice -histogram}
    feint::check_argc_eq0 fe_compare $args
    set kit [feint::kit::require fe_compare]
    if {![dict exists $flags -spice]} {
        error "fe_compare: -spice is the only reference built"
    }
    package require expfit
    set count [expr {[dict exists $keys -unseen] ? [dict get $keys -unseen] : 12}]
    if {![string is integer -strict $count] || $count < 1} {
        error "fe_compare: -unseen must be a positive integer, not '$count'"
    }
    set arcs [feint::idm::arcs_of $keys]
    set review [dict create]
    if {[dict exists $keys -review]} {
        set review [feint::idm::review_of [dict get $keys -review] $arcs]
    }
    feint::idm::compare $kit $arcs $count $review
    set path [feint::idm::compare_report $kit $arcs]
    feint::idm::write_unseen $kit $arcs
    if {[dict exists $flags -histogram]} {
        feint::idm::histograms $kit $arcs
    }
    foreach arc $arcs {
        set result [dict get $feint::idm::compared [dict get $arc id]]
        if {![dict get $result pass]} {
            puts "miss: [dict get $arc id] [dict get $result summary]"
        }
    }
    return $path
}

feint::define_cmd_args "fe_draw_review" {-seed number -count number -out path -generator text [-arc name]}

proc fe_draw_review {args} {
    feint::parse_key_args fe_draw_review args keys {-arc -seed -count -out -generator} flags {}
    feint::check_argc_eq0 fe_draw_review $args
    set kit [feint::kit::require fe_draw_review]
    foreach key {-seed -count -out -generator} {
        if {![dict exists $keys $key]} {
            error "fe_draw_review: $key is required; usage: [feint::usage fe_draw_review]"
        }
    }
    set seed [dict get $keys -seed]
    set count [dict get $keys -count]
    set generator [string trim [dict get $keys -generator]]
    if {![string is integer -strict $seed] || $seed < 0} {
        error "fe_draw_review: -seed must be a non-negative integer, not '$seed'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "fe_draw_review: -count must be a positive integer, not '$count'"
    }
    if {$generator eq "" || [string first \n $generator] >= 0} {
        error "fe_draw_review: -generator must name the flow and command on one line"
    }
    set arcs [feint::idm::arcs_of $keys]
    set drawn [feint::idm::draw_review $kit $arcs $seed $count]
    set path [feint::write_file [dict get $keys -out] [feint::idm::review_lines $drawn $generator]]
    feint::progress "review points: $count an arc of [llength $arcs] arcs, seed $seed, in $path"
    return $path
}

###########################################################################
# Unseen points
###########################################################################

# Twelve points an arc: slews and loads strictly between template breakpoints,
# three in the last interval of each axis, and widths in three regions. Near
# widths are placed from a cancellation width bisected at the point itself,
# which the model never reads, and run at that bisection's step.
proc feint::idm::unseen_points {kit arc count} {
    variable templates
    variable polarities
    set template [dict get $templates [dict get $arc cell]]
    set slews [dict get $template slews]
    set loads [dict get $template loads]
    set last_slew [expr {[llength $slews] - 2}]
    set last_load [expr {[llength $loads] - 2}]
    set state [seed_of [dict get $arc id]]
    set regions {near middle long}

    set draws {}
    set bisections {}
    for {set index 0} {$index < $count} {incr index} {
        set slew_at [expr {$index % 4 == 0 ? $last_slew : int([draw state] * ($last_slew + 1))}]
        set load_at [expr {$index % 4 == 1 ? $last_load : int([draw state] * ($last_load + 1))}]
        set slew [inside $slews $slew_at [draw state]]
        set load [inside $loads $load_at [draw state]]
        set polarity [lindex $polarities [expr {$index % 2}]]
        lappend draws [list $slew $load $polarity]
        if {[lindex $regions [expr {$index % 3}]] eq "near"} {
            lappend bisections $index [near_bisection $arc $slew $load $polarity]
        }
    }

    # Wc of the other points from the template, or bisected at the point
    # where the template's Wc cannot be interpolated, because a node of it
    # failed
    set cancels [dict create]
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $bisections $index]} {
            lassign [lindex $draws $index] slew load polarity
            if {[catch {interpolated_cancel $arc $slew $load $polarity} cancel]} {
                dict set bisections $index [bisection_point [static_at $arc $slew $load] $slew $load $polarity]
            } else {
                dict set cancels $index $cancel
            }
        }
    }

    # A point whose bisection fails is not placed, and fails as a miss
    set failures [dict create]
    set names [dict map {index point} $bisections {format "%s unseen point %d" [dict get $arc id] $index}]
    dict for {index held} [bisect_at_points $kit $arc $bisections $names] {
        if {[dict exists $held failed]} {
            dict set failures $index [dict get $held failed]
        } else {
            dict set cancels $index [dict get $held cancel]
        }
    }

    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $draws $index] slew load polarity
        set region [lindex $regions [expr {$index % 3}]]
        set values [static_at $arc $slew $load]
        set first [lindex [edge_delays $arc $values $polarity] 0]
        if {[dict exists $failures $index]} {
            draw state
            lappend points [dict create slew $slew load $load polarity $polarity kind unseen region $region \
                failed [dict get $failures $index]]
            continue
        }
        set cancel [dict get $cancels $index]
        set near_low [expr {1.005 * $cancel}]
        set near_high [expr {1.095 * $cancel}]
        set long_low [expr {max(2.0 * $first, $near_high)}]
        switch $region {
            near   { set width [expr {$near_low + [draw state] * ($near_high - $near_low)}] }
            middle { set width [expr {$near_high + [draw state] * ($long_low - $near_high)}] }
            long   { set width [expr {$long_low * (1.0 + 1.5 * [draw state])}] }
        }
        set point [place_point $kit $arc [dict create slew $slew load $load width $width \
            polarity $polarity kind unseen region $region cancel $cancel]]
        if {$region eq "near"} {
            dict set point step [dict get $bisections $index step]
        }
        lappend points $point
    }
    return $points
}

# Window of a point whose width is set, for the arc's own points and the
# review points alike
proc feint::idm::place_point {kit arc point} {
    set values [static_at $arc [dict get $point slew] [dict get $point load]]
    dict set point bisected [expr {[dict get $point region] eq "near"}]
    dict set point first_delay [lindex [edge_delays $arc $values [dict get $point polarity]] 0]
    return [window $kit $values $point]
}

###########################################################################
# Review points
###########################################################################

# The arcs' own draw at another seed; the seed of the unseen points is put
# back even when a bisection fails
proc feint::idm::draw_review {kit arcs seed count} {
    variable unseen_seed
    set saved $unseen_seed
    set drawn [dict create]
    try {
        set unseen_seed $seed
        foreach arc $arcs {
            dict set drawn [dict get $arc id] [feint::runner::in_stage "unseen points" {unseen_points $kit $arc $count}]
        }
    } finally {
        set unseen_seed $saved
    }
    return $drawn
}

# Format: the title line, the generator line, then one line a point in
# draw order, 'point ARC INDEX POLARITY REGION SLEW LOAD WIDTH CANCEL' or
# 'unplaced ARC INDEX POLARITY REGION SLEW LOAD REASON', in seconds and farads
proc feint::idm::review_lines {drawn generator} {
    variable review_format
    set lines [list $review_format "# generated by: $generator"]
    dict for {id points} $drawn {
        set index 0
        foreach point $points {
            set head [format "%s %d %s %s %.10g %.10g" $id $index [dict get $point polarity] [dict get $point region] \
                [dict get $point slew] [dict get $point load]]
            if {[dict exists $point failed]} {
                lappend lines "unplaced $head [regsub -all {\s+} [string trim [dict get $point failed]] { }]"
            } else {
                lappend lines [format "point %s %.10g %.10g" $head [dict get $point width] [dict get $point cancel]]
            }
            incr index
        }
    }
    return $lines
}

proc feint::idm::positive_numbers {values} {
    foreach value $values {
        if {![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
            return 0
        }
    }
    return 1
}

# What is wrong with the words of a review line, empty when nothing is
proc feint::idm::review_fault {words} {
    lassign $words kind id index polarity region slew load width cancel
    switch -- $kind {
        point {
            if {[llength $words] != 9} {
                return "[llength $words] fields where a point has 9"
            }
            set numbers [list $slew $load $width $cancel]
        }
        unplaced {
            if {[llength $words] < 8} {
                return "[llength $words] fields where an unplaced point has 7 and its reason"
            }
            set numbers [list $slew $load]
        }
        default {
            return "neither a point nor an unplaced point"
        }
    }
    if {![string is integer -strict $index] || $index < 0} {
        return "index '$index' is not a count"
    }
    if {$polarity ni {high low}} {
        return "polarity '$polarity' is not high or low"
    }
    if {$region ni {near middle long}} {
        return "region '$region' is not near, middle or long"
    }
    if {![positive_numbers $numbers]} {
        return "a slew, load or width is not a positive number"
    }
    return ""
}

# Points of each arc of a review case, in the order of the file
proc feint::idm::read_review {path} {
    variable review_format
    set text [feint::read_file $path "review points"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne $review_format} {
        error "review points: $path does not start with '$review_format'"
    }
    if {![regexp {^# generated by: *\S} [lindex $lines 1]]} {
        error "review points: $path line 2 does not name the command that generated it in '# generated by: ...'"
    }
    set arcs [dict create]
    set indices [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set fault [review_fault $words]
        if {$fault ne ""} {
            error "review points: $path line $number is garbled, $fault: '$line'"
        }
        lassign $words kind id index polarity region slew load width cancel
        set index [scan $index %d]
        if {[dict exists $indices $id $index]} {
            error "review points: $path line $number repeats index $index of arc $id"
        }
        dict set indices $id $index 1
        set point [dict create slew $slew load $load polarity $polarity region $region index $index kind review]
        if {$kind eq "point"} {
            dict set point width $width
            dict set point cancel $cancel
        } else {
            dict set point failed [join [lrange $words 7 end]]
        }
        dict lappend arcs $id $point
    }
    if {[dict size $arcs] == 0} {
        error "review points: $path holds no point"
    }

    # A lost line leaves a gap in the draw order
    dict for {id points} $arcs {
        for {set index 0} {$index < [llength $points]} {incr index} {
            if {![dict exists $indices $id $index]} {
                error "review points: $path holds [llength $points] points of arc $id but not its index $index"
            }
        }
    }
    return $arcs
}

# Review points of the arcs compared; an arc that the case lacks cannot be judged
proc feint::idm::review_of {path arcs} {
    set case [read_review $path]
    set found [dict create]
    foreach arc $arcs {
        set id [dict get $arc id]
        if {![dict exists $case $id]} {
            error "fe_compare: the review case $path holds no point of arc $id"
        }
        dict set found $id [dict get $case $id]
    }
    feint::progress "compare: review points of [llength $arcs] arcs from $path"
    return $found
}

# The arc's own points, then its review points, so that both sets are
# placed, run and judged alike. A near review point's Wc is bisected at the
# point again, as an unseen near point's is, and the point runs at that
# bisection's step; its width stays as drawn.
proc feint::idm::with_review {kit arc points review} {
    set found [lmap point $points {dict set point set unseen}]
    set id [dict get $arc id]
    if {![dict exists $review $id]} {
        return $found
    }
    set own [dict get $review $id]
    set bisections [dict create]
    for {set index 0} {$index < [llength $own]} {incr index} {
        set point [lindex $own $index]
        if {![dict exists $point failed] && [dict get $point region] eq "near"} {
            dict set bisections $index [near_bisection $arc [dict get $point slew] [dict get $point load] \
                [dict get $point polarity]]
        }
    }
    set names [dict map {index point} $bisections {format "%s review point %s" $id [dict get [lindex $own $index] index]}]
    set held [bisect_at_points $kit $arc $bisections $names]
    for {set index 0} {$index < [llength $own]} {incr index} {
        set point [lindex $own $index]
        dict set point set review
        if {[dict exists $held $index]} {
            set point [dict merge $point [dict remove [dict get $held $index] step]]
        }
        if {![dict exists $point failed]} {
            set point [place_point $kit $arc $point]
            if {[dict exists $held $index]} {
                dict set point step [dict get $held $index step]
            }
        }
        lappend found $point
    }
    return $found
}

# Wc of points bisected at themselves, in one batch of the arc: by index,
# the cancellation width and the bisection's step, or the reason where the
# bisection fails. BISECTIONS and NAMES are by index.
proc feint::idm::bisect_at_points {kit arc bisections names} {
    variable resolution
    variable bisect_steps
    set found [dict create]
    if {[dict size $bisections] == 0} {
        return $found
    }
    set runs [lindex [feint::pulse::bisect_jobs $kit [list [list [dict get $arc cell] $arc [dict values $bisections]]] \
        -resolution $resolution -steps $bisect_steps] 0]
    if {[llength $runs] != [dict size $bisections]} {
        error "[dict get $arc id]: [dict size $bisections] bisections asked, [llength $runs] results came back"
    }
    foreach index [dict keys $bisections] result $runs {
        set result [dict merge [dict get $bisections $index] $result]
        if {[catch {held_width [dict get $names $index] bisected $result} cancel]} {
            dict set found $index [dict create failed $cancel]
        } else {
            dict set found $index [dict create cancel $cancel step [dict get $result step]]
        }
    }
    return $found
}

# Worst ratio over all and by region of the entries of one set, empty
# regions where the set has no entry
proc feint::idm::set_worst {entries name field} {
    set chosen [lmap entry $entries {expr {[dict get $entry set] eq $name ? $entry : [continue]}}]
    if {[llength $chosen] == 0} {
        return [dict create count 0 worst "" regions {}]
    }
    set found [region_worst $chosen $field]
    return [dict create count [llength $chosen] worst [dict get $found worst ratio] regions [dict get $found regions]]
}

# Bisection of a near point's own Wc as a node of the model's tolerance
# there is bisected. Where the model gives no tolerance, because a channel
# about the point failed, the point is bisected at its own step; the model
# cannot predict it anyway.
proc feint::idm::near_bisection {arc slew load polarity} {
    set values [static_at $arc $slew $load]
    if {[catch {node_tolerance [model_of $arc] $slew $load $polarity} tolerance]} {
        return [bisection_point $values $slew $load $polarity]
    }
    return [node_point $values $slew $load $polarity $tolerance]
}

###########################################################################
# Judging a point
###########################################################################

# Ratio of a prediction's error to the bound; an undecided point or a
# missing prediction is infinite
proc feint::idm::judge {entry predicted} {
    if {![dict get $entry decided] || $predicted eq ""} {
        return Inf
    }
    return [ratio $predicted [dict get $entry width_out]]
}

# Two successive runs agree when the finer moves the output by at most a
# tenth of its allowance
proc feint::idm::decided {coarse fine} {
    variable run_share
    return [expr {abs($coarse - $fine) <= $run_share * [allowed $fine]}]
}

# State of a near point's ladder from its output widths so far, coarsest
# first: decided when the last two agree, undecided when the eighth of the
# step has run without that, and more otherwise
proc feint::idm::ladder_state {widths} {
    variable ladder_steps
    if {[llength $widths] >= 2 && [decided [lindex $widths end-1] [lindex $widths end]]} {
        return decided
    }
    if {[llength $widths] >= [llength $ladder_steps]} {
        return undecided
    }
    return more
}

proc feint::idm::table_prediction {model entry} {
    return [table_width $model [dict get $entry slew] [dict get $entry load] [dict get $entry polarity] \
        [dict get $entry d1] [dict get $entry d2] [dict get $entry width_in]]
}

###########################################################################
# Comparison
###########################################################################

proc feint::idm::compare {kit arcs count {review {}}} {
    variable compared
    variable subsets
    set jobs {}
    set drawn [dict create]
    foreach arc $arcs {
        set points [feint::runner::in_stage "unseen points" {unseen_points $kit $arc $count}]
        set points [with_review $kit $arc $points $review]
        lappend jobs [list [dict get $arc cell] $arc [placed_points $points]]
        dict set drawn [dict get $arc id] $points
    }
    feint::progress "compare: [llength $jobs] arcs, $count unseen points each, near points at their Wc step and finer"
    set outputs [feint::runner::in_stage "unseen points" {unseen_runs $kit $jobs}]
    foreach job $jobs results $outputs {
        lassign $job cell arc runs
        set id [dict get $arc id]
        set model [model_of $arc]
        set entries [unseen_entries $arc $model [dict get $drawn $id] $results]

        set table [region_worst $entries table_ratio]
        set exp [region_worst $entries exp_ratio]
        set unrefined ""
        if {[dict exists $feint::idm::before $id]} {
            set unrefined [region_worst $entries before_ratio]
        }
        set delays [edge_check $arc]
        set faults [model_faults $model]
        set pass [expr {[verdict [dict get $table worst ratio] [dict get $delays ratio]] && [llength $faults] == 0}]

        # Subsets of the same samples, no new runs
        set by_count [dict create]
        dict for {size subset} $subsets {
            dict set by_count $size [model_regions [model_of_subset $arc $subset] $entries]
        }

        # Curve grids of each round of refinement, with the same Wc grids and runs
        set rounds {}
        foreach grid [curve_rounds $arc] {
            lappend rounds [list [llength [dict get $grid slews]] [llength [dict get $grid loads]] \
                [model_regions [model_of_curve $arc $grid] $entries]]
        }

        dict set compared $id [dict create entries $entries table $table exp $exp delays $delays rounds $rounds \
            pass $pass summary [miss_summary $table $delays $faults] faults $faults subsets $by_count \
            involution [involution_figures $arc $model] before $unrefined cost [feint::runner::cost $id]]
    }
}

# Points or entries that were placed, without those whose bisection failed
proc feint::idm::placed_points {points} {
    return [lmap point $points {expr {[dict exists $point failed] ? [continue] : $point}}]
}

# Runs of points as {cell arc points}. A near point runs at its own step and
# at half of it, then at a quarter and an eighth while two successive runs
# disagree. Its result is the finest run's, with runs as {step width} from
# the coarsest and whether it was decided. Other points run once. The
# measuring command is an argument, so that a test can stand in for ngspice.
proc feint::idm::unseen_runs {kit jobs {measure feint::pulse::measure_jobs}} {
    variable ladder_steps
    set runs [dict create]

    # Every point, and the near ones at half the step too, in one batch
    set asked {}
    for {set job_at 0} {$job_at < [llength $jobs]} {incr job_at} {
        set points [lindex $jobs $job_at 2]
        for {set at 0} {$at < [llength $points]} {incr at} {
            set near [expr {[dict get [lindex $points $at] region] eq "near"}]
            foreach fraction [lrange $ladder_steps 0 $near] {
                lappend asked [list $job_at $at $fraction]
            }
        }
    }

    # Then the near points whose last two runs disagree, a step finer a batch
    set round 2
    while {[llength $asked] > 0} {
        set batch {}
        set owners {}
        for {set job_at 0} {$job_at < [llength $jobs]} {incr job_at} {
            set job [lindex $jobs $job_at]
            set chosen {}
            foreach item $asked {
                lassign $item owner at fraction
                if {$owner == $job_at} {
                    set point [lindex $job 2 $at]
                    lappend chosen [dict replace $point step [expr {$fraction * [dict get $point step]}]]
                    lappend owners [list $job_at $at]
                }
            }
            if {[llength $chosen] > 0} {
                lappend batch [lreplace $job 2 2 $chosen]
            }
        }
        set results [concat {*}[{*}$measure $kit $batch]]
        set points [concat {*}[lmap job $batch {lindex $job 2}]]
        if {[llength $results] != [llength $points]} {
            error "unseen points: [llength $points] runs asked, [llength $results] results came back"
        }
        foreach owner $owners point $points result $results {
            if {![dict exists $result width_out] || ![string is double -strict [dict get $result width_out]]} {
                error "unseen points: the run at [feint::pulse::describe $point] gave no output width"
            }
            dict lappend runs $owner [list [dict get $point step] $result]
        }

        set asked {}
        if {$round < [llength $ladder_steps]} {
            dict for {owner done} $runs {
                if {[llength $done] > 1 && [ladder_state [lmap run $done {dict get [lindex $run 1] width_out}]] eq "more"} {
                    lappend asked [list {*}$owner [lindex $ladder_steps $round]]
                }
            }
        }
        incr round
    }

    set found {}
    for {set job_at 0} {$job_at < [llength $jobs]} {incr job_at} {
        set own {}
        for {set at 0} {$at < [llength [lindex $jobs $job_at 2]]} {incr at} {
            set done [dict get $runs [list $job_at $at]]
            set result [lindex $done end 1]
            if {[llength $done] > 1} {
                set widths [lmap run $done {dict get [lindex $run 1] width_out}]
                dict set result runs [lmap run $done width $widths {list [lindex $run 0] $width}]
                dict set result decided [expr {[ladder_state $widths] eq "decided"}]
            }
            lappend own $result
        }
        lappend found $own
    }
    return $found
}

# Entries of the unseen points with both channels' predictions. A near
# point's result holds its runs and whether they decided it.
proc feint::idm::unseen_entries {arc model points results} {
    set entries {}
    set result_at 0
    foreach point $points {
        # A point that could not be placed is a miss of both channels
        if {[dict exists $point failed]} {
            set entry [dict merge $point [dict create width_in "" width_out "" decided 0 table_predicted "" \
                table_reason "not placed, [dict get $point failed]" table_ratio Inf exp_predicted "" exp_ratio Inf]]
            if {[dict exists $feint::idm::before [dict get $arc id]]} {
                dict set entry before_ratio Inf
            }
            lappend entries $entry
            continue
        }
        set result [lindex $results $result_at]
        incr result_at
        set values [static_at $arc [dict get $point slew] [dict get $point load]]
        lassign [edge_delays $arc $values [dict get $point polarity]] d1 d2
        set entry [dict merge $point [dict create decided 1] $result [dict create d1 $d1 d2 $d2]]

        # Degradation channel
        if {[catch {table_prediction $model $entry} predicted]} {
            dict set entry table_reason $predicted
            set predicted ""
        }
        dict set entry table_predicted $predicted
        dict set entry table_ratio [judge $entry $predicted]

        # Same channel before refinement
        if {[dict exists $feint::idm::before [dict get $arc id]]} {
            if {[catch {table_prediction [dict get $feint::idm::before [dict get $arc id]] $entry} predicted]} {
                set predicted ""
            }
            dict set entry before_ratio [judge $entry $predicted]
        }

        # Exp-channel reference
        if {[catch {exp_width $arc [channel_at $arc [dict get $point slew] [dict get $point load]] \
                [dict get $point polarity] [dict get $entry width_in]} predicted]} {
            dict set entry exp_reason $predicted
            set predicted ""
        }
        dict set entry exp_predicted $predicted
        dict set entry exp_ratio [judge $entry $predicted]

        # Near points: steepness and the share of the error that Wc explains
        if {[dict get $point region] eq "near" && [dict get $entry table_predicted] ne ""} {
            set slew [dict get $point slew]
            set load [dict get $point load]
            set polarity [dict get $point polarity]
            set interpolated [model_cancel $model $slew $load $polarity]
            set own [table_width $model $slew $load $polarity $d1 $d2 [dict get $entry width_in] [dict get $point cancel]]
            dict set entry k [model_steepness $model $slew $load $polarity]
            dict set entry cancel_error [expr {$interpolated - [dict get $point cancel]}]
            dict set entry bilinear_error [expr {[model_cancel_bilinear $model $slew $load $polarity] - [dict get $point cancel]}]
            dict set entry share [wc_share [dict get $entry table_predicted] $own [dict get $entry width_out]]
        }
        lappend entries $entry
    }
    return $entries
}

# Share of the error that the interpolated Wc explains: the part of it that
# goes when the point's own bisected Wc is used instead
proc feint::idm::wc_share {predicted with_own simulated} {
    set error [expr {$predicted - $simulated}]
    if {$error == 0} {
        return 0.0
    }
    return [expr {($error - ($with_own - $simulated)) / $error}]
}

# Worst entry over all and by region of one ratio
proc feint::idm::region_worst {entries field} {
    set by_region [dict create]
    set all {}
    foreach entry $entries {
        set scored [dict merge $entry [dict create ratio [dict get $entry $field]]]
        dict lappend by_region [dict get $entry region] $scored
        lappend all $scored
    }
    set regions [dict create]
    foreach name {near middle long} {
        if {[dict exists $by_region $name]} {
            dict set regions $name [dict get [worst [dict get $by_region $name]] ratio]
        }
    }
    return [dict create worst [worst $all] regions $regions]
}

# Worst ratio by region of another model at the same unseen points; a
# point it cannot predict is infinitely wrong
proc feint::idm::model_regions {model entries} {
    set judged {}
    foreach entry $entries {
        if {[catch {table_prediction $model $entry} predicted]} {
            set predicted ""
        }
        lappend judged [dict merge $entry [dict create other_ratio [judge $entry $predicted]]]
    }
    return [dict get [region_worst $judged other_ratio] regions]
}

# Curve grids of an arc from the template through each round of growth
proc feint::idm::curve_rounds {arc} {
    variable history
    set id [dict get $arc id]
    if {[dict exists $history $id]} {
        return [dict get $history $id]
    }
    return [list [arc_grid $arc curve]]
}

# Model on an earlier curve grid: its nodes' channels from the same runs,
# with the arc's own Wc grids
proc feint::idm::model_of_curve {arc grid} {
    variable channels
    set own [dict get $channels [dict get $arc id]]
    set found [dict create]
    foreach point [grid_points $grid] {
        foreach polarity {high low} {
            set key [point_key {*}$point $polarity]
            dict set found $key [dict get $own $key]
        }
    }
    return [model [dict get $grid slews] [dict get $grid loads] $found [cancel_grids $arc]]
}

proc feint::idm::model_of_subset {arc subset} {
    set curve [arc_grid $arc curve]
    lassign [fit_table_arc $arc $subset] found
    return [model [dict get $curve slews] [dict get $curve loads] $found [cancel_grids $arc]]
}

# Channels and Wc nodes of a model that failed or were left undecided
proc feint::idm::model_faults {model} {
    set faults {}
    dict for {key channel} [dict get $model channels] {
        if {[dict get $channel status] ni {ok filled}} {
            lappend faults "channel $key: [dict get $channel reason]"
        }
    }
    dict for {polarity grid} [dict get $model cancels] {
        dict for {key node} [dict get $grid nodes] {
            if {[dict get $node status] ne "ok"} {
                lappend faults "Wc node $key: [dict get $node reason]"
            }
        }
    }
    return $faults
}

# Region of a point, and its index where it is a review point
proc feint::idm::point_place {entry} {
    if {[dict exists $entry set] && [dict get $entry set] eq "review"} {
        return "[dict get $entry region], review point [dict get $entry index]"
    }
    return [dict get $entry region]
}

proc feint::idm::miss_summary {table delays {faults {}}} {
    set worst [dict get $table worst]
    set predicted [dict get $worst table_predicted]
    if {[dict exists $worst failed]} {
        set summary [format "worst inf at slew %.4g ps, load %.4g fF, %s pulse (%s): not placed, %s" \
            [expr {[dict get $worst slew]*1e12}] [expr {[dict get $worst load]*1e15}] \
            [dict get $worst polarity] [point_place $worst] [dict get $worst failed]]
    } else {
        set summary [format "worst %.2f times the bound at slew %.4g ps, load %.4g fF, %s pulse of %.4g ps (%s): predicted %s, ngspice %.4g ps" \
            [dict get $worst ratio] [expr {[dict get $worst slew]*1e12}] [expr {[dict get $worst load]*1e15}] \
            [dict get $worst polarity] [expr {[dict get $worst width_in]*1e12}] [point_place $worst] \
            [expr {$predicted eq "" ? "nothing ([dict get $worst table_reason])" : [format "%.4g ps" [expr {$predicted*1e12}]]}] \
            [expr {[dict get $worst width_out]*1e12}]]
    }
    if {![dict get $worst decided] && ![dict exists $worst failed]} {
        append summary ", undecided: [join [lmap run [dict get $worst runs] {format "%.4g ps at a step of %.4g ps" \
            [expr {[lindex $run 1]*1e12}] [expr {[lindex $run 0]*1e12}]}] {, }]"
    }
    if {[llength $faults] > 0} {
        append summary "; [llength $faults] channels or Wc nodes failed or undecided, first [lindex $faults 0]"
    }
    if {[dict get $delays ratio] > 1.0} {
        append summary [format "; %s edge delay %.4g ps against %.4g ps in the static tables (%.2f times the bound) at slew %.4g ps, load %.4g fF" \
            [dict get $delays edge] [expr {[dict get $delays measured]*1e12}] [expr {[dict get $delays table]*1e12}] \
            [dict get $delays ratio] [expr {[dict get $delays slew]*1e12}] [expr {[dict get $delays load]*1e15}]]
    }
    return $summary
}

###########################################################################
# Edge delays of the widest samples
###########################################################################

# First- and second-edge delays of each template point's widest degradation
# sample (s = 2) against the arc's own static tables
proc feint::idm::edge_check {arc} {
    variable samples
    set id [dict get $arc id]
    if {![dict exists $samples $id 9]} {
        error "$id has no samples of -points 9; run fe_sample -points 9 first"
    }
    set entries {}
    dict for {key results} [dict get $samples $id 9] {
        set widest [lindex $results end]
        if {[dict exists $widest failed]} {
            continue
        }
        lappend entries {*}[edge_entries $arc $widest [static_at $arc [dict get $widest slew] [dict get $widest load]]]
    }
    if {[llength $entries] == 0} {
        error "$id has no widest sample to compare with its static tables"
    }
    set found [worst $entries]
    set liberty_worst 0.0
    foreach entry $entries {
        set group [liberty_at $arc [dict get $entry slew] [dict get $entry load]]
        set liberty_worst [expr {max($liberty_worst, [ratio [long_delay $group [dict get $entry edge]] [dict get $entry measured]])}]
    }
    dict set found liberty_worst $liberty_worst
    return $found
}

# Entries of one sample: an edge that never came is infinitely wrong
proc feint::idm::edge_entries {arc result values} {
    set first [first_edge $arc [dict get $result polarity]]
    set second [expr {$first eq "up" ? "down" : "up"}]
    set entries {}
    foreach edge [list $first $second] name {delay_first delay_second} {
        set table [long_delay $values $edge]
        set entry [dict create slew [dict get $result slew] load [dict get $result load] edge $edge \
            table $table measured "" ratio Inf]
        if {[dict exists $result $name]} {
            dict set entry measured [dict get $result $name]
            dict set entry ratio [ratio $table [dict get $result $name]]
        }
        lappend entries $entry
    }
    return $entries
}

# The Liberty group tables, slowest of the side states
proc feint::idm::liberty_at {arc slew load} {
    set results $feint::static::results
    dict for {name group} [dict get $results groups] {
        foreach member [dict get $group arcs] {
            if {[dict get $member id] eq [dict get $arc id]} {
                set values [dict create]
                foreach quantity {delay_rise delay_fall} {
                    dict set values $quantity [feint::table::interpolate [feint::static::table_of [dict get $results memo] \
                        [dict get $group arcs] $quantity [dict get $group slews] [dict get $group loads]] $slew $load]
                }
                return $values
            }
        }
    }
    error "arc [dict get $arc id] has no Liberty group"
}

###########################################################################
# Involution figures of the degradation channel
###########################################################################

# Second-edge delay of one polarity's channel at a template point, from
# its own Wc, empty outside its domain
proc feint::idm::channel_delay {model slew load polarity t} {
    set channel [corner_channel $model $slew $load $polarity]
    set d1 [dict get $channel d1]
    set d2 [dict get $channel d2]
    set width [table_width $model $slew $load $polarity $d1 $d2 [expr {$t + $d1}] [dict get $channel cancel]]
    if {$width <= 0} {
        return ""
    }
    return [expr {$width - $t}]
}

# Greatest |-δ↑(-δ↓(T)) - T| over T from the cancellation of the high
# pulse's channel to its widest sample, where the pair composes, and the
# slope product (s1 - 1)(s2 - 1) of the output width between Wc and 1.1 Wc.
# Template points without both channels are passed over; neither figure is a gate.
proc feint::idm::involution_figures {arc model} {
    set residual ""
    set composed 0
    set products {}
    foreach pair [curve_points $arc] {
        lassign $pair slew load
        set ready 1
        foreach polarity {high low} {
            if {[dict get $model channels [point_key $slew $load $polarity] status] ne "ok"} {
                set ready 0
            }
        }
        if {!$ready} {
            continue
        }

        # Slope product
        set product 1.0
        foreach polarity {high low} {
            set channel [corner_channel $model $slew $load $polarity]
            set cancel [dict get $channel cancel]
            set width [table_width $model $slew $load $polarity [dict get $channel d1] [dict get $channel d2] \
                [expr {1.1 * $cancel}] $cancel]
            set product [expr {$product * ($width / (0.1 * $cancel) - 1.0)}]
        }
        lappend products $product

        # Residual where -δ↓(T) lies in the other channel's domain
        set high [corner_channel $model $slew $load high]
        set t_low [expr {[dict get $high cancel] - [dict get $high d1]}]
        set t_high [expr {$t_low + 4.0 * [dict get $high scale]}]
        foreach fraction {0.001 0.003 0.01 0.03 0.1 0.3 0.6 1.0} {
            set t [expr {$t_low + $fraction * ($t_high - $t_low)}]
            set back [channel_delay $model $slew $load high $t]
            if {$back eq ""} {
                continue
            }
            set there [channel_delay $model $slew $load low [expr {-$back}]]
            if {$there eq ""} {
                continue
            }
            incr composed
            set distance [expr {abs(-$there - $t)}]
            if {$residual eq "" || $distance > $residual} {
                set residual $distance
            }
        }
    }
    return [dict create residual $residual composed $composed products $products]
}

###########################################################################
# Unseen file for the pulse row
###########################################################################

# Format: a title line, then per arc 'arc ID EDGE_RATIO FAULTS', FAULTS the
# count of its failed channels, failed or undecided Wc nodes and unseen or
# review points that could not be placed, and the 'unseen SLEW LOAD POLARITY
# REGION WIDTH D1 D2 WIDTH_OUT DECIDED SET' lines of its placed points, in
# seconds, SET unseen for the arc's own points and review for the case's
proc feint::idm::write_unseen {kit arcs} {
    variable unseen_format
    variable compared
    set lines [list "$unseen_format: [dict get $kit corner], written by fe_compare"]
    foreach arc $arcs {
        set id [dict get $arc id]
        set result [dict get $compared $id]
        set entries [dict get $result entries]
        set placed [placed_points $entries]
        set unplaced [expr {[llength $entries] - [llength $placed]}]
        lappend lines [format "arc %s %s %d" $id [dict get $result delays ratio] [expr {[llength [dict get $result faults]] + $unplaced}]]
        foreach entry $placed {
            lappend lines [format "unseen %.9e %.9e %s %s %.9e %.9e %.9e %.9e %d %s" \
                [dict get $entry slew] [dict get $entry load] [dict get $entry polarity] [dict get $entry region] \
                [dict get $entry width_in] [dict get $entry d1] [dict get $entry d2] [dict get $entry width_out] \
                [dict get $entry decided] [dict get $entry set]]
        }
    }
    set path [file join $feint::build reports unseen_[dict get $kit corner].txt]
    feint::write_file $path $lines
    return $path
}

###########################################################################
# Reports
###########################################################################

proc feint::idm::ratio_text {value} {
    if {$value eq ""} {
        return -
    }
    if {$value eq "Inf"} {
        return inf
    }
    return [format %.2f $value]
}

proc feint::idm::region_cells {worst} {
    set cells {}
    foreach name {near middle long} {
        lappend cells [ratio_text [expr {[dict exists $worst regions $name] ? [dict get $worst regions $name] : ""}]]
    }
    return $cells
}

# Count and worst ratios of the degradation channel at each set of points
proc feint::idm::set_row {id entries} {
    set cells {}
    foreach name {unseen review} {
        set found [set_worst $entries $name table_ratio]
        lappend cells [dict get $found count] [ratio_text [dict get $found worst]] {*}[region_cells $found]
    }
    return [format "%-22s %6d %7s %7s %7s %7s   %6d %7s %7s %7s %7s" $id {*}$cells]
}

# Core minutes, transients and decks of each arc's pulse method by step of
# the method, from the costs that the runner kept by arc and step
proc feint::idm::step_tables {arcs compared} {
    set lines {}
    set steps {template "curve nodes" "curve probes" "curve samples" "Wc nodes" "half step" "exp samples" "unseen points" other}
    set heads {template "curve nd" "curve pr" "curve sm" "Wc nodes" "half st" "exp sm" unseen other}
    lappend lines "" "Core minutes by step: template bisections and samples, curve nodes bisected to their tolerance," \
        "curve probes at cell centres and edges, curve samples at new nodes, Wc grid nodes and centres, the runs" \
        "at half the step and finer, exp-channel samples, unseen points, and decks of no named step" \
        [format "%-22s%s" arc [join [lmap head $heads {format %9s $head}] ""]]
    foreach arc $arcs {
        set id [dict get $arc id]
        set stages [dict get $compared $id cost stages]
        set row [format "%-22s" $id]
        foreach step $steps {
            append row [format %9.1f [expr {[dict exists $stages $step seconds] ? [dict get $stages $step seconds] / 60.0 : 0.0}]]
        }
        lappend lines $row
    }
    foreach {field title} {transients "Transients by step, the same steps" decks \
            "Decks by step, the same steps; each loads the device models once"} {
        lappend lines "" $title [format "%-22s%s" arc [join [lmap head $heads {format %9s $head}] ""]]
        foreach arc $arcs {
            set id [dict get $arc id]
            set stages [dict get $compared $id cost stages]
            set row [format "%-22s" $id]
            foreach step $steps {
                append row [format %9d [expr {[dict exists $stages $step $field] ? int([dict get $stages $step $field]) : 0}]]
            }
            lappend lines $row
        }
    }

    return $lines
}

proc feint::idm::compare_report {kit arcs} {
    variable compared
    variable subsets
    set corner [dict get $kit corner]
    set lines [list "FEINT pulse channels against ngspice at $corner, output pulse width at unseen points" "" \
        "Ratios are error over the bound of 5 % or 2 ps. Near is below 1.1 times the cancellation width," \
        "middle up to twice the first-edge delay, long beyond. An arc passes when its degradation channel" \
        "holds at every unseen point and every review point of the case file, and the edge delays of its widest" \
        "samples hold against its static tables." \
        "The residual is the greatest |-δ↑(-δ↓(T)) - T| at the template points, none where -δ↓(T) never" \
        "reaches the domain of δ↑." "" \
        [format "%-22s %-4s %7s %7s %7s %7s   %7s %7s %7s %7s %7s %9s %9s" arc pass table near middle long \
            exp near middle long edges liberty residual]]
    set misses {}
    foreach arc $arcs {
        set id [dict get $arc id]
        set result [dict get $compared $id]
        set residual [dict get $result involution residual]
        lappend lines [format "%-22s %-4s %7s %7s %7s %7s   %7s %7s %7s %7s %7s %9s %9s" $id \
            [expr {[dict get $result pass] ? "yes" : "no"}] \
            [ratio_text [dict get $result table worst ratio]] {*}[region_cells [dict get $result table]] \
            [ratio_text [dict get $result exp worst ratio]] {*}[region_cells [dict get $result exp]] \
            [ratio_text [dict get $result delays ratio]] [ratio_text [dict get $result delays liberty_worst]] \
            [expr {$residual eq "" ? "none" : [format "%.3g ps" [expr {$residual*1e12}]]}]]
        if {![dict get $result pass]} {
            lappend misses [list $id [dict get $result summary]]
        }
    }

    lappend lines "" "Points by set: count and worst ratio of the degradation channel over all and near, middle and long," \
        "at the arc's own unseen points and at the review points of the case file, none without a case" \
        [format "%-22s %6s %7s %7s %7s %7s   %6s %7s %7s %7s %7s" arc unseen worst near middle long review worst near middle long]
    foreach arc $arcs {
        lappend lines [set_row [dict get $arc id] [dict get $compared [dict get $arc id] entries]]
    }

    lappend lines "" "Grids and cost: breakpoints of the curve grid and of the Wc grids of high and low pulses, the near" \
        "region's worst ratio on the 5 by 5 template and refined, and the pulse method's transients and core time" \
        [format "%-22s %7s %7s %7s %9s %9s %11s %10s" arc curve high low "near 5x5" refined transients "core min"]
    foreach arc $arcs {
        set id [dict get $arc id]
        set result [dict get $compared $id]
        set sizes {}
        foreach which {curve high low} {
            set grid [arc_grid $arc $which]
            lappend sizes "[llength [dict get $grid slews]]x[llength [dict get $grid loads]]"
        }
        set before [dict get $result before]
        set cost [dict get $result cost]
        lappend lines [format "%-22s %7s %7s %7s %9s %9s %11d %10.1f" $id {*}$sizes \
            [expr {$before eq "" ? "-" : [lindex [region_cells $before] 0]}] [lindex [region_cells [dict get $result table]] 0] \
            [expr {int([dict get $cost transients])}] [expr {[dict get $cost seconds] / 60.0}]]
    }

    lappend lines {*}[step_tables $arcs $compared]

    lappend lines "" "Slope product (s1 - 1)(s2 - 1) between Wc and 1.1 Wc at the template points, 1 for an involution"
    foreach arc $arcs {
        set products [dict get $compared [dict get $arc id] involution products]
        lappend lines [format "%-22s %s" [dict get $arc id] [expr {[llength $products] ? \
            [format "%.3g to %.3g" [tcl::mathfunc::min {*}$products] [tcl::mathfunc::max {*}$products]] : "-"}]]
    }

    lappend lines "" "Degradation channel by samples read, worst ratio near, middle and long (same runs)"
    foreach arc $arcs {
        set row [format "%-22s" [dict get $arc id]]
        dict for {size regions} [dict get $compared [dict get $arc id] subsets] {
            append row [format "  %d: %s" $size [join [region_cells [dict create regions $regions]] " "]]
        }
        lappend lines $row
    }

    lappend lines "" "Curve grid by round: breakpoints kept and worst ratio near, middle and long with the same Wc grids (same runs)"
    foreach arc $arcs {
        set row [format "%-22s" [dict get $arc id]]
        foreach round [dict get $compared [dict get $arc id] rounds] {
            lassign $round slews loads regions
            append row [format "  %dx%d: %s" $slews $loads [join [region_cells [dict create regions $regions]] " "]]
        }
        lappend lines $row
    }

    lappend lines "" "Near points: onset steepness k, Wc interpolated less Wc bisected at the point by the cubic and, at the same nodes, bilinearly, share of the error that the cubic's explains"
    foreach arc $arcs {
        foreach entry [dict get $compared [dict get $arc id] entries] {
            if {[dict get $entry region] ne "near" || ![dict exists $entry k]} {
                continue
            }
            set k [dict get $entry k]
            lappend lines [format "%-22s %-6s %-4s slew %8.4g ps load %8.4g fF Wc %9.4g ps  k %6s  Wc error %8.3f ps  bilinear %8.3f ps  share %6.2f  ratio %s" \
                [dict get $arc id] [dict get $entry set] [dict get $entry polarity] [expr {[dict get $entry slew]*1e12}] [expr {[dict get $entry load]*1e15}] \
                [expr {[dict get $entry cancel]*1e12}] [expr {$k eq "" ? "-" : [format %.3g [expr {$k*1e6}]]}] \
                [expr {[dict get $entry cancel_error]*1e12}] [expr {[dict get $entry bilinear_error]*1e12}] \
                [dict get $entry share] [ratio_text [dict get $entry table_ratio]]]
        }
    }

    lappend lines {*}[near_run_lines $arcs]

    lappend lines "" "Unseen points (widths in ps; k in ps per square-root ps)"
    foreach arc $arcs {
        foreach entry [dict get $compared [dict get $arc id] entries] {
            if {[dict exists $entry failed]} {
                lappend lines [format "%-22s %-6s %-4s %-6s slew %8.4g ps load %8.4g fF not placed, %s" \
                    [dict get $arc id] [dict get $entry set] [dict get $entry polarity] [dict get $entry region] \
                    [expr {[dict get $entry slew]*1e12}] [expr {[dict get $entry load]*1e15}] [dict get $entry failed]]
                continue
            }
            set table [dict get $entry table_predicted]
            set exp [dict get $entry exp_predicted]
            lappend lines [format "%-22s %-6s %-4s %-6s slew %8.4g ps load %8.4g fF width %9.4g ps  ngspice %9.4g%s  table %9s %6s  exp %9s %6s" \
                [dict get $arc id] [dict get $entry set] [dict get $entry polarity] [dict get $entry region] \
                [expr {[dict get $entry slew]*1e12}] [expr {[dict get $entry load]*1e15}] \
                [expr {[dict get $entry width_in]*1e12}] [expr {[dict get $entry width_out]*1e12}] \
                [expr {[dict get $entry decided] ? "" : " undecided"}] \
                [expr {$table eq "" ? "none" : [format %.4g [expr {$table*1e12}]]}] [ratio_text [dict get $entry table_ratio]] \
                [expr {$exp eq "" ? "none" : [format %.4g [expr {$exp*1e12}]]}] [ratio_text [dict get $entry exp_ratio]]]
        }
    }
    set path [file join $feint::build reports compare_$corner.txt]
    feint::write_file $path $lines

    # Misses keyed as on the pending list
    set rows [list "# arcs whose degradation channel misses the bound, with the measured error"]
    foreach miss $misses {
        lassign $miss id summary
        lappend rows "pulse:$id  $summary"
    }
    feint::write_file [file join $feint::build reports misses_pulse_$corner.txt] $rows
    return $path
}

# Runs of each near point from the step of its Wc bisection down, the
# finest judged
proc feint::idm::near_run_lines {arcs} {
    variable compared
    set lines [list "" "Near points by step: output width at the step of the point's Wc bisection and at each finer step," \
        "coarsest first; the finest is judged, and a point whose runs never agree twice in a row within a" \
        "tenth of the allowance is undecided (widths and steps in ps)"]
    set count 0
    foreach arc $arcs {
        foreach entry [dict get $compared [dict get $arc id] entries] {
            if {[dict get $entry region] ne "near" || ![dict exists $entry runs]} {
                continue
            }
            lappend lines [format "%-22s %-4s slew %8.4g ps load %8.4g fF  %s%s" [dict get $arc id] [dict get $entry polarity] \
                [expr {[dict get $entry slew]*1e12}] [expr {[dict get $entry load]*1e15}] \
                [join [lmap run [dict get $entry runs] {format "%.3f at %.4f" [expr {[lindex $run 1]*1e12}] \
                    [expr {[lindex $run 0]*1e12}]}] ", "] [expr {[dict get $entry decided] ? "" : "  undecided"}]]
            incr count
        }
    }
    if {$count == 0} {
        lappend lines none
    }
    return $lines
}

# One histogram of error ratios a channel and arc
proc feint::idm::histograms {kit arcs} {
    variable compared
    if {[auto_execok gnuplot] eq ""} {
        error "fe_compare: gnuplot is not on PATH, so no histogram can be drawn"
    }
    set folder [file join $feint::build reports histograms]
    file mkdir $folder
    foreach arc $arcs {
        set id [dict get $arc id]
        foreach channel_name {table exp} title {"degradation channel" "exp-channel"} {
            set name [file_name $id]_$channel_name
            set data [file join $folder $name.dat]
            set channel [open $data w]
            foreach entry [dict get $compared $id entries] {
                set ratio [dict get $entry ${channel_name}_ratio]
                puts $channel [expr {$ratio eq "Inf" ? 1e3 : max($ratio, 1e-3)}]
            }
            close $channel
            set script [file join $folder $name.gp]
            set channel [open $script w]
            puts $channel [join [list \
                "set terminal png size 640,400" \
                "set output '[file join $folder $name.png]'" \
                "set title '$id, $title: predicted against ngspice output width'" \
                "set xlabel 'log10 of error over the bound'" \
                "set ylabel 'unseen points'" \
                "set style fill solid 0.5" \
                "set arrow from 0, graph 0 to 0, graph 1 nohead dt 2" \
                "bin(x) = 0.25 * floor(log10(x) / 0.25)" \
                "plot '$data' using (bin(\$1)):(1) smooth frequency with boxes notitle"] \n]
            close $channel
            # gnuplot warns on stderr about a histogram of one bin; its exit status decides
            exec -ignorestderr gnuplot $script
            if {![file exists [file join $folder $name.png]]} {
                error "fe_compare: gnuplot wrote no histogram for $id"
            }
        }
    }
    return $folder
}

###########################################################################
# Pulse row
###########################################################################

proc feint::idm::read_unseen {path} {
    variable unseen_format
    set text [feint::read_file $path "unseen points"]
    set lines [split [string trimright $text \n] \n]
    if {![string match "$unseen_format:*" [lindex $lines 0]]} {
        error "unseen points: $path does not start with '$unseen_format'"
    }
    set arcs [dict create]
    set id ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set garbled "unseen points: $path line $number is garbled: '$line'"
        switch [lindex $words 0] {
            arc {
                if {[llength $words] != 4 || ([lindex $words 2] ne "Inf" && ![string is double -strict [lindex $words 2]])
                        || ![string is integer -strict [lindex $words 3]] || [lindex $words 3] < 0} {
                    error $garbled
                }
                set id [lindex $words 1]
                if {[dict exists $arcs $id]} {
                    error "unseen points: $path line $number repeats arc $id"
                }
                dict set arcs $id [dict create edge_ratio [lindex $words 2] faults [lindex $words 3] entries {}]
            }
            unseen {
                if {$id eq "" || [llength $words] != 11} {
                    error $garbled
                }
                lassign [lrange $words 1 end] slew load polarity region width_in d1 d2 width_out decided set
                if {$polarity ni {high low} || $region ni {near middle long} || $decided ni {0 1} || $set ni {unseen review}
                        || ![all_numbers [list $slew $load $width_in $d1 $d2 $width_out]]} {
                    error $garbled
                }
                dict with arcs $id {
                    lappend entries [dict create slew $slew load $load polarity $polarity region $region \
                        width_in $width_in d1 $d1 d2 $d2 width_out $width_out decided $decided set $set]
                }
            }
            default {
                error $garbled
            }
        }
    }
    if {[dict size $arcs] == 0} {
        error "unseen points: $path holds no arc"
    }
    return $arcs
}

# Worst ratio over the unseen and review points and worst edge ratio over
# the arcs of the run that do not stand on the pending list, predicted
# afresh from their channel files
proc feint::idm::row {unseen_path channel_folder pending_path} {
    set listed {}
    foreach row [feint::pending::read $pending_path] {
        if {[string match pulse:* [lindex $row 0]]} {
            lappend listed [string range [lindex $row 0] 6 end]
        }
    }
    set judged {}
    set unseen {}
    set edges {}
    set counts [dict create unseen 0 review 0]
    dict for {id arc} [read_unseen $unseen_path] {
        if {$id in $listed} {
            continue
        }
        set model [read_channels [file join $channel_folder [file_name $id].txt]]
        set review_count 0
        foreach entry [dict get $arc entries] {
            if {[catch {table_prediction $model $entry} predicted]} {
                error "$id: no prediction at [feint::pulse::describe $entry]: $predicted"
            }
            lappend unseen [dict merge $entry [dict create id $id ratio [judge $entry $predicted] predicted $predicted]]
            dict incr counts [dict get $entry set]
            incr review_count [expr {[dict get $entry set] eq "review"}]
        }
        if {$review_count == 0} {
            error "$id: no review point was judged, so the run did not read the review case"
        }
        if {[dict get $arc faults] > 0} {
            error "$id: [dict get $arc faults] channels or Wc nodes failed or are undecided, so the arc cannot pass"
        }
        lappend edges [dict create id $id ratio [dict get $arc edge_ratio]]
        lappend judged $id
    }
    if {[llength $judged] == 0} {
        error "every arc of the run stands on the pending list, so no arc is left to judge"
    }
    return [dict create arcs $judged unseen [worst $unseen] edges [worst $edges] counts $counts]
}
