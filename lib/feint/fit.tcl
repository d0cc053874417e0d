###########################################################################
# fit.tcl: fe_fit and the exp-channel reference
###########################################################################

feint::define_cmd_args "fe_fit" {[-arc name] -channel table|exp}

proc fe_fit {args} {
    feint::parse_key_args fe_fit args keys {-arc -channel} flags {}
    feint::check_argc_eq0 fe_fit $args
    set channel [expr {[dict exists $keys -channel] ? [dict get $keys -channel] : ""}]
    if {$channel ni {table exp}} {
        error "fe_fit: -channel is table (the degradation channel) or exp (the exp-channel reference), not '$channel'"
    }
    set arcs [feint::idm::arcs_of $keys]
    set failed 0
    if {$channel eq "table"} {
        set kit [feint::kit::require fe_fit]
        foreach arc $arcs {
            lassign [feint::idm::fit_table_arc $arc] found count
            dict set feint::idm::channels [dict get $arc id] $found
            feint::idm::write_channels $arc [feint::idm::channel_path $kit $arc]
            incr failed $count
        }
    } else {
        package require expfit
        foreach arc $arcs {
            incr failed [feint::idm::fit_arc $arc]
        }
    }
    feint::progress "fit: [llength $arcs] arcs, $failed template points without a $channel channel"
    return $failed
}

proc feint::idm::channel_path {kit arc} {
    return [file join $feint::build channels [dict get $kit corner] [file_name [dict get $arc id]].txt]
}

# Fit Tp and Vth at every template point with the long-pulse delays fixed
proc feint::idm::fit_arc {arc} {
    variable fits
    variable polarities
    set id [dict get $arc id]
    set failed 0
    foreach pair [template_points [dict get $arc cell]] {
        lassign $pair slew load
        set values [static_at $arc $slew $load]
        set up [dict get $values delay_rise]
        set down [dict get $values delay_fall]
        set key [format "%.6e,%.6e" $slew $load]
        if {[catch {
            set points {}
            foreach polarity $polarities {
                set first [first_edge $arc $polarity]
                lappend points [list $first [cancel_width $arc $slew $load $polarity] 0.0]
                foreach result [samples_of $id 4 [point_key $slew $load $polarity]] {
                    if {[dict get $result kind] eq "short"} {
                        lappend points [list $first [dict get $result width_in] [dict get $result width_out]]
                    }
                }
            }
            expfit::fit $up $down $points
        } fitted]} {
            dict set fits $id $key [dict create status failed reason $fitted d_up $up d_down $down]
            incr failed
            continue
        }
        dict set fits $id $key [dict merge $fitted [dict create status ok d_up $up d_down $down \
            tp_ratio [expr {[dict get $fitted tp] / min($up, $down)}]]]
    }
    return $failed
}

###########################################################################
# Prediction
###########################################################################

# Tp/δ∞ and Vth between template points; δ∞ from the static tables. Only the
# four template points about the point are read, so a point without a channel
# removes the predictions of its own intervals and no others.
proc feint::idm::channel_at {arc slew load} {
    variable fits
    variable templates
    set id [dict get $arc id]
    set template [dict get $templates [dict get $arc cell]]
    set slews [dict get $template slews]
    set loads [dict get $template loads]
    set slew_at [segment $slews $slew]
    set load_at [segment $loads $load]
    set corner_slews [lrange $slews $slew_at [expr {$slew_at + 1}]]
    set corner_loads [lrange $loads $load_at [expr {$load_at + 1}]]
    set tables [dict create]
    foreach name {tp_ratio vth} {
        set rows {}
        foreach s $corner_slews {
            set row {}
            foreach l $corner_loads {
                set key [format "%.6e,%.6e" $s $l]
                if {![dict exists $fits $id $key]} {
                    error "$id has no fit at $key; run fe_fit first"
                }
                set fit [dict get $fits $id $key]
                if {[dict get $fit status] ne "ok"} {
                    error "$id has no channel at template point $key: [dict get $fit reason]"
                }
                lappend row [dict get $fit $name]
            }
            lappend rows $row
        }
        dict set tables $name [dict create index_1 $corner_slews index_2 $corner_loads values $rows]
    }
    set values [static_at $arc $slew $load]
    set up [dict get $values delay_rise]
    set down [dict get $values delay_fall]
    if {$up <= 0 || $down <= 0} {
        error "$id at slew [format %.4g [expr {$slew*1e12}]] ps, load [format %.4g [expr {$load*1e15}]] fF:\
            a long-pulse delay of [format %.4g [expr {min($up,$down)*1e12}]] ps, which the exp-channel cannot represent"
    }
    set ratio [feint::table::interpolate [dict get $tables tp_ratio] $slew $load]
    set vth [feint::table::interpolate [dict get $tables vth] $slew $load]
    set ratio [expr {min(max($ratio, 0.0), 0.999999)}]
    set vth [expr {min(max($vth, 1e-6), 1 - 1e-6)}]
    return [dict create d_up $up d_down $down tp [expr {$ratio * min($up, $down)}] vth $vth]
}

proc feint::idm::exp_width {arc channel polarity width} {
    set first [first_edge $arc $polarity]
    set output [expfit::width $first $width [dict get $channel d_up] [dict get $channel d_down] \
        [dict get $channel tp] [dict get $channel vth]]
    return [expr {max(0.0, $output)}]
}
