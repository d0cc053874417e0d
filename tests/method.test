###########################################################################
# method.test: pulse method checks on real nor2_1 runs
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

fe_load_kit -pdk sky130A -corner tt
set kit $feint::kit

set build [scratch_dir method]
set saved_build $feint::build
set feint::build $build
feint::runner::configure -build $build

# nor2_1 A->Y with B low, extracted into the scratch build
fe_read_cells {nor2_1}
set cell sky130_fd_sc_hd__nor2_1
set arc [lindex [feint::cells::find_arcs nor2_1:A->Y] 0]
if {[dict get $arc side] ne {B 0}} {
    error "method.test: nor2_1:A->Y holds B at '[dict get $arc side]', not low"
}

# Numbers in the comments below come from these runs on sky130A tt, 10 fF.

###########################################################################
# Static delays
###########################################################################

# Three points of the project's static deck. The window runs 2 ns past the
# input ramp, several times the slowest edge of nor2_1 here.
# Measured: 60 ps fall 71.50 ps, rise 239.01 ps; 400 ps fall 157.25 ps,
# rise 368.25 ps.
set load 10e-15
set fast 60e-12
set medium 400e-12
set slow 1e-9
set static_points {}
foreach slew [list $fast $medium $slow] {
    lappend static_points [dict create slew $slew load $load start 2e-12 \
        stop [expr {2e-12 + $slew * [feint::static::ramp_per_slew $kit] + 2e-9}] step 0.5e-12]
}
set swept [dict get [feint::static::simulate $kit [list [list $cell $arc $static_points]] method] \
    [dict get $arc id]]

proc static_values {slew} {
    return [dict get $::swept [feint::static::key $slew $::load]]
}

###########################################################################
# Cancellation widths
###########################################################################

# High pulses at 60 ps and 1 ns, one bisection deck
# Measured: 60 ps 93.352 to 93.403 ps, 1 ns 783.386 to 783.472 ps
set bisected [feint::pulse::bisect $kit $cell $arc [list \
    [feint::idm::bisection_point [static_values $fast] $fast $load high] \
    [feint::idm::bisection_point [static_values $slow] $slow $load high]] -resolution 0.1e-12]
set cancel_fast [feint::idm::held_width [dict get $arc id] "slew 60 ps" [lindex $bisected 0]]
set cancel_slow [feint::idm::held_width [dict get $arc id] "slew 1 ns" [lindex $bisected 1]]

###########################################################################
# Pulses, one run
###########################################################################

proc pulse_point {slew width} {
    return [feint::idm::window $::kit [static_values $slew] \
        [dict create slew $slew load $::load width $width polarity high]]
}

# Degradation samples: the project's three-sample subset of its placement
set scale [expr {max([dict get [static_values $fast] delay_rise], [dict get [static_values $fast] delay_fall])}]
set placed [feint::idm::table_widths $cancel_fast $scale]
set sample_points {}
foreach index [dict get $feint::idm::subsets 3] {
    lassign [lindex $placed $index] width kind
    lappend sample_points [dict merge [pulse_point $fast $width] [dict create kind $kind]]
}

# Runt: 1 ns / 0.6 = 1666.67 ps of full ramp, half of it 833.33 ps; three
# quarters of it, 1250 ps, lies between
set runt_width [expr {0.75 * $slow / 0.6}]

set named [dict create \
    wide      [pulse_point $fast 1e-9] \
    wide_slow [pulse_point $medium 2e-9] \
    below     [pulse_point $fast [expr {$cancel_fast - 0.2e-12}]] \
    above     [pulse_point $fast [expr {$cancel_fast + 0.2e-12}]] \
    runt      [pulse_point $slow $runt_width]]
set points [concat [dict values $named] $sample_points]
set results [feint::pulse::measure $kit $cell $arc $points]
if {[llength $results] != [llength $points]} {
    error "method.test: [llength $points] pulses measured, [llength $results] results"
}

# Point and result of each name, merged as fe_sample keeps them
set measured [dict create]
foreach name [dict keys $named] result [lrange $results 0 [dict size $named]-1] {
    dict set measured $name [dict merge [dict get $named $name] $result]
}
set samples [lmap point $sample_points result [lrange $results [dict size $named] end] {
    dict merge $point $result
}]

proc ratios {entries} {
    return [lmap entry $entries {dict get $entry ratio}]
}

###########################################################################
# Edge check
###########################################################################

test method-edge-check-holds {a wide nor2_1 pulse at 60 ps and 10 fF holds both edge delays within the bound of the static ones} -body {
    # First edge 71.49 ps against 71.50 ps, ratio 0.0014; second 236.69 ps
    # against 239.01 ps, ratio 0.196
    set entries [feint::idm::edge_entries $arc [dict get $measured wide] [static_values $fast]]
    list [lmap entry $entries {dict get $entry edge}] [lmap ratio [ratios $entries] {expr {$ratio <= 1.0}}]
} -result {{down up} {1 1}}

test method-edge-check-swapped-edge {the same pulse with its edge delays swapped fails the check on both edges} -body {
    # Static fall 71.50 ps and rise 239.01 ps differ. Swapped, the fall is
    # judged against 236.69 ps, ratio 13.96, and the rise against 71.49 ps,
    # ratio 46.87.
    set result [dict get $measured wide]
    set swapped [dict replace $result delay_first [dict get $result delay_second] \
        delay_second [dict get $result delay_first]]
    set entries [feint::idm::edge_entries $arc $swapped [static_values $fast]]
    lmap ratio [ratios $entries] {expr {$ratio > 1.0}}
} -result {1 1}

test method-edge-check-ramp-10-90 {a deck whose ramp is built for 10 to 90 % misses the static delays at 400 ps, the 20 to 80 % deck holds} -body {
    # The 10 to 90 % ramp, 400 ps / 0.8 = 500 ps against 666.67 ps, gives
    # 140.28 ps against 157.25 ps, ratio 2.42, and 327.99 ps against
    # 368.25 ps, ratio 2.45. The project's deck gives ratios 0.0013 and 0.129.
    set bench [feint::pulse::bench $kit $cell $arc]
    set wrong [dict replace $bench ramp_per_slew [expr {1.0 / 0.8}]]
    set point [pulse_point $medium 2e-9]
    set result [lindex [feint::pulse::run_measure $wrong [list $point]] 0]
    set entries [feint::idm::edge_entries $arc [dict merge $point $result] [static_values $medium]]
    set right [feint::idm::edge_entries $arc [dict get $measured wide_slow] [static_values $medium]]
    list [lmap ratio [ratios $entries] {expr {$ratio > 1.0}}] [lmap ratio [ratios $right] {expr {$ratio <= 1.0}}]
} -result {{1 1} {1 1}}

test method-edge-check-swallowed-pulse {a pulse whose output never came is infinitely wrong on both edges} -body {
    ratios [feint::idm::edge_entries $arc [dict get $measured below] [static_values $fast]]
} -result {Inf Inf}

###########################################################################
# Cancellation width
###########################################################################

test method-bisected-wc-second-run {a second run swallows a pulse 0.2 ps below the bisected Wc and passes one 0.2 ps above} -body {
    # Wc 93.38 ps; the pulse above gives 18.47 ps
    set below [dict get $measured below]
    set above [dict get $measured above]
    list [dict get $below width_out] [dict get $below crossings] \
        [expr {[dict get $above width_out] > 0}] [dict get $above crossings] [dict get $above input_crossings]
} -result {0.0 0 1 2 2}

test method-runt-accepted {a 1 ns slew pulse of three quarters of its full ramp, above its Wc, is measured and named by its width} -body {
    # Wc 783.43 ps; the runt of 1250 ps gives 1600.19 ps
    set runt [dict get $measured runt]
    set half_ramp [feint::pulse::half_ramp $slow $kit]
    list [expr {$runt_width > $half_ramp && $runt_width < 2.0 * $half_ramp}] [expr {$runt_width > $cancel_slow}] \
        [expr {[dict get $runt width_in] == $runt_width}] [dict get $runt input_crossings] \
        [dict get $runt crossings] [expr {[dict get $runt width_out] > 0}]
} -result {1 1 1 2 2 1}

###########################################################################
# Degradation channel below Wc
###########################################################################

test method-below-wc-predicts-cancel {the channel of measured samples predicts no output 0.2 ps below Wc, as ngspice gives, and some 0.2 ps above} -body {
    # Samples 105.33, 332.39 and 1049.44 ps give 124.98, 496.63 and
    # 1214.66 ps. The grid's first corner is the point itself, so the
    # other three corners weigh nothing there.
    lassign [feint::idm::edge_delays $arc [static_values $fast] high] d1 d2
    set channel [feint::idm::build_channel "nor2_1:A->Y at 60 ps" $d1 $d2 $cancel_fast $samples 0.1e-12]
    set slews [list $fast 120e-12]
    set loads [list $load 20e-15]

    # Same channel and Wc at every corner
    set channels [dict create]
    set cancels [dict create]
    foreach polarity {high low} {
        set nodes [dict create]
        foreach slew $slews {
            foreach grid_load $loads {
                set key [feint::idm::point_key $slew $grid_load $polarity]
                dict set channels $key $channel
                dict set nodes $key [dict create status ok width $cancel_fast]
            }
        }
        dict set cancels $polarity [dict create slews $slews loads $loads nodes $nodes]
    }
    set model [feint::idm::model $slews $loads $channels $cancels]
    list [feint::idm::table_width $model $fast $load high $d1 $d2 [dict get $measured below width_in]] \
        [dict get $measured below width_out] \
        [expr {[feint::idm::table_width $model $fast $load high $d1 $d2 [dict get $measured above width_in]] > 0}]
} -result {0.0 0.0 1}

set feint::build $saved_build
feint::runner::configure -build $saved_build
cleanupTests
