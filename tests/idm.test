###########################################################################
# idm.test: pulse method pieces without ngspice
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set inverting {id inv_1:A->Y pin A output Y sense negative_unate side {}}
set following {id buf_8:A->X pin A output X sense positive_unate side {}}

test idm-first-edge {an inverting arc answers a high input pulse with a falling edge first} -body {
    list [feint::idm::first_edge $inverting high] [feint::idm::first_edge $inverting low] \
        [feint::idm::first_edge $following high] [feint::idm::first_edge $following low]
} -result {down up up down}

test idm-ratio-past-pct {an error just past 5 % is over the bound, one just inside is not} -body {
    # 5 % of 100 ps is 5 ps
    list [expr {[feint::idm::ratio 105.01e-12 100e-12] > 1}] [expr {[feint::idm::ratio 104.99e-12 100e-12] > 1}]
} -result {1 0}

test idm-ratio-past-ps {an error just past 2 ps where 5 % is smaller is over the bound} -body {
    # 5 % of 20 ps is 1 ps, so 2 ps applies
    list [expr {[feint::idm::ratio 22.01e-12 20e-12] > 1}] [expr {[feint::idm::ratio 21.99e-12 20e-12] > 1}] \
        [expr {[feint::idm::ratio 0 1.99e-12] > 1}]
} -result {1 0 0}

test idm-worst-both-orders {the worst entry is found in either order} -body {
    set small {name a ratio 0.5}
    set large {name b ratio 3.0}
    list [dict get [feint::idm::worst [list $small $large]] name] [dict get [feint::idm::worst [list $large $small]] name]
} -result {b b}

test idm-worst-empty {no entries fail} -body {
    feint::idm::worst {}
} -returnCodes error -result {no entries to pick the worst of}

test idm-verdict-both-bounds {an arc fails just past either bound and holds at both} -body {
    list [feint::idm::verdict 1.0 1.0] [feint::idm::verdict 1.001 0.5] [feint::idm::verdict 0.5 1.001] \
        [feint::idm::verdict Inf 0.2]
} -result {1 0 0 0}

test idm-region {widths fall into near, middle and long} -body {
    # cancellation 100 ps, long-pulse delay 80 ps
    list [feint::idm::region 109e-12 100e-12 80e-12] [feint::idm::region 111e-12 100e-12 80e-12] \
        [feint::idm::region 161e-12 100e-12 80e-12] [feint::idm::region 150e-12 {} 80e-12]
} -result {near middle long middle}

test idm-draws-fixed {the same seed gives the same draws, another seed others} -body {
    set first [feint::idm::seed_of inv_1:A->Y]
    set second $first
    set other [feint::idm::seed_of nor2_1:A->Y]
    list [expr {[feint::idm::draw first] == [feint::idm::draw second]}] \
        [expr {[feint::idm::draw first] != [feint::idm::draw other]}]
} -result {1 1}

test idm-inside-strictly {a drawn value lies strictly inside its interval, the last one too} -body {
    set grid {1.0 2.0 4.0}
    list [feint::idm::inside $grid 1 0.0] [feint::idm::inside $grid 1 1.0] [feint::idm::inside $grid 0 0.5]
} -result {2.3 3.7 1.5}

test idm-template-before-cells {a template without cells fails} -body {
    set saved $feint::cells
    set feint::cells {}
    set code [catch {fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty} message]
    set feint::cells $saved
    list $code $message
} -result {1 {fe_define_template: no cells read; run fe_read_cells first}}

test idm-template-points-option {a garbled point count fails} -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points x
} -returnCodes error -result {fe_define_template: -points must be an integer of at least 2, not 'x'}

###########################################################################
# Cancellation width of a bisection result
###########################################################################

# The 3-step entry is the RC bisection of pulse-rc-bisect-step-limit in
# pulse.test, with 11.4 ps left; the 24-step entry stops just past the
# method's 0.1 ps resolution. The deck marks both as held brackets.
set cancel_arc {id inv_1:A->Y}
set saved_cancel $feint::idm::cancel
set feint::idm::cancel [dict create inv_1:A->Y [dict create \
    [feint::idm::point_key 1e-11 1e-15 high] {bracket_ok 1 low_crosses 0 high_crosses 1 steps 9 width 3e-11 low 2.996e-11 high 3.004e-11} \
    [feint::idm::point_key 1e-11 1e-15 low] {bracket_ok 0 low_crosses 1 high_crosses 1 steps 0 low 0.5e-12 high 9e-11} \
    [feint::idm::point_key 1e-10 1e-15 high] {bracket_ok 0 low_crosses 0 high_crosses 0 steps 0 low 0.5e-12 high 4e-10} \
    [feint::idm::point_key 1e-10 1e-14 high] {low 6.616031e-11 high 7.757032e-11 steps 3 bracket_ok 1 low_crosses 0 high_crosses 1 width 7.1865315e-11} \
    [feint::idm::point_key 1e-10 1e-14 low] {low 1.2e-10 high 1.2011e-10 steps 24 bracket_ok 1 low_crosses 0 high_crosses 1 width 1.20055e-10}]]

test idm-cancel-width-held {a held bracket gives its width} -body {
    feint::idm::cancel_width $cancel_arc 1e-11 1e-15 high
} -result 3e-11

test idm-cancel-width-low-crosses {a low end that already crosses fails} -body {
    feint::idm::cancel_width $cancel_arc 1e-11 1e-15 low
} -returnCodes error -result {inv_1:A->Y at 1.000000e-11,1.000000e-15,low: a pulse of 0.5 ps already crosses, so the cancellation width lies below the bracket}

test idm-cancel-width-high-silent {a high end that never crosses fails} -body {
    feint::idm::cancel_width $cancel_arc 1e-10 1e-15 high
} -returnCodes error -result {inv_1:A->Y at 1.000000e-10,1.000000e-15,high: a pulse of 400 ps never crosses, so the bracket failed}

test idm-cancel-width-wide {a bisection stopped by its step limit with a bracket wider than 0.1 ps fails} -body {
    list [catch {feint::idm::cancel_width $cancel_arc 1e-10 1e-14 high} wide] $wide \
        [catch {feint::idm::cancel_width $cancel_arc 1e-10 1e-14 low} just_past] $just_past
} -result {1 {inv_1:A->Y at 1.000000e-10,1.000000e-14,high: the bisection stopped after 3 steps with 11.4 ps left, wider than 0.1 ps} 1 {inv_1:A->Y at 1.000000e-10,1.000000e-14,low: the bisection stopped after 24 steps with 0.11 ps left, wider than 0.1 ps}}

test idm-cancel-width-missing {a point without a bisection result fails} -body {
    feint::idm::cancel_width $cancel_arc 1e-10 1e-15 low
} -returnCodes error -result {no cancellation width of inv_1:A->Y at 1.000000e-10,1.000000e-15,low}

set feint::idm::cancel $saved_cancel

###########################################################################
# Bracket and sample widths
###########################################################################

test idm-bisect-defaults {the method bisects to 0.1 ps in at most 24 steps from a 0.5 ps low end} -body {
    list [format %.1e $feint::idm::resolution] $feint::idm::bisect_steps [format %.1e $feint::idm::bisect_low]
} -result {1.0e-13 24 5.0e-13}

set saved_factor $feint::idm::step_factor

test idm-step-factor {the step is the output edge's fiftieth, held to 1 ps below 100 ps of delay and to 0.05 ps at least, all times the step factor} -body {
    set slow {delay_rise 300e-12 delay_fall 200e-12 transition_rise 400e-12 transition_fall 500e-12}
    set fast {delay_rise 60e-12 delay_fall 50e-12 transition_rise 80e-12 transition_fall 90e-12}
    set sharp {delay_rise 120e-12 delay_fall 110e-12 transition_rise 1e-12 transition_fall 2e-12}
    set found {}
    foreach factor {1.0 2.0 4.0} {
        set feint::idm::step_factor $factor
        lappend found [lmap values [list $slow $fast $sharp] {format %.4g [expr {[feint::idm::step $values] * 1e12}]}]
    }
    set found
} -cleanup {
    set feint::idm::step_factor $saved_factor
} -result {{8 1 0.05} {16 2 0.1} {32 4 0.2}}

test idm-step-factor-garbled {a step factor of zero, below zero, empty or not a number fails} -body {
    set found {}
    foreach factor {0 -1 {} two} {
        set feint::idm::step_factor $factor
        lappend found [catch {feint::idm::step {delay_rise 1e-10 delay_fall 1e-10 transition_rise 1e-10 transition_fall 1e-10}} message] $message
    }
    set found
} -cleanup {
    set feint::idm::step_factor $saved_factor
} -result {1 {step factor '0' is not a positive number} 1 {step factor '-1' is not a positive number} 1 {step factor '' is not a positive number} 1 {step factor 'two' is not a positive number}}

test idm-bracket-both-orders {the bracket reaches past the greater delay and transition in either order} -body {
    # 0.5 + 2 * 30 + 6 * 12 + 50 = 182.5 ps, the same with rise and fall swapped;
    # a delay of -40 ps counts as 40 ps: 0.5 + 80 + 72 + 50 = 202.5 ps
    set values {delay_rise 30e-12 delay_fall 20e-12 transition_rise 10e-12 transition_fall 12e-12}
    set swapped {delay_rise 20e-12 delay_fall 30e-12 transition_rise 12e-12 transition_fall 10e-12}
    set negative {delay_rise -40e-12 delay_fall 20e-12 transition_rise 10e-12 transition_fall 12e-12}
    lmap entry [list $values $swapped $negative] {lmap end [feint::idm::bracket $entry] {format %.4g [expr {$end * 1e12}]}}
} -result {{0.5 182.5} {0.5 182.5} {0.5 202.5}}

test idm-table-widths {degradation samples lie at Wc + s^2 D, three at onset and five spread} -body {
    # Wc 100 ps, D 50 ps: s^2 of 0.005, 0.02, 0.05, then 0.16, 0.4225, 1, 1.96, 4
    lmap entry [feint::idm::table_widths 100e-12 50e-12] {
        list [format %.4g [expr {[lindex $entry 0] * 1e12}]] [lindex $entry 1]
    }
} -result {{100.2 onset} {101 onset} {102.5 onset} {108 spread} {121.1 spread} {150 spread} {198 spread} {300 spread}}

test idm-exp-widths {exp-channel samples run from 1.1 Wc to twice the first delay, then one long pulse} -body {
    # First delay 100 ps: 110, sqrt(110 * 200) = 148.3, 200 ps; long 200 + 200 + 10 * 12 = 520 ps
    set values {transition_rise 10e-12 transition_fall 12e-12}
    lmap entry [feint::idm::exp_widths 100e-12 100e-12 $values] {
        list [format %.4g [expr {[lindex $entry 0] * 1e12}]] [lindex $entry 1]
    }
} -result {{110 short} {148.3 short} {200 short} {520 long}}

test idm-exp-widths-late-cancel {a cancellation width past the first delay still spans half again} -body {
    # 1.1 * 200 = 220 ps above 2 * 80 ps, so the short pulses end at 1.5 * 220 = 330 ps;
    # transitions swapped against the test above: long 330 + 160 + 10 * 12 = 610 ps
    set values {transition_rise 12e-12 transition_fall 10e-12}
    lmap entry [feint::idm::exp_widths 200e-12 80e-12 $values] {format %.4g [expr {[lindex $entry 0] * 1e12}]}
} -result {220 269.4 330 610}

test idm-sample-points-option {fe_sample takes 9 or 4 points, 5 fails} -body {
    set saved_kit $feint::kit
    set feint::kit {corner tt}
    set code [catch {fe_sample -points 5} message]
    set feint::kit $saved_kit
    list $code $message
} -result {1 {fe_sample: -points is 9 (cancellation width and eight pulses) or 4 (long pulse and three short ones), not '5'}}

test idm-fit-channel-option {fe_fit takes table or exp, a missing or other channel fails} -body {
    list [catch {fe_fit -channel degradation} other] $other [catch {fe_fit} missing] $missing
} -result {1 {fe_fit: -channel is table (the degradation channel) or exp (the exp-channel reference), not 'degradation'} 1 {fe_fit: -channel is table (the degradation channel) or exp (the exp-channel reference), not ''}}

###########################################################################
# Involution check of written tables
###########################################################################

package require expfit

# A written point: the channel of (d_up, d_down, tp, vth), its rise rows
# optionally with tau_up scaled or from another channel
proc table_text {points {tau_scale 1.0} {rise_from {}}} {
    set lines [list "# test table"]
    foreach point $points {
        lassign $point up down tp vth
        lassign [expfit::taus $up $down $tp $vth] tau_up tau_down
        set rows [feint::idm::point_rows 1e-10 1e-14 $up $down $tau_up $tau_down $tp $vth]
        set rises [feint::idm::point_rows 1e-10 1e-14 $up $down [expr {$tau_up * $tau_scale}] $tau_down $tp $vth]
        if {$rise_from ne ""} {
            lassign $rise_from other_up other_down other_tp other_vth
            lassign [expfit::taus $other_up $other_down $other_tp $other_vth] other_tau_up other_tau_down
            set rises [feint::idm::point_rows 1e-10 1e-14 $other_up $other_down $other_tau_up $other_tau_down $other_tp $other_vth]
        }
        lappend lines [lindex $rows 0] {*}[lsearch -all -inline $rises rise*] {*}[lsearch -all -inline $rows fall*] \
            "width 1e-10 5e-11 4e-11"
    }
    return [join $lines \n]
}

proc table_file {name text} {
    set path [file join [scratch_dir involution-$name] $name.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test involution-written-pair-passes {a written pair of one channel passes over the bounded range} -body {
    feint::idm::check_involution [table_file good [table_text {{80e-12 50e-12 20e-12 0.4} {300e-12 200e-12 60e-12 0.55}}]]
} -result 240

test involution-tau-off {one time constant off by 1 % fails} -body {
    feint::idm::check_involution [table_file tau [table_text {{80e-12 50e-12 20e-12 0.4}} 1.01]]
} -returnCodes error -match glob -result {involution: * |-δ↑(-δ↓(T)) - T| is * ps at T = *}

test involution-two-points {a pair whose rise rows come from another template point fails} -body {
    feint::idm::check_involution [table_file mixed [table_text {{80e-12 50e-12 20e-12 0.4}} 1.0 {80e-12 50e-12 24e-12 0.45}]]
} -returnCodes error -match glob -result {involution: * |-δ↑(-δ↓(T)) - T| is *}

test involution-garbled {a garbled point line fails} -body {
    set text [string map {"vth 0.4" "vth zero"} [table_text {{80e-12 50e-12 20e-12 0.4}}]]
    feint::idm::check_involution [table_file garbled $text]
} -returnCodes error -match glob -result {involution: * has a garbled vth}

test involution-missing {a missing table fails} -body {
    feint::idm::check_involution [file join [scratch_dir involution-none] none.txt]
} -returnCodes error -match glob -result {involution: degradation table * is missing}

test involution-empty {a table without points fails} -body {
    feint::idm::check_involution [table_file empty "# nothing here"]
} -returnCodes error -match glob -result {involution: * holds no point}

###########################################################################
# Channel between template points
###########################################################################

# Template 10 and 100 ps by 1 and 10 fF with all four corners different, and a
# static table of delays that is linear in slew and load
set arc_inv {id inv_1:A->Y cell sky130_fd_sc_hd__inv_1 pin A output Y sense negative_unate side {}}
set saved_static $feint::static::results
set saved_templates $feint::idm::templates
set saved_fits $feint::idm::fits
set feint::idm::templates [dict create sky130_fd_sc_hd__inv_1 [dict create name test slews {1e-11 1e-10} loads {1e-15 1e-14}]]
set corner_values {{1e-11 1e-15 0.10 0.40} {1e-11 1e-14 0.20 0.45} {1e-10 1e-15 0.30 0.55} {1e-10 1e-14 0.60 0.70}}
set feint::idm::fits [dict create]
foreach corner $corner_values {
    lassign $corner slew load ratio vth
    dict set feint::idm::fits inv_1:A->Y [format "%.6e,%.6e" $slew $load] [dict create status ok tp_ratio $ratio vth $vth]
}
set memo [dict create]
foreach slew {1e-11 1e-10} {
    foreach load {1e-15 1e-14} {
        dict set memo inv_1:A->Y [feint::static::key $slew $load] [dict create \
            delay_rise [expr {30e-12 + 0.5 * $slew + 2e3 * $load}] delay_fall [expr {20e-12 + 0.4 * $slew + 1e3 * $load}] \
            transition_rise 1e-11 transition_fall 1e-11]
    }
}
set feint::static::results [dict create memo $memo groups [dict create "inv_1 A negative_unate" \
    [dict create cell sky130_fd_sc_hd__inv_1 arcs [list $arc_inv] slews {1e-11 1e-10} loads {1e-15 1e-14} converged 1]]]
array unset feint::idm::static_cache

test channel-between-points {Tp/δ∞ and Vth off the grid in both axes, δ∞ from the static table} -body {
    # At slew 55 ps (u = 0.5) and load 7.75 fF (v = 0.75): ratio 0.1*0.125 + 0.2*0.375 + 0.3*0.125 + 0.6*0.375 = 0.35,
    # Vth 0.4*0.125 + 0.45*0.375 + 0.55*0.125 + 0.7*0.375 = 0.55; δ↑∞ = 30 + 27.5 + 15.5 = 73 ps,
    # δ↓∞ = 20 + 22 + 7.75 = 49.75 ps, so Tp = 0.35 * 49.75 ps = 17.4125 ps
    set channel [feint::idm::channel_at $arc_inv 55e-12 7.75e-15]
    lmap name {d_up d_down tp vth} {format %.6g [dict get $channel $name]}
} -result {7.3e-11 4.975e-11 1.74125e-11 0.55}

test channel-last-interval-extrapolated {past the last template point the corners extrapolate linearly} -body {
    # slew 120 ps (u = 1.2222), load 12 fF (v = 1.2222): ratio and Vth from the bilinear form
    set channel [feint::idm::channel_at $arc_inv 120e-12 12e-15]
    set u [expr {110.0/90.0}]
    set v [expr {11.0/9.0}]
    set vth [expr {0.4*(1-$u)*(1-$v) + 0.45*(1-$u)*$v + 0.55*$u*(1-$v) + 0.7*$u*$v}]
    expr {abs([dict get $channel vth] - $vth) < 1e-9}
} -result 1

test channel-inverting-input-rise {an inverting arc's high input pulse starts with δ↓} -body {
    set channel [feint::idm::channel_at $arc_inv 55e-12 7.75e-15]
    set predicted [feint::idm::exp_width $arc_inv $channel high 150e-12]
    set expected [expfit::width down 150e-12 [dict get $channel d_up] [dict get $channel d_down] [dict get $channel tp] [dict get $channel vth]]
    set swapped [expfit::width up 150e-12 [dict get $channel d_up] [dict get $channel d_down] [dict get $channel tp] [dict get $channel vth]]
    list [expr {$predicted == $expected}] [expr {abs($predicted - $swapped) > 1e-12}]
} -result {1 1}

test channel-failed-corner-elsewhere {a point without a channel leaves other intervals predicted} -body {
    set template3 [dict create name test slews {1e-11 1e-10 1e-9} loads {1e-15 1e-14}]
    set saved_template [dict get $feint::idm::templates sky130_fd_sc_hd__inv_1]
    dict set feint::idm::templates sky130_fd_sc_hd__inv_1 $template3
    set saved_fits_local $feint::idm::fits
    foreach key [list [format "%.6e,%.6e" 1e-11 1e-15] [format "%.6e,%.6e" 1e-11 1e-14] [format "%.6e,%.6e" 1e-10 1e-15]] {
        dict set feint::idm::fits inv_1:A->Y $key [dict create status ok tp_ratio 0.3 vth 0.5]
    }
    dict set feint::idm::fits inv_1:A->Y [format "%.6e,%.6e" 1e-10 1e-14] [dict create status ok tp_ratio 0.3 vth 0.5]
    dict set feint::idm::fits inv_1:A->Y [format "%.6e,%.6e" 1e-9 1e-15] [dict create status failed reason "no channel here"]
    dict set feint::idm::fits inv_1:A->Y [format "%.6e,%.6e" 1e-9 1e-14] [dict create status ok tp_ratio 0.3 vth 0.5]
    set inside [dict get [feint::idm::channel_at $arc_inv 55e-12 5e-15] vth]
    set code [catch {feint::idm::channel_at $arc_inv 500e-12 5e-15} message]
    dict set feint::idm::templates sky130_fd_sc_hd__inv_1 $saved_template
    set feint::idm::fits $saved_fits_local
    list $inside $code [string match "*no channel here" $message]
} -result {0.5 1 1}

test idm-segment-last-interval {values past the grid use its first or last interval} -body {
    list [feint::idm::segment {1 2 4} 0.5] [feint::idm::segment {1 2 4} 1.5] [feint::idm::segment {1 2 4} 2.0] \
        [feint::idm::segment {1 2 4} 9.0]
} -result {0 0 1 1}

test channel-failed-corner {a template corner without a channel gives no prediction} -body {
    dict set feint::idm::fits inv_1:A->Y [format "%.6e,%.6e" 1e-10 1e-14] [dict create status failed reason "a long-pulse delay at or below zero"]
    feint::idm::channel_at $arc_inv 55e-12 7.75e-15
} -returnCodes error -match glob -result {inv_1:A->Y has no channel at template point *: a long-pulse delay at or below zero}

set feint::static::results $saved_static
set feint::idm::templates $saved_templates
set feint::idm::fits $saved_fits
array unset feint::idm::static_cache

cleanupTests
