###########################################################################
# template.tcl: pulse template of each cell
###########################################################################

feint::define_cmd_args "fe_define_template" {name [-slew_from_liberty] [-load_from_liberty] [-points count] [-points_of_use file]}

proc fe_define_template {args} {
    feint::parse_key_args fe_define_template args keys {-points -points_of_use} flags {-slew_from_liberty -load_from_liberty}
    feint::check_argc_eq1 fe_define_template $args
    set name [lindex $args 0]
    if {![dict exists $flags -slew_from_liberty] || ![dict exists $flags -load_from_liberty]} {
        error "fe_define_template: only -slew_from_liberty and -load_from_liberty ranges are built"
    }
    set count [expr {[dict exists $keys -points] ? [dict get $keys -points] : 5}]
    if {![string is integer -strict $count] || $count < 2} {
        error "fe_define_template: -points must be an integer of at least 2, not '$count'"
    }
    if {$feint::cells eq ""} {
        error "fe_define_template: no cells read; run fe_read_cells first"
    }
    set feint::idm::templates [dict create]
    foreach state {grids filled checked counts old_errors history undecided_probes splits} {
        set feint::idm::$state [dict create]
    }
    dict for {cell record} $feint::cells {
        lassign [dict get $record slew_range] slew_min slew_max
        lassign [dict get $record load_range] load_min load_max
        dict set feint::idm::templates $cell [dict create name $name \
            slews [feint::table::geometric $slew_min $slew_max $count] \
            loads [feint::table::geometric $load_min $load_max $count]]
    }
    feint::progress "template $name: $count slews by $count loads for [dict size $feint::cells] cells"
    if {[dict exists $keys -points_of_use]} {
        set uses [feint::idm::read_points_of_use [dict get $keys -points_of_use]]
        foreach use $uses {
            lassign $use arc slew load
            feint::idm::add_breakpoint $arc slews $slew
            feint::idm::add_breakpoint $arc loads $load
        }
        feint::progress "template $name: [llength $uses] points of use added to the grids of their arcs"
    }
    return $name
}

# Points of use: one 'ARC SLEW_PS LOAD_FF' a line, '#' comments. A point
# given twice, or outside the cell's shipped index range, fails.
proc feint::idm::read_points_of_use {path} {
    set text [feint::read_file $path "points of use"]
    set uses {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words id slew_ps load_ff
        if {[llength $words] != 3 || ![string is double -strict $slew_ps] || ![string is double -strict $load_ff]} {
            error "points of use: $path line $number is not 'ARC SLEW_PS LOAD_FF': '$line'"
        }
        set matches [lsearch -all -inline -exact [lmap arc [feint::cells::find_arcs ""] {dict get $arc id}] $id]
        if {[llength $matches] != 1} {
            error "points of use: $path line $number names no arc '$id'"
        }
        set arc [lindex [feint::cells::find_arcs $id] 0]
        set slew [expr {$slew_ps * 1e-12}]
        set load [expr {$load_ff * 1e-15}]
        set key [point_key $slew $load $id]
        if {[dict exists $seen $key]} {
            error "points of use: $path line $number gives $id at $slew_ps ps, $load_ff fF again (line [dict get $seen $key])"
        }
        dict set seen $key $number
        set record [dict get $feint::cells [dict get $arc cell]]
        foreach value [list $slew $load] axis {slew load} unit {1e12 1e15} name {ps fF} {
            lassign [dict get $record ${axis}_range] low high
            if {$value < $low || $value > $high} {
                error "points of use: $path line $number puts $id at a $axis of [format %.4g [expr {$value * $unit}]] $name,\
                    outside the shipped index range [format %.4g [expr {$low * $unit}]] to [format %.4g [expr {$high * $unit}]] $name"
            }
        }
        lappend uses [list $arc $slew $load]
    }
    return $uses
}

proc feint::idm::template_points {cell} {
    variable templates
    if {![dict exists $templates $cell]} {
        error "no pulse template for $cell; run fe_define_template first"
    }
    set points {}
    foreach slew [dict get $templates $cell slews] {
        foreach load [dict get $templates $cell loads] {
            lappend points [list $slew $load]
        }
    }
    return $points
}
