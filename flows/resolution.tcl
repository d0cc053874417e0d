###########################################################################
# resolution.tcl: how finely ngspice resolves the cancellation width
###########################################################################

fe_load_kit -pdk sky130A -corner tt -netlist extracted
fe_read_cells {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__or2_2}
fe_write_liberty
fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty

# Three points of each arc: fast, middle and slow corners of the template
set settings {
    {project    1.0  1e-3}
    {half       0.5  1e-3}
    {quarter    0.25 1e-3}
    {tight      0.25 1e-5}
}
set lines [list "FEINT cancellation width against step and reltol, bisected to 0.002 ps" "" \
    [format "%-12s %-5s %8s %8s %8s  %s" arc pulse "slew ps" "load fF" "step ps" \
        "Wc ps at: project step and reltol 1e-3, half step, quarter step, quarter step and reltol 1e-5; spread"]]
foreach name {nor2_1:A->Y or2_2:A->X} {
    set arc [lindex [feint::cells::find_arcs $name] 0]
    set grid [feint::idm::arc_grid $arc curve]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set points {}
    foreach {slew load} [list [lindex $slews 0] [lindex $loads 0] [lindex $slews 2] [lindex $loads 2] \
            [lindex $slews 3] [lindex $loads 4]] {
        set values [feint::idm::static_at $arc $slew $load]
        foreach setting $settings {
            lassign $setting label share reltol
            set point [feint::idm::bisection_point $values $slew $load high]
            dict set point step [expr {[dict get $point step] * $share}]
            dict set point resolution 0.002e-12
            dict set point reltol $reltol
            lappend points $point
        }
    }
    set results [lindex [feint::pulse::bisect_jobs $feint::kit [list [list [dict get $arc cell] $arc $points]] -steps 40] 0]
    foreach {a b c d} $results {p1 p2 p3 p4} $points {
        set widths {}
        foreach result [list $a $b $c $d] point [list $p1 $p2 $p3 $p4] {
            lappend widths [feint::idm::held_width $name point [dict merge $point $result]]
        }
        set spread [expr {[tcl::mathfunc::max {*}$widths] - [tcl::mathfunc::min {*}$widths]}]
        lappend lines [format "%-12s %-5s %8.4g %8.4g %8.3f  %s; %.4f" $name high [expr {[dict get $p1 slew]*1e12}] \
            [expr {[dict get $p1 load]*1e15}] [expr {[dict get $p1 step]*1e12}] \
            [join [lmap width $widths {format %.4f [expr {$width*1e12}]}] " "] [expr {$spread*1e12}]]
    }
}
set path [file join $feint::build reports resolution_tt.txt]
file mkdir [file dirname $path]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
