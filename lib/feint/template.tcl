###########################################################################
# template.tcl: pulse template of each cell
###########################################################################

feint::define_cmd_args "fe_define_template" {name [-slew_from_liberty] [-load_from_liberty] [-points count]}

proc fe_define_template {args} {
    feint::parse_key_args fe_define_template args keys {-points} flags {-slew_from_liberty -load_from_liberty}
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
    dict for {cell record} $feint::cells {
        lassign [dict get $record slew_range] slew_min slew_max
        lassign [dict get $record load_range] load_min load_max
        dict set feint::idm::templates $cell [dict create name $name \
            slews [feint::table::geometric $slew_min $slew_max $count] \
            loads [feint::table::geometric $load_min $load_max $count]]
    }
    feint::progress "template $name: $count slews by $count loads for [dict size $feint::cells] cells"
    return $name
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
