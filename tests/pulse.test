###########################################################################
# pulse.test: pulse response and cancellation bisection
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

fe_load_kit -pdk sky130A -corner tt
set kit $feint::kit

set build [scratch_dir pulse]
set saved_build $feint::build
set feint::build $build
feint::runner::configure -build $build

# RC low-pass in place of a cell, time constant 10 kohm by the load
set channel [open [file join $cases_dir pulse_rc.sp] r]
set rc_bench [dict create where "pulse_rc in->out" circuit [read $channel] pin in output out \
    vdd [dict get $kit vdd] ramp_per_slew [feint::static::ramp_per_slew $kit] sense positive_unate]
close $channel
set inverting_bench [dict replace $rc_bench sense negative_unate]

# Measures of one point, crossing times as name value pairs. The input
# crossings sit at the nominal instants of measure_point: start 2 ps plus half
# of the 166.667 ps ramp of a 100 ps slew, 85.333 ps, and that plus 200 ps.
proc pulse_values {index args} {
    set values [dict create ia_$index 85.3333e-12 ib_$index 285.3333e-12 pk_$index 1.7]
    foreach {name value} $args {
        dict set values ${name}_$index $value
    }
    return $values
}

set measure_point {slew 1e-10 load 1e-14 width 2e-10 polarity high stop 2e-9 step 1e-12}

###########################################################################
# Half ramp and points
###########################################################################

test pulse-half-ramp {half the full ramp of a 100 ps slew is 83.333 ps, with or without the kit named} -body {
    # 100 ps / 0.6 / 2
    list [format %.4e [feint::pulse::half_ramp 1e-10]] [format %.4e [feint::pulse::half_ramp 1e-10 $kit]]
} -result {8.3333e-11 8.3333e-11}

test pulse-half-ramp-no-kit {half the ramp without a loaded kit fails} -body {
    set saved_kit $feint::kit
    set feint::kit ""
    set code [catch {feint::pulse::half_ramp 1e-10} message]
    set feint::kit $saved_kit
    list $code $message
} -result {1 {feint::pulse::half_ramp: no kit loaded; run fe_load_kit first}}

test pulse-point-narrow-width {a width of a third of the full ramp passes the check, zero and below fail} -body {
    # 166.667 ps / 3 = 55.556 ps, under the old domain start of the full ramp
    feint::pulse::check_point $rc_bench {slew 1e-10 width 55.556e-12} {slew width}
    list [catch {feint::pulse::check_point $rc_bench {slew 1e-10 width 0} {slew width}} zero] $zero \
        [catch {feint::pulse::check_point $rc_bench {slew 1e-10 width -1e-15} {slew width}} negative] $negative
} -result {1 {pulse: pulse_rc in->out point 'slew 1e-10 width 0' has width '0', out of range} 1 {pulse: pulse_rc in->out point 'slew 1e-10 width -1e-15' has width '-1e-15', out of range}}

test pulse-bisect-low-end-near-zero {a bisection deck takes the 0.5 ps low end of the method, a low end of zero fails} -body {
    set point {slew 1e-10 load 1e-14 polarity high low 0.5e-12 high 4e-10 stop_extra 1e-9 step 1e-12}
    set deck [feint::pulse::bisect_deck $rc_bench [list $point] 0.1e-12 24]
    list [regexp {set lows += \( 5\.000000e-13 \)} [dict get $deck deck]] \
        [catch {feint::pulse::bisect_deck $rc_bench [list [dict replace $point low 0]] 0.1e-12 24} message] $message
} -match glob -result {1 1 {*has low '0', out of range}}

test pulse-bisect-defaults {bisection defaults to 0.1 ps and 24 steps} -body {
    list [format %.1e $feint::pulse::resolution] $feint::pulse::step_limit
} -result {1.0e-13 24}

test pulse-point-missing-key {a point without its stop time fails and names the key} -body {
    feint::pulse::run_measure $rc_bench {{slew 1e-10 load 1e-14 width 2e-10 polarity high step 1e-12}}
} -returnCodes error -match glob -result {*pulse_rc in->out point * has no stop}

test pulse-point-garbled-polarity {a polarity other than high or low fails} -body {
    feint::pulse::run_measure $rc_bench {{slew 1e-10 load 1e-14 width 2e-10 polarity up stop 2e-9 step 1e-12}}
} -returnCodes error -match glob -result {*has polarity 'up', not high or low}

test pulse-point-garbled-number {a slew that is not a number fails} -body {
    feint::pulse::run_measure $rc_bench {{slew 100ps load 1e-14 width 2e-10 polarity high stop 2e-9 step 1e-12}}
} -returnCodes error -match glob -result {*has slew '100ps', not a number}

test pulse-point-zero-step {a largest step of zero fails, a load of zero passes the check} -body {
    feint::pulse::check_point $rc_bench {slew 1e-10 load 0 polarity high step 1e-12} {slew load polarity step}
    feint::pulse::run_measure $rc_bench {{slew 1e-10 load 1e-14 width 2e-10 polarity high stop 2e-9 step 0}}
} -returnCodes error -match glob -result {*has step '0', out of range}

test pulse-bisect-high-not-above-low {a bracket whose high end is not above its low end fails} -body {
    feint::pulse::run_bisect $rc_bench {{slew 1e-13 load 1e-14 polarity high low 5e-11 high 5e-11
        stop_extra 5e-11 step 1e-13}} 0.5e-12 14
} -returnCodes error -match glob -result {*has high 50 ps not above low 50 ps}

test pulse-bisect-step-limit-zero {a step limit of zero fails} -body {
    feint::pulse::run_bisect $rc_bench {} 0.5e-12 0
} -returnCodes error -match glob -result {*step limit '0' is not a positive count}

test pulse-bisect-unknown-option {bisect names an unknown option} -body {
    feint::pulse::bisect $kit inv_1 {} {} -tolerance 1e-12
} -returnCodes error -match glob -result {feint::pulse::bisect: unknown option -tolerance*}

test pulse-output-sign {the output pulse follows the input for a positive arc only} -body {
    list [feint::pulse::output_sign $rc_bench high] [feint::pulse::output_sign $rc_bench low] \
        [feint::pulse::output_sign $inverting_bench high] [feint::pulse::output_sign $inverting_bench low]
} -result {1 -1 -1 1}

###########################################################################
# Deck cutting
###########################################################################


###########################################################################
# Results of one point
###########################################################################

test pulse-reduce-two-crossings {two crossings give the output width and both delays} -body {
    # Output 50 ps after the input's 85.333 ps, 20 ps after its 285.333 ps
    set result [feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 oa 135.3333e-12 ob 305.3333e-12] 0]
    list [format %.3e [dict get $result width_in]] [format %.3e [dict get $result width_out]] \
        [format %.3e [dict get $result delay_first]] [format %.3e [dict get $result delay_second]] \
        [dict get $result crossings] [dict get $result glitch]
} -result {2.000e-10 1.700e-10 5.000e-11 2.000e-11 2 0}

test pulse-reduce-swallowed {no crossing is a result with zero width and its peak} -body {
    set result [feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 pk 0.7] 0]
    list [dict get $result width_out] [dict get $result peak] [dict get $result crossings] \
        [dict exists $result delay_first] [dict exists $result delay_second]
} -result {0.0 0.7 0 0 0}

test pulse-reduce-glitch {three crossings flag a glitch and keep the first two} -body {
    set result [feint::pulse::reduce $rc_bench $measure_point \
        [pulse_values 0 oa 1.5e-10 ob 2.0e-10 oc 2.5e-10] 0]
    list [format %.3e [dict get $result width_out]] [dict get $result crossings] [dict get $result glitch]
} -result {5.000e-11 3 1}

test pulse-reduce-one-crossing {one crossing fails and names the point} -body {
    feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 oa 1.5e-10] 0
} -returnCodes error -match glob -result {pulse: pulse_rc in->out at slew 100 ps, load 10 fF, width 200 ps, high pulse: output crossed half the supply once*}

test pulse-reduce-missing-peak {a point without its peak fails} -body {
    set values [pulse_values 0 oa 1.5e-10 ob 3.2e-10]
    dict unset values pk_0
    feint::pulse::reduce $rc_bench $measure_point $values 0
} -returnCodes error -match glob -result {*pk_0*}

test pulse-reduce-crossing-gap {a second crossing without a first fails} -body {
    feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 ob 3.2e-10] 0
} -returnCodes error -match glob -result {*output crossing ob_0 after a missing one}

test pulse-reduce-input-off-nominal {an input crossing 0.011 ps off its nominal instant fails, 0.009 ps off passes} -body {
    # Nominal instants 85.3333 and 285.3333 ps
    set late [catch {feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 ia 85.3443e-12] 0} late_message]
    set early [catch {feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 ib 285.3223e-12] 0} early_message]
    set inside [dict get [feint::pulse::reduce $rc_bench $measure_point [pulse_values 0 ia 85.3423e-12] 0] input_crossings]
    list $late $late_message $early $early_message $inside
} -result {1 {pulse: pulse_rc in->out at slew 100 ps, load 10 fF, width 200 ps, high pulse: input crossing ia_0 at 85.3443 ps, not at its nominal 85.3333 ps} 1 {pulse: pulse_rc in->out at slew 100 ps, load 10 fF, width 200 ps, high pulse: input crossing ib_0 at 285.322 ps, not at its nominal 285.333 ps} 2}

test pulse-reduce-input-late-digits {a late crossing is judged within the six digits that ngspice prints} -body {
    # Nominal instants 85.3333 and 10085.3333 ps; six digits at 10 ns are 0.01 ps,
    # so the tolerance is 0.01 ps + 2e-6 of 10085 ps, about 0.0302 ps
    set point [dict replace $measure_point width 10e-9 stop 12e-9]
    set inside [dict get [feint::pulse::reduce $rc_bench $point [pulse_values 0 ib 10085.36e-12] 0] input_crossings]
    set past [catch {feint::pulse::reduce $rc_bench $point [pulse_values 0 ib 10085.37e-12] 0}]
    list $inside $past
} -result {2 1}

test pulse-reduce-one-input-crossing {an input that crosses half the supply once fails, either crossing missing} -body {
    set answer {}
    foreach tag {ia ib} {
        set values [pulse_values 0 oa 135.3333e-12 ob 305.3333e-12]
        dict unset values ${tag}_0
        lappend answer [catch {feint::pulse::reduce $rc_bench $measure_point $values 0} message] $message
    }
    set answer
} -match glob -result {1 {*width 200 ps, high pulse: input crossed half the supply 1 times, a pulse of this width crosses twice} 1 {*input crossed half the supply 1 times*}}

test pulse-reduce-garbled-input-crossing {a garbled input crossing from ngspice fails as a missing one} -body {
    set values [feint::runner::parse_output "ia_0 = 8.533330e-11\nib_0 = nan\npk_0 = 1.7" {pk_0}]
    feint::pulse::reduce $rc_bench $measure_point $values 0
} -returnCodes error -match glob -result {*input crossed half the supply 1 times*}

test pulse-reduce-no-input-crossing {no input crossing passes just below half the ramp and fails just past it} -body {
    # Half the ramp is 83.333 ps; the limit allows 0.01 ps over it
    set below [feint::pulse::reduce $rc_bench [dict replace $measure_point width 83.32e-12] {pk_0 0.2} 0]
    set code [catch {feint::pulse::reduce $rc_bench [dict replace $measure_point width 83.35e-12] {pk_0 0.2} 0} message]
    list [dict get $below input_crossings] [dict get $below crossings] [dict get $below width_out] $code $message
} -result {0 0 0.0 1 {pulse: pulse_rc in->out at slew 100 ps, load 10 fF, width 83.35 ps, high pulse: input crossed half the supply 0 times, a pulse of this width crosses twice}}

# Measures of a point that cannot be read: an output that crossed once, or one without its peak
proc unread_values {kind index} {
    if {$kind eq "once"} {
        return [pulse_values $index oa 1.5e-10]
    }
    return [dict remove [pulse_values $index oa 1.5e-10 ob 3.2e-10] pk_$index]
}

test pulse-collect-each-keeps-others {a point that cannot be read comes back failed with its reason, first or second in its deck, and the other point keeps its result} -body {
    set plan [list [list {} {0 1}]]
    set points [list $measure_point $measure_point]
    set found {}
    foreach kind {once peak} {
        foreach at {0 1} {
            set values [dict merge [pulse_values [expr {1 - $at}] oa 135.3333e-12 ob 305.3333e-12] [unread_values $kind $at]]
            set results [feint::pulse::collect_each $rc_bench $points $plan [list $values]]
            lappend found [lmap result $results {
                if {[dict exists $result failed]} {
                    expr {[string match "pulse: pulse_rc in->out at *: output crossed half the supply once*" \
                        [dict get $result failed]] ? "once" : "failed"}
                } else {
                    format %.3e [dict get $result width_out]
                }
            }]
        }
    }
    set found
} -result {{once 1.700e-10} {1.700e-10 once} {failed 1.700e-10} {1.700e-10 failed}}

###########################################################################
# RC in ngspice
###########################################################################

# A 0.1 ps slew keeps the ramps short against the 100 ps time constant, so the
# output peak of a pulse of width W is 1 - exp(-W/tau) of the swing to within
# a shift of the threshold width of about a quarter ramp, 0.04 ps.
set tau [expr {10e3 * 10e-15}]
set rc_point {slew 1e-13 load 1e-14 low 2e-11 high 2e-10 stop_extra 5e-11 step 1e-13}

test pulse-rc-bisect-threshold {the search finds tau ln 2 on an RC for both polarities in fewer steps than halving} -body {
    set found [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point {polarity high}] \
        [dict merge $rc_point {polarity low}]] 0.5e-12 14]
    set answer {}
    foreach result $found {
        lappend answer [dict get $result bracket_ok] \
            [expr {abs([dict get $result width] - $tau * log(2)) <= 0.5e-12}] \
            [expr {[dict get $result high] - [dict get $result low] <= 0.5e-12}] \
            [expr {[dict get $result steps] <= 9}]
    }
    set answer
} -result {1 1 1 1 1 1 1 1}

test pulse-rc-bisect-step-limit {the search stops at its step count, no wider than halving would leave} -body {
    # Three halvings of the 180 ps bracket would leave 22.5 ps; Illinois steps leave less
    set result [lindex [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point {polarity high}]] 0.5e-12 3] 0]
    set span [expr {[dict get $result high] - [dict get $result low]}]
    list [dict get $result steps] [expr {$span <= 22.5e-12}] [expr {$span > 0.5e-12}] \
        [expr {[dict get $result low] < $tau * log(2) && [dict get $result high] > $tau * log(2)}]
} -result {3 1 1 1}

test pulse-rc-bracket-high-fails {a high end that does not cross reports a failed bracket} -body {
    set result [lindex [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point \
        {polarity high high 5e-11}]] 0.5e-12 14] 0]
    list [dict get $result bracket_ok] [dict get $result low_crosses] [dict get $result high_crosses] \
        [dict get $result steps] [dict exists $result width]
} -result {0 0 0 0 0}

test pulse-rc-bracket-low-fails {a low end that crosses reports a failed bracket} -body {
    set result [lindex [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point \
        {polarity low low 1e-10}]] 0.5e-12 14] 0]
    list [dict get $result bracket_ok] [dict get $result low_crosses] [dict get $result high_crosses] \
        [dict exists $result width]
} -result {0 1 1 0}

test pulse-rc-ends-only {a point whose resolution of 2.1 half-spans lies above its bracket runs its two ends alone, agreeing about tau ln 2 and not above it} -body {
    # Ends 0.5 ps either side of a width, as the half-step check of a Wc node
    # with a tolerance of 0.5 ps asks them
    set found {}
    foreach centre [list [expr {$tau * log(2)}] 71e-12] {
        set point [dict merge $rc_point [dict create polarity high low [expr {$centre - 0.5e-12}] \
            high [expr {$centre + 0.5e-12}] resolution 1.05e-12]]
        set result [lindex [feint::pulse::run_bisect $rc_bench [list $point] 0.5e-12 14] 0]
        lappend found [dict get $result steps] [dict get $result bracket_ok] [dict get $result low_crosses] \
            [dict get $result high_crosses] [format %.2f [expr {([dict get $result high] - [dict get $result low]) * 1e12}]]
    }
    set found
} -result {0 1 0 1 1.00 0 0 1 1 1.00}

test pulse-rc-ends-exact {a bracket's ends run at their widths to far below the six digits that ngspice substitutes} -body {
    # 1133.9034 ps prints as 1133.90 ps in six digits, 0.0034 ps short
    set point [dict merge $rc_point {polarity high low 1133.9034e-12 high 1134.1034e-12 resolution 1e-12}]
    set result [lindex [feint::pulse::run_bisect $rc_bench [list $point] 0.5e-12 14] 0]
    list [dict get $result steps] [expr {abs([dict get $result low] - 1133.9034e-12) < 1e-19}] \
        [expr {abs([dict get $result high] - 1134.1034e-12) < 1e-19}]
} -result {0 1 1}

test pulse-rc-own-run {a point that asks for its own-k pulse gets one 0.5 % above its held width, whose output width agrees with a pulse deck's run of the same width and with the RC's hand value} -body {
    # Above tau ln 2 the output crosses half the swing tau ln 2 after the
    # input's rise and tau ln(2 (1 - exp(-W/tau))) after its fall, so it is
    # W + tau ln(1 - exp(-W/tau)) wide: 0.69 ps at 1.005 tau ln 2, and 0.78 ps
    # at 1.005 times the held width, which the ramps put about 0.04 ps higher
    set point [dict merge $rc_point {polarity high resolution 0.05e-12 own 0.005}]
    set result [lindex [feint::pulse::run_bisect $rc_bench [list $point [dict remove $point own]] 0.05e-12 14] 0]
    set other [lindex [feint::pulse::run_bisect $rc_bench [list [dict remove $point own]] 0.05e-12 14] 0]
    set own [dict get $result own_run]
    set width [dict get $own width_in]
    set hand [expr {$width + $tau * log(1.0 - exp(-$width / $tau))}]
    set second [lindex [feint::pulse::run_measure $rc_bench [list [dict create slew 1e-13 load 1e-14 \
        width $width polarity high stop [expr {$width + 5e-10}] step 1e-13]]] 0]
    list [format %.4f [expr {$width / [dict get $result width]}]] [dict get $own crossings] \
        [expr {abs([dict get $own width_out] - $hand) < 0.1e-12}] \
        [expr {abs([dict get $own width_out] - [dict get $second width_out]) < 0.002e-12}] \
        [format %.2f [expr {$hand * 1e12}]] [dict exists $other own_run]
} -result {1.0050 2 1 1 0.78 0}

test pulse-own-flag-garbled {a bisection result without its own-k flag, or with a flag other than 0 or 1, fails} -body {
    set values {bl_0 1e-10 bh_0 1.1e-10 ok_0 1 lx_0 0 hx_0 1 n_0 4}
    set point {own 0.005}
    lmap flag {{} 2 0.5} {
        set given [expr {$flag eq "" ? $values : [dict merge $values [list or_0 $flag]]}]
        catch {feint::pulse::collect_bisect [list $point] $given} message
        set message
    }
} -result {{pulse: bisection result 0 has no own-k flag} {pulse: bisection result 0 has own-k flag '2', not 0 or 1} {pulse: bisection result 0 has own-k flag '0.5', not 0 or 1}}

test pulse-own-run-crossings {an own-k pulse with two crossings gives their distance, three flag a glitch, none a zero width, one or a gap fails the run alone} -body {
    set values {bl_0 1e-10 bh_0 1.1e-10 ok_0 1 lx_0 0 hx_0 1 n_0 4 or_0 1}
    set point {own 0.005}
    lmap extra {{wa_0 2e-10 wb_0 2.3e-10} {wa_0 2e-10 wb_0 2.3e-10 wc_0 2.5e-10} {} {wa_0 2e-10} {wb_0 2.3e-10}} {
        set own [dict get [lindex [feint::pulse::collect_bisect [list $point] [dict merge $values $extra]] 0] own_run]
        if {[dict exists $own failed]} {
            dict get $own failed
        } else {
            list [format %.4g [dict get $own width_in]] [dict get $own crossings] [format %.3g [dict get $own width_out]] [dict get $own glitch]
        }
    }
} -result {{1.055e-10 2 3e-11 0} {1.055e-10 3 3e-11 1} {1.055e-10 0 0 0} {own-k pulse's output crossed half the supply once, its window ends too early} {own-k pulse has output crossing wb_0 after a missing one}}

test pulse-own-fraction-garbled {an own-k fraction below zero, of one or more, or not a number fails the deck} -body {
    lmap own {-0.001 1.0 x} {
        catch {feint::pulse::bisect_deck $rc_bench [list [dict merge $rc_point [list polarity high own $own]]] 0.5e-12 14} message
        set message
    }
} -result {{pulse: pulse_rc in->out at slew 0.1 ps, load 10 fF, high pulse has own-k fraction '-0.001', not from 0 to below 1} {pulse: pulse_rc in->out at slew 0.1 ps, load 10 fF, high pulse has own-k fraction '1.0', not from 0 to below 1} {pulse: pulse_rc in->out at slew 0.1 ps, load 10 fF, high pulse has own-k fraction 'x', not from 0 to below 1}}

# Plain halving on the RC, each trial a pulse run of its own
proc rc_halving {polarity low high resolution} {
    while {$high - $low > $resolution} {
        set width [expr {($low + $high) / 2.0}]
        set result [lindex [feint::pulse::run_measure $::rc_bench [list [dict create slew 1e-13 load 1e-14 \
            width $width polarity $polarity stop [expr {$width + 5e-10}] step 1e-13]]] 0]
        if {[dict get $result crossings] > 0} {
            set high $width
        } else {
            set low $width
        }
    }
    return [list $low $high]
}

test pulse-bisect-finish-same-width {the Illinois finish ends within 0.5 ps and on the width that plain halving brackets, both polarities} -body {
    set answer {}
    foreach polarity {high low} {
        set result [lindex [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point \
            [list polarity $polarity]]] 0.5e-12 14] 0]
        lassign [rc_halving $polarity 2e-11 2e-10 0.5e-12] low high
        lappend answer [dict get $result bracket_ok] \
            [expr {[dict get $result high] - [dict get $result low] <= 0.5e-12}] \
            [expr {abs([dict get $result width] - ($low + $high) / 2.0) <= 0.5e-12}]
    }
    set answer
} -result {1 1 1 1 1 1}

test pulse-bisect-finish-fewer-trials {the RC takes 5 steps from 20 to 200 ps at 0.5 ps and 4 from 68 to 71 ps at 0.005 ps, where the halving finish took 7 and 5} -body {
    set wide [lindex [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point {polarity high}]] 0.5e-12 24] 0]
    set narrow [lindex [feint::pulse::run_bisect $rc_bench [list [dict merge $rc_point \
        {polarity high low 68e-12 high 71e-12}]] 0.005e-12 24] 0]
    list [dict get $wide bracket_ok] [expr {[dict get $wide steps] < 7}] \
        [dict get $narrow bracket_ok] [expr {[dict get $narrow steps] < 5}] \
        [expr {[dict get $narrow high] - [dict get $narrow low] <= 0.005e-12}]
} -result {1 1 1 1 1}

test pulse-bisect-finish-bracket-past-resolution {a bracket 0.49 ps wide takes no step at 0.5 ps, one 0.51 ps wide takes one} -body {
    set found [feint::pulse::run_bisect $rc_bench [list \
        [dict merge $rc_point {polarity high low 69.1e-12 high 69.59e-12}] \
        [dict merge $rc_point {polarity high low 69.1e-12 high 69.61e-12}]] 0.5e-12 24]
    lmap result $found {list [dict get $result bracket_ok] [dict get $result steps]}
} -result {{1 0} {1 1}}

# Above about 500 ps the RC output reaches the rail, so g is flat over all
# but the lowest 3 % of a bracket up to 20 ns.
test pulse-bisect-finish-flat-end {a bracket whose high end lies deep in the flat part still closes, and stops at its step limit with a held bracket} -body {
    set points [list [dict merge $rc_point {polarity high high 2e-8}]]
    set closed [lindex [feint::pulse::run_bisect $rc_bench $points 0.5e-12 24] 0]
    set stopped [lindex [feint::pulse::run_bisect $rc_bench $points 0.5e-12 4] 0]
    list [dict get $closed bracket_ok] [expr {[dict get $closed steps] < 24}] \
        [expr {[dict get $closed high] - [dict get $closed low] <= 0.5e-12}] \
        [expr {abs([dict get $closed width] - $tau * log(2)) <= 0.5e-12}] \
        [dict get $stopped bracket_ok] [dict get $stopped steps] \
        [expr {[dict get $stopped low] < $tau * log(2) && [dict get $stopped high] > $tau * log(2)}] \
        [expr {[dict get $stopped high] < 2e-8 * 0.9 ** 4}]
} -result {1 1 1 1 1 4 1 1}

test pulse-rc-measure-hand {an RC pulse of one time constant peaks at 1 - 1/e of the swing} -body {
    # The output reaches half the swing tau ln 2 after the input's own crossing.
    set result [lindex [feint::pulse::run_measure $rc_bench \
        {{slew 1e-13 load 1e-14 width 1e-10 polarity low stop 5e-10 step 1e-13}}] 0]
    set swing [dict get $kit vdd]
    list [expr {abs([dict get $result peak] - $swing * exp(-1)) < 0.002 * $swing}] \
        [expr {abs([dict get $result delay_first] - $tau * log(2)) < 0.5e-12}] \
        [dict get $result crossings]
} -result {1 1 2}

test pulse-rc-long-width-exact {a width of 11218.55 ps, whose six-digit form is 0.05 ps short, passes the check of the input crossings against their nominal instants} -body {
    # Six significant digits make it 1.12185e-08, 0.05 ps short, past the crossing check's
    # allowance of 0.01 ps + 2e-6 of the instant (0.035 ps at 11.2 ns); the deck adds the remainder
    set width 11218.55e-12
    set result [lindex [feint::pulse::run_measure $rc_bench [list [list slew 1e-12 load 1e-14 width $width \
        polarity low stop [expr {$width + 3e-10}] step 2e-11]]] 0]
    lassign [feint::pulse::width_parts $width] base delta
    list $base [format %.4f [expr {$delta * 1e12}]] [dict get $result input_crossings]
} -result {1.12185e-08 0.0500 2}

test pulse-rc-window-too-short {an output that has not come back by the window's end fails} -body {
    feint::pulse::run_measure $rc_bench {{slew 1e-13 load 1e-14 width 2e-10 polarity high stop 2.2e-10 step 1e-13}}
} -returnCodes error -match glob -result {run of 'pulse_rc in->out pulse, 1 points' failed, ngspice reported 'error: output crossed once and the window ended first at point 0 slew 1E-13 load 1E-14 width 2E-10 plus 0', log *}

# Pulses inside their full ramp
# At 1 fF the time constant is 10 ps. The full ramp of a 100 ps slew is
# slew / 0.6 = 166.667 ps, so a pulse of a third of it, 55.556 ps, tops out at
# 0.6 V and never reaches half the supply; one of two thirds, 111.111 ps, tops
# out at 1.2 V after crossing at the nominal 85.333 ps, and 196.444 ps on return.
set ramp [expr {1e-10 / 0.6}]
set narrow_points [list \
    [dict create slew 1e-10 load 1e-15 width [expr {$ramp / 3.0}] polarity high stop 1e-9 step 1e-13] \
    [dict create slew 1e-10 load 1e-15 width [expr {2.0 * $ramp / 3.0}] polarity high stop 1e-9 step 1e-13]]

test pulse-rc-below-half-ramp {a pulse of a third of its full ramp is measured with no input or output crossing} -body {
    set narrow [feint::pulse::run_measure $rc_bench $narrow_points]
    set result [lindex $narrow 0]
    list [format %.3e [dict get $result width_in]] [dict get $result input_crossings] \
        [dict get $result crossings] [dict get $result width_out] \
        [expr {abs([dict get $result peak] - 0.6) < 1e-3}]
} -result {5.556e-11 0 0 0.0 1}

test pulse-rc-inside-full-ramp {a pulse between half and all of its full ramp gives an output and is named by its width} -body {
    # On the rising ramp the output lags by tau(1 - exp(-t/tau)): 9.999 ps at
    # the input's 83.333 ps. The falling ramp starts 55.556 ps, 5.6 tau, after
    # the top, so its lag at the input's 27.778 ps is s - 27.778 ps where
    # s - tau(1 - exp(-s/tau)) = 27.778 ps: s = 37.543 ps, 9.765 ps of lag.
    # Output width 111.111 + 9.765 - 9.999 = 110.877 ps.
    set result [lindex $narrow 1]
    list [format %.3e [dict get $result width_in]] [dict get $result input_crossings] [dict get $result crossings] \
        [expr {abs([dict get $result delay_first] - 9.999e-12) < 0.05e-12}] \
        [expr {abs([dict get $result delay_second] - 9.765e-12) < 0.05e-12}] \
        [expr {abs([dict get $result width_out] - 110.877e-12) < 0.05e-12}]
} -result {1.111e-10 2 2 1 1 1}

###########################################################################
# inv_1 in ngspice
###########################################################################

set netlist [feint::extract::netlist sky130_fd_sc_hd__inv_1 [file join $build extracted]]
set feint::cells [dict create sky130_fd_sc_hd__inv_1 [dict create name sky130_fd_sc_hd__inv_1 \
    ports {A VGND VNB VPB VPWR Y} netlist $netlist]]
set arc {id inv_1:A->Y cell sky130_fd_sc_hd__inv_1 pin A output Y sense negative_unate side {}}

# At 100 ps and 10 fF the high input pulse of inv_1 cancels at about 118 ps,
# between half its 166.667 ps ramp and all of it. The 0.5 ps low end is the
# method's own.
set half_ramp [feint::pulse::half_ramp 1e-10 $kit]
set inv_point [dict create slew 1e-10 load 1e-14 polarity high low 0.5e-12 high 4e-10 stop_extra 1e-9 step 1e-12]

proc inv_measure_point {width} {
    return [dict create slew 1e-10 load 1e-14 width $width polarity high stop [expr {$width + 2e-9}] step 1e-12]
}

test pulse-inv1-bisect {inv_1 brackets its cancellation width within the resolution, inside its full ramp} -body {
    set cancellation [lindex [feint::pulse::bisect $kit sky130_fd_sc_hd__inv_1 $arc [list $inv_point]] 0]
    set width [dict get $cancellation width]
    list [dict get $cancellation bracket_ok] \
        [expr {[dict get $cancellation high] - [dict get $cancellation low] <= $feint::pulse::resolution}] \
        [expr {$width > $half_ramp && $width < 2.0 * $half_ramp}]
} -result {1 1 1}

test pulse-inv1-measure-around {a second run crosses 1 ps above the cancellation width and not 1 ps below, its input crossing twice} -body {
    set width [dict get $cancellation width]
    set around [feint::pulse::measure $kit sky130_fd_sc_hd__inv_1 $arc [list \
        [inv_measure_point [expr {$width + 1e-12}]] [inv_measure_point [expr {$width - 1e-12}]] \
        [inv_measure_point 1e-9]]]
    list [dict get [lindex $around 0] crossings] [dict get [lindex $around 1] crossings] \
        [dict get [lindex $around 1] width_out] \
        [dict get [lindex $around 0] input_crossings] [dict get [lindex $around 1] input_crossings]
} -result {2 0 0.0 2 2}

test pulse-inv1-wide-pulse {a pulse far above cancellation keeps its width and both delays are positive} -body {
    set wide [lindex $around 2]
    list [expr {abs([dict get $wide width_out] - [dict get $wide width_in]) <= 0.2 * [dict get $wide width_in]}] \
        [expr {[dict get $wide delay_first] > 0}] [expr {[dict get $wide delay_second] > 0}] \
        [dict get $wide glitch]
} -result {1 1 1 0}

###########################################################################
# Deck cuts
###########################################################################

# Batch standing in for ngspice. It keeps each deck's label and text and
# answers every needed measure; bracket ends count up over the batch, so
# that bisection results read back in deck order.
proc record_run {decks} {
    lappend ::run_calls [llength $decks]
    set outputs {}
    foreach deck $decks {
        lappend ::run_decks [dict get $deck label] [dict get $deck deck]
        set values [dict create]
        foreach need [dict get $deck needs] {
            regexp {^([a-z]+)_([0-9]+)$} $need -> name index
            switch $name {
                pk      {dict set values $need 1.0}
                bl      {dict set values $need [incr ::run_serial]}
                bh      {dict set values $need $::run_serial}
                ok - hx {dict set values $need 1}
                lx - or {dict set values $need 0}
                n       {dict set values $need 4}
            }
        }
        lappend outputs $values
    }
    return $outputs
}

proc hold_runner {} {
    set ::run_calls {}
    set ::run_decks {}
    set ::run_serial 0
    set ::saved_jobs [dict get $feint::runner::settings jobs]
    feint::runner::configure -jobs 2
    rename feint::runner::run ::saved_runner_run
    rename record_run feint::runner::run
}

proc release_runner {} {
    rename feint::runner::run record_run
    rename ::saved_runner_run feint::runner::run
    feint::runner::configure -jobs $::saved_jobs
}

# Decks of one arc id, as labels or texts
proc arc_decks {id field} {
    set found {}
    foreach {label text} $::run_decks {
        if {[string match "* $id *" $label]} {
            lappend found [expr {$field eq "label" ? $label : $text}]
        }
    }
    return $found
}

proc arc_deck_sizes {id} {
    lmap label [arc_decks $id label] {lindex [regexp -inline {, ([0-9]+) points$} $label] 1}
}

# Widths stay under half the ramp, so a point needs no crossing. A step of
# 1e-14 makes a point 100 times as costly as one of 1e-12.
proc cut_measure_points {count {step 1e-12}} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [dict create slew 1e-10 load 1e-14 width [expr {1e-12 + $index * 0.25e-12}] \
            polarity high stop 2e-9 step $step]
    }
    return $points
}

proc cut_bisect_points {count {step 1e-12}} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [dict create slew 1e-10 load [expr {1e-14 + $index * 1e-16}] polarity high \
            low 0.5e-12 high 4e-10 stop_extra 1e-9 step $step]
    }
    return $points
}

set cell sky130_fd_sc_hd__inv_1
set twin_arc [dict replace $arc id inv_1:A->Y:twin]

test deck-cut-other-arc-unchanged {the decks of one arc keep their texts when another arc of the batch changes its point count} -setup hold_runner -body {
    # Each arc is cut on its own: the twin's 199 pulses make min(2, 199 / 96)
    # = 2 decks, cut 100 + 99, and its 49 bisections min(2, 49 / 24) = 2,
    # cut 25 + 24, beside 30 pulses and 6 bisections or 300 and 60.
    set answer {}
    foreach {pulses bisections} {30 6 300 60} {
        set ::run_decks {}
        feint::pulse::measure_jobs $kit [list [list $cell $arc [cut_measure_points $pulses]] \
            [list $cell $twin_arc [cut_measure_points 199]]]
        feint::pulse::bisect_jobs $kit [list [list $cell $arc [cut_bisect_points $bisections]] \
            [list $cell $twin_arc [cut_bisect_points 49]]]
        lappend texts [arc_decks inv_1:A->Y:twin text]
        lappend answer [arc_deck_sizes inv_1:A->Y:twin]
    }
    lappend answer [expr {[lindex $texts 0] eq [lindex $texts 1]}] [llength [lindex $texts 0]]
} -cleanup release_runner -result {{100 99 25 24} {100 99 25 24} 1 4}

test deck-cut-per-arc-counts {a large arc is cut into as many decks as there are workers and a small costly one into one, in one batch and with results in order} -setup hold_runner -body {
    # Two workers allow two decks an arc. 289 pulses of cost c make
    # min(2, 289 / 96) = 2 decks at 144.5c, cut 145 + 144; two decks a
    # worker had cut them in four. 8 pulses of 100c make max(1, 8 / 96) = 1.
    set large [cut_measure_points 289]
    set small [cut_measure_points 8 1e-14]
    set measured [feint::pulse::measure_jobs $kit [list [list $cell $arc $large] [list $cell $twin_arc $small]]]
    set pulse_sizes [list [arc_deck_sizes inv_1:A->Y] [arc_deck_sizes inv_1:A->Y:twin]]
    set pulse_order [expr {[lmap result [concat {*}$measured] {dict get $result width_in}]
        eq [lmap point [concat $large $small] {dict get $point width}]}]

    # 61 bisections of cost c make min(2, 61 / 24) = 2 decks at 30.5c, cut
    # 31 + 30, and 3 of 100c make max(1, 3 / 24) = 1 deck
    set ::run_decks {}
    set bisected [feint::pulse::bisect_jobs $kit [list [list $cell $arc [cut_bisect_points 61]] \
        [list $cell $twin_arc [cut_bisect_points 3 1e-14]]]]
    set bisect_sizes [list [arc_deck_sizes inv_1:A->Y] [arc_deck_sizes inv_1:A->Y:twin]]
    set serials {}
    for {set serial 1} {$serial <= 64} {incr serial} {
        lappend serials $serial
    }
    set bisect_order [expr {[lmap result [concat {*}$bisected] {dict get $result low}] eq $serials}]
    list $pulse_sizes $pulse_order $bisect_sizes $bisect_order [llength [lindex $bisected 0]] $::run_calls
} -cleanup release_runner -result {{{145 144} 8} 1 {{31 30} 3} 1 61 {3 3}}

test deck-cut-least-points-boundary {an arc is one deck up to twice its least points less one, and two decks at twice} -setup hold_runner -body {
    set counts {}
    foreach pulses {191 192} {
        set ::run_decks {}
        feint::pulse::measure_jobs $kit [list [list $cell $arc [cut_measure_points $pulses]]]
        lappend counts [llength [arc_decks inv_1:A->Y label]]
    }
    foreach bisections {47 48} {
        set ::run_decks {}
        feint::pulse::bisect_jobs $kit [list [list $cell $arc [cut_bisect_points $bisections]]]
        lappend counts [llength [arc_decks inv_1:A->Y label]]
    }
    set counts
} -cleanup release_runner -result {1 2 1 2}

set feint::build $saved_build
feint::runner::configure -build $saved_build
cleanupTests
