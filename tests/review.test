###########################################################################
# review.test: review points and fixed cases judged with unseen points
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

###########################################################################
# Synthetic arc
###########################################################################

set arc {id inv_1:A->Y cell sky130_fd_sc_hd__inv_1 sense negative_unate}
set other_arc {id nand2_1:A->Y cell sky130_fd_sc_hd__nand2_1 sense negative_unate}
set template_slews {10e-12 50e-12 200e-12}
set template_loads {1e-15 5e-15 20e-15}
set kit [dict create pdk sky130A corner tt header [dict create slew_lower_threshold_pct_rise 20.0 \
    slew_upper_threshold_pct_rise 80.0 slew_derate_from_library 1.0]]
set case_path [file join $cases_dir review_points.txt]

# Wc in ps with slew in ps and load in fF, bilinear, low pulses 5 ps wider
proc surface_wc {slew load polarity} {
    set s [expr {$slew * 1e12}]
    set l [expr {$load * 1e15}]
    set width [expr {60.0 + 0.3 * $s + 2.0 * $l + 0.01 * $s * $l}]
    if {$polarity eq "low"} {
        set width [expr {$width + 5.0}]
    }
    return [expr {$width * 1e-12}]
}

set held_names {
    feint::kit feint::cells feint::build feint::idm::templates feint::idm::channels feint::idm::cancel
    feint::idm::grids feint::idm::filled feint::idm::history feint::idm::before feint::idm::compared feint::idm::splits
    feint::idm::subsets feint::idm::unseen_seed feint::idm::checked feint::idm::probes
}

# Flat static tables, template nodes on the surface, one channel everywhere
proc hold_arc {} {
    foreach name $::held_names {
        set ::held($name) [set $name]
    }
    set feint::kit $::kit
    set feint::cells [dict create sky130_fd_sc_hd__inv_1 [dict create arcs [list $::arc]] \
        sky130_fd_sc_hd__nand2_1 [dict create arcs [list $::other_arc]]]
    set feint::build [scratch_dir review]
    set feint::idm::templates [dict create sky130_fd_sc_hd__inv_1 \
        [dict create name test slews $::template_slews loads $::template_loads]]
    foreach name {channels cancel grids filled history before compared subsets splits checked probes} {
        set feint::idm::$name [dict create]
    }
    set tables [dict create]
    foreach {quantity value} {delay_rise 100e-12 delay_fall 70e-12 transition_rise 20e-12 transition_fall 20e-12} {
        dict set tables $quantity [dict create index_1 $::template_slews index_2 $::template_loads \
            values [lrepeat 3 [lrepeat 3 $value]]]
    }
    set feint::idm::static_cache(inv_1:A->Y) $tables
    foreach slew $::template_slews {
        foreach load $::template_loads {
            foreach polarity {high low} {
                set key [feint::idm::point_key $slew $load $polarity]
                set width [surface_wc $slew $load $polarity]
                dict set feint::idm::cancel inv_1:A->Y $key [dict create bracket_ok 1 low_crosses 0 high_crosses 1 \
                    low [expr {$width - 0.04e-12}] high [expr {$width + 0.04e-12}] width $width]
                dict set feint::idm::channels inv_1:A->Y $key [dict create status ok cancel $width \
                    d1 70e-12 d2 100e-12 scale 100e-12 k 20e-6 pairs {{0.0 -1.0} {0.5 -0.4} {1.0 -0.1} {2.0 0.0}}]
            }
        }
    }
}

proc release_arc {} {
    foreach name $::held_names {
        set $name $::held($name)
    }
    unset -nocomplain feint::idm::static_cache(inv_1:A->Y)
}

# Stand-ins for ngspice, each held for one case
proc stand_in {name body} {
    rename $name ::held_[namespace tail $name]
    proc $name {args} $body
}

proc put_back {name} {
    rename $name {}
    rename ::held_[namespace tail $name] $name
}

# Bisections at the surface's Wc; for high pulses the bracket never
# crosses when asked to fail
proc surface_bisections {fail_high jobs} {
    set found {}
    foreach job $jobs {
        set results {}
        foreach point [lindex $job 2] {
            if {$fail_high && [dict get $point polarity] eq "high"} {
                lappend results [dict create bracket_ok 0 low_crosses 0 high_crosses 0 \
                    low 10e-12 high 2627e-12 width 0 steps 0]
                continue
            }
            set width [surface_wc [dict get $point slew] [dict get $point load] [dict get $point polarity]]
            lappend results [dict create bracket_ok 1 low_crosses 0 high_crosses 1 low $width high $width width $width steps 4]
        }
        lappend found $results
    }
    return $found
}

# Pulse runs whose output lies RATIO bounds below the model's prediction,
# by the set of the point; the kind and set of every run are kept
proc set_runs {ratios jobs} {
    set found {}
    set ::runs {}
    foreach job $jobs {
        lassign $job cell arc points
        set model [feint::idm::model_of $arc]
        set results {}
        foreach point $points {
            lappend ::runs [list [dict get $point set] [dict get $point kind]]
            lassign [feint::idm::edge_delays $arc [feint::idm::static_at $arc [dict get $point slew] [dict get $point load]] \
                [dict get $point polarity]] d1 d2
            set predicted [feint::idm::table_width $model [dict get $point slew] [dict get $point load] \
                [dict get $point polarity] $d1 $d2 [dict get $point width]]
            set factor [expr {1.0 + 0.05 * [dict get $ratios [dict get $point set]]}]
            lappend results [dict create width_in [dict get $point width] width_out [expr {$predicted / $factor}]]
        }
        lappend found $results
    }
    return $found
}

# Runs of set_runs with each near point of a set that SHIFTS holds moved by
# its allowances, by the fraction of its Wc bisection's step that it runs at
proc ladder_runs {ratios shifts jobs} {
    set found {}
    foreach job $jobs results [set_runs $ratios $jobs] {
        set arc [lindex $job 1]
        lappend found [lmap point [lindex $job 2] result $results {
            if {[dict get $point region] eq "near" && [dict exists $shifts [dict get $point set]]} {
                set own [feint::idm::near_bisection $arc [dict get $point slew] [dict get $point load] [dict get $point polarity]]
                set fraction [format %.3g [expr {[dict get $point step] / [dict get $own step]}]]
                set width [dict get $result width_out]
                dict set result width_out [expr {$width + [dict get $shifts [dict get $point set] $fraction] * [feint::idm::allowed $width]}]
            }
            set result
        }]
    }
    return $found
}

proc hold_compare {} {
    hold_arc
    stand_in feint::pulse::bisect_jobs {surface_bisections 0 [lindex $args 1]}
    stand_in feint::pulse::measure_jobs {set_runs $::ratios [lindex $args 1]}
    stand_in feint::idm::edge_check {dict create ratio 0.1 liberty_worst 0.1}
}

proc release_compare {} {
    put_back feint::idm::edge_check
    put_back feint::pulse::measure_jobs
    put_back feint::pulse::bisect_jobs
    release_arc
}

# Pass, worst ratio and its set, and each set's worst, from fe_compare on
# six unseen points and the case's four review points
proc compare_with {unseen review} {
    set ::ratios [dict create unseen $unseen review $review]
    fe_compare -arc inv_1:A->Y -spice -unseen 6 -review $::case_path
    set result [dict get $feint::idm::compared inv_1:A->Y]
    set entries [dict get $result entries]
    list [dict get $result pass] [format %.2f [dict get $result table worst ratio]] [dict get $result table worst set] \
        [format %.2f [dict get [feint::idm::set_worst $entries unseen table_ratio] worst]] \
        [format %.2f [dict get [feint::idm::set_worst $entries review table_ratio] worst]]
}

###########################################################################
# Draw and case file
###########################################################################

test review-draw-round-trip {the case file written by fe_draw_review reads back as the project's draw at its seed, in draw order, and the seed of the unseen points is put back} -setup {
    hold_arc
    stand_in feint::pulse::bisect_jobs {surface_bisections 0 [lindex $args 1]}
} -body {
    set path [fe_draw_review -arc inv_1:A->Y -seed 20261221 -count 6 -out [file join $feint::build case.txt] \
        -generator "review.test, fe_draw_review -seed 20261221 -count 6"]
    set lines [split [string trim [feint::read_file $path case]] \n]
    set read [dict get [feint::idm::read_review $path] inv_1:A->Y]
    set seed_after $feint::idm::unseen_seed
    set feint::idm::unseen_seed 20261221
    set drawn [feint::idm::unseen_points $::kit $::arc 6]
    set feint::idm::unseen_seed $seed_after
    set wrong {}
    foreach point $read expected $drawn index {0 1 2 3 4 5} {
        foreach name {slew load width cancel} {
            if {abs([dict get $point $name] / [dict get $expected $name] - 1.0) > 1e-9} {
                lappend wrong "$index $name"
            }
        }
        foreach name {polarity region} {
            if {[dict get $point $name] ne [dict get $expected $name]} {
                lappend wrong "$index $name"
            }
        }
        if {[dict get $point index] != $index || [dict get $point kind] ne "review"} {
            lappend wrong "$index index"
        }
    }
    list [lrange $lines 0 1] [llength $lines] $wrong [expr {$seed_after == $::held(feint::idm::unseen_seed)}] \
        [string match "point inv_1:A->Y 0 high near *" [lindex $lines 2]]
} -cleanup {
    put_back feint::pulse::bisect_jobs
    release_arc
} -result {{{# feint review points, format 1} {# generated by: review.test, fe_draw_review -seed 20261221 -count 6}} 8 {} 1 1}

test review-draw-seed-changes-points {another seed draws other slews than the unseen points' own} -setup {
    hold_arc
    stand_in feint::pulse::bisect_jobs {surface_bisections 0 [lindex $args 1]}
} -body {
    set review [dict get [feint::idm::draw_review $::kit [list $::arc] 20261221 3] inv_1:A->Y]
    set own [feint::idm::unseen_points $::kit $::arc 3]
    expr {[lmap point $review {dict get $point slew}] ne [lmap point $own {dict get $point slew}]}
} -cleanup {
    put_back feint::pulse::bisect_jobs
    release_arc
} -result 1

test review-draw-unplaced-kept {near points of high pulses, whose bisections fail, are written as unplaced with their reason and read back as failed} -setup {
    hold_arc
    stand_in feint::pulse::bisect_jobs {surface_bisections 1 [lindex $args 1]}
} -body {
    set path [fe_draw_review -arc inv_1:A->Y -seed 7 -count 12 -out [file join $feint::build case.txt] -generator "review.test"]
    set lines [lrange [split [string trim [feint::read_file $path case]] \n] 2 end]
    set unplaced [lmap line [lsearch -all -inline -glob $lines "unplaced *"] {lrange $line 0 4}]
    set read [dict get [feint::idm::read_review $path] inv_1:A->Y]
    set failed [lmap point $read {expr {[dict exists $point failed] ? [dict get $point failed] : [continue]}}]
    list [llength $lines] $unplaced [llength $failed] \
        [string match "inv_1:A->Y unseen point 6 at *: a pulse of 2627 ps never crosses, so the bracket failed" [lindex $failed 1]]
} -cleanup {
    put_back feint::pulse::bisect_jobs
    release_arc
} -result {12 {{unplaced inv_1:A->Y 0 high near} {unplaced inv_1:A->Y 6 high near}} 2 1}

test review-draw-seed-restored-on-error {a draw that fails puts the seed of the unseen points back} -setup {
    hold_arc
    stand_in feint::pulse::bisect_jobs {error "ngspice failed"}
} -body {
    set code [catch {fe_draw_review -arc inv_1:A->Y -seed 7 -count 3 -out [file join $feint::build case.txt] -generator "review.test"} message]
    list $code $message [expr {$feint::idm::unseen_seed == $::held(feint::idm::unseen_seed)}] \
        [file exists [file join $feint::build case.txt]]
} -cleanup {
    put_back feint::pulse::bisect_jobs
    release_arc
} -result {1 {ngspice failed} 1 0}

test review-draw-generator-required {fe_draw_review without a generator fails before drawing} -setup hold_arc -body {
    fe_draw_review -seed 7 -count 3 -out [file join $feint::build case.txt]
} -cleanup release_arc -returnCodes error -match glob -result {fe_draw_review: -generator is required; usage: *}

###########################################################################
# Reader
###########################################################################

# The case with one line replaced, or the header lines, in a scratch file
proc case_variant {name at line} {
    set lines [split [string trim [feint::read_file $::case_path case]] \n]
    set lines [expr {$line eq "" ? [lreplace $lines $at $at] : [lreplace $lines $at $at $line]}]
    return [feint::write_file [file join [scratch_dir review-$name] review_points.txt] $lines]
}

test review-read-case {the committed case reads as four review points of inv_1:A->Y in its order} -body {
    set read [feint::idm::read_review $case_path]
    list [dict keys $read] [lmap point [dict get $read inv_1:A->Y] {dict get $point index}] \
        [dict get [lindex [dict get $read inv_1:A->Y] 3] region] [dict get [lindex [dict get $read inv_1:A->Y] 3] width]
} -result {inv_1:A->Y {0 1 2 3} near 1.70625e-10}

test review-read-missing-file {a missing case file fails and names it} -body {
    feint::idm::read_review [file join $cases_dir no_review_points.txt]
} -returnCodes error -match glob -result {review points */no_review_points.txt is missing}

test review-read-wrong-format {a case of another format fails} -body {
    feint::idm::read_review [case_variant format 0 "# feint review points, format 2"]
} -returnCodes error -match glob -result {review points: */review_points.txt does not start with '# feint review points, format 1'}

test review-read-missing-format {a case without its format line fails} -body {
    feint::idm::read_review [case_variant no_format 0 ""]
} -returnCodes error -match glob -result {review points: */review_points.txt does not start with '# feint review points, format 1'}

test review-read-missing-generator {a case without its generator line fails} -body {
    feint::idm::read_review [case_variant no_generator 1 ""]
} -returnCodes error -match glob -result {review points: */review_points.txt line 2 does not name the command that generated it *}

test review-read-empty-generator {a generator line that names nothing fails} -body {
    feint::idm::read_review [case_variant empty_generator 1 "# generated by: "]
} -returnCodes error -match glob -result {review points: */review_points.txt line 2 does not name the command that generated it *}

test review-read-field-count {a point line with a field too few or too many fails} -body {
    list [catch {feint::idm::read_review [case_variant short 3 "point inv_1:A->Y 0 high near 3e-11 3e-15 7.9695e-11"]} short] $short \
        [catch {feint::idm::read_review [case_variant long 3 "point inv_1:A->Y 0 high near 3e-11 3e-15 7.9695e-11 7.59e-11 1"]} long] $long
} -match glob -result {1 {review points: */review_points.txt line 4 is garbled, 8 fields where a point has 9: *} 1 {review points: */review_points.txt line 4 is garbled, 10 fields where a point has 9: *}}

test review-read-not-a-number {a word, a zero or an infinite width in place of a number fails} -body {
    set found {}
    foreach {name width} {word wide zero 0 infinite Inf} {
        catch {feint::idm::read_review [case_variant $name 5 "point inv_1:A->Y 2 high long 8e-11 8e-15 $width 1.064e-10"]} message
        lappend found [string match "review points: * line 6 is garbled, a slew, load or width is not a positive number: *" $message]
    }
    set found
} -result {1 1 1}

test review-read-unknown-polarity {a polarity other than high or low fails} -body {
    feint::idm::read_review [case_variant polarity 2 "point inv_1:A->Y 0 rise near 3e-11 3e-15 7.9695e-11 7.59e-11"]
} -returnCodes error -match glob -result {review points: */review_points.txt line 3 is garbled, polarity 'rise' is not high or low: *}

test review-read-unknown-region {a region other than near, middle or long fails} -body {
    feint::idm::read_review [case_variant region 2 "point inv_1:A->Y 0 high short 3e-11 3e-15 7.9695e-11 7.59e-11"]
} -returnCodes error -match glob -result {review points: */review_points.txt line 3 is garbled, region 'short' is not near, middle or long: *}

test review-read-bad-index {an index that is not a count fails} -body {
    feint::idm::read_review [case_variant index 2 "point inv_1:A->Y -1 high near 3e-11 3e-15 7.9695e-11 7.59e-11"]
} -returnCodes error -match glob -result {review points: */review_points.txt line 3 is garbled, index '-1' is not a count: *}

test review-read-unknown-line {a line that is neither a point nor an unplaced point fails} -body {
    feint::idm::read_review [case_variant comment 3 "# a comment"]
} -returnCodes error -match glob -result {review points: */review_points.txt line 4 is garbled, neither a point nor an unplaced point: *}

test review-read-unplaced-without-reason {an unplaced point without its reason fails} -body {
    feint::idm::read_review [case_variant unplaced 3 "unplaced inv_1:A->Y 1 low middle 1.2e-10 1.2e-14"]
} -returnCodes error -match glob -result {review points: */review_points.txt line 4 is garbled, 7 fields where an unplaced point has 7 and its reason: *}

test review-read-repeated-index {an index given twice within an arc fails, the same index on another arc does not} -body {
    set path [case_variant repeated 3 "point inv_1:A->Y 0 low middle 1.2e-10 1.2e-14 1.8e-10 1.394e-10"]
    set other [feint::write_file [file join [scratch_dir review-other_arc] review_points.txt] \
        [list {*}[split [string trim [feint::read_file $case_path case]] \n] "point nand2_1:A->Y 0 low middle 1.2e-10 1.2e-14 1.8e-10 1.394e-10"]]
    list [catch {feint::idm::read_review $path} message] $message [dict keys [feint::idm::read_review $other]]
} -match glob -result {1 {review points: */review_points.txt line 4 repeats index 0 of arc inv_1:A->Y} {inv_1:A->Y nand2_1:A->Y}}

test review-read-lost-line {a case that lacks a point between others of its arc fails and names the index} -body {
    feint::idm::read_review [case_variant lost 3 ""]
} -returnCodes error -match glob -result {review points: */review_points.txt holds 3 points of arc inv_1:A->Y but not its index 1}

test review-read-no-points {a case of its two header lines alone fails} -body {
    set lines [lrange [split [feint::read_file $case_path case] \n] 0 1]
    feint::idm::read_review [feint::write_file [file join [scratch_dir review-empty] review_points.txt] $lines]
} -returnCodes error -match glob -result {review points: */review_points.txt holds no point}

###########################################################################
# Judged with the unseen points
###########################################################################

test compare-review-arc-missing {an arc that the review case does not hold fails fe_compare by name before any run} -setup hold_compare -body {
    set ::runs {}
    list [catch {fe_compare -arc {inv_1:A->Y nand2_1:A->Y} -spice -review $case_path} message] $message $::runs
} -cleanup release_compare -match glob -result {1 {fe_compare: the review case */review_points.txt holds no point of arc nand2_1:A->Y} {}}

test compare-review-missing-file {fe_compare with a missing review case fails} -setup hold_compare -body {
    fe_compare -arc inv_1:A->Y -spice -review [file join $cases_dir no_review_points.txt]
} -cleanup release_compare -returnCodes error -match glob -result {review points */no_review_points.txt is missing}

test compare-review-near-half-step {review points run beside the unseen points, and near points of both sets again at half the step, where their two runs agree} -setup hold_compare -body {
    compare_with 0.5 0.5
    set counts [dict create]
    foreach run $::runs {
        dict incr counts [join $run :]
    }
    lsort -stride 2 [dict get $counts]
} -cleanup release_compare -result {review:review 6 unseen:unseen 8}

test compare-review-near-bisected-again {a near review point's Wc is bisected at the point again and it runs at that bisection's step; other points keep the case's Wc} -setup hold_compare -body {
    # Every Wc of the case 1 ps above the surface, which the bisections stand in for
    set case [feint::idm::read_review $::case_path]
    dict set case inv_1:A->Y [lmap point [dict get $case inv_1:A->Y] {
        dict set point cancel [expr {[dict get $point cancel] + 1e-12}]
    }]
    set found {}
    foreach point [feint::idm::with_sets $::kit $::arc {} [dict create review $case]] {
        set surface [surface_wc [dict get $point slew] [dict get $point load] [dict get $point polarity]]
        set own [feint::idm::near_bisection $::arc [dict get $point slew] [dict get $point load] [dict get $point polarity]]
        lappend found [list [dict get $point region] [format %.3f [expr {([dict get $point cancel] - $surface) * 1e12}]] \
            [expr {[dict get $point step] == [dict get $own step]}]]
    }
    set found
} -cleanup release_compare -result {{near 0.000 1} {middle 1.000 1} {long 1.000 1} {near 0.000 1}}

test bisect-at-points-named-failure {a point whose bisection at itself fails carries the reason under its own name, a held one its Wc and step; a batch that gives back fewer results fails} -setup hold_compare -body {
    set high [feint::idm::near_bisection $::arc 30e-12 3e-15 high]
    set low [feint::idm::near_bisection $::arc 30e-12 3e-15 low]
    proc feint::pulse::bisect_jobs {args} {surface_bisections 1 [lindex $args 1]}
    set bisected [feint::idm::bisect_at_points $::kit $::arc [dict create 4 $high 7 $low] \
        [dict create 4 "inv_1:A->Y review point 9" 7 "inv_1:A->Y review point 12"]]
    set failed [dict get $bisected 4 failed]
    set kept [dict get $bisected 7]
    proc feint::pulse::bisect_jobs {args} {list [lrange [lindex [surface_bisections 0 [lindex $args 1]] 0] 1 end]}
    catch {feint::idm::bisect_at_points $::kit $::arc [dict create 4 $high 7 $low] [dict create 4 a 7 b]} short
    list [string match "inv_1:A->Y review point 9 at *" $failed] \
        [expr {abs([dict get $kept cancel] - [surface_wc 30e-12 3e-15 low]) < 1e-18}] \
        [expr {[dict get $kept step] == [dict get $low step]}] $short
} -cleanup release_compare -result {1 1 1 {inv_1:A->Y: 2 bisections asked, 1 results came back}}

test compare-review-miss-unseen-pass {a review point that misses fails an arc whose unseen points pass} -setup hold_compare -body {
    compare_with 0.5 2.0
} -cleanup release_compare -result {0 2.00 review 0.50 2.00}

test compare-unseen-miss-review-pass {an unseen point that misses fails an arc whose review points pass} -setup hold_compare -body {
    compare_with 2.0 0.5
} -cleanup release_compare -result {0 2.00 unseen 2.00 0.50}

test compare-review-just-past-bound {review points just past the bound fail the arc, both sets just inside pass it} -setup hold_compare -body {
    concat [compare_with 0.99 1.01] [compare_with 0.98 0.99]
} -cleanup release_compare -result {0 1.01 review 0.99 1.01 1 0.99 review 0.98 0.99}

test compare-review-report-sets {the comparison report gives each set's count and worst ratio apart} -setup hold_compare -body {
    compare_with 0.5 2.0
    set lines [split [feint::read_file [file join $feint::build reports compare_tt.txt] report] \n]
    set at [lsearch -glob $lines "Points by set:*"]
    regexp -all -inline {\S+} [lsearch -inline -glob [lrange $lines $at end] "inv_1:A->Y *"]
} -cleanup release_compare -result {inv_1:A->Y 6 0.50 0.50 0.50 0.50 4 2.00 2.00 2.00 2.00 0 - - - - 0 - - - -}

test compare-review-unseen-file-sets {the unseen file of fe_compare keeps each point's set when read back} -setup hold_compare -body {
    compare_with 0.5 0.5
    set read [feint::idm::read_unseen [file join $feint::build reports unseen_tt.txt]]
    lmap entry [dict get $read inv_1:A->Y entries] {dict get $entry set}
} -cleanup release_compare -result {unseen unseen unseen unseen unseen unseen review review review review}

test compare-review-miss-names-point {the summary of a review miss names the review point} -setup hold_compare -body {
    compare_with 0.5 2.0
    string match "worst 2.00 times the bound at * (*, review point *)*" [dict get $feint::idm::compared inv_1:A->Y summary]
} -cleanup release_compare -result 1

test compare-undecided-summary-runs {an undecided near point as an arc's worst is summed up with its runs from the step down} -setup hold_compare -body {
    set ::shifts {unseen {1 1.6 0.5 0.8 0.25 0.4 0.125 0.2}}
    proc feint::pulse::measure_jobs {args} {ladder_runs $::ratios $::shifts [lindex $args 1]}
    set ::ratios {unseen 0.5}
    fe_compare -arc inv_1:A->Y -spice -unseen 6
    set result [dict get $feint::idm::compared inv_1:A->Y]
    list [dict get $result pass] [dict get $result table worst ratio] \
        [regexp {^worst inf times .* \(near\): .*, undecided: \S+ ps at a step of \S+ ps(, \S+ ps at a step of \S+ ps){3}$} [dict get $result summary]]
} -cleanup release_compare -result {0 Inf 1}

###########################################################################
# Fixed case
###########################################################################

set fixed_path [file join $cases_dir case_points.txt]

# The fixed case with one line replaced or dropped, in a scratch file
proc fixed_variant {name at line} {
    set lines [split [string trim [feint::read_file $::fixed_path case]] \n]
    set lines [expr {$line eq "" ? [lreplace $lines $at $at] : [lreplace $lines $at $at $line]}]
    return [feint::write_file [file join [scratch_dir case-$name] case_points.txt] $lines]
}

# Pass, worst ratio and its set, and the worst of each set of RATIOS, from
# fe_compare on six unseen points and the files that ARGS name
proc compare_sets {ratios args} {
    set ::ratios $ratios
    fe_compare -arc inv_1:A->Y -spice -unseen 6 {*}$args
    set result [dict get $feint::idm::compared inv_1:A->Y]
    set entries [dict get $result entries]
    set found [list [dict get $result pass] [format %.2f [dict get $result table worst ratio]] [dict get $result table worst set]]
    foreach name [dict keys $ratios] {
        lappend found [format %.2f [dict get [feint::idm::set_worst $entries $name table_ratio] worst]]
    }
    return $found
}

# Runs, decision and ratio of each case point of the last comparison
proc case_ladders {} {
    set found {}
    foreach entry [dict get $feint::idm::compared inv_1:A->Y entries] {
        if {[dict get $entry set] eq "case"} {
            lappend found [list [dict get $entry region] [expr {[dict exists $entry runs] ? [llength [dict get $entry runs]] : 1}] \
                [dict get $entry decided] [feint::idm::ratio_text [dict get $entry table_ratio]]]
        }
    }
    return $found
}

test case-read-points {the committed case reads as three points of inv_1:A->Y and one of nand2_1:A->Y, each of the case set} -body {
    set read [feint::idm::read_review $fixed_path case]
    set own [dict get $read inv_1:A->Y]
    list [dict keys $read] [lmap point $own {dict get $point index}] [lmap point $own {dict get $point region}] \
        [lsort -unique [lmap point $own {dict get $point kind}]] [dict get [lindex $own 1] width] [dict get [lindex $own 1] cancel]
} -result {{inv_1:A->Y nand2_1:A->Y} {0 1 2} {near near middle} case 1.7388e-10 1.656e-10}

test case-read-r37 {the case of design review R37 reads as its ten near points, at the slews and loads of the review's axes} -body {
    set read [feint::idm::read_review [file join $cases_dir case_r37.txt] case]
    set found {}
    dict for {id points} $read {
        foreach point $points {
            lappend found [format "%s %d %s %s %.2f %.2f" $id [dict get $point index] [dict get $point polarity] \
                [dict get $point region] [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}]]
        }
    }
    join $found \n
} -result {nor2_1:A->Y 0 low near 167.51 3.45
nor2_1:A->Y 1 low near 167.51 2.50
nor2_1:A->Y 2 low near 1096.69 62.39
or2_2:A->X 0 high near 229.12 90.26
or2_2:A->X 1 high near 313.37 90.26
or2_2:A->X 2 high near 586.24 200.75
or2_2:A->X 3 high near 313.37 134.61
or2_2:A->X 4 high near 428.62 134.61
or2_2:A->X 5 low near 586.24 90.26
or2_2:A->X 6 low near 586.24 134.61}

test case-read-missing-file {a missing case file fails and names it} -body {
    feint::idm::read_review [file join $cases_dir no_case_points.txt] case
} -returnCodes error -match glob -result {fixed case */no_case_points.txt is missing}

test case-read-wrong-title {a case under another title, a review file among them, fails} -body {
    list [catch {feint::idm::read_review [fixed_variant title 0 "# feint fixed case, format 2"] case} other] $other \
        [catch {feint::idm::read_review $case_path case} review] $review
} -match glob -result {1 {fixed case: */case_points.txt does not start with '# feint fixed case, format 1'} 1 {fixed case: */review_points.txt does not start with '# feint fixed case, format 1'}}

test case-read-missing-case-line {a case without its '# case:' line fails} -body {
    feint::idm::read_review [fixed_variant no_case 1 ""] case
} -returnCodes error -match glob -result {fixed case: */case_points.txt line 2 does not name its case in '# case: ...'}

test case-read-empty-case-text {a '# case:' line that names nothing fails, with or without a space} -body {
    list [catch {feint::idm::read_review [fixed_variant empty 1 "# case: "] case} spaced] $spaced \
        [catch {feint::idm::read_review [fixed_variant bare 1 "# case:"] case} bare] $bare
} -match glob -result {1 {fixed case: */case_points.txt line 2 does not name its case in '# case: ...'} 1 {fixed case: */case_points.txt line 2 does not name its case in '# case: ...'}}

test case-read-garbled-point {a point line with a word for a load, or a field too few, fails and names its line} -body {
    list [catch {feint::idm::read_review [fixed_variant word 3 "point inv_1:A->Y 1 high near 1.6e-10 heavy 1.7388e-10 1.656e-10"] case} word] $word \
        [catch {feint::idm::read_review [fixed_variant short 2 "point inv_1:A->Y 0 low near 1.3e-10 1.1e-14 1.51524e-10"] case} short] $short
} -match glob -result {1 {fixed case: */case_points.txt line 4 is garbled, a slew, load or width is not a positive number: *} 1 {fixed case: */case_points.txt line 3 is garbled, 8 fields where a point has 9: *}}

test case-read-unknown-set {a set that no file of fixed points holds fails} -body {
    feint::idm::read_review $fixed_path spare
} -returnCodes error -result {no file of fixed points holds the set 'spare'}

test case-of-named-arcs-only {a case judges the compared arcs that it names and leaves the others out} -setup hold_arc -body {
    set only_inv [fixed_variant only_inv 5 ""]
    list [dict keys [feint::idm::case_of $fixed_path [list $::arc]]] \
        [dict keys [feint::idm::case_of $only_inv [list $::arc $::other_arc]]] \
        [llength [dict get [feint::idm::case_of $fixed_path [list $::arc $::other_arc]] inv_1:A->Y]]
} -cleanup release_arc -result {inv_1:A->Y inv_1:A->Y 3}

test case-names-no-arc-fails {a case that names none of the compared arcs fails fe_compare before any run} -setup hold_compare -body {
    set ::runs {}
    list [catch {fe_compare -arc nand2_1:A->Y -spice -case [fixed_variant only_inv 5 ""]} message] $message $::runs
} -cleanup release_compare -match glob -result {1 {fe_compare: the fixed case */case_points.txt names none of the compared arcs nand2_1:A->Y} {}}

test compare-case-missing-file {fe_compare with a missing case file fails} -setup hold_compare -body {
    fe_compare -arc inv_1:A->Y -spice -case [file join $cases_dir no_case_points.txt]
} -cleanup release_compare -returnCodes error -match glob -result {fixed case */no_case_points.txt is missing}

test compare-case-usage {fe_compare's usage names -case beside -review} -body {
    feint::usage fe_compare
} -result {fe_compare [-arc name] -spice [-unseen count] [-review path] [-case path] [-histogram]}

test compare-case-near-bisected-again {a near case point's Wc is bisected at the point again and it runs at that bisection's step; the middle point keeps the case's Wc} -setup hold_compare -body {
    # Every Wc of the case 1 ps above the surface, which the bisections stand in for
    set case [feint::idm::read_review $::fixed_path case]
    dict set case inv_1:A->Y [lmap point [dict get $case inv_1:A->Y] {
        dict set point cancel [expr {[dict get $point cancel] + 1e-12}]
    }]
    set found {}
    foreach point [feint::idm::with_sets $::kit $::arc {} [dict create case $case]] {
        set surface [surface_wc [dict get $point slew] [dict get $point load] [dict get $point polarity]]
        set own [feint::idm::near_bisection $::arc [dict get $point slew] [dict get $point load] [dict get $point polarity]]
        lappend found [list [dict get $point set] [dict get $point region] \
            [format %.3f [expr {([dict get $point cancel] - $surface) * 1e12}]] [expr {[dict get $point step] == [dict get $own step]}]]
    }
    set found
} -cleanup release_compare -result {{case near 0.000 1} {case near 0.000 1} {case middle 1.000 1}}

test with-sets-order-and-unknown {points follow the order unseen, review, case whatever the order given, and a set not known fails} -setup hold_compare -body {
    set extra [dict create case [feint::idm::read_review $::fixed_path case] review [feint::idm::read_review $::case_path]]
    set sets [lmap point [feint::idm::with_sets $::kit $::arc {} $extra] {dict get $point set}]
    list $sets [catch {feint::idm::with_sets $::kit $::arc {} [dict create spare {}]} message] $message
} -cleanup release_compare -result {{review review review review case case case} 1 {inv_1:A->Y: points of an unknown set 'spare'}}

test compare-case-near-ladder {near case points whose runs disagree at the step and at half of it run at a quarter and an eighth, and are judged at the eighth where the last two agree; the middle point runs once} -setup hold_compare -body {
    set ::shifts {case {1 0.4 0.5 0.2 0.25 0 0.125 0}}
    proc feint::pulse::measure_jobs {args} {ladder_runs $::ratios $::shifts [lindex $args 1]}
    compare_sets {unseen 0.5 case 0.7} -case $fixed_path
    case_ladders
} -cleanup release_compare -result {{near 4 1 0.70} {near 4 1 0.70} {middle 1 1 0.70}}

test compare-case-undecided-fails {near case points whose runs never agree twice in a row are undecided and fail the arc} -setup hold_compare -body {
    set ::shifts {case {1 1.6 0.5 0.8 0.25 0.4 0.125 0.2}}
    proc feint::pulse::measure_jobs {args} {ladder_runs $::ratios $::shifts [lindex $args 1]}
    set sets [compare_sets {unseen 0.5 case 0.5} -case $fixed_path]
    list [lrange $sets 0 2] [case_ladders]
} -cleanup release_compare -result {{0 inf case} {{near 4 0 inf} {near 4 0 inf} {middle 1 1 0.50}}}

test compare-case-worse-than-review {a case point worse than every review point is the arc's worst and fails it} -setup hold_compare -body {
    compare_sets {unseen 0.5 review 0.8 case 1.5} -review $case_path -case $fixed_path
} -cleanup release_compare -result {0 1.50 case 0.50 0.80 1.50}

test compare-review-worse-than-case {a review point worse than every case point is the arc's worst and fails it} -setup hold_compare -body {
    compare_sets {unseen 0.5 review 1.5 case 0.8} -review $case_path -case $fixed_path
} -cleanup release_compare -result {0 1.50 review 0.50 1.50 0.80}

test compare-case-just-past-bound {case points just past the bound fail an arc whose other sets pass, all sets just inside pass it} -setup hold_compare -body {
    concat [compare_sets {unseen 0.5 review 0.5 case 1.01} -review $case_path -case $fixed_path] \
        [compare_sets {unseen 0.98 review 0.97 case 0.99} -review $case_path -case $fixed_path]
} -cleanup release_compare -result {0 1.01 case 0.50 0.50 1.01 1 0.99 case 0.98 0.97 0.99}

test compare-case-without-review {a case alone beside the unseen points is judged without a review file} -setup hold_compare -body {
    compare_sets {unseen 0.5 case 0.6} -case $fixed_path
} -cleanup release_compare -result {1 0.60 case 0.50 0.60}

test compare-case-report-sets {the comparison report gives the case's count and worst ratios beside the other sets} -setup hold_compare -body {
    compare_sets {unseen 0.5 review 0.5 case 2.0} -review $case_path -case $fixed_path
    set lines [split [feint::read_file [file join $feint::build reports compare_tt.txt] report] \n]
    set at [lsearch -glob $lines "Points by set:*"]
    list [regexp -all -inline {\S+} [lindex $lines [expr {$at + 2}]]] \
        [regexp -all -inline {\S+} [lsearch -inline -glob [lrange $lines $at end] "inv_1:A->Y *"]]
} -cleanup release_compare -result {{arc unseen worst near middle long review worst near middle long case worst near middle long limit worst near middle long} {inv_1:A->Y 6 0.50 0.50 0.50 0.50 4 0.50 0.50 0.50 0.50 3 2.00 2.00 2.00 - 0 - - - -}}

test compare-case-unseen-file-sets {the unseen file of fe_compare names the case points' set, and reads back} -setup hold_compare -body {
    compare_sets {unseen 0.5 review 0.5 case 0.5} -review $case_path -case $fixed_path
    set read [feint::idm::read_unseen [file join $feint::build reports unseen_tt.txt]]
    lmap entry [dict get $read inv_1:A->Y entries] {dict get $entry set}
} -cleanup release_compare -result {unseen unseen unseen unseen unseen unseen review review review review case case case}

test compare-case-miss-names-point {the summary of a case miss names the case point} -setup hold_compare -body {
    compare_sets {unseen 0.5 case 2.0} -case $fixed_path
    string match "worst 2.00 times the bound at * (*, case point *)*" [dict get $feint::idm::compared inv_1:A->Y summary]
} -cleanup release_compare -result 1

###########################################################################
# Cells at the limit
###########################################################################

# Marks cells of a grid of the synthetic arc as missed, each {slews loads}
proc miss_cells {which cells} {
    foreach cell $cells {
        lassign $cell slews loads
        feint::idm::set_check inv_1:A->Y $which [dict create slews $slews loads $loads] {state missed miss 1.5}
    }
}

test limit-points-places-once {two missed Wc cells that share an edge give pulses 0.5 % and 5 % above Wc at their centres and edge midpoints, the shared midpoint once} -setup hold_arc -body {
    miss_cells high {{{10e-12 50e-12} {1e-15 5e-15}} {{50e-12 200e-12} {1e-15 5e-15}}}
    set points [feint::idm::limit_points $::arc]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point fraction}]] \
        [lsort -unique [lmap point $points {dict get $point polarity}]] \
        [lsort -unique [lmap point $points {dict get $point region}]] \
        [lsort -real -unique [lmap point $points {format %.6g [expr {[dict get $point slew] * 1e12}]}]] \
        [lsort -real -unique [lmap point $points {format %.6g [expr {[dict get $point load] * 1e15}]}]] \
        [expr {[lmap point $points {dict get $point index}] eq [lsearch -all $points *]}]
} -cleanup release_arc -result {18 {0.005 0.05} high near {10 30 50 125 200} {1 3 5} 1}

test limit-none-without-miss {an arc whose cells all passed has no cells at the limit} -setup hold_arc -body {
    foreach cell [feint::idm::cells [feint::idm::arc_grid $::arc high]] {
        feint::idm::set_check inv_1:A->Y high $cell {state passed miss 0.5}
    }
    list [llength [feint::idm::limit_points $::arc]] [llength [lindex [feint::idm::limit_probes $::arc 0] 0]]
} -cleanup release_arc -result {0 0}

test compare-limit-just-past-bound {pulses at a Wc cell at the limit just past the bound fail an arc whose unseen points pass, just inside they pass it; each place is bisected once and its pulses lie 0.5 % and 5 % above its Wc} -setup {
    hold_compare
    rename feint::pulse::bisect_jobs ::counted_bisect_jobs
    proc feint::pulse::bisect_jobs {args} {
        foreach job [lindex $args 1] {
            foreach point [lindex $job 2] {
                lappend ::bisected [list [dict get $point slew] [dict get $point load] [dict get $point polarity]]
            }
        }
        ::counted_bisect_jobs {*}$args
    }
} -body {
    miss_cells low {{{50e-12 200e-12} {5e-15 20e-15}}}
    set found {}
    foreach ratio {1.01 0.99} {
        set ::bisected {}
        lappend found {*}[compare_sets [dict create unseen 0.5 limit $ratio]]
    }
    set limit [lmap entry [dict get $feint::idm::compared inv_1:A->Y entries] {
        expr {[dict get $entry set] eq "limit" ? $entry : [continue]}}]
    set widths [lmap entry $limit {
        format %.4f [expr {[dict get $entry width_in] / [surface_wc [dict get $entry slew] [dict get $entry load] low]}]}]
    set places [lsort -unique [lmap entry $limit {list [dict get $entry slew] [dict get $entry load]}]]
    set bisected_places [lsort -unique [lmap item $::bisected {
        expr {[lsearch -exact $places [lrange $item 0 1]] >= 0 && [lindex $item 2] eq "low" ? [lrange $item 0 1] : [continue]}}]]
    set read [feint::idm::read_unseen [file join $feint::build reports unseen_tt.txt]]
    list $found [llength $limit] [lsort -unique $widths] [llength $places] [expr {[llength $bisected_places] == 5}] \
        [llength [lmap entry [dict get $read inv_1:A->Y entries] {expr {[dict get $entry set] eq "limit" ? 1 : [continue]}}]]
} -cleanup {
    rename feint::pulse::bisect_jobs {}
    rename ::counted_bisect_jobs feint::pulse::bisect_jobs
    release_compare
} -result {{0 1.01 limit 0.50 1.01 1 0.99 limit 0.50 0.99} 10 {1.0050 1.0500} 5 1 10}

# Probe of a curve cell's centre as the refinement keeps it, whose pulses
# ngspice puts RATIO bounds below the refined model's prediction
proc hold_probe {cell ratio} {
    lassign [dict get $cell centre] slew load
    set model [feint::idm::model_of $::arc]
    set values [feint::idm::static_at $::arc $slew $load]
    set entries {}
    foreach polarity {high low} {
        lassign [feint::idm::edge_delays $::arc $values $polarity] d1 d2
        set cancel [surface_wc $slew $load $polarity]
        foreach s {0.1 0.7} {
            set width [expr {$cancel + $s * $s * max(abs($d1), abs($d2))}]
            set predicted [feint::idm::table_width $model $slew $load $polarity $d1 $d2 $width]
            set out [expr {$predicted / (1.0 + 0.05 * $ratio)}]
            lappend entries [dict create slew $slew load $load polarity $polarity width $width kind probe check $s \
                cancel $cancel d1 $d1 d2 $d2 width_in $width width_out $out decided 1 \
                runs [list [list 1e-12 $out] [list 0.5e-12 $out]]]
        }
    }
    dict set feint::idm::probes inv_1:A->Y [dict get $cell centre] $entries
}

test compare-limit-probes-rejudged {a curve cell at the limit is judged by its probe's pulses against the bound with the refined model, just past it fails the arc and just inside passes it, with no new run} -setup hold_compare -body {
    set cell [lindex [feint::idm::cells [feint::idm::arc_grid $::arc curve]] 3]
    miss_cells curve [list [list [dict get $cell slews] [dict get $cell loads]]]
    set found {}
    foreach ratio {1.01 0.99} {
        hold_probe $cell $ratio
        lappend found {*}[compare_sets [dict create unseen 0.5 limit 0.5]]
        lappend found [llength [lmap run $::runs {expr {[lindex $run 0] eq "limit" ? 1 : [continue]}}]]
    }
    set found
} -cleanup release_compare -result {0 1.01 limit 0.50 1.01 0 1 0.99 limit 0.50 0.99 0}

test compare-limit-probe-missing {a curve cell at the limit without a probe fails its arc and names it} -setup hold_compare -body {
    set cell [lindex [feint::idm::cells [feint::idm::arc_grid $::arc curve]] 0]
    miss_cells curve [list [list [dict get $cell slews] [dict get $cell loads]]]
    compare_sets [dict create unseen 0.5]
    list [dict get $feint::idm::compared inv_1:A->Y pass] \
        [string match "*not placed, the curve cell at the limit about it has no probe to judge*" \
            [dict get $feint::idm::compared inv_1:A->Y summary]]
} -cleanup release_compare -result {0 1}

cleanupTests