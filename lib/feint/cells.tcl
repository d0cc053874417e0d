###########################################################################
# cells.tcl: cell records, arcs and netlists
###########################################################################

namespace eval feint::cells {}

feint::define_cmd_args "fe_read_cells" {cells}

proc fe_read_cells {args} {
    feint::check_argc_eq1 fe_read_cells $args
    set kit [feint::kit::require fe_read_cells]
    set names [lindex $args 0]
    if {[llength $names] == 0} {
        error "fe_read_cells: no cells given"
    }
    set feint::cells {}
    foreach name $names {
        dict set feint::cells [feint::cells::full_name $kit $name] [feint::cells::record $kit $name]
    }
    return [dict keys $feint::cells]
}

proc feint::cells::full_name {kit name} {
    set prefix "[dict get $kit cell_library]__"
    if {![string match ${prefix}* $name]} {
        set name $prefix$name
    }
    return $name
}

proc feint::cells::short_name {name} {
    regsub {^sky130_fd_sc_hd__} $name "" name
    return $name
}

# Output folder of the netlist kind
proc feint::cells::netlist_dir {kit} {
    if {[dict get $kit netlist] eq "extracted"} {
        return [file join $feint::build extracted]
    }
    return [file join $feint::build plain netlists]
}

proc feint::cells::record {kit name} {
    set name [full_name $kit $name]
    set source [dict get $kit lib_path]

    # Pins and functions
    set group [lindex [feint::kit::parse_liberty \
        [feint::kit::cell_text [dict get $kit liberty_text] $name $source] $source] 0]
    set statements [lindex $group 3]
    set inputs {}
    set outputs {}
    set functions {}
    foreach pin [feint::kit::groups $statements pin] {
        set pin_name [lindex $pin 2 0]
        set direction [feint::kit::attribute [lindex $pin 3] direction]
        switch -- $direction {
            input  { lappend inputs $pin_name }
            output {
                lappend outputs $pin_name
                set function [feint::kit::attribute [lindex $pin 3] function]
                if {$function eq ""} {
                    error "fe_read_cells: output $pin_name of $name has no function"
                }
                dict set functions $pin_name $function
            }
            default {
                error "fe_read_cells: pin $pin_name of $name has direction '$direction', which is not handled"
            }
        }
    }
    if {[llength $outputs] != 1} {
        error "fe_read_cells: $name has [llength $outputs] outputs; one is handled"
    }

    # Arcs by Boolean difference
    set output [lindex $outputs 0]
    set arcs {}
    foreach arc [feint::logic::arcs [dict get $functions $output] $output] {
        dict set arc cell $name
        dict set arc id [arc_id $name $arc [feint::logic::arcs [dict get $functions $output] $output]]
        lappend arcs $arc
    }

    # Ports, area and index range
    set ports [feint::kit::spice_ports $kit $name]
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "fe_read_cells: pin $pin of $name is not a port of its kit netlist"
        }
    }
    lassign [feint::kit::index_range $statements $name $source] slew_min slew_max load_min load_max
    set time [dict get $kit time_scale]
    set cap  [dict get $kit cap_scale]
    set record [dict create name $name short [short_name $name] inputs $inputs outputs $outputs \
        functions $functions arcs $arcs ports $ports area [feint::kit::lef_area $kit $name] \
        slew_range [list [expr {$slew_min * $time}] [expr {$slew_max * $time}]] \
        load_range [list [expr {$load_min * $cap}] [expr {$load_max * $cap}]] cap_misses {}]

    # Netlist
    set folder [netlist_dir $kit]
    file mkdir $folder
    if {[dict get $kit netlist] eq "extracted"} {
        set extraction [feint::extract::cell $name $folder]
        dict set record netlist [dict get $extraction netlist]
        dict set record cap_misses [dict get $extraction misses]
    } else {
        dict set record netlist [plain_netlist $kit $name $folder]
    }
    return $record
}

# Arc names such as xor2_1:A->X[!B]; the side state only where a pin has several
proc feint::cells::arc_id {name arc all} {
    set count 0
    foreach other $all {
        if {[dict get $other pin] eq [dict get $arc pin]} {
            incr count
        }
    }
    set id "[short_name $name]:[dict get $arc pin]->[dict get $arc output]"
    if {$count > 1} {
        append id "\[[dict get $arc when]\]"
    }
    return $id
}

# The kit's own subcircuit, written out on its own
proc feint::cells::plain_netlist {kit name folder} {
    set channel [open [dict get $kit spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line -indices "^\\.subckt $name .*\$" $text start]} {
        error "fe_read_cells: $name is not in [dict get $kit spice]"
    }
    set end [string first "\n.ends" $text [lindex $start 0]]
    if {$end < 0} {
        error "fe_read_cells: $name has no .ends in [dict get $kit spice]"
    }
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel "* $name: the kit's netlist without parasitics, written by feint"
    puts $channel [string range $text [lindex $start 0] [expr {$end + 5}]]
    close $channel
    return $path
}

# Arc records by name, all arcs when the pattern is empty
proc feint::cells::find_arcs {pattern} {
    if {$feint::cells eq ""} {
        error "no cells read; run fe_read_cells first"
    }
    set found {}
    dict for {name record} $feint::cells {
        foreach arc [dict get $record arcs] {
            set id [dict get $arc id]
            # Side states are written in brackets, which string match would take for a class
            if {$pattern eq "" || $id eq $pattern || [string equal -length [string length $pattern] $pattern $id]} {
                lappend found $arc
            }
        }
    }
    if {[llength $found] == 0} {
        error "no arc matches '$pattern'"
    }
    return $found
}
