###########################################################################
# ramp.test: deck integration settings and input ramps in pieces
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

fe_load_kit -pdk sky130A -corner tt
set kit $feint::kit

set build [scratch_dir ramp]
set saved_build $feint::build
set feint::build $build
feint::runner::configure -build $build

# RC low-pass in place of a cell, time constant 10 kohm by the load
set channel [open [file join $cases_dir pulse_rc.sp] r]
set rc_bench [dict create where "pulse_rc in->out" circuit [read $channel] pin in output out \
    vdd [dict get $kit vdd] ramp_per_slew [feint::static::ramp_per_slew $kit] sense positive_unate]
close $channel

set point {slew 1e-10 load 1e-14 start 2e-12 stop 1.002e-9 step 1e-12}
set saved_settings [list $feint::pulse::method $feint::pulse::reltol $feint::pulse::ramp_pieces \
    $feint::static::method $feint::static::reltol $feint::static::ramp_pieces]

proc restore_settings {} {
    lassign $::saved_settings feint::pulse::method feint::pulse::reltol feint::pulse::ramp_pieces \
        feint::static::method feint::static::reltol feint::static::ramp_pieces
}

# Input of an RC pulse deck sampled at TIMES, under PIECES pieces a ramp
proc input_samples {pieces point times} {
    set feint::pulse::ramp_pieces $pieces
    set plan [feint::pulse::measure_plan $::rc_bench [list $point] {1} 1]
    set deck [lindex $plan 0 0]
    set lines {}
    set needs {}
    foreach time $times index [lsearch -all $times *] {
        lappend lines "  meas tran at_$index find v(in) at=[format %.15e $time]"
        lappend needs at_$index
    }
    lappend lines "  meas tran top_0 max v(in)" "  destroy all"
    lappend needs top_0
    dict set deck deck [string map [list "  destroy all" [join $lines \n]] [dict get $deck deck]]
    dict set deck needs $needs
    set values [lindex [feint::runner::run [list $deck]] 0]
    return [list [lmap index [lsearch -all $times *] {dict get $values at_$index}] [dict get $values top_0]]
}

###########################################################################
# Settings
###########################################################################

test ramp-settings-checked {gear and trap with whole positive pieces pass} -body {
    set found {}
    foreach {method pieces} {gear 1 trap 8 trap 12} {
        set feint::pulse::method $method
        set feint::pulse::ramp_pieces $pieces
        lappend found [feint::static::integration pulse]
    }
    set found
} -cleanup restore_settings -result [list \
    [list method gear reltol $feint::pulse::reltol pieces 1] \
    [list method trap reltol $feint::pulse::reltol pieces 8] \
    [list method trap reltol $feint::pulse::reltol pieces 12]]

test ramp-settings-garbled-method {a method other than gear or trap fails and names it} -body {
    set found {}
    foreach method {euler Trap {gear trap}} {
        set feint::pulse::method $method
        lappend found [catch {feint::static::integration pulse} message] $message
    }
    set found
} -cleanup restore_settings -result {1 {pulse deck setting method is 'euler', not gear or trap} 1 {pulse deck setting method is 'Trap', not gear or trap} 1 {pulse deck setting method is 'gear trap', not gear or trap}}

test ramp-settings-garbled-pieces {pieces of zero, below zero, a fraction, a word or with a sign fail} -body {
    set found {}
    foreach pieces {0 -2 2.5 eight +8 08} {
        set feint::pulse::ramp_pieces $pieces
        lappend found [catch {feint::static::integration pulse} message] $message
    }
    set found
} -cleanup restore_settings -result {1 {pulse deck setting ramp_pieces is '0', not a positive whole number} 1 {pulse deck setting ramp_pieces is '-2', not a positive whole number} 1 {pulse deck setting ramp_pieces is '2.5', not a positive whole number} 1 {pulse deck setting ramp_pieces is 'eight', not a positive whole number} 1 {pulse deck setting ramp_pieces is '+8', not a positive whole number} 1 {pulse deck setting ramp_pieces is '08', not a positive whole number}}

test ramp-settings-garbled-reltol {a reltol of zero, of 0.1 or not a number fails} -body {
    set found {}
    foreach reltol {0 0.1 1e-3x} {
        set feint::pulse::reltol $reltol
        lappend found [catch {feint::static::integration pulse} message] $message
    }
    set found
} -cleanup restore_settings -result {1 {pulse deck setting reltol is '0', not between 0 and 0.1} 1 {pulse deck setting reltol is '0.1', not between 0 and 0.1} 1 {pulse deck setting reltol is '1e-3x', not between 0 and 0.1}}

test ramp-settings-missing {a setting that is empty or unset fails every deck that is built, naming it} -body {
    set found {}
    set feint::pulse::method ""
    lappend found [catch {feint::pulse::measure_plan $rc_bench {{slew 1e-10 load 1e-14 width 2e-10 polarity high stop 2e-9 step 1e-12}} {1} 1} message] $message
    restore_settings
    unset feint::pulse::ramp_pieces
    lappend found [catch {feint::pulse::bisect_deck $rc_bench {{slew 1e-10 load 1e-14 polarity high low 1e-12 high 4e-10 stop_extra 1e-9 step 1e-12}} 1e-13 24} message] $message
    set found
} -cleanup {
    set feint::pulse::ramp_pieces [lindex $saved_settings 2]
    restore_settings
} -result {1 {pulse deck setting method is missing} 1 {pulse deck setting ramp_pieces is missing}}

test ramp-settings-in-decks {the pulse and bisection decks set the method and reltol after each reset, and a bisection point's own reltol overrides the setting} -body {
    set feint::pulse::method trap
    set feint::pulse::reltol 1e-4
    set pulse [dict get [lindex [feint::pulse::measure_plan $rc_bench {{slew 1e-10 load 1e-14 width 2e-10 polarity high stop 2e-9 step 1e-12}} {1} 1] 0 0] deck]
    set bisect [dict get [feint::pulse::bisect_deck $rc_bench [list \
        {slew 1e-10 load 1e-14 polarity high low 1e-12 high 4e-10 stop_extra 1e-9 step 1e-12} \
        {slew 1e-10 load 1e-14 polarity high low 1e-12 high 4e-10 stop_extra 1e-9 step 1e-12 reltol 1e-5}] 1e-13 24] deck]
    list [regexp -all {option klu method=trap reltol=1e-4\n} $pulse] \
        [regexp -all {option klu method=trap reltol=\$reltols\[\$&point\]\n} $bisect] \
        [regexp -all {method=gear} "$pulse$bisect"] \
        [regexp -inline {set reltols\s+= \( [^)]* \)} $bisect]
} -cleanup restore_settings -result {1 2 0 {{set reltols   = ( 1.000000e-04 1.000000e-05 )}}}

test ramp-point-reltol-garbled {a bisection point's own reltol of zero or not a number fails and names the point} -body {
    set found {}
    foreach reltol {0 tight} {
        lappend found [catch {feint::pulse::bisect_deck $rc_bench [list [dict create slew 1e-10 load 1e-14 polarity high \
            low 1e-12 high 4e-10 stop_extra 1e-9 step 1e-12 reltol $reltol]] 1e-13 24} message] $message
    }
    set found
} -result {1 {pulse: pulse_rc in->out at slew 100 ps, load 10 fF, high pulse: reltol is '0', not between 0 and 0.1} 1 {pulse: pulse_rc in->out at slew 100 ps, load 10 fF, high pulse: reltol is 'tight', not between 0 and 0.1}}

###########################################################################
# Ramp pieces
###########################################################################

test ramp-pieces-text {one piece writes the plain ramp's two corners and four pieces write five, each an expression of the same ramp} -body {
    list [feint::static::ramp_corners start ramp 0 swing 1] \
        [feint::static::ramp_corners start+width ramp 0 -swing 4] \
        [feint::static::ramp_corners start ramp from to 2]
} -result {{{start} 0 {start+ramp} {swing}} {{start+width} 0 {start+width+ramp*1/4} {-swing*1/4} {start+width+ramp*2/4} {-swing*2/4} {start+width+ramp*3/4} {-swing*3/4} {start+width+ramp} {-swing}} {{start} {from} {start+ramp*1/2} {from+(to-from)*1/2} {start+ramp} {to}}}

test ramp-pieces-static-deck {the static deck writes its input in the set number of pieces, one piece as the plain ramp} -body {
    set saved_cells $feint::cells
    set feint::cells [dict create ramp_rc_cell [dict create name ramp_rc_cell ports {A VGND VNB VPB VPWR Y} \
        netlist [file join $cases_dir ramp_rc_cell.spice]]]
    set arc {id ramp_rc_cell:A->Y pin A output Y sense positive_unate side {}}
    set found {}
    foreach pieces {1 8 0} {
        set feint::static::ramp_pieces $pieces
        if {[catch {feint::static::deck $kit ramp_rc_cell $arc [list $point]} text]} {
            lappend found $text
        } else {
            regexp -line {^vin .*$} $text line
            lappend found [llength [regexp -all -inline {\{start[^\}]*\}} $line]] [string match "*{start+ramp} {to})" $line]
        }
    }
    set found
} -cleanup {
    set feint::cells $saved_cells
    restore_settings
} -result {2 1 9 1 {static deck setting ramp_pieces is '0', not a positive whole number}}

test ramp-settings-static-apart {the static deck takes its own settings, which the pulse settings leave alone, and a missing static setting or an unknown kind fails} -body {
    set saved_cells $feint::cells
    set feint::cells [dict create ramp_rc_cell [dict create name ramp_rc_cell ports {A VGND VNB VPB VPWR Y} \
        netlist [file join $cases_dir ramp_rc_cell.spice]]]
    set arc {id ramp_rc_cell:A->Y pin A output Y sense positive_unate side {}}
    set feint::pulse::method gear
    set feint::pulse::reltol 1e-5
    set feint::static::method trap
    set feint::static::reltol 2e-4
    set text [feint::static::deck $kit ramp_rc_cell $arc [list $point]]
    set found [list [regexp -all {option klu method=trap reltol=2e-4\n} $text] [regexp -all {gear|1e-5} $text]]
    unset feint::static::reltol
    lappend found [catch {feint::static::deck $kit ramp_rc_cell $arc [list $point]} message] $message
    lappend found [catch {feint::static::integration bisect} message] $message
} -cleanup {
    set feint::cells $saved_cells
    set feint::static::reltol [lindex $saved_settings 4]
    restore_settings
} -result {2 0 1 {static deck setting reltol is missing} 1 {deck settings of 'bisect', not static or pulse}}

# A 100 ps slew makes a full ramp of 166.667 ps from 2 ps. The rising
# corners of eight pieces lie 20.833 ps apart, at 0.225 V steps.
set slow_point {slew 1e-10 load 1e-14 width 4e-10 polarity high stop 1e-9 step 2e-12}
set ramp [expr {1e-10 * [feint::static::ramp_per_slew $kit]}]

# Corners of a PWL of a pulse deck, evaluated as ngspice evaluates its
# braced expressions, in double precision
proc deck_corners {source pieces width} {
    set feint::pulse::ramp_pieces $pieces
    set text [dict get [lindex [feint::pulse::measure_plan $::rc_bench \
        [list [dict create slew 1e-10 load 1e-14 width $width polarity high stop 1e-9 step 2e-12]] {1} 1] 0 0] deck]
    regexp -line "^$source .* pwl\\(0 0 (.*)\\)$" $text -> list
    set names [list start 2e-12 width $width ramp $::ramp swing [dict get $::kit vdd]]
    set words [lmap word $list {string map {start {$start} width {$width} ramp {$ramp} swing {$swing}} [string trim $word "{}"]}]
    dict with names {
        return [lmap {time level} $words {list [expr $time] [expr $level]}]
    }
}

test ramp-pieces-corners-on-ramp {the nine corners of eight pieces of both ramps lie on the straight ramp to the last of fifteen digits, the first and last exactly where one piece has them} -body {
    set vdd [dict get $kit vdd]
    set width 4e-10
    set found {}
    foreach source {vfront vback} first [list 2e-12 [expr {2e-12 + $width}]] sign {1 -1} {
        set corners [deck_corners $source 8 $width]
        set plain [deck_corners $source 1 $width]
        set off 0
        foreach corner [lrange $corners 1 end] {
            lassign $corner time level
            set line [expr {$sign * $vdd * ($time - $first) / $ramp}]
            if {[format %.15g $level] ne [format %.15g $line]} {
                incr off
            }
        }
        lappend found [llength $corners] $off [expr {[lindex $corners end] eq [lindex $plain end]}] \
            [expr {[lindex $corners 0] eq [lindex $plain 0]}]
    }
    set found
} -cleanup restore_settings -result {9 0 1 1 9 0 1 1}

test ramp-pieces-same-waveform {ngspice's input in eight pieces equals the one-piece ramp to the last printed digit at each corner and halfway between corners, on both ramps} -body {
    set times {}
    foreach edge {0 1} {
        for {set step 0} {$step <= 16} {incr step} {
            lappend times [expr {2e-12 + $edge * 4e-10 + $ramp * $step / 16.0}]
        }
    }
    lassign [input_samples 1 $slow_point $times] one one_top
    lassign [input_samples 8 $slow_point $times] eight eight_top
    list [llength $eight] [llength [lsearch -all -exact [lmap a $one b $eight {expr {$a == $b}}] 0]] \
        [expr {$one_top == $eight_top}] [format %.6f [lindex $eight 8]] [format %.6f [lindex $eight 25]]
} -cleanup restore_settings -result {34 0 1 0.900000 0.900000}

test ramp-pieces-narrow-pulse {a pulse a third of its ramp wide turns back at the same time and level in eight pieces as in one} -body {
    # It rises for 55.556 ps to 0.6 V, rests there while both ramps run,
    # and falls from the end of the first ramp at 168.667 ps.
    set width [expr {$ramp / 3.0}]
    set point [dict create slew 1e-10 load 1e-14 width $width polarity high stop 1e-9 step 2e-12]
    set times [list [expr {2e-12 + $width / 2.0}] [expr {2e-12 + $width}] [expr {2e-12 + $ramp}] \
        [expr {2e-12 + $ramp + $width / 2.0}] [expr {2e-12 + $ramp + $width}]]
    lassign [input_samples 1 $point $times] one one_top
    lassign [input_samples 8 $point $times] eight eight_top
    set level [expr {[dict get $kit vdd] / 3.0}]
    list [lmap a $one b $eight {expr {$a == $b}}] [expr {$one_top == $eight_top}] \
        [lmap value $eight {format %.5f $value}] [format %.6f $eight_top] [format %.6f $level]
} -cleanup restore_settings -result {{1 1 1 1 1} 1 {0.30000 0.60000 0.60000 0.30000 0.00000} 0.600000 0.600000}

set feint::build $saved_build
feint::runner::configure -build ""
cleanupTests
