###########################################################################
# report.tcl: static report from the sign-off run's figures
###########################################################################

namespace eval feint::report {
    # Table names of the sign-off reference file and their classes
    variable classes {
        cell_rise       {rise delay}
        cell_fall       {fall delay}
        rise_transition {rise slew}
        fall_transition {fall slew}
    }
}

proc feint::report::read_text {path what} {
    return [feint::read_file $path "report: $what"]
}

# Rows of the reference file as {cell table own kit}, in seconds
proc feint::report::reference_rows {path} {
    variable classes
    set lines [split [string trim [read_text $path "reference file"]] \n]
    if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
        error "report: $path does not start with the reference header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields cell arc type table index own kit
        if {[llength $fields] != 7 || ![string is double -strict $own] || ![string is double -strict $kit]
            || ![dict exists $classes $table]} {
            error "report: $path line $number is not a reference row: $line"
        }
        lappend rows [dict create cell $cell table $table own [expr {$own * 1e-12}] kit [expr {$kit * 1e-12}]]
    }
    if {[llength $rows] == 0} {
        error "report: $path has no rows"
    }
    return $rows
}

proc feint::report::median {values} {
    if {[llength $values] == 0} {
        error "report: median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Median relative error against the kit, in percent, by group
proc feint::report::medians {rows} {
    variable classes
    set groups [dict create]
    foreach row $rows {
        set kit [dict get $row kit]
        if {$kit == 0} {
            error "report: a kit entry of [dict get $row cell] [dict get $row table] is zero"
        }
        set error [expr {100.0 * abs([dict get $row own] - $kit) / abs($kit)}]
        lassign [dict get $classes [dict get $row table]] edge kind
        foreach group [list all "cell [dict get $row cell]" "class $edge $kind" "kind $kind" "edge $edge"] {
            dict lappend groups $group $error
        }
    }
    set found [dict create]
    dict for {group errors} $groups {
        dict set found $group [list [median $errors] [llength $errors]]
    }
    return $found
}

# Gate items of the arcs check, the furthest from their greatest ngspice value first
proc feint::report::arc_items {path count} {
    package require json
    set report [::json::json2dict [read_text $path "sign-off report"]]
    if {![dict exists $report checks arcs items]} {
        error "report: $path has no arcs items"
    }
    set items {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item gate] || ![dict exists $item table_ps]} {
            continue
        }
        set table [dict get $item table_ps]
        set greatest [lindex [dict get $item ngspice_ps] end]
        if {![string is double -strict $table] || ![string is double -strict $greatest]} {
            error "report: arcs item [dict get $item name] has no numeric table or ngspice value"
        }
        set allowed [expr {max(0.05 * abs($greatest), 2.0)}]
        lappend items [list [expr {abs($table - $greatest) / $allowed}] [dict get $item name] \
            [dict get $item status] [dict get $item text]]
    }
    if {[llength $items] == 0} {
        error "report: $path has no gate items in its arcs check"
    }
    return [lrange [lsort -real -decreasing -index 0 $items] 0 [expr {$count - 1}]]
}

proc feint::report::figure {path name} {
    package require json
    set report [::json::json2dict [read_text $path "sign-off report"]]
    if {![dict exists $report figures $name]} {
        error "report: $path has no figure $name"
    }
    return [dict get $report figures $name]
}

###########################################################################
# Report text
###########################################################################

proc feint::report::static_report {corner signoff_dir static_report wall_seconds {origin ""}} {
    if {$origin eq ""} {
        set origin "the CI run of \`make check\` on a clean clone"
    }
    set reference [file join $signoff_dir models reference.$corner.csv]
    set json [file join $signoff_dir report.json]
    set medians [medians [reference_rows $reference]]
    set median [figure $json kit_median_error_${corner}_extracted_pct]
    set verdict [lindex [split [string trim [read_text [file join $signoff_dir .. .. signoff.txt] "sign-off output"]] \n] end]

    set lines [list "# Static Characterisation at $corner" ""]
    lappend lines "This report was generated by bin/report_static from $origin\
        (\`signoff run signoff/feint.toml\`, its report.json and models/reference.$corner.csv).\
        The six cells were characterised on their Magic R and C netlists. The run ended in \"$verdict\"\
        and took $wall_seconds s of wall time." ""
    lappend lines "## 1. Kit Median" ""
    lappend lines [format "The median error of delays and slews against the kit's %s tables is %.2f %% over %d entries, where the specification allows 10 %%.\
        The same median recomputed here from the reference file is %.2f %%." \
        $corner $median [lindex [dict get $medians all] 1] [lindex [dict get $medians all] 0]] ""
    lappend lines "## 2. Median by Cell and Class" "" "The medians below are recomputed from the reference file of the same run." ""
    lappend lines "| Group | Median error | Entries |" "|---|---|---|"
    foreach group [lsort [dict keys $medians]] {
        if {$group eq "all"} {
            continue
        }
        lassign [dict get $medians $group] value count
        lappend lines [format "| %s | %.2f %% | %d |" [join [lrange $group 1 end]] $value $count]
    }
    lappend lines "" "## 3. Arcs Items Nearest Their Bound" ""
    lappend lines "The arcs check of sign-off compares each table with fresh ngspice runs within 5 % or 2 ps. The items below lie furthest from the greatest ngspice value of their side states, measured in allowances of 5 % or 2 ps of that value, and the text is sign-off's own." ""
    lappend lines "| Item | Status | Distance | Sign-off text |" "|---|---|---|---|"
    foreach item [arc_items $json 8] {
        lassign $item distance name status text
        lappend lines [format "| %s | %s | %.2f | %s |" $name $status $distance $text]
    }
    lappend lines "" "## 4. Grids" "" "Each timing group's grid after refinement, from the static report of the same run." "" "\`\`\`"
    lappend lines {*}[split [string trim [read_text $static_report "static report"]] \n] "\`\`\`"
    return [join $lines \n]
}

###########################################################################
# Pulse report
###########################################################################

# Cancellation widths by arc: count, failed points, points that cancel
# below half the ramp, and the excess over δ1∞
proc feint::report::cancel_summary {path} {
    set found [dict create]
    foreach line [split [read_text $path "cancellation report"] \n] {
        if {![regexp {^(\S+:\S+)\s+(high|low)\s+} $line -> arc polarity]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![dict exists $found $arc]} {
            dict set found $arc [dict create points 0 failed 0 under_half 0 excess {}]
        }
        if {[llength $fields] != 8} {
            error "report: $path has a garbled line: $line"
        }
        lassign $fields - - slew load width width_excess first half_ramp
        dict with found $arc {
            incr points
            if {$width eq "failed"} {
                incr failed
            } else {
                foreach value [list $width $width_excess $half_ramp] {
                    if {![string is double -strict $value]} {
                        error "report: $path has a garbled line: $line"
                    }
                }
                lappend excess $width_excess
                if {$width < $half_ramp} {
                    incr under_half
                }
            }
        }
    }
    if {[dict size $found] == 0} {
        error "report: $path has no cancellation widths"
    }
    return $found
}

proc feint::report::pulse_report {corner reports wall_seconds {origin ""}} {
    set compare [split [string trim [read_text [file join $reports compare_$corner.txt] "comparison report"]] \n]
    set summary [cancel_summary [file join $reports cancel_$corner.txt]]
    set sections [dict create]
    set name head
    foreach line $compare {
        if {[regexp {^(Points by set|Grids and cost|Core minutes by step|Slope product|Degradation channel by samples|Curve grid by round|Near points|Unseen points)} $line -> title]} {
            set name $title
        }
        dict lappend sections $name $line
    }
    foreach name {head {Points by set} {Grids and cost} {Core minutes by step} {Slope product} {Degradation channel by samples} {Curve grid by round} {Near points}} {
        if {![dict exists $sections $name]} {
            error "report: [file join $reports compare_$corner.txt] has no section '$name'"
        }
    }
    if {$origin eq ""} {
        set origin "the CI run of \`make check\` on a clean clone"
    }

    set lines [list "# Pulse Channels at $corner" ""]
    lappend lines "This report was generated by bin/report_pulse from $origin, which took $wall_seconds s of wall time.\
        Every figure comes from that run's ngspice decks on the Magic R and C netlists: cancellation widths bisected to\
        0.1 ps at the 5 by 5 template points and both pulse polarities, eight pulses a point for the degradation channel,\
        a long pulse and three short ones for the exp-channel, and 12 unseen points an arc with the review points and the\
        points of the fixed case where fe_compare was given their files. Wc is read between nodes by a monotone cubic along each axis. The\
        refined grids' Wc nodes are bisected to a fifth of the tolerance of their own k, from one run 0.5 % above each\
        bisection's Wc in the bisection's own deck. At half the step two pulses a tenth of its tolerance either side of each node's Wc decide it where\
        the narrower does not cross and the wider does, and the others are bisected again at half the step, then at a\
        quarter and an eighth where two successive runs differ by more than that tenth. Pulse and bisection decks\
        integrate by the method $feint::pulse::method at reltol $feint::pulse::reltol on input ramps of\
        $feint::pulse::ramp_pieces collinear pieces. A node's three onset samples, each curve probe and\
        each near point run at the step of the Wc bisection they are read against. Probes and near points run again at\
        half that step, then at a quarter and an eighth while two successive runs differ by more than a tenth of the\
        allowance." ""
    lappend lines "## 1. Cancellation Widths" "" \
        "The table below gives, per arc, the template points whose bisection failed, those that cancel below half the\
        input ramp (the input never reaches half the supply there, yet the output crosses), and how far the cancellation\
        width lies above the first-edge long-pulse delay δ1∞. An exp-channel with a non-negative pure delay cancels only\
        below δ1∞." "" \
        "| Arc | Points | Failed | Below half ramp | Excess over δ1∞, least | Excess over δ1∞, greatest |" "|---|---|---|---|---|---|"
    dict for {arc entry} $summary {
        set excess [dict get $entry excess]
        if {[llength $excess]} {
            set least [format "%.1f ps" [tcl::mathfunc::min {*}$excess]]
            set greatest [format "%.1f ps" [tcl::mathfunc::max {*}$excess]]
        } else {
            set least -
            set greatest -
        }
        lappend lines "| $arc | [dict get $entry points] | [dict get $entry failed] | [dict get $entry under_half] | $least | $greatest |"
    }
    lappend lines "" "## 2. Both Channels Against ngspice" "" \
        "The table below is the comparison report of the same run, with the worst ratio of error to the bound of 5 % or\
        2 ps per region for the degradation channel (table) and the exp-channel (exp). The edge column compares the\
        first- and second-edge delays of each template point's widest sample with the arc's own static tables, and the\
        liberty column with the Liberty group, which holds the slowest side state. The residual is the greatest\
        |-δ↑(-δ↓(T)) - T| of the degradation channel at the template points; it measures how far the cell is from an\
        involution and is not a gate. The first table judges an arc's own unseen points, its review points and the points\
        of the fixed case together, and the second gives the count and worst ratios of each set apart." "" \
        "\`\`\`" {*}[dict get $sections head] {*}[dict get $sections {Points by set}] "\`\`\`"
    lappend lines "" "## 3. Refined Grids and Cost" "" \
        "The table below gives each arc's refined grids, the worst ratio of its near region on the 5 by 5 template and on\
        the refined grids at the same unseen points, and the transients and core time of its pulse method. The cells\
        whose breakpoint reached the limit are listed in refine_tt.txt of the same run. The second table splits the core\
        time of each arc by the step of the method that ran its decks." "" \
        "\`\`\`" {*}[dict get $sections {Grids and cost}] {*}[dict get $sections {Core minutes by step}] "\`\`\`"
    lappend lines "" "## 4. Involution and Sample Count" "" \
        "The slope product is (s1 - 1)(s2 - 1) of the two polarities' output-width slopes between the cancellation width\
        and 1.1 times it, 1 for an involution channel. The second table refits the degradation channel from 3, 5 or all 8\
        of each point's samples (the same runs) and gives its worst ratio near, middle and long." "" \
        "\`\`\`" {*}[dict get $sections {Slope product}] {*}[dict get $sections {Degradation channel by samples}] "\`\`\`" "" \
        "The third table predicts the same unseen points from the curve grid of each round of refinement, from the\
        template to the last, with the same runs and Wc grids, and so gives what each round's breakpoints bought." "" \
        "\`\`\`" {*}[dict get $sections {Curve grid by round}] "\`\`\`"
    lappend lines "" "## 5. Near Points" "" \
        "Each near point gives the onset steepness k of Wo = k sqrt(Wi - Wc), the error of the interpolated cancellation\
        width against the one bisected at the point, by the monotone cubic that the model reads and bilinearly at the\
        same nodes, and the share of the point's error that the cubic's Wc error explains." "" \
        "\`\`\`" {*}[dict get $sections {Near points}] "\`\`\`"
    return [join $lines \n]
}
