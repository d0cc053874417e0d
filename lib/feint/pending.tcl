###########################################################################
# pending.tcl: the list of unmet figures and its rules
###########################################################################

namespace eval feint::pending {
    variable config_name feint

    # Accuracy items that may never stand on the list
    variable accuracy_checks {reference}
    variable accuracy_items  {*/delay/* */slew/*}
    variable accuracy_rows   {unseen_points edge_delays}
}

# Rows as {key reason}; comments and blank lines are passed over
proc feint::pending::read {path} {
    set text [feint::read_file $path "pending list"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason] || [llength [split [string trim $reason]]] < 3} {
            error "$path line $number: a row is a key and a reason of three words or more"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# Keys that name an accuracy check of this configuration
proc feint::pending::accuracy_keys {rows} {
    variable config_name
    variable accuracy_checks
    variable accuracy_items
    variable accuracy_rows
    set found {}
    foreach row $rows {
        set key [lindex $row 0]
        lassign [concat [split $key :] {"" ""}] name check
        set item [join [lrange [split $key :] 2 end] :]
        if {![string match $name $config_name]} {
            continue
        }
        if {$check in $accuracy_checks || $check eq "*"} {
            lappend found $key
        } elseif {$check eq "arcs"} {
            if {$item eq ""} {
                lappend found $key
                continue
            }
            foreach pattern $accuracy_items {
                if {[string match $pattern $item] || [string match $item [string map {* x} $pattern]]} {
                    lappend found $key
                    break
                }
            }
        } elseif {$check eq "spec"} {
            foreach pattern $accuracy_rows {
                if {[string match $pattern $item] || [string match $item $pattern]} {
                    lappend found $key
                    break
                }
            }
        }
    }
    return $found
}

# Every miss of the run must stand on the list by its key
proc feint::pending::unlisted {rows misses} {
    set keys {}
    foreach row $rows {
        lappend keys [lindex $row 0]
    }
    set found {}
    foreach miss $misses {
        if {$miss ni $keys} {
            lappend found $miss
        }
    }
    return $found
}

proc feint::pending::read_misses {path} {
    set text [feint::read_file $path "list of misses"]
    set misses {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend misses [lindex [split $line] 0]
    }
    return $misses
}

proc feint::pending::check {pending_path args} {
    set rows [read $pending_path]
    set problems {}
    foreach key [accuracy_keys $rows] {
        lappend problems "$key names an accuracy check, which may never stand on the list"
    }
    if {[llength $args] == 0} {
        error "no list of misses given"
    }
    foreach misses_path $args {
        foreach key [unlisted $rows [read_misses $misses_path]] {
            lappend problems "$key missed in this run and is not on the list"
        }
    }
    return $problems
}
