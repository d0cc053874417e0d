###########################################################################
# degradation.test: measured degradation channel and the pulse row
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Readable values
proc ps {seconds} {
    return [format %.9g [expr {$seconds * 1e12}]]
}

proc plain {value} {
    return [format %.9g $value]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# One channel of pairs, Wc and long-pulse delays in ps
proc channel_of {cancel d1 d2 pairs} {
    set d1 ${d1}e-12
    set d2 ${d2}e-12
    return [dict create status ok cancel ${cancel}e-12 d1 $d1 d2 $d2 scale [expr {max(abs($d1), abs($d2))}] k "" pairs $pairs]
}

# Wc grids whose nodes are the channels' own anchors
proc anchor_cancels {slews loads channels} {
    set cancels [dict create]
    foreach polarity {high low} {
        set nodes [dict create]
        foreach slew $slews {
            foreach load $loads {
                set key [feint::idm::point_key $slew $load $polarity]
                set channel [dict get $channels $key]
                if {[dict get $channel status] eq "ok"} {
                    dict set nodes $key [dict create status ok width [dict get $channel cancel]]
                } else {
                    dict set nodes $key [dict create status failed reason [dict get $channel reason]]
                }
            }
        }
        dict set cancels $polarity [dict create slews $slews loads $loads nodes $nodes]
    }
    return $cancels
}

proc test_model {slews loads channels} {
    return [feint::idm::model $slews $loads $channels [anchor_cancels $slews $loads $channels]]
}

# Held bisections at the channels' anchors, as fe_bisect_cancel leaves them
proc anchor_bisections {slews loads channels} {
    set found [dict create]
    dict for {key channel} $channels {
        if {[dict get $channel status] eq "ok"} {
            set width [dict get $channel cancel]
            dict set found $key [dict create bracket_ok 1 low_crosses 0 high_crosses 1 \
                low [expr {$width - 0.04e-12}] high [expr {$width + 0.04e-12}] width $width]
        }
    }
    return $found
}

# Same channel at every point of a 2 by 2 grid
set small_slews {10e-12 100e-12}
set small_loads {1e-15 10e-15}

proc uniform_channels {channel} {
    set channels [dict create]
    foreach slew $::small_slews {
        foreach load $::small_loads {
            foreach polarity {high low} {
                dict set channels [feint::idm::point_key $slew $load $polarity] $channel
            }
        }
    }
    return $channels
}

###########################################################################
# Building a channel
###########################################################################

test channel-pair-by-hand {a sample becomes the (s, y) pair of the definition} -body {
    # d1 80 ps, d2 100 ps, Wc 120 ps, Wi 150 ps, Wo 110 ps: D = 100 ps,
    # s = sqrt(30 / 100) = 0.547722558, y = (110 - 170) / (120 + 20) = -3/7 = -0.428571429
    set channel [feint::idm::build_channel here 80e-12 100e-12 120e-12 {{width_in 150e-12 width_out 110e-12}} 0.1e-12]
    list [ps [dict get $channel scale]] [lindex [dict get $channel pairs] 0] \
        [lmap value [lindex [dict get $channel pairs] 1] {plain $value}]
} -result {100 {0.0 -1.0} {0.547722558 -0.428571429}}

test channel-onset-steepness {onset samples give k of Wo = k sqrt(Wi - Wc)} -body {
    # one onset sample at Wi - Wc = 4 ps with Wo 6 ps: k = 6e-12 / sqrt(4e-12) = 3e-6
    set channel [feint::idm::build_channel here 80e-12 100e-12 120e-12 \
        {{width_in 124e-12 width_out 6e-12 kind onset} {width_in 150e-12 width_out 110e-12}} 0.1e-12]
    plain [dict get $channel k]
} -result 3e-06

test channel-reproduces-sample {the table gives back a sample's own output width} -body {
    set channel [feint::idm::build_channel here 80e-12 100e-12 120e-12 \
        {{width_in 130e-12 width_out 60e-12} {width_in 150e-12 width_out 110e-12} {width_in 220e-12 width_out 238e-12}} 0.1e-12]
    set model [test_model $small_slews $small_loads [uniform_channels $channel]]
    lmap width {130e-12 150e-12 220e-12} {ps [feint::idm::table_width $model 10e-12 1e-15 high 80e-12 100e-12 $width]}
} -result {60 110 238}

###########################################################################
# Polarity of an arc
###########################################################################

test channel-polarity-inverting {an inverting arc's high pulse starts with its fall delay} -body {
    set values {delay_rise R delay_fall F}
    set inverting {id inv_1:A->Y sense negative_unate}
    set following {id buf_1:A->X sense positive_unate}
    list [feint::idm::first_edge $inverting high] [feint::idm::edge_delays $inverting $values high] \
        [feint::idm::edge_delays $inverting $values low] \
        [feint::idm::first_edge $following high] [feint::idm::edge_delays $following $values high] \
        [feint::idm::edge_delays $following $values low]
} -result {down {F R} {R F} up {R F} {F R}}

###########################################################################
# Monotone cubic
###########################################################################

test cubic-monotone-steep-step {the cubic on monotone data with a steep step never falls or overshoots} -body {
    # the step from 0.2 to 0.4 has a secant of 7 beside 0.5 and 0.25, so both of its ends are limited
    set pairs {{0.0 -1.0} {0.2 -0.9} {0.4 0.5} {0.6 0.55} {1.0 0.6}}
    set slopes [feint::idm::tangents $pairs]
    set last -1.0
    set problems {}
    for {set step 0} {$step <= 2000} {incr step} {
        set s [expr {$step / 2000.0}]
        set y [feint::idm::curve $pairs $slopes $s]
        if {$y < $last} {
            lappend problems "falls at s = $s"
        }
        if {$y < -1.0 || $y > 0.6} {
            lappend problems "leaves the data at s = $s"
        }
        set last $y
    }
    set problems
} -result {}

test cubic-hermite-by-hand {the cubic between two pairs is the Hermite form of the limited tangents} -body {
    # secants 1 and 2, tangents 1, 1.5 and 2; at t = 0.5 the Hermite weights are 1/2, 1/8, 1/2, -1/8:
    # y(0.5) = -0.5 + 0.125 - 0.1875 = -0.5625, y(1.5) = 0.1875 + 1 - 0.25 = 0.9375
    set pairs {{0.0 -1.0} {1.0 0.0} {2.0 2.0}}
    set slopes [feint::idm::tangents $pairs]
    list {*}$slopes [feint::idm::curve $pairs $slopes 0.5] [feint::idm::curve $pairs $slopes 1.5] \
        [feint::idm::curve $pairs $slopes 3.0]
} -result {1.0 1.5 2.0 -0.5625 0.9375 2.0}

###########################################################################
# Wc between nodes
###########################################################################

# 4 slews by 5 loads, rising in both axes, no two nodes equal
set rise_slews {10 40 100 250}
set rise_loads {1 3 8 20 50}
set rise_rows {{30 31 35 44 60} {33 35 40 52 70} {41 44 52 66 90} {60 65 76 95 130}}

proc rise_table {{rows {}}} {
    if {$rows eq ""} {
        set rows $::rise_rows
    }
    return [dict create index_1 $::rise_slews index_2 $::rise_loads values $rows]
}

# Rising, to rounding in the last digits
proc rises {values} {
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        if {$after < $before - 1e-9} {
            return 0
        }
    }
    return 1
}

test wc-cubic-monotone-both-axes {monotone nodes give monotone Wc along each axis off the grid, into the last intervals} -body {
    set table [rise_table]
    set along_slew [lmap step [lrange [lsearch -all [lrepeat 49 x] x] 0 end] {
        feint::idm::cancel_between $table [expr {10 + $step * 5.0}] 13.7}]
    set along_load [lmap step [lrange [lsearch -all [lrepeat 50 x] x] 0 end] {
        feint::idm::cancel_between $table 173.0 [expr {1 + $step * 1.0}]}]
    list [rises $along_slew] [rises $along_load]
} -result {1 1}

test wc-cubic-step-no-overshoot {a step in the nodes gives Wc within the step's two values, rising} -body {
    set rows [lrepeat 4 {20 20 20 80 80}]
    set table [rise_table $rows]
    set values [lmap step [lsearch -all [lrepeat 50 x] x] {
        feint::idm::cancel_between $table 57.0 [expr {1 + $step * 0.98}]}]
    list [rises $values] [expr {[tcl::mathfunc::min {*}$values] >= 20 - 1e-9}] \
        [expr {[tcl::mathfunc::max {*}$values] <= 80 + 1e-9}]
} -result {1 1 1}

test wc-cubic-on-node {a point on a node takes the node's own Wc} -body {
    set table [rise_table]
    list [feint::idm::cancel_between $table 100 8] [feint::idm::cancel_between $table 250 50] \
        [feint::idm::cancel_between $table 40 3]
} -result {52 130 35}

test wc-cubic-two-nodes-bilinear {on two nodes an axis the cubic is the bilinear interpolation} -body {
    set table [dict create index_1 {10 100} index_2 {1 10} values {{30 42} {50 71}}]
    expr {abs([feint::idm::cancel_between $table 37 6.1] - [feint::table::interpolate $table 37 6.1]) < 1e-12}
} -result 1

test wc-cubic-outside-linear {outside the nodes the end interval extends as a line} -body {
    # load 60 fF, 10 fF past 50 on the slew row 250 ps: 130 + 10 * (130 - 95) / 30 = 141.666667
    format %.6f [feint::idm::cancel_between [rise_table] 250 60]
} -result 141.666667

test wc-cubic-failed-side-node {a failed node beside the cell narrows the window, a failed corner of the cell fails} -body {
    set rows $rise_rows
    lset rows 1 4 ""
    set table [rise_table $rows]
    # Row 40 ps at 13.7 fF reads 3, 8 and 20 fF only; the cubic of that window alone
    set narrowed [feint::idm::monotone_at {3 8 20} {35 40 52} 13.7]
    set row [feint::idm::monotone_at $rise_loads [lindex $rows 1] 13.7]
    lset rows 1 2 ""
    list [expr {$row == $narrowed}] [expr {$row != [feint::idm::monotone_at $rise_loads {33 35 40 52 70} 13.7]}] \
        [catch {feint::idm::cancel_between [rise_table $rows] 73 5} message] $message
} -result {1 1 1 {slew row 2: monotone cubic: node 3 holds no value}}

test wc-cubic-garbled-node {a node that is a word fails the cell that reads it as a corner} -body {
    set rows $rise_rows
    lset rows 2 2 fast
    feint::idm::cancel_between [rise_table $rows] 120 10
} -returnCodes error -result {slew row 3: monotone cubic: node 3 holds no value}

test cubic-anchor-at-cancel {s = 0 gives y = -1} -body {
    set channel [feint::idm::build_channel here 80e-12 100e-12 120e-12 {{width_in 150e-12 width_out 110e-12}} 0.1e-12]
    feint::idm::curve [dict get $channel pairs] [feint::idm::tangents [dict get $channel pairs]] 0.0
} -result -1.0

test table-width-at-cancel {a pulse at or below Wc vanishes, one just above gives a small width} -body {
    # 0.01 ps above Wc: s = 0.01, y = -1 + 0.01 (4/7) / sqrt(0.3), and with d2 - pure = 140 ps
    # Wo = 0.01 + 140 * 0.01 * 1.04328106 = 1.47059349 ps
    set channel [feint::idm::build_channel here 80e-12 100e-12 120e-12 {{width_in 150e-12 width_out 110e-12}} 0.1e-12]
    set model [test_model $small_slews $small_loads [uniform_channels $channel]]
    list [feint::idm::table_width $model 10e-12 1e-15 high 80e-12 100e-12 120e-12] \
        [feint::idm::table_width $model 10e-12 1e-15 high 80e-12 100e-12 119.9e-12] \
        [format %.6g [expr {[feint::idm::table_width $model 10e-12 1e-15 high 80e-12 100e-12 120.01e-12] * 1e12}]]
} -result {0.0 0.0 1.47059}

###########################################################################
# Between template points
###########################################################################

# A 3 by 3 model whose points all differ. Wc in ps and y at s = 0.5, high pulses:
#             1 fF    5 fF   20 fF
#   10 ps     30      34     45        -0.60  -0.55  -0.50
#   50 ps     40      47     60        -0.45  -0.40  -0.30
#  200 ps     70      78     96        -0.35  -0.20  -0.10
# Low pulses have Wc 5 ps more and y 0.05 less. Each curve rises by
# 0.3 more to s = 1 and by 0.45 more to s = 2.
set wide_slews {10e-12 50e-12 200e-12}
set wide_loads {1e-15 5e-15 20e-15}
set wide_cancel {{30 34 45} {40 47 60} {70 78 96}}
set wide_y {{-0.60 -0.55 -0.50} {-0.45 -0.40 -0.30} {-0.35 -0.20 -0.10}}

proc wide_channels {} {
    set channels [dict create]
    foreach slew $::wide_slews cancels $::wide_cancel ys $::wide_y {
        foreach load $::wide_loads cancel $cancels y $ys {
            foreach polarity {high low} shift {0 5} lower {0.0 0.05} {
                set at [expr {$y - $lower}]
                set pairs [list {0.0 -1.0} [list 0.5 [format %.4f $at]] [list 1.0 [format %.4f [expr {$at + 0.3}]]] \
                    [list 2.0 [format %.4f [expr {$at + 0.45}]]]]
                dict set channels [feint::idm::point_key $slew $load $polarity] \
                    [channel_of [expr {$cancel + $shift}] 70 100 $pairs]
            }
        }
    }
    return $channels
}
set wide_model [test_model $wide_slews $wide_loads [wide_channels]]

test table-last-interval-both-axes {Wc inside the last slew and load intervals is the monotone cubic of the nodes, y is bilinear in the corners} -body {
    # Along the loads at 16.25 fF (5..20 fF, t = 0.75, h = 15): Hermite weights 0.15625 0.046875 0.84375 -0.140625
    #   10 ps: 30 34 45, secants 1 and 0.733333, tangents 0.866667 at 5 fF and 0.733333 at 20 fF
    #          Wc = 0.15625*34 + 0.046875*15*0.866667 + 0.84375*45 - 0.140625*15*0.733333 = 42.34375
    #   50 ps: 40 47 60, secants 1.75 and 0.866667, tangents 1.308333 and 0.866667: 57.060547
    #  200 ps: 70 78 96, secants 2 and 1.2, tangents 1.6 and 1.2: 91.78125
    # Along the slews at 87.5 ps (50..200 ps, t = 0.25, h = 150): weights 0.84375 0.140625 0.15625 -0.046875,
    # secants 0.367920 and 0.231471, tangents 0.299696 at 50 ps and 0.231471 at 200 ps, none limited:
    #   Wc = 0.84375*57.060547 + 0.140625*150*0.299696 + 0.15625*91.78125 - 0.046875*150*0.231471 = 67.1798 ps
    # y(0.5) = -0.40*0.1875 - 0.30*0.5625 - 0.20*0.0625 - 0.10*0.1875 = -0.275
    # d1 70, d2 100: Wi = Wc + 25 gives s = 0.5, pure = 2.8201714, T = 22.1798286,
    # Wo = 22.1798286 + 100 + 97.1798286 * -0.275 = 95.4553758 ps
    set cancel [feint::idm::model_cancel $wide_model 87.5e-12 16.25e-15 high]
    list [format %.6g [expr {$cancel * 1e12}]] \
        [format %.6g [expr {[feint::idm::table_width $wide_model 87.5e-12 16.25e-15 high 70e-12 100e-12 [expr {$cancel + 25e-12}]] * 1e12}]]
} -result {67.1798 95.4554}

test wc-bilinear-beside-cubic {the bilinear Wc reported beside the cubic's reads the same nodes, and a failed corner fails it} -body {
    # Weights 0.1875 0.5625 0.0625 0.1875: 47*0.1875 + 60*0.5625 + 78*0.0625 + 96*0.1875 = 65.4375 ps
    set cancels [dict get $wide_model cancels]
    dict set cancels high nodes [feint::idm::point_key 200e-12 20e-15 high] [dict create status failed reason "not bisected"]
    set spoiled [dict replace $wide_model cancels $cancels]
    list [ps [feint::idm::model_cancel_bilinear $wide_model 87.5e-12 16.25e-15 high]] \
        [catch {feint::idm::model_cancel_bilinear $spoiled 87.5e-12 16.25e-15 high} message] $message
} -result {65.4375 1 {no Wc at node 2.000000e-10,2.000000e-14,high}}

test table-first-interval-both-axes {Wc inside the first slew and load intervals is the monotone cubic of the nodes, y is bilinear in the corners} -body {
    # Wc 36.2800 ps from an independent Fritsch-Carlson computation of the same nodes
    # y(0.5) = -0.60*0.1875 - 0.55*0.5625 - 0.45*0.0625 - 0.40*0.1875 = -0.525
    # Wi = Wc + 25: pure = 33.72, T = -8.72, Wo = -8.72 + 100 + 66.28 * -0.525 = 56.483 ps
    set cancel [feint::idm::model_cancel $wide_model 20e-12 4e-15 high]
    list [format %.6g [expr {$cancel * 1e12}]] \
        [format %.5g [expr {[feint::idm::table_width $wide_model 20e-12 4e-15 high 70e-12 100e-12 [expr {$cancel + 25e-12}]] * 1e12}]]
} -result {36.28 56.483}

test table-low-polarity-own-corners {a low pulse uses the low Wc nodes and channels of the same corners} -body {
    # Every low Wc node is 5 ps above the high one, so the cubic is too: 72.1798 ps; y 0.05 less: -0.325
    # Wi = Wc + 25: pure = -2.1798286, T = 27.1798286, Wo = 127.1798286 + 102.1798286 * -0.325 = 93.9713843 ps
    set cancel [feint::idm::model_cancel $wide_model 87.5e-12 16.25e-15 low]
    list [format %.6g [expr {$cancel * 1e12}]] \
        [format %.6g [expr {[feint::idm::table_width $wide_model 87.5e-12 16.25e-15 low 70e-12 100e-12 [expr {$cancel + 25e-12}]] * 1e12}]]
} -result {72.1798 93.9714}

test table-on-template-point {a point of use on a template point takes that point's own channel} -body {
    # 50 ps, 5 fF: Wc 47, y(0.5) -0.40; Wi 72: pure 23, T 2, Wo = 102 + 77 * -0.4 = 71.2 ps
    # 200 ps, 20 fF (last point): Wc 96, y(0.5) -0.10; Wi 121: pure -26, T 51, Wo = 151 + 126 * -0.1 = 138.4 ps
    list [expr {[feint::idm::model_cancel $wide_model 50e-12 5e-15 high] == 47e-12}] \
        [ps [feint::idm::table_width $wide_model 50e-12 5e-15 high 70e-12 100e-12 72e-12]] \
        [expr {[feint::idm::model_cancel $wide_model 200e-12 20e-15 high] == 96e-12}] \
        [ps [feint::idm::table_width $wide_model 200e-12 20e-15 high 70e-12 100e-12 121e-12]]
} -result {1 71.2 1 138.4}

test table-failed-corner {a failed corner of the interval gives no prediction} -body {
    set channels [wide_channels]
    set cancels [anchor_cancels $wide_slews $wide_loads $channels]
    dict set channels [feint::idm::point_key 200e-12 20e-15 high] {status failed reason {samples are not monotone}}
    set model [feint::idm::model $wide_slews $wide_loads $channels $cancels]
    feint::idm::table_width $model 87.5e-12 16.25e-15 high 70e-12 100e-12 90e-12
} -returnCodes error -result {no degradation channel at template point 2.000000e-10,2.000000e-14,high: samples are not monotone}

test table-breakpoint-beside-failed-corner {a point on a breakpoint reads only its own channel, so a failed neighbour gives no error, and a point just off it fails} -body {
    set channels [wide_channels]
    set cancels [anchor_cancels $wide_slews $wide_loads $channels]
    set model [feint::idm::model $wide_slews $wide_loads $channels $cancels]
    set held [feint::idm::table_width $model 50e-12 5e-15 high 70e-12 100e-12 90e-12]
    dict set channels [feint::idm::point_key 200e-12 20e-15 high] {status failed reason {samples are not monotone}}
    set model [feint::idm::model $wide_slews $wide_loads $channels $cancels]
    list [expr {[feint::idm::table_width $model 50e-12 5e-15 high 70e-12 100e-12 90e-12] == $held}] \
        [llength [feint::idm::corners $model 50e-12 5e-15]] \
        [catch {feint::idm::table_width $model 50.001e-12 5.001e-15 high 70e-12 100e-12 90e-12} message] $message
} -result {1 1 1 {no degradation channel at template point 2.000000e-10,2.000000e-14,high: samples are not monotone}}

###########################################################################
# Refused channels
###########################################################################

test build-degradation-floor {Wc + d2 - d1 of 0.099 ps fails, 0.101 ps passes} -body {
    set samples {{width_in 150e-12 width_out 80e-12}}
    set code [catch {feint::idm::build_channel here 100e-12 20e-12 80.099e-12 $samples 0.1e-12} message]
    set passing [feint::idm::build_channel here 100e-12 20e-12 80.101e-12 $samples 0.1e-12]
    list $code $message [dict get $passing status]
} -result {1 {here: Wc + d2 - d1 is 0.099 ps, below 0.1 ps (Wc 80.1 ps, d1 100 ps, d2 20 ps)} ok}

test build-not-monotone {Wo falling by more than the resolution fails, by less passes} -body {
    # resolution 0.1 ps: 110 to 109.89 ps fails, 110 to 109.91 ps passes
    set code [catch {feint::idm::build_channel here 80e-12 100e-12 120e-12 \
        {{width_in 150e-12 width_out 110e-12} {width_in 160e-12 width_out 109.89e-12}} 0.1e-12} message]
    set passing [feint::idm::build_channel here 80e-12 100e-12 120e-12 \
        {{width_in 150e-12 width_out 110e-12} {width_in 160e-12 width_out 109.91e-12}} 0.1e-12]
    list $code $message [llength [dict get $passing pairs]]
} -result {1 {here: samples are not monotone, Wi 160 ps, Wo 109.9 ps after Wo 110 ps (Wc 120 ps, d1 80 ps, d2 100 ps)} 3}

test build-swallowed {a sample swallowed past Wc plus the resolution fails, one within it passes} -body {
    set code [catch {feint::idm::build_channel here 80e-12 100e-12 120e-12 \
        {{width_in 120.2e-12 width_out 0.0} {width_in 150e-12 width_out 110e-12}} 0.1e-12} message]
    set passing [feint::idm::build_channel here 80e-12 100e-12 120e-12 \
        {{width_in 120.05e-12 width_out 0.0} {width_in 150e-12 width_out 110e-12}} 0.1e-12]
    list $code $message [dict get $passing status]
} -result {1 {here: the sample at Wi 120.2 ps, Wo 0 ps is swallowed above the cancellation width (Wc 120 ps, d1 80 ps, d2 100 ps)} ok}

test build-sample-at-cancel {a sample at Wc fails} -body {
    feint::idm::build_channel here 80e-12 100e-12 120e-12 {{width_in 120e-12 width_out 0.0}} 0.1e-12
} -returnCodes error -result {here: a sample at Wi 120 ps, Wo 0 ps lies at or below the one before it or Wc (Wc 120 ps, d1 80 ps, d2 100 ps)}

test build-negative-d1 {a negative first delay is accepted and D is the larger magnitude} -body {
    # D = max(10, 200) = 200 ps; Wi 150, Wc 50: s = sqrt(100 / 200) = 0.707106781,
    # y = (300 - (150 + 210)) / (50 + 210) = -60 / 260 = -0.230769231
    set channel [feint::idm::build_channel here -10e-12 200e-12 50e-12 {{width_in 150e-12 width_out 300e-12}} 0.1e-12]
    list [ps [dict get $channel scale]] [lmap value [lindex [dict get $channel pairs] 1] {plain $value}]
} -result {200 {0.707106781 -0.230769231}}

###########################################################################
# Judging points
###########################################################################

test judge-undecided-or-empty {an undecided point or an empty prediction is infinite} -body {
    list [feint::idm::judge {decided 0 width_out 100e-12} 100e-12] [feint::idm::judge {decided 1 width_out 100e-12} ""]
} -result {Inf Inf}

test judge-past-pct {an error just past 5 % is over the bound, one just inside is not} -body {
    # 5 % of 100 ps is 5 ps
    set entry {decided 1 width_out 100e-12}
    list [expr {[feint::idm::judge $entry 105.01e-12] > 1}] [expr {[feint::idm::judge $entry 104.99e-12] > 1}]
} -result {1 0}

test judge-past-ps {an error just past 2 ps where 5 % is smaller is over the bound} -body {
    # 5 % of 20 ps is 1 ps, so 2 ps applies
    set entry {decided 1 width_out 20e-12}
    list [expr {[feint::idm::judge $entry 22.01e-12] > 1}] [expr {[feint::idm::judge $entry 21.99e-12] > 1}]
} -result {1 0}

test decided-tenth-allowance {a finer run off by more than a tenth of its allowance disagrees, above or below} -body {
    # 100 ps: allowance 5 ps, tenth 0.5 ps; 20 ps: allowance 2 ps, tenth 0.2 ps
    list [feint::idm::decided 100.51e-12 100e-12] [feint::idm::decided 100.49e-12 100e-12] \
        [feint::idm::decided 19.79e-12 20e-12] [feint::idm::decided 19.81e-12 20e-12]
} -result {0 1 0 1}

test decided-garbled-width {a word for a width fails} -body {
    feint::idm::decided 100e-12 none
} -returnCodes error -match glob -result {*non-numeric*}

###########################################################################
# Near point ladder
###########################################################################

test ladder-tenth-each-step {the last two runs just inside a tenth of the allowance decide the point at the half, quarter and eighth step; just past it the point goes on, and after the eighth is undecided} -body {
    # The finest run is 100 ps, allowance 5 ps, tenth 0.5 ps
    set found {}
    foreach earlier {{} {103} {106 103}} {
        foreach last {100.49 100.51 99.51 99.49} {
            lappend found [feint::idm::ladder_state [lmap width [concat $earlier $last 100] {expr {$width * 1e-12}}]]
        }
    }
    set found
} -result {decided more decided more decided more decided more decided undecided decided undecided}

test ladder-one-run {a single run goes on to half the step} -body {
    feint::idm::ladder_state {100e-12}
} -result more

# Measuring command standing in for ngspice: each point carries its widths
# in ps by step, coarsest first, and its own step as base; the fraction of
# each run asked and each batch are kept
proc ladder_measure {kit jobs} {
    incr ::ladder_batches
    set found {}
    foreach job $jobs {
        set results {}
        foreach point [lindex $job 2] {
            set at [expr {int(round(log([dict get $point base] / [dict get $point step]) / log(2)))}]
            dict lappend ::ladder_asked [dict get $point name] $at
            set width [lindex [dict get $point widths] $at]
            lappend results [dict create width_in 150e-12 width_out [expr {$width eq "" ? "" : $width * 1e-12}]]
        }
        lappend found $results
    }
    return $found
}

proc ladder_point {name region widths} {
    return [dict create name $name region $region step 2e-12 base 2e-12 widths $widths \
        slew 50e-12 load 5e-15 polarity high]
}

proc ladder_run {points} {
    set ::ladder_batches 0
    set ::ladder_asked [dict create]
    set results [lindex [feint::idm::unseen_runs {} [list [list cell arc $points]] ladder_measure] 0]
    set found [list $::ladder_batches $::ladder_asked]
    foreach result $results {
        set runs {}
        if {[dict exists $result runs]} {
            set runs [lmap run [dict get $result runs] {format "%.3g:%.5g" [expr {[lindex $run 0]*1e12}] [expr {[lindex $run 1]*1e12}]}]
        }
        lappend found [list [format %.5g [expr {[dict get $result width_out]*1e12}]] \
            [expr {[dict exists $result decided] ? [dict get $result decided] : "-"}] $runs]
    }
    return $found
}

test ladder-stops-when-runs-agree {a near point stops at the first two successive runs that agree and is judged at the finer; one that never agrees runs to an eighth and is undecided; other points run once} -body {
    ladder_run [list [ladder_point quarter near {100 98 97.6 97.55}] [ladder_point middle middle {150}] \
        [ladder_point half near {100 99.6}] [ladder_point never near {100 98 96 94}]]
} -result {3 {quarter {0 1 2} middle 0 half {0 1} never {0 1 2 3}} {97.6 1 {2:100 1:98 0.5:97.6}} {150 - {}} {99.6 1 {2:100 1:99.6}} {94 0 {2:100 1:98 0.5:96 0.25:94}}}

test ladder-missing-result {a batch that gives back fewer results than it asked fails} -body {
    proc short_measure {kit jobs} {
        return [list [lrange [lindex [ladder_measure $kit $jobs] 0] 1 end]]
    }
    set ::ladder_asked [dict create]
    feint::idm::unseen_runs {} [list [list cell arc [list [ladder_point one near {100 99}]]]] short_measure
} -returnCodes error -result {unseen points: 2 runs asked, 1 results came back}

test ladder-garbled-width {a run without a width fails} -body {
    set ::ladder_asked [dict create]
    feint::idm::unseen_runs {} [list [list cell arc [list [ladder_point one near {100}]]]] ladder_measure
} -returnCodes error -result {unseen points: the run at slew 50 ps, load 5 fF, high pulse gave no output width}

test region-worst-both-orders {the worst of each region and over all is found in either order} -body {
    set entries {
        {name a region near table_ratio 0.5} {name b region near table_ratio 2.0}
        {name c region middle table_ratio 1.5} {name d region middle table_ratio 0.3}
        {name e region long table_ratio 0.7} {name f region long table_ratio 0.9}
    }
    set forward [feint::idm::region_worst $entries table_ratio]
    set backward [feint::idm::region_worst [lreverse $entries] table_ratio]
    list [dict get $forward worst name] [dict get $forward regions] \
        [dict get $backward worst name] [dict get $backward regions]
} -result {b {near 2.0 middle 1.5 long 0.9} b {near 2.0 middle 1.5 long 0.9}}

test region-worst-infinite {an infinite ratio is the worst} -body {
    set entries {{name a region middle table_ratio 3.0} {name b region long table_ratio Inf}}
    list [dict get [feint::idm::region_worst $entries table_ratio] worst name] \
        [dict get [feint::idm::region_worst [lreverse $entries] table_ratio] worst name]
} -result {b b}

test wc-share-by-hand {the share of the error that the point's own Wc removes} -body {
    # error 30 - 20 = 10 ps, with its own Wc 21 - 20 = 1 ps: (10 - 1) / 10 = 0.9
    list [plain [feint::idm::wc_share 30e-12 21e-12 20e-12]] [feint::idm::wc_share 20e-12 21e-12 20e-12]
} -result {0.9 0.0}

###########################################################################
# Channel files
###########################################################################

set wide_arc {id inv_1:A->Y cell sky130_fd_sc_hd__inv_1}

# The namespace's channels and templates hold one arc of the wide model
proc hold_wide_model {} {
    set ::saved_channels $feint::idm::channels
    set ::saved_templates $feint::idm::templates
    set ::saved_cancel $feint::idm::cancel
    set feint::idm::channels [dict create inv_1:A->Y [wide_channels]]
    set feint::idm::cancel [dict create inv_1:A->Y [anchor_bisections $::wide_slews $::wide_loads [wide_channels]]]
    set feint::idm::templates [dict create sky130_fd_sc_hd__inv_1 [dict create name test slews $::wide_slews loads $::wide_loads]]
}

proc release_wide_model {} {
    set feint::idm::channels $::saved_channels
    set feint::idm::templates $::saved_templates
    set feint::idm::cancel $::saved_cancel
}

# Written file with its lines passed through a filter
proc channel_variant {name filter} {
    hold_wide_model
    set folder [scratch_dir channel-$name]
    set written [feint::idm::write_channels $::wide_arc [file join $folder written.txt]]
    release_wide_model
    set lines {}
    foreach line [split [string trimright [feint::read_file $written written] \n] \n] {
        set line [apply [list line $filter] $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return [write_text [file join $folder $name.txt] [join $lines \n]]
}

test channel-file-round-trip {a written channel file gives the same predictions} -setup hold_wide_model -body {
    set path [feint::idm::write_channels $wide_arc [file join [scratch_dir channel-round] inv_1__A_Y.txt]]
    set read [feint::idm::read_channels $path]
    set same {}
    foreach point {{87.5e-12 16.25e-15 high 90.4375e-12} {20e-12 4e-15 low 60e-12} {50e-12 5e-15 high 72e-12}} {
        lassign $point slew load polarity width
        lappend same [expr {[feint::idm::table_width $read $slew $load $polarity 70e-12 100e-12 $width] \
            == [feint::idm::table_width $wide_model $slew $load $polarity 70e-12 100e-12 $width]}]
        lappend same [expr {[feint::idm::model_cancel $read $slew $load $polarity] \
            == [feint::idm::model_cancel $wide_model $slew $load $polarity]}]
    }
    set same
} -cleanup release_wide_model -result {1 1 1 1 1 1}

test channel-file-failed-point {a failed point is written and read back with its reason} -setup hold_wide_model -body {
    dict set feint::idm::channels inv_1:A->Y [feint::idm::point_key 10e-12 1e-15 low] {status failed reason {samples are not monotone}}
    set path [feint::idm::write_channels $wide_arc [file join [scratch_dir channel-failed] inv_1__A_Y.txt]]
    dict get [feint::idm::read_channels $path] channels [feint::idm::point_key 10e-12 1e-15 low]
} -cleanup release_wide_model -result {status failed reason {samples are not monotone}}

test channel-file-missing {a missing channel file fails} -body {
    feint::idm::read_channels [file join [scratch_dir channel-missing] inv_1__A_Y.txt]
} -returnCodes error -match glob -result {degradation channel */inv_1__A_Y.txt is missing}

test channel-file-garbled-pair {a pair line with a word for a number fails} -body {
    feint::idm::read_channels [channel_variant garbled_pair {
        regsub {^pair 5.000000000000e-01 -4.000000000000e-01$} $line {pair 5.000000000000e-01 minus}
    }]
} -returnCodes error -match glob -result {degradation channel: */garbled_pair.txt line * is garbled: 'pair 5.000000000000e-01 minus'}

test channel-file-bad-polarity {a point line with a polarity other than high or low fails} -body {
    feint::idm::read_channels [channel_variant bad_polarity {
        regsub {^(point 1.000000e-11 1.000000e-15) high } $line {\1 rise }
    }]
} -returnCodes error -match glob -result {degradation channel: */bad_polarity.txt line * is garbled: 'point 1.000000e-11 1.000000e-15 rise ok *'}

test channel-file-no-title {a file without its title line fails} -body {
    feint::idm::read_channels [channel_variant no_title {
        expr {[string match "# feint*" $line] ? "" : $line}
    }]
} -returnCodes error -match glob -result {degradation channel: */no_title.txt does not start with '# feint degradation channel, format 2'}

# Lines of a written file: the block of one point line with its pairs, and the rest
proc point_block {lines point} {
    set start [lsearch -glob $lines "point $point *"]
    set end $start
    while {[string match "pair *" [lindex $lines [expr {$end + 1}]]]} {
        incr end
    }
    return [list [lrange $lines $start $end] [lreplace $lines $start $end]]
}

proc written_lines {name} {
    set path [channel_variant $name {set line}]
    return [list $path [split [string trimright [feint::read_file $path case] \n] \n]]
}

test channel-file-lacks-point {a file without one template point fails} -body {
    lassign [written_lines lacks_point] path lines
    lassign [point_block $lines "2.000000e-10 2.000000e-14 low"] block rest
    feint::idm::read_channels [write_text $path [join $rest \n]]
} -returnCodes error -match glob -result {degradation channel: */lacks_point.txt holds 17 points, not the 18 of its grid}

test channel-file-repeated-point {a point line given twice fails} -body {
    lassign [written_lines repeated_point] path lines
    lassign [point_block $lines "2.000000e-10 2.000000e-14 low"] block rest
    feint::idm::read_channels [write_text $path [join [concat $lines $block] \n]]
} -returnCodes error -match glob -result {degradation channel: */repeated_point.txt line * repeats point 2.000000e-10,2.000000e-14,low}

test channel-file-off-grid-point {a point off the grid fails even with every grid point present} -body {
    lassign [written_lines off_grid] path lines
    lassign [point_block $lines "2.000000e-10 2.000000e-14 low"] block rest
    set extra [string map {2.000000e-10 3.000000e-10} $block]
    feint::idm::read_channels [write_text $path [join [concat $lines $extra] \n]]
} -returnCodes error -match glob -result {degradation channel: */off_grid.txt holds 19 points, not the 18 of its grid}

test channel-file-lacks-node {a file without one Wc node fails} -body {
    lassign [written_lines lacks_node] path lines
    set at [lsearch -glob $lines "node low 2.000000e-10 2.000000e-14 *"]
    feint::idm::read_channels [write_text $path [join [lreplace $lines $at $at] \n]]
} -returnCodes error -match glob -result {degradation channel: */lacks_node.txt holds 8 Wc nodes for low pulses, not the 9 of its grid}

test channel-file-repeated-node {a Wc node given twice fails} -body {
    lassign [written_lines repeated_node] path lines
    set line [lsearch -inline -glob $lines "node high 1.000000e-11 1.000000e-15 *"]
    feint::idm::read_channels [write_text $path [join [concat $lines [list $line]] \n]]
} -returnCodes error -match glob -result {degradation channel: */repeated_node.txt line * repeats node 1.000000e-11,1.000000e-15,high}

test channel-file-garbled-node {a node line with a word for its width fails} -body {
    feint::idm::read_channels [channel_variant garbled_node {
        regsub {^(node high 1.000000e-11 1.000000e-15 ok) \S+$} $line {\1 wide}
    }]
} -returnCodes error -match glob -result {degradation channel: */garbled_node.txt line * is garbled: 'node high 1.000000e-11 1.000000e-15 ok wide'}

test channel-file-wc-grid-read {the Wc grid read back interpolates its own nodes, not the curve anchors} -setup hold_wide_model -body {
    # Node 50 ps, 5 fF of high pulses moved from 47 to 49 ps: the cubic at the
    # centre of the cell 10..50 ps by 1..5 fF rises from 38.1141 to 38.7850 ps,
    # as an independent Fritsch-Carlson computation of both grids gives
    dict set feint::idm::cancel inv_1:A->Y [feint::idm::point_key 50e-12 5e-15 high] width 49e-12
    set path [feint::idm::write_channels $wide_arc [file join [scratch_dir channel-wc-grid] inv_1__A_Y.txt]]
    set read [feint::idm::read_channels $path]
    list [format %.6g [expr {[feint::idm::model_cancel $read 30e-12 3e-15 high] * 1e12}]] \
        [format %.6g [expr {[feint::idm::model_cancel $wide_model 30e-12 3e-15 high] * 1e12}]]
} -cleanup release_wide_model -result {38.785 38.1141}

###########################################################################
# Pulse row
###########################################################################

# Channels at every point: Wc 40 ps, d1 70 ps, d2 100 ps, y(0.5) = -0.4.
# At Wi 65 ps, s = sqrt(25 / 100) = 0.5, pure = 30 ps, T = -5 ps, so
# Wo = -5 + 100 + 70 * -0.4 = 67 ps anywhere on the grid.
set row_channel [channel_of 40 70 100 {{0.0 -1.0} {0.5 -0.4} {1.0 -0.1} {2.0 0.0}}]

# Channel files of arcs in a folder
proc row_channels {folder ids} {
    set saved_channels $feint::idm::channels
    set saved_templates $feint::idm::templates
    set saved_cancel $feint::idm::cancel
    foreach id $ids {
        set cell sky130_fd_sc_hd__[lindex [split $id :] 0]
        set channels [uniform_channels $::row_channel]
        dict set feint::idm::templates $cell [dict create name test slews $::small_slews loads $::small_loads]
        dict set feint::idm::channels $id $channels
        dict set feint::idm::cancel $id [anchor_bisections $::small_slews $::small_loads $channels]
        feint::idm::write_channels [dict create id $id cell $cell] [file join $folder [feint::idm::file_name $id].txt]
    }
    set feint::idm::channels $saved_channels
    set feint::idm::templates $saved_templates
    set feint::idm::cancel $saved_cancel
}

# Unseen line of Wi 65 ps at 30 ps and 4 fF, d1 70 ps, d2 100 ps
proc row_line {polarity width_out {set unseen}} {
    return "unseen 3.000000000e-11 4.000000000e-15 $polarity middle 6.500000000e-11 7.000000000e-11 1.000000000e-10 $width_out 1 $set"
}

# Scratch folder with channels of both arcs, the unseen file and the pending list
proc row_case {name unseen pending} {
    set folder [scratch_dir row-$name]
    row_channels [file join $folder channels] {inv_1:A->Y nand2_1:A->Y}
    write_text [file join $folder unseen_tt.txt] "# feint unseen points, format 2: tt, written by fe_compare\n$unseen"
    write_text [file join $folder pending] "# pending\n$pending"
    return $folder
}

proc row_of {folder} {
    feint::idm::row [file join $folder unseen_tt.txt] [file join $folder channels] [file join $folder pending]
}

# Arcs of the unseen file: inv_1 misses by 13 ps of 80 (ratio 3.25), nand2_1 by 3 ps of 70 (ratio 0.857)
set row_missing "arc inv_1:A->Y 0.2 0\n[row_line high 8.000000000e-11]\n[row_line high 8.000000000e-11 review]"
set row_near "arc nand2_1:A->Y 0.6 0\n[row_line low 7.000000000e-11]\n[row_line low 7.000000000e-11 review]"

test row-listed-left-out {an arc listed as pulse:ID is left out of the row} -body {
    set folder [row_case listed "$row_missing\n$row_near" "pulse:inv_1:A->Y near points wait for a finer step"]
    set row [row_of $folder]
    list [dict get $row arcs] [dict get $row unseen id] [format %.4f [dict get $row unseen ratio]] [dict get $row edges id]
} -result {nand2_1:A->Y nand2_1:A->Y 0.8571 nand2_1:A->Y}

test row-unlisted-miss {an unlisted miss gives a worst ratio above 1 with its arc} -body {
    set folder [row_case unlisted "$row_missing\n$row_near" "pulse_method not finished in full"]
    set row [row_of $folder]
    list [dict get $row unseen id] [ps [dict get $row unseen predicted]] [format %.4f [dict get $row unseen ratio]]
} -result {inv_1:A->Y 67 3.2500}

test row-worst-both-orders {the worst unseen point and the worst edge are found in either order} -body {
    set forward [row_of [row_case forward "$row_missing\n$row_near" "pulse_method not finished in full"]]
    set backward [row_of [row_case backward "$row_near\n$row_missing" "pulse_method not finished in full"]]
    list [dict get $forward unseen id] [dict get $forward edges id] [dict get $backward unseen id] [dict get $backward edges id]
} -result {inv_1:A->Y nand2_1:A->Y inv_1:A->Y nand2_1:A->Y}

test row-all-listed {a row whose every arc stands on the pending list fails} -body {
    row_of [row_case all "$row_missing\n$row_near" \
        "pulse:inv_1:A->Y near points wait for a finer step\npulse:nand2_1:A->Y near points wait for a finer step"]
} -returnCodes error -result {every arc of the run stands on the pending list, so no arc is left to judge}

test row-missing-channel-file {an unlisted arc without its channel file fails} -body {
    set folder [row_case no_channel "$row_missing\n$row_near" "pulse_method not finished in full"]
    file delete [file join $folder channels nand2_1__A_Y.txt]
    row_of $folder
} -returnCodes error -match glob -result {degradation channel */nand2_1__A_Y.txt is missing}

test row-arc-without-review {an arc judged without a review point fails the row, so a run that did not read the review case cannot pass} -body {
    row_of [row_case no_review "arc inv_1:A->Y 0.2 0\n[row_line high 6.700000000e-11]\n$row_near" "pulse_method not finished in full"]
} -returnCodes error -result {inv_1:A->Y: no review point was judged, so the run did not read the review case}

test row-garbled-unseen {an unseen line with a word for a number fails} -body {
    row_of [row_case garbled "$row_missing\n[string map {6.500000000e-11 wide} [row_line low 7.000000000e-11]]" \
        "pulse_method not finished in full"]
} -returnCodes error -match glob -result {unseen points: */unseen_tt.txt line 5 is garbled: 'unseen * low middle wide *'}

test row-unseen-before-arc {an unseen line before any arc line fails} -body {
    row_of [row_case orphan "[row_line low 7.000000000e-11]\n$row_near" "pulse_method not finished in full"]
} -returnCodes error -match glob -result {unseen points: */unseen_tt.txt line 2 is garbled: *}

test row-repeated-arc {an arc line given twice fails} -body {
    row_of [row_case repeated "$row_missing\n$row_near\narc inv_1:A->Y 0.2 0" "pulse_method not finished in full"]
} -returnCodes error -match glob -result {unseen points: */unseen_tt.txt line 8 repeats arc inv_1:A->Y}

test row-missing-unseen {a missing unseen file fails} -body {
    set folder [row_case missing "$row_missing" "pulse_method not finished in full"]
    file delete [file join $folder unseen_tt.txt]
    row_of $folder
} -returnCodes error -match glob -result {unseen points */unseen_tt.txt is missing}

test row-arc-with-faults {an unlisted arc with an undecided Wc node fails the row} -body {
    row_of [row_case faults "arc inv_1:A->Y 0.2 1\n[row_line high 6.700000000e-11]\n[row_line high 6.700000000e-11 review]\n$row_near" "pulse_method not finished in full"]
} -returnCodes error -result {inv_1:A->Y: 1 channels or Wc nodes failed or are undecided, so the arc cannot pass}

test row-garbled-fault-count {an arc line whose fault count is not a count fails} -body {
    row_of [row_case fault_count "arc inv_1:A->Y 0.2 one\n[row_line high 6.700000000e-11]" "pulse_method not finished in full"]
} -returnCodes error -match glob -result {unseen points: */unseen_tt.txt line 2 is garbled: 'arc inv_1:A->Y 0.2 one'}

test row-garbled-set {an unseen line whose set is none of the known sets fails} -body {
    row_of [row_case garbled_set "$row_missing\n[row_line low 7.000000000e-11 spare]" "pulse_method not finished in full"]
} -returnCodes error -match glob -result {unseen points: */unseen_tt.txt line 5 is garbled: 'unseen * 1 spare'}

test row-case-set-counted {unseen lines of the case set are read and counted beside the unseen and review points} -body {
    set row [row_of [row_case case_counted "arc inv_1:A->Y 0.2 0\n[row_line high 6.700000000e-11]\n[row_line high 6.700000000e-11 review]\n[row_line high 6.700000000e-11 case]\n$row_near" \
        "pulse_method not finished in full"]]
    dict get $row counts
} -result {unseen 2 review 2 case 1}

test row-worst-case-or-review {the worst point is a case point where that misses most and a review point where that does, in either order of lines} -body {
    # 13 ps off 80 ps (3.25) against 1 ps off 68 ps (0.29)
    set found {}
    foreach {name lines} [list \
            case_first "[row_line high 8.000000000e-11 case]\n[row_line high 6.800000000e-11 review]" \
            case_last "[row_line high 6.800000000e-11 review]\n[row_line high 8.000000000e-11 case]" \
            review_first "[row_line high 8.000000000e-11 review]\n[row_line high 6.800000000e-11 case]" \
            review_last "[row_line high 6.800000000e-11 case]\n[row_line high 8.000000000e-11 review]"] {
        set row [row_of [row_case $name "arc inv_1:A->Y 0.2 0\n$lines\n$row_near" "pulse_method not finished in full"]]
        lappend found [dict get $row unseen set] [format %.4f [dict get $row unseen ratio]]
    }
    set found
} -result {case 3.2500 case 3.2500 review 3.2500 review 3.2500}

test row-missing-set {an unseen line without its set, as format 1 wrote it, fails, and so does a file of format 1} -body {
    set folder [row_case no_set "$row_missing\n[lrange [row_line low 7.000000000e-11] 0 end-1]" "pulse_method not finished in full"]
    set old [row_case format_1 "$row_missing\n$row_near" "pulse_method not finished in full"]
    set path [file join $old unseen_tt.txt]
    write_text $path [string map {"format 2" "format 1"} [feint::read_file $path case]]
    list [catch {row_of $folder} short] $short [catch {row_of $old} format] $format
} -match glob -result {1 {unseen points: */unseen_tt.txt line 5 is garbled: 'unseen * 7.000000000e-11 1'} 1 {unseen points: */unseen_tt.txt does not start with '# feint unseen points, format 2'}}

# bin/pulse_row in a folder laid out as the flow leaves it
proc pulse_row_in {name unseen} {
    set folder [scratch_dir pulse-row-$name]
    row_channels [file join $folder build channels tt] {inv_1:A->Y nand2_1:A->Y}
    write_text [file join $folder build reports unseen_tt.txt] "# feint unseen points, format 2: tt, written by fe_compare\n$unseen"
    write_text [file join $folder signoff pending] "# pending\npulse_method not finished in full"
    set saved [pwd]
    cd $folder
    try {
        set output [exec [info nameofexecutable] [file join $::repo_root bin pulse_row] tt]
    } finally {
        cd $saved
    }
    return [list [lsearch -inline -glob [split $output \n] "unseen_ratio = *"] \
        [lsearch -inline -glob [split $output \n] "pulse_row: * judged together"]]
}

test pulse-row-review-figure {pulse_row's unseen ratio is a review point's where that is the worst, the unseen point's where it is not} -body {
    # inv_1 review point 13 ps off 80 ps (3.25), nand2_1 unseen point 3 ps off 70 ps (0.857)
    set review_worse [pulse_row_in review_worse "arc inv_1:A->Y 0.2 0\n[row_line high 8.000000000e-11 review]\n$row_near"]
    set unseen_worse [pulse_row_in unseen_worse "arc inv_1:A->Y 0.2 0\n[row_line high 6.800000000e-11 review]\n$row_near"]
    list {*}$review_worse {*}$unseen_worse
} -result {{unseen_ratio = 3.2500} {pulse_row: 1 unseen points, 2 review points and 0 case points judged together} {unseen_ratio = 0.8571} {pulse_row: 1 unseen points, 2 review points and 0 case points judged together}}

test pulse-row-case-figure {pulse_row counts the case points and gives a case point's ratio where that is the worst} -body {
    pulse_row_in case_worse "arc inv_1:A->Y 0.2 0\n[row_line high 6.800000000e-11 review]\n[row_line high 8.000000000e-11 case]\n$row_near"
} -result {{unseen_ratio = 3.2500} {pulse_row: 1 unseen points, 2 review points and 1 case points judged together}}

test model-faults-listed {a failed channel and an undecided Wc node are each a fault of the model} -body {
    set channels [wide_channels]
    set cancels [anchor_cancels $wide_slews $wide_loads $channels]
    dict set channels [feint::idm::point_key 50e-12 5e-15 low] {status failed reason {samples are not monotone}}
    dict set cancels high nodes [feint::idm::point_key 10e-12 1e-15 high] {status failed reason {undecided, Wc moved 0.06 ps}}
    set faults [feint::idm::model_faults [feint::idm::model $wide_slews $wide_loads $channels $cancels]]
    list [llength $faults] [lsort $faults] [llength [feint::idm::model_faults $wide_model]]
} -result {2 {{Wc node 1.000000e-11,1.000000e-15,high: undecided, Wc moved 0.06 ps} {channel 5.000000e-11,5.000000e-15,low: samples are not monotone}} 0}

# A planted fault whose context no longer matches would leave sign-off
# unable to plant it, so each patch must apply to the tree as it is
test fault-patches-apply {every planted fault in tests/faults applies to the tree without fuzz} -body {
    set found {}
    foreach patch [lsort [glob -directory [file join $::repo_root tests faults] *.patch]] {
        set code [catch {exec git -C $::repo_root apply --check $patch 2>@1} message]
        lappend found [file tail $patch] $code
    }
    set found
} -result {no_pure_delay.patch 0 t_from_input.patch 0 waveforms_exchanged.patch 0}

cleanupTests
