###########################################################################
# refine.test: curve and cancellation width grid refinement
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Readable values
proc ps {seconds} {
    return [format %.9g [expr {$seconds * 1e12}]]
}

proc ff {farads} {
    return [format %.9g [expr {$farads * 1e15}]]
}

###########################################################################
# Namespace state
###########################################################################

set arc {id inv_1:A->Y cell sky130_fd_sc_hd__inv_1 sense negative_unate}
set kit {pdk sky130A corner tt}
set template_slews {10e-12 50e-12 200e-12}
set template_loads {1e-15 5e-15 20e-15}

# Saved on entry to a case, put back on leaving it
set held_names {
    feint::idm::channels feint::idm::cancel feint::idm::templates
    feint::idm::grids feint::idm::limits feint::idm::stops feint::idm::resolution feint::build
    feint::idm::filled feint::idm::checked feint::idm::counts feint::idm::old_errors
}

proc hold_state {} {
    foreach name $::held_names {
        set ::held($name) [set $name]
    }
    set feint::idm::channels [dict create]
    set feint::idm::cancel [dict create]
    set feint::idm::grids [dict create]
    set feint::idm::limits [dict create]
    set feint::idm::stops [dict create]
    foreach name {filled checked counts old_errors} {
        set feint::idm::$name [dict create]
    }
    set feint::idm::templates [dict create sky130_fd_sc_hd__inv_1 \
        [dict create name test slews $::template_slews loads $::template_loads]]
}

proc release_state {} {
    foreach name $::held_names {
        set $name $::held($name)
    }
}

###########################################################################
# Synthetic arcs
###########################################################################

# Onset steepness k in ps per square-root ps at each template point
#             1 fF   5 fF   20 fF
#   10 ps      20     22     25
#   50 ps      18     21     24
#  200 ps      16     19     23
set steepness {{20 22 25} {18 21 24} {16 19 23}}

# k of 1 ps per square-root ps is 1e-12 / 1e-6 = 1e-6 in SI units
proc hold_channels {{table ""}} {
    if {$table eq ""} {
        set table $::steepness
    }
    set channels [dict create]
    foreach slew $::template_slews row $table {
        foreach load $::template_loads k $row {
            foreach polarity {high low} {
                dict set channels [feint::idm::point_key $slew $load $polarity] [dict create status ok \
                    cancel 100e-12 d1 70e-12 d2 100e-12 scale 100e-12 k [expr {$k * 1e-6}] \
                    pairs {{0.0 -1.0} {0.5 -0.4} {1.0 -0.1} {2.0 0.0}}]
            }
        }
    }
    dict set feint::idm::channels inv_1:A->Y $channels
}

# Bilinear Wc in ps with slew in ps and load in fF; corners of the template:
#   high      1 fF    5 fF   20 fF
#   10 ps     65.1    73.5   104
#   50 ps     77.5    87.5   140
#  200 ps    122     140     200
# Low pulses are 5 ps wider everywhere.
proc bilinear_wc {slew load polarity} {
    set s [expr {$slew * 1e12}]
    set l [expr {$load * 1e15}]
    set width [expr {60.0 + 0.3 * $s + 2.0 * $l + 0.01 * $s * $l}]
    if {$polarity eq "low"} {
        set width [expr {$width + 5.0}]
    }
    return [expr {$width * 1e-12}]
}

# Bilinear Wc with a bump of BUMP seconds on one point of the high pulses
proc bumped_wc {at bump slew load polarity} {
    set width [bilinear_wc $slew $load $polarity]
    if {$polarity eq "high" && [feint::idm::point_key $slew $load high] eq [feint::idm::point_key {*}$at high]} {
        set width [expr {$width + $bump}]
    }
    return $width
}

# Template nodes as fe_bisect_cancel leaves them: 0.08 ps wide, no own resolution
proc hold_template_nodes {surface} {
    foreach slew $::template_slews {
        foreach load $::template_loads {
            foreach polarity {high low} {
                set width [{*}$surface $slew $load $polarity]
                dict set feint::idm::cancel inv_1:A->Y [feint::idm::point_key $slew $load $polarity] \
                    [dict create bracket_ok 1 low_crosses 0 high_crosses 1 \
                    low [expr {$width - 0.04e-12}] high [expr {$width + 0.04e-12}] width $width]
            }
        }
    }
}

# Bisector standing in for ngspice: the surface's Wc held to a fifth of
# each request's tolerance, as node_point asks of a real bisection
proc surface_bisector {surface kit requests} {
    foreach request $requests {
        lassign $request arc slew load polarity tolerance
        set width [{*}$surface $slew $load $polarity]
        set resolution [expr {$tolerance / 5.0}]
        dict set feint::idm::cancel [dict get $arc id] [feint::idm::point_key $slew $load $polarity] \
            [dict create bracket_ok 1 low_crosses 0 high_crosses 1 low [expr {$width - $resolution / 2.0}] \
            high [expr {$width + $resolution / 2.0}] width $width resolution $resolution]
    }
}

# Half-step checks that agree everywhere
proc agreeing_halver {kit requests models} {
    set ::halved [llength $requests]
}

# Half-step check that disagrees at 50 ps, 5 fF for high pulses
proc disagreeing_halver {kit requests models} {
    dict set feint::idm::cancel inv_1:A->Y [feint::idm::point_key 50e-12 5e-15 high] undecided \
        "the run at half the step moved Wc past its tolerance"
}

proc grid_size {which} {
    set grid [feint::idm::arc_grid $::arc $which]
    return [list [llength [dict get $grid slews]] [llength [dict get $grid loads]]]
}

###########################################################################
# Tolerance of a Wc node
###########################################################################

test tolerance-by-hand {the Wc tolerance of k 20 ps per square-root ps at Wc 100 ps} -body {
    # u = 0.005 * 100 ps = 0.5 ps, r = sqrt(0.5e-12) = 7.0710678e-7, o = k r = 2e-5 * r = 14.14 ps;
    # allowance max(0.707, 2) = 2 ps, m = 0.5 * 2e-12 / 2e-5 = 5e-8 < r,
    # tolerance = u - (r - m)^2 = 2 r m - m^2 = 7.0710678e-14 - 2.5e-15 = 6.8210678e-14 s
    format %.8g [ps [feint::idm::wc_tolerance 2e-5 100e-12]]
} -result 0.068210678

test tolerance-steeper-tighter {a larger k gives a smaller tolerance, a small one the whole excess} -body {
    # k 200 ps per square-root ps: o = 141.4 ps, allowance 5 % = 7.071 ps, m = 0.025 r,
    # tolerance = 2 r m - m^2 = (0.05 - 0.000625) u = 0.049375 * 0.5 ps = 0.0246875 ps.
    # k 1 ps per square-root ps: m = 1e-12 / 1e-6 = 1e-6 >= r, so the tolerance is u = 0.5 ps
    list [format %.8g [ps [feint::idm::wc_tolerance 2e-4 100e-12]]] [ps [feint::idm::wc_tolerance 1e-6 100e-12]]
} -result {0.0246875 0.5}

test node-point-margin {a new node bisection goes a margin of 1.2 finer than a fifth of the tolerance and twenty tolerances of step} -body {
    # tolerance 0.06 ps: a fifth is 0.012 ps, /1.2 is 0.01 ps; twenty tolerances 1.2 ps, /1.2 is 1 ps,
    # below the own step of 2 ps that the values give
    set values [dict create delay_rise 150e-12 delay_fall 150e-12 transition_rise 100e-12 transition_fall 100e-12]
    set point [feint::idm::node_point $values 50e-12 5e-15 high 0.06e-12]
    list [format %.6f [ps [dict get $point resolution]]] [format %.6f [ps [dict get $point step]]]
} -result {0.010000 1.000000}

test node-holds-limits {a node done within a fifth of the tolerance and twenty tolerances of step holds; one just past either is bisected again} -body {
    # own step 2 ps, tolerance 0.06 ps: limits 0.012 ps and 1.2 ps
    set found {}
    foreach {resolution step} {0.0119 1.19  0.0121 1.19  0.0119 1.21  0.010 1.0} {
        lappend found [feint::idm::node_holds [dict create resolution [expr {$resolution * 1e-12}] \
            step [expr {$step * 1e-12}]] 2e-12 0.06e-12]
    }
    set found
} -result {1 0 0 1}

test node-holds-after-small-k-change {a node bisected for one tolerance still holds when the tolerance shrinks by 10 %, and not by 20 %} -body {
    set values [dict create delay_rise 150e-12 delay_fall 150e-12 transition_rise 100e-12 transition_fall 100e-12]
    set done [feint::idm::node_point $values 50e-12 5e-15 high 0.06e-12]
    list [feint::idm::node_holds $done 2e-12 0.054e-12] [feint::idm::node_holds $done 2e-12 0.048e-12]
} -result {1 0}

test tolerance-zero-steepness {a k of zero fails} -body {
    feint::idm::wc_tolerance 0 100e-12
} -returnCodes error -result {Wc tolerance: onset steepness '0' is not positive}

test tolerance-missing-steepness {a missing k fails} -body {
    feint::idm::wc_tolerance "" 100e-12
} -returnCodes error -result {Wc tolerance: onset steepness '' is not positive}

test tolerance-garbled-cancel {a word for Wc fails} -body {
    feint::idm::wc_tolerance 2e-5 wide
} -returnCodes error -result {Wc tolerance: cancellation width 'wide' is not positive}

###########################################################################
# Cells and their breakpoints
###########################################################################

test cells-midpoints {each cell gives its centre, slew-edge and load-edge midpoints} -body {
    # last cell 50..200 ps by 5..20 fF: centre (125, 12.5), slew edge (125, 5), load edge (50, 12.5)
    set cells [feint::idm::cells [dict create slews $template_slews loads $template_loads]]
    set last [lindex $cells end]
    list [llength $cells] {*}[lmap edge {centre slew_edge load_edge} {
        lassign [dict get $last $edge] slew load
        list [ps $slew] [ff $load]
    }]
} -result {4 {125 12.5} {125 5} {50 12.5}}

test cells-breakpoint-axes {a missed edge names its axis, neither or both missed gives both} -body {
    set cell [lindex [feint::idm::cells [dict create slews $template_slews loads $template_loads]] end]
    lmap misses {{1 0} {0 1} {1 1} {0 0}} {
        lmap breakpoint [feint::idm::cell_breakpoints $cell {*}$misses] {lindex $breakpoint 0}
    }
} -result {slews loads {slews loads} {slews loads}}

###########################################################################
# Growing a grid
###########################################################################

set small_grid [dict create slews $template_slews loads $template_loads]

test grow-below-limit {a breakpoint below the limit is added in order} -body {
    lassign [feint::idm::grow $small_grid {{slews 30e-12} {loads 10e-15}} 4] grid added refused
    list [lmap value [dict get $grid slews] {ps $value}] [lmap value [dict get $grid loads] {ff $value}] $added $refused
} -result {{10 30 50 200} {1 5 10 20} {{slews 30e-12} {loads 10e-15}} {}}

test grow-worst-first-at-limit {with one place left on an axis, the breakpoint of the worse missed cell is added and the other refused, in both orders} -body {
    set grid [dict create slews {10e-12 50e-12 200e-12} loads $template_loads]
    set worse [list {slews 100e-12} {} 3.0]
    set milder [list {slews 30e-12} {} 2.0]
    set found {}
    foreach wanted [list [list $worse $milder] [list $milder $worse]] {
        lassign [feint::idm::grow $grid [feint::idm::ranked $wanted] 4] grown added refused
        lappend found [lmap value [dict get $grown slews] {ps $value}] $added $refused
    }
    set found
} -result {{10 50 100 200} {{slews 100e-12}} {{slews 30e-12}} {10 50 100 200} {{slews 100e-12}} {{slews 30e-12}}}

test grow-refused-at-limit {a breakpoint on an axis at the limit is refused and reported, the other axis grows} -body {
    set full [dict create slews {10e-12 30e-12 50e-12 200e-12} loads $template_loads]
    lassign [feint::idm::grow $full {{slews 100e-12} {loads 10e-15}} 4] grid added refused
    list [lmap value [dict get $grid slews] {ps $value}] [llength [dict get $grid loads]] $added $refused
} -result {{10 30 50 200} 4 {{loads 10e-15}} {{slews 100e-12}}}

test grow-skips-grid-value {a breakpoint already on the grid is neither added nor refused, even at the limit} -body {
    set full [dict create slews {10e-12 30e-12 50e-12 200e-12} loads $template_loads]
    lassign [feint::idm::grow $full {{slews 50e-12}} 4] grid added refused
    list [expr {$grid eq $full}] $added $refused
} -result {1 {} {}}

test grow-skips-keyed-grid-value {a breakpoint that keys like a grid value is neither added nor refused} -body {
    # 1 ps + 39 ps is 4.0000000000000004e-11 in floating point, which keys
    # as 4.000000000e-11 like the grid's 40 ps; table::insert would drop it
    set grid [dict create slews {10e-12 40e-12 200e-12} loads $template_loads]
    set keyed [list slews [expr {1e-12 + 39e-12}]]
    lassign [feint::idm::grow $grid [list $keyed] 4] below_grid below_added below_refused
    lassign [feint::idm::grow $grid [list $keyed] 3] at_grid at_added at_refused
    list [lmap value [dict get $below_grid slews] {ps $value}] $below_added $below_refused $at_added $at_refused
} -result {{10 40 200} {} {} {} {}}

###########################################################################
# Cancellation width grids
###########################################################################

test refine-bilinear-no-breakpoint {a bilinear Wc surface keeps the template grids} -setup {
    hold_state
    hold_channels
    hold_template_nodes bilinear_wc
    set halved 0
} -body {
    feint::idm::refine_cancels $kit [list $arc] 16 [list surface_bisector bilinear_wc] agreeing_halver

    # 9 nodes and 4 centres a polarity were bisected, 9 nodes each checked at half the step
    list [grid_size high] [grid_size low] [dict size [dict get $feint::idm::cancel inv_1:A->Y]] $halved \
        [dict size $feint::idm::grids] [dict size $feint::idm::limits]
} -cleanup release_state -result {{3 3} {3 3} 26 18 0 0}

# Tolerance at the centre of the last cell, 125 ps by 12.5 fF, for high pulses
proc centre_tolerance {} {
    set model [feint::idm::model_of $::arc]
    set k [feint::idm::model_steepness $model 125e-12 12.5e-15 high]
    set cancel [feint::idm::model_cancel $model 125e-12 12.5e-15 high]
    return [list $k $cancel [feint::idm::wc_tolerance $k $cancel]]
}

# Refines with a bump of FACTOR tolerances at the centre of the last cell
proc refine_bump {factor} {
    hold_channels
    hold_template_nodes bilinear_wc
    lassign [centre_tolerance] k cancel tolerance
    set bump [expr {$factor * $tolerance}]
    feint::idm::refine_cancels $::kit [list $::arc] 16 \
        [list surface_bisector [list bumped_wc {125e-12 12.5e-15} $bump]] agreeing_halver
    set high [feint::idm::arc_grid $::arc high]
    return [list [lmap value [dict get $high slews] {ps $value}] [lmap value [dict get $high loads] {ff $value}] \
        [grid_size low]]
}

test refine-centre-tolerance-by-hand {the tolerance at the centre of the last cell from the model's k and Wc} -setup {
    hold_state
} -body {
    # k = (21 + 24 + 19 + 23) / 4 = 21.75 ps per square-root ps, Wc = 60 + 37.5 + 25 + 15.625 = 138.125 ps;
    # u = 0.690625 ps, r = 8.3103e-7, o = k r = 18.07 ps, allowance 2 ps, m = 1e-12 / 2.175e-5 = 4.5977e-8,
    # tolerance = 2 r m - m^2 = 7.6418e-14 - 2.1139e-15 = 7.4303e-14 s
    hold_channels
    hold_template_nodes bilinear_wc
    lassign [centre_tolerance] k cancel tolerance
    list [format %.6g [expr {$k * 1e6}]] [ps $cancel] [format %.5g [ps $tolerance]]
} -cleanup release_state -result {21.75 138.125 0.074303}

test refine-bump-past-tolerance {a centre missed by 1.01 tolerances adds its slew and load} -setup {
    hold_state
} -body {
    # both edges of the cell lie on the bilinear surface, so neither misses and both axes grow;
    # the next round sees a quarter of the bump at the new centres, well inside their tolerance
    refine_bump 1.01
} -cleanup release_state -result {{10 50 125 200} {1 5 12.5 20} {3 3}}

# Bisector that records the points it is asked for
proc recording_bisector {surface kit requests} {
    lappend ::asked {*}[lmap request $requests {lrange $request 1 3}]
    surface_bisector $surface $kit $requests
}

test refine-full-grid-skips-edges {a grid at the limit on both axes judges its centres, probes no edge of a missed cell, and reports the cell with both axes} -setup {
    hold_state
} -body {
    hold_channels
    hold_template_nodes bilinear_wc
    lassign [centre_tolerance] k cancel tolerance
    set ::asked {}
    feint::idm::refine_cancels $::kit [list $::arc] 3 \
        [list recording_bisector [list bumped_wc {125e-12 12.5e-15} [expr {1.01 * $tolerance}]]] agreeing_halver
    # nine nodes and four centres a polarity; the missed cell's edges would be
    # 125 ps at 5 fF and 50 ps at 12.5 fF
    set edges [lmap point $::asked {
        lassign $point slew load
        expr {(abs($slew - 125e-12) < 1e-18 && abs($load - 5e-15) < 1e-21)
            || (abs($slew - 50e-12) < 1e-18 && abs($load - 12.5e-15) < 1e-21) ? $point : [continue]}
    }]
    list [grid_size high] [llength $::asked] $edges [dict get $feint::idm::limits inv_1:A->Y high]
} -cleanup release_state -result {{3 3} 26 {} {{{50e-12 200e-12} {5e-15 20e-15}} {loads slews}}}

test new-curve-nodes-from-model {new curve nodes are asked at the tolerance and Wc that the model before growth gives them, and nodes done before are not} -setup {
    hold_state
} -body {
    hold_channels
    hold_template_nodes bilinear_wc
    set model [feint::idm::model_of $::arc]
    dict set feint::idm::grids inv_1:A->Y curve [dict create slews {10e-12 50e-12 125e-12 200e-12} loads $::template_loads]
    set ::asked {}
    proc asking_bisector {kit requests} {set ::asked $requests}
    feint::idm::new_nodes $::kit [list $::arc] [dict create inv_1:A->Y $model] asking_bisector
    set centre [lindex [lmap request $::asked {
        lassign $request arc slew load polarity tolerance guess
        expr {abs($load - 5e-15) < 1e-21 && $polarity eq "high" ? [list $slew $tolerance $guess] : [continue]}
    }] 0]
    list [llength $::asked] [lsort -unique [lmap request $::asked {ps [lindex $request 1]}]] \
        [format %.6g [ps [lindex $centre 1]]] [format %.6g [ps [lindex $centre 2]]] \
        [format %.6g [ps [feint::idm::node_tolerance $model 125e-12 5e-15 high]]] [format %.6g [ps [bilinear_wc 125e-12 5e-15 high]]]
} -cleanup release_state -result {6 125 0.0729155 113.75 0.0729155 113.75}

test refine-bump-inside-tolerance {a centre missed by 0.99 tolerances adds nothing} -setup {
    hold_state
} -body {
    refine_bump 0.99
} -cleanup release_state -result {{10 50 200} {1 5 20} {3 3}}

# Wc in ps of high pulses with a kink of slope 10 at 56.25 ps, flat in load;
# low pulses are flat at 20 ps
proc kinked_wc {slew load polarity} {
    if {$polarity eq "low"} {
        return 20e-12
    }
    return [expr {20e-12 + 10.0 * max(0.0, $slew - 56.25e-12)}]
}

test refine-kink-slew-only {a kink along one slew adds slew breakpoints closing in on it from both sides, up to the limit} -setup {
    hold_state
    hold_channels {{200 200 200} {200 200 200} {200 200 200}}
    hold_template_nodes kinked_wc
    set feint::build [scratch_dir refine-kink]
} -body {
    # 56.25 ps is 1/24 of 50..200; once the interval holding it is 50..68.75 the kink sits a third
    # of the way into it and into every half after. A centre then misses by 10 * (h / 3) / 2 = 5 h / 3
    # for an interval h, and load edges on a template slew are flat, so only slews grow.
    # 13 breakpoints reach the limit of 16 at h = 150 / 2^13 = 0.018310547 ps, 56.243896 .. 56.262207 ps,
    # where the miss is 0.0305 ps. k = 200 ps per square-root ps puts the allowance at 5 %, so the
    # tolerance is 0.049375 * 0.005 * Wc; the template gives Wc = 20 + (6.25 / 150) * 1437.5 = 79.9 ps
    # there, a tolerance of 0.0197 ps, so the 14th breakpoint is still wanted and refused. The kink
    # is flat in load, so every new line misses its old grid at all three loads and is bisected whole.
    feint::idm::refine_cancels $kit [list $arc] 16 [list surface_bisector kinked_wc] agreeing_halver
    set high [feint::idm::arc_grid $arc high]
    set cells [dict get $feint::idm::limits inv_1:A->Y high]
    set path [feint::idm::refine_report $kit [list $arc]]
    set report [split [feint::read_file $path report] \n]
    list [lmap value [dict get $high slews] {ps $value}] [lmap value [dict get $high loads] {ff $value}] \
        [grid_size low] [lsort -unique [dict values $cells]] \
        [lsort -unique [lmap cell [dict keys $cells] {lmap value [lindex $cell 0] {ps $value}}]] \
        [lsearch -all -inline -regexp $report {^inv_1:A->Y\s+high\s+(\d|slews)}]
} -cleanup release_state -result {{10 50 54.6875 55.859375 56.1523438 56.2255859 56.2438965 56.262207 56.2988281 56.4453125 57.03125 59.375 68.75 87.5 125 200} {1 5 20} {3 3} slews {{56.2438965 56.262207}} {{inv_1:A->Y             high       16      3        2         0       39       0       -         -} {inv_1:A->Y             high   slews       slew 56.24..56.26 ps, load 1..5 fF: Wc 20.00 20.00 20.12 20.12 ps} {inv_1:A->Y             high   slews       slew 56.24..56.26 ps, load 5..20 fF: Wc 20.00 20.00 20.12 20.12 ps}}}

test refine-missing-steepness {a channel without an onset steepness stops that grid's refinement with its point, the other goes on} -setup {
    hold_state
    hold_channels
    hold_template_nodes bilinear_wc
    dict set feint::idm::channels inv_1:A->Y [feint::idm::point_key 10e-12 1e-15 high] k ""
} -body {
    feint::idm::refine_cancels $kit [list $arc] 16 [list surface_bisector bilinear_wc] agreeing_halver
    list [dict get $feint::idm::stops inv_1:A->Y high] [dict exists $feint::idm::stops inv_1:A->Y low]
} -cleanup release_state -result {{no onset steepness at slew 10 ps, load 1 fF} 0}

test refine-undecided-node-fails {a node the half-step check leaves undecided gives no Wc and no prediction near it} -setup {
    hold_state
    hold_channels
    hold_template_nodes bilinear_wc
} -body {
    feint::idm::refine_cancels $kit [list $arc] 16 [list surface_bisector bilinear_wc] disagreeing_halver
    set model [feint::idm::model_of $arc]

    # 30 ps by 3 fF lies in the cell whose far corner is the undecided node
    set code [catch {feint::idm::model_cancel $model 30e-12 3e-15 high} message]
    set entry {slew 30e-12 load 3e-15 polarity high d1 70e-12 d2 100e-12 width_in 120e-12 decided 1 width_out 100e-12}
    set failed [catch {feint::idm::table_prediction $model $entry}]

    # As compare does: a failed prediction is infinite and the arc fails.
    # Low pulses at the same point: 60 + 9 + 6 + 0.9 + 5 = 80.9 ps
    set ratio [feint::idm::judge $entry ""]
    list $code $message $failed $ratio [feint::idm::verdict $ratio 0.0] \
        [ps [feint::idm::model_cancel $model 30e-12 3e-15 low]]
} -cleanup release_state -result {1 {no Wc at node 5.000000e-11,5.000000e-15,high: undecided, the run at half the step moved Wc past its tolerance} 1 Inf 0 80.9}

test refine-keeps-method-resolution {a node bisected to the method's 0.1 ps still holds after refining another arc} -setup {
    hold_state
    hold_channels
    hold_template_nodes bilinear_wc
} -body {
    # The refined nodes carry resolutions of a fifth of their tolerance, near 0.015 ps;
    # a node left 0.08 ps wide by fe_bisect_cancel is within the method's 0.1 ps
    set other {id nand2_1:A->Y cell sky130_fd_sc_hd__nand2_1 sense negative_unate}
    set key [feint::idm::point_key 10e-12 1e-15 high]
    dict set feint::idm::cancel nand2_1:A->Y $key \
        {bracket_ok 1 low_crosses 0 high_crosses 1 low 49.96e-12 high 50.04e-12 width 50e-12 steps 10}
    set before [ps [feint::idm::cancel_width $other 10e-12 1e-15 high]]
    feint::idm::refine_cancels $kit [list $arc] 16 [list surface_bisector bilinear_wc] agreeing_halver
    list $before [ps [feint::idm::cancel_width $other 10e-12 1e-15 high]] [ps $feint::idm::resolution]
} -cleanup release_state -result {50 50 0.1}

###########################################################################
# Curve criterion
###########################################################################

# Channels and Wc of a 3 by 3 model whose points all differ, as in
# degradation.test. Wc in ps and y at s = 0.5, high pulses:
#             1 fF    5 fF   20 fF
#   10 ps     30      34     45        -0.60  -0.55  -0.50
#   50 ps     40      47     60        -0.45  -0.40  -0.30
#  200 ps     70      78     96        -0.35  -0.20  -0.10
# Low pulses have Wc 5 ps more and y 0.05 less. Each curve rises by
# 0.3 more to s = 1 and by 0.45 more to s = 2; d1 70 ps, d2 100 ps.
set wide_cancel {{30 34 45} {40 47 60} {70 78 96}}
set wide_y {{-0.60 -0.55 -0.50} {-0.45 -0.40 -0.30} {-0.35 -0.20 -0.10}}

proc wide_model {} {
    set channels [dict create]
    set cancels [dict create]
    foreach slew $::template_slews cancel_row $::wide_cancel y_row $::wide_y {
        foreach load $::template_loads cancel $cancel_row y $y_row {
            foreach polarity {high low} shift {0 5} lower {0.0 0.05} {
                set key [feint::idm::point_key $slew $load $polarity]
                set at [expr {$y - $lower}]
                set width [expr {($cancel + $shift) * 1e-12}]
                set pairs [list {0.0 -1.0} [list 0.5 $at] [list 1.0 [expr {$at + 0.3}]] [list 2.0 [expr {$at + 0.45}]]]
                dict set channels $key [dict create status ok cancel $width d1 70e-12 d2 100e-12 scale 100e-12 k "" pairs $pairs]
                dict set cancels $polarity nodes $key [dict create status ok width $width]
            }
        }
    }
    foreach polarity {high low} {
        dict set cancels $polarity slews $::template_slews
        dict set cancels $polarity loads $::template_loads
    }
    return [feint::idm::model $::template_slews $::template_loads $channels $cancels]
}

# Probe entries in the last interval of both axes, 87.5 ps by 16.25 fF (weights 0.1875 0.5625 0.0625 0.1875):
#   high: Wc 65.4375 ps, y(0.5) -0.275; Wi 90.4375 ps gives s = 0.5, T = 20.4375 ps, pure 4.5625 ps,
#         Wo = 20.4375 + 100 + 95.4375 * -0.275 = 94.1921875 ps
#   low:  Wc 70.4375 ps, y(0.5) -0.325; Wi 95.4375 ps gives s = 0.5, T = 25.4375 ps, pure -0.4375 ps,
#         Wo = 25.4375 + 100 + 100.4375 * -0.325 = 92.7953125 ps
# A simulated width W = P / (1 - 0.025 q) above the prediction P, or P / (1 + 0.025 q) below it,
# is off by 0.025 q W; above 40 ps the allowance is 0.05 W, so the ratio over half the bound is q.
proc probe_entry {polarity ratio side} {
    if {$polarity eq "high"} {
        lassign {90.4375e-12 65.4375e-12 94.1921875e-12} width_in cancel predicted
    } else {
        lassign {95.4375e-12 70.4375e-12 92.7953125e-12} width_in cancel predicted
    }
    set width_out [expr {$predicted / (1.0 - $side * 0.025 * $ratio)}]
    return [dict create slew 87.5e-12 load 16.25e-15 polarity $polarity width_in $width_in \
        d1 70e-12 d2 100e-12 cancel $cancel width_out $width_out]
}

test curve-miss-past-half-bound {a probe just past half the bound misses and one just inside does not} -body {
    set model [wide_model]
    set past [feint::idm::curve_miss $model [list [probe_entry high 1.01 1] [probe_entry low 1.01 -1]]]
    set inside [feint::idm::curve_miss $model [list [probe_entry high 0.99 1] [probe_entry low 0.99 -1]]]
    list [format %.6f $past] [expr {$past > 1.0}] [format %.6f $inside] [expr {$inside > 1.0}]
} -result {1.010000 1 0.990000 0}

test curve-miss-worst-both-orders {the worst polarity of a probe is found in either order} -body {
    set model [wide_model]
    set found {}
    foreach pair {{{high 1.01 1} {low 0.5 -1}} {{high 0.5 1} {low 1.01 -1}}} {
        set entries [lmap spec $pair {probe_entry {*}$spec}]
        lappend found [format %.6f [feint::idm::curve_miss $model $entries]] \
            [format %.6f [feint::idm::curve_miss $model [lreverse $entries]]]
    }
    set found
} -result {1.010000 1.010000 1.010000 1.010000}

###########################################################################
# Half-step check of a node
###########################################################################

# Static tables of the synthetic arc, flat at 70 ps and 100 ps with 20 ps
# transitions, so that node brackets and steps can be drawn without a sweep
proc hold_static {} {
    set tables [dict create]
    foreach {quantity value} {delay_rise 100e-12 delay_fall 70e-12 transition_rise 20e-12 transition_fall 20e-12} {
        set rows [lrepeat 3 [lrepeat 3 $value]]
        dict set tables $quantity [dict create index_1 $::template_slews index_2 $::template_loads values $rows]
    }
    set feint::idm::static_cache(inv_1:A->Y) $tables
}

proc release_static {} {
    unset -nocomplain feint::idm::static_cache(inv_1:A->Y)
}

# Node at 50 ps, 5 fF for high pulses, bisected at a 1 ps step to 0.01 ps
set half_key [feint::idm::point_key 50e-12 5e-15 high]

proc hold_half_node {} {
    hold_state
    hold_channels
    hold_template_nodes bilinear_wc
    hold_static
    set ::saved_cells $feint::cells
    set feint::cells [dict create sky130_fd_sc_hd__inv_1 [dict create arcs [list $::arc]]]
    set width [bilinear_wc 50e-12 5e-15 high]
    dict set feint::idm::cancel inv_1:A->Y $::half_key [dict create slew 50e-12 load 5e-15 polarity high \
        bracket_ok 1 low_crosses 0 high_crosses 1 low [expr {$width - 0.004e-12}] high [expr {$width + 0.004e-12}] \
        width $width step 1e-12 resolution 0.01e-12]
}

proc release_half_node {} {
    set feint::cells $::saved_cells
    release_static
    release_state
}

# Bracket runner standing in for ngspice: each call takes the next of the
# widths, in ps above the node's own, and holds it to 0.008 ps; a width of
# 'none' is a bracket that did not hold
proc offset_runner {kit keys} {
    set ::runner_steps [concat $::runner_steps [lmap points [dict values $keys] {dict size $points}]]
    set ::runner_offsets [lassign $::runner_offsets offset]
    set done [dict create]
    dict for {id points} $keys {
        dict for {key point} $points {
            set width [expr {[bilinear_wc 50e-12 5e-15 high] + ($offset eq "none" ? 0.0 : $offset * 1e-12)}]
            dict set done $id $key [dict merge [dict remove $point full] [dict create \
                bracket_ok [expr {$offset ne "none"}] low_crosses 0 high_crosses [expr {$offset ne "none"}] \
                low [expr {$width - 0.004e-12}] high [expr {$width + 0.004e-12}] width $width steps 4]]
        }
    }
    return $done
}

proc run_half {offsets} {
    set ::runner_offsets $offsets
    set ::runner_steps {}
    set models [dict create inv_1:A->Y [feint::idm::model_of $::arc]]
    feint::idm::half_step_nodes $::kit [list [list $::arc 50e-12 5e-15 high]] $models offset_runner
    return [dict get $feint::idm::cancel inv_1:A->Y $::half_key]
}

# Tolerance of the node: k = 21 ps per square-root ps, Wc = 87.5 ps
proc half_tolerance {} {
    return [feint::idm::node_tolerance [feint::idm::model_of $::arc] 50e-12 5e-15 high]
}

test half-step-agrees {a half-step run within the tolerance decides the node, with one run} -setup hold_half_node -body {
    set offset [expr {0.9 * [half_tolerance] * 1e12}]
    set node [run_half [list $offset]]
    list [dict exists $node undecided] [format %.6f [expr {([dict get $node half_width] - [dict get $node width]) / [half_tolerance]}]] \
        $::runner_steps
} -cleanup release_half_node -result {0 0.900000 1}

test half-step-quarter-decides {a half-step run past the tolerance whose quarter-step run agrees with it decides the node from the half-step run} -setup hold_half_node -body {
    set tolerance [expr {[half_tolerance] * 1e12}]
    set first [expr {1.1 * $tolerance}]
    set second [expr {$first + 0.5 * $tolerance}]
    set node [run_half [list $first $second]]
    list [dict exists $node undecided] [format %.4f [expr {([dict get $node width] - [bilinear_wc 50e-12 5e-15 high]) * 1e12 / $tolerance}]] \
        [format %.4f [expr {([dict get $node half_width] - [bilinear_wc 50e-12 5e-15 high]) * 1e12 / $tolerance}]] \
        [ps [dict get $node step]] $::runner_steps
} -cleanup release_half_node -result {0 1.1000 1.6000 0.5 {1 1}}

test half-step-eighth-decides {a quarter-step run past the tolerance from the half-step one runs at an eighth, and an eighth that agrees decides the node from the quarter-step run} -setup hold_half_node -body {
    set tolerance [expr {[half_tolerance] * 1e12}]
    set quarter [expr {2.2 * $tolerance + 0.001}]
    set node [run_half [list [expr {1.1 * $tolerance}] $quarter [expr {$quarter + 0.9 * $tolerance}]]]
    list [dict exists $node undecided] [format %.2f [expr {([dict get $node width] - [bilinear_wc 50e-12 5e-15 high]) * 1e12 / $tolerance}]] \
        [format %.4f [expr {([dict get $node half_width] - [dict get $node width]) * 1e12 / $tolerance}]] \
        [ps [dict get $node step]] $::runner_steps [dict exists $node runs]
} -cleanup release_half_node -result {0 2.22 0.9000 0.25 {1 1 1} 0}

test half-step-eighth-disagrees {an eighth-step run past the tolerance from the quarter-step one leaves the node undecided with its four widths} -setup hold_half_node -body {
    set tolerance [expr {[half_tolerance] * 1e12}]
    set node [run_half [list [expr {1.1 * $tolerance}] [expr {2.2 * $tolerance + 0.001}] [expr {3.3 * $tolerance + 0.002}]]]
    list [dict exists $node undecided] [string match "Wc *, *, *, * ps at the step and at a half, a quarter and an eighth of it, tolerance * ps" \
        [dict get $node undecided]] [dict exists $node half_width] $::runner_steps
} -cleanup release_half_node -result {1 1 0 {1 1 1}}

test half-step-run-fails {a half-step run whose bracket does not hold leaves the node undecided and names the failure} -setup hold_half_node -body {
    set node [run_half {none}]
    string match "the run at a half of the step failed: *" [dict get $node undecided]
} -cleanup release_half_node -result 1

test half-step-no-tolerance {a node whose model has a failed channel about it stays undecided, names the channel and runs nothing} -setup hold_half_node -body {
    set ::runner_offsets {0.0}
    set ::runner_steps {}
    set model [feint::idm::model_of $::arc]
    set corner [lindex [feint::idm::corners $model 50e-12 5e-15] 0]
    set failed [feint::idm::point_key [lindex $corner 0] [lindex $corner 1] high]
    dict set model channels $failed [dict create status failed reason "a pulse of 2627 ps never crosses"]
    feint::idm::half_step_nodes $::kit [list [list $::arc 50e-12 5e-15 high]] [dict create inv_1:A->Y $model] offset_runner
    set node [dict get $feint::idm::cancel inv_1:A->Y $::half_key]
    list [string match "no tolerance for the run at half the step: no degradation channel at template point *: a pulse of 2627 ps never crosses" \
        [dict get $node undecided]] [dict exists $node half_width] $::runner_steps
} -cleanup release_half_node -result {1 0 {}}

###########################################################################
# Unseen points about a failed template node
###########################################################################

# Bisection batch standing in for ngspice: each point gets the surface's Wc,
# or a bracket that never crosses above 100 ps of slew; the count asked is kept
proc split_bisect_jobs {kit jobs args} {
    lassign [lindex $jobs 0] cell arc points
    set ::asked [llength $points]
    set found {}
    foreach point $points {
        set slew [dict get $point slew]
        if {$slew > 100e-12} {
            lappend found [dict create bracket_ok 0 low_crosses 0 high_crosses 0 low 10e-12 high 2627e-12 width 0 steps 0]
        } else {
            set width [bilinear_wc $slew [dict get $point load] [dict get $point polarity]]
            lappend found [dict create bracket_ok 1 low_crosses 0 high_crosses 1 low $width high $width width $width steps 4]
        }
    }
    return [list $found]
}

# Kit with the slew thresholds and derate of the tt header, which placing a
# point's window reads
set unseen_kit [dict merge $kit [dict create header [dict create slew_lower_threshold_pct_rise 20.0 \
    slew_upper_threshold_pct_rise 80.0 slew_derate_from_library 1.0]]]

proc hold_split_bisect {} {
    hold_half_node
    rename feint::pulse::bisect_jobs ::saved_bisect_jobs
    rename split_bisect_jobs feint::pulse::bisect_jobs
}

proc release_split_bisect {} {
    rename feint::pulse::bisect_jobs split_bisect_jobs
    rename ::saved_bisect_jobs feint::pulse::bisect_jobs
    release_half_node
}

test unseen-nodes-held {with every template node held only the near points are bisected, and only near points whose bisection fails are not placed} -setup hold_split_bisect -body {
    set points [feint::idm::unseen_points $::unseen_kit $::arc 12]
    set wrong [lmap point $points {expr {[dict exists $point failed] && ([dict get $point region] ne "near" \
        || [dict get $point slew] <= 100e-12) ? $point : [continue]}}]
    set failed [llength [lmap point $points {expr {[dict exists $point failed] ? 1 : [continue]}}]]
    list $::asked [expr {$failed > 0}] $wrong
} -cleanup release_split_bisect -result {4 1 {}}

test unseen-failed-node {with one template node failed every point is bisected at itself; those whose bisection fails are not placed and name it, the others take their own Wc} -setup hold_split_bisect -body {
    foreach polarity {high low} {
        dict set feint::idm::cancel inv_1:A->Y [feint::idm::point_key 200e-12 20e-15 $polarity] \
            [dict create bracket_ok 0 low_crosses 0 high_crosses 0 low 10e-12 high 2627e-12 width 0 steps 0]
    }
    set points [feint::idm::unseen_points $::unseen_kit $::arc 12]
    set wrong {}
    set failed 0
    foreach point $points {
        set slew [dict get $point slew]
        if {[dict exists $point failed]} {
            incr failed
            if {$slew <= 100e-12 || ![string match "inv_1:A->Y unseen point * never crosses, so the bracket failed" [dict get $point failed]]} {
                lappend wrong $point
            }
        } elseif {$slew > 100e-12 || abs([dict get $point cancel] - [bilinear_wc $slew [dict get $point load] [dict get $point polarity]]) > 1e-18} {
            lappend wrong $point
        }
    }
    list $::asked [expr {$failed > 0 && $failed < 12}] $wrong
} -cleanup release_split_bisect -result {12 1 {}}

test unseen-entry-not-placed {a point not placed is infinitely wrong on both channels, and the placed point after it keeps its own run} -setup hold_half_node -body {
    set model [feint::idm::model_of $::arc]
    set failed [dict create slew 150e-12 load 10e-15 polarity high kind unseen region middle failed "a pulse of 2627 ps never crosses"]
    set width [expr {3.0 * [bilinear_wc 50e-12 5e-15 high]}]
    set placed [dict create slew 50e-12 load 5e-15 polarity high kind unseen region long width $width \
        cancel [bilinear_wc 50e-12 5e-15 high]]
    set entries [feint::idm::unseen_entries $::arc $model [list $failed $placed] \
        [list [dict create width_in $width width_out 250e-12]] {}]
    lassign $entries first second
    set worst [feint::idm::region_worst $entries table_ratio]
    list [dict get $first table_ratio] [dict get $first exp_ratio] [dict get $first table_reason] \
        [ps [dict get $second width_out]] [string is double -strict [dict get $second table_ratio]] \
        [string match "worst inf at slew 150 ps, load 10 fF, high pulse (middle): not placed, a pulse of 2627 ps never crosses" \
            [feint::idm::miss_summary $worst [dict create ratio 0.1]]]
} -cleanup release_half_node -result {Inf Inf {not placed, a pulse of 2627 ps never crosses} 250 1 1}

###########################################################################
# Points of use
###########################################################################

# One inv_1 record with the shipped index range 10 ps to 1.5 ns and 0.5 to 180 fF
proc hold_use_cells {} {
    set ::saved_use [list $feint::cells $feint::idm::templates $feint::idm::grids]
    set feint::cells [dict create sky130_fd_sc_hd__inv_1 [dict create slew_range {10e-12 1.5e-9} \
        load_range {0.5e-15 180e-15} arcs [list [dict create id inv_1:A->Y cell sky130_fd_sc_hd__inv_1 \
        pin A output Y sense negative_unate side {}]]]]
}

proc release_use_cells {} {
    lassign $::saved_use feint::cells feint::idm::templates feint::idm::grids
}

# Wc grids whose nodes are the channels' own anchors
proc anchor_cancels {slews loads channels} {
    set cancels [dict create]
    foreach polarity {high low} {
        set nodes [dict create]
        foreach slew $slews {
            foreach load $loads {
                set key [feint::idm::point_key $slew $load $polarity]
                dict set nodes $key [dict create status ok width [dict get $channels $key cancel]]
            }
        }
        dict set cancels $polarity [dict create slews $slews loads $loads nodes $nodes]
    }
    return $cancels
}

proc use_file {name text} {
    set path [file join [scratch_dir use-$name] uses.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test use-added-to-every-grid {a point of use becomes a breakpoint of the curve grid and both Wc grids of its arc} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty \
        -points_of_use [use_file added "# circuit instance\ninv_1:A->Y 45 12"]
    set arc [lindex [feint::cells::find_arcs inv_1:A->Y] 0]
    set found {}
    foreach which {curve high low} {
        set grid [feint::idm::arc_grid $arc $which]
        # 12 fF arrives as 12 times 1e-15, one bit off 12e-15
        lappend found [llength [dict get $grid slews]] \
            [expr {"4.500000e-11" in [lmap value [dict get $grid slews] {format %.6e $value}]}] \
            [expr {"1.200000e-14" in [lmap value [dict get $grid loads] {format %.6e $value}]}]
    }
    set found
} -cleanup release_use_cells -result {6 1 1 6 1 1 6 1 1}

test use-read-at-characterised-point {the model at a point of use reads that node's own channel and Wc} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points_of_use [use_file read "inv_1:A->Y 45 12"]
    set arc [lindex [feint::cells::find_arcs inv_1:A->Y] 0]
    set grid [feint::idm::arc_grid $arc curve]
    # Every node its own Wc: 100 ps plus its slew in ps plus ten times its load in fF
    set channels [dict create]
    foreach slew [dict get $grid slews] {
        foreach load [dict get $grid loads] {
            set cancel [expr {100e-12 + $slew + 10.0 * $load * 1e3}]
            foreach polarity {high low} {
                dict set channels [feint::idm::point_key $slew $load $polarity] [dict create status ok \
                    cancel $cancel d1 70e-12 d2 100e-12 scale 100e-12 k 2e-5 pairs {{0.0 -1.0} {1.0 -0.2} {2.0 0.0}}]
            }
        }
    }
    set model [feint::idm::model [dict get $grid slews] [dict get $grid loads] $channels \
        [anchor_cancels [dict get $grid slews] [dict get $grid loads] $channels]]
    # 100 + 45 + 120 = 265 ps
    format %.6f [expr {[feint::idm::model_cancel $model 45e-12 12e-15 high] * 1e12}]
} -cleanup release_use_cells -result 265.000000

test use-given-twice {a point of use given twice fails and names both lines} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty \
        -points_of_use [use_file twice "inv_1:A->Y 45 12\ninv_1:A->Y 45 12"]
} -cleanup release_use_cells -returnCodes error -match glob -result {points of use: */uses.txt line 2 gives inv_1:A->Y at 45 ps, 12 fF again (line 1)}

test use-outside-slew-range {a slew past the shipped index range fails} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points_of_use [use_file slew "inv_1:A->Y 1501 12"]
} -cleanup release_use_cells -returnCodes error -match glob -result {points of use: */uses.txt line 1 puts inv_1:A->Y at a slew of 1501 ps, outside the shipped index range 10 to 1500 ps}

test use-outside-load-range {a load below the shipped index range fails} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points_of_use [use_file load "inv_1:A->Y 45 0.49"]
} -cleanup release_use_cells -returnCodes error -match glob -result {points of use: */uses.txt line 1 puts inv_1:A->Y at a load of 0.49 fF, outside the shipped index range 0.5 to 180 fF}

test use-garbled-line {a line without a number for its load fails} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points_of_use [use_file garbled "inv_1:A->Y 45 twelve"]
} -cleanup release_use_cells -returnCodes error -match glob -result {points of use: */uses.txt line 1 is not 'ARC SLEW_PS LOAD_FF': 'inv_1:A->Y 45 twelve'}

test use-unknown-arc {an arc that the cells do not have fails} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points_of_use [use_file unknown "inv_1:B->Y 45 12"]
} -cleanup release_use_cells -returnCodes error -match glob -result {*}

test use-missing-file {a missing file of points of use fails} -setup hold_use_cells -body {
    fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty -points_of_use [file join [scratch_dir use-missing] none.txt]
} -cleanup release_use_cells -returnCodes error -match glob -result {points of use */none.txt is missing}

cleanupTests
