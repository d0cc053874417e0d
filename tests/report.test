###########################################################################
# report.test: medians and items of the static report
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set reference [file join $cases_dir report_reference.csv]
set signoff_json [file join $cases_dir report_signoff.json]

test report-medians-hand {medians by cell and class match a hand calculation} -body {
    # Errors: 10 % and 5 % and 20 % for cell_x, 20 % and 0 % for cell_y
    set medians [feint::report::medians [feint::report::reference_rows $reference]]
    lmap group {all "cell cell_x" "cell cell_y" "class rise delay" "kind slew"} {
        lassign [dict get $medians $group] value count
        list [format %.6g $value] $count
    }
} -result {{10 5} {10 3} {10 2} {15 2} {10 2}}

test report-median-even-odd {the median of an even count is the mean of the middle two} -body {
    list [feint::report::median {3 1 2}] [feint::report::median {4 1 3 2}]
} -result {2 2.5}

test report-garbled-row {a row with a garbled number fails and names its line} -body {
    feint::report::reference_rows [file join $cases_dir report_garbled.csv]
} -returnCodes error -match glob -result {report: *report_garbled.csv line 3 is not a reference row*}

test report-missing-reference {a missing reference file fails} -body {
    feint::report::reference_rows [file join $cases_dir no_such_reference.csv]
} -returnCodes error -match glob -result {report: reference file * is missing}

test report-wrong-header {a file without the reference header fails} -body {
    feint::report::reference_rows [file join $cases_dir report_signoff.json]
} -returnCodes error -match glob -result {report: * does not start with the reference header}

test report-arc-items-order {items come furthest from their greatest ngspice value first} -body {
    # Distances: 1 ps / 5 ps, 1.5 ps / 2 ps, 4 ps / 5 ps
    lmap item [feint::report::arc_items $signoff_json 3] {lindex $item 1}
} -result {cell_x/tt/slew/A-Y/rise cell_x/tt/delay/A-Y/fall cell_x/tt/delay/A-Y/rise}

test report-arc-items-count {the count limits the items} -body {
    llength [feint::report::arc_items $signoff_json 1]
} -result 1

test report-figure-missing {a missing figure fails} -body {
    feint::report::figure $signoff_json kit_median_error_ss_extracted_pct
} -returnCodes error -match glob -result {report: * has no figure kit_median_error_ss_extracted_pct}

test report-cancel-summary {excess over the first-edge delay by arc, failed and under-half-ramp points counted} -body {
    set summary [feint::report::cancel_summary [file join $cases_dir report_cancel.txt]]
    list [dict get $summary inv_1:A->Y points] [dict get $summary inv_1:A->Y failed] \
        [dict get $summary inv_1:A->Y excess] [dict get $summary inv_1:A->Y under_half] \
        [dict get $summary xor2_1:A->X\[!B\] excess] [dict get $summary xor2_1:A->X\[!B\] under_half]
} -result {3 1 {5.00 10.00} 0 -20.00 1}

test report-cancel-summary-half-ramp {excess is read from its own column of the report that fe_bisect_cancel writes now} -body {
    # Written by feint::idm::cancel_report for inv_1 with delay_fall 25 ps and
    # delay_rise 40 ps: excess 30 - 25, 50 - 40 and 130 - 40 ps; the failed
    # point has none. The last column is half the ramp, not an excess.
    set summary [feint::report::cancel_summary [file join $cases_dir report_cancel_half_ramp.txt]]
    list [dict get $summary inv_1:A->Y points] [dict get $summary inv_1:A->Y excess]
} -result {4 {5.00 10.00 90.00}}

test report-cancel-garbled {a garbled excess fails} -body {
    feint::report::cancel_summary [file join $cases_dir report_cancel_garbled.txt]
} -returnCodes error -match glob -result {report: * has a garbled line: *}

# A reports folder with the compare case and the cancellation case, one left out if asked
proc pulse_reports {{without ""}} {
    set folder [scratch_dir reports]
    set lines [split [feint::read_file [file join $::cases_dir report_compare.txt] case] \n]
    if {$without ne ""} {
        # the section runs from its title to the next empty line
        set first [lsearch -glob $lines "$without*"]
        set last [lsearch -start $first -exact $lines ""]
        set lines [lreplace $lines $first $last]
    }
    feint::write_file [file join $folder compare_tt.txt] $lines
    file copy [file join $::cases_dir report_cancel.txt] [file join $folder cancel_tt.txt]
    return $folder
}

test report-pulse-cost-steps {the pulse report carries the core minutes by step in its section 3} -body {
    set text [feint::report::pulse_report tt [pulse_reports] 100 "a test"]
    set section [lindex [regexp -inline {## 3\. Refined Grids and Cost.*?## 4\.} $text] 0]
    list [string match "*Core minutes by step*" $section] [string match "*inv_1:A->Y                   1.0      0.5      1.5*" $section]
} -result {1 1}

test report-pulse-cost-steps-missing {a comparison report without the core minutes by step fails} -body {
    feint::report::pulse_report tt [pulse_reports "Core minutes by step"] 100 "a test"
} -returnCodes error -match glob -result {report: * has no section 'Core minutes by step'}

test report-pulse-curve-rounds {the pulse report carries the curve grid by round in its section 4} -body {
    set text [feint::report::pulse_report tt [pulse_reports] 100 "a test"]
    set section [lindex [regexp -inline {## 4\. Involution and Sample Count.*?## 5\.} $text] 0]
    string match "*5x5: 1.20 0.60 0.10  6x5: 0.50 0.20 0.10*" $section
} -result 1

test report-pulse-curve-rounds-missing {a comparison report without the curve grid by round fails} -body {
    feint::report::pulse_report tt [pulse_reports "Curve grid by round"] 100 "a test"
} -returnCodes error -match glob -result {report: * has no section 'Curve grid by round'}

test report-pulse-sets {the pulse report carries each set's worst ratios in its section 2} -body {
    set text [feint::report::pulse_report tt [pulse_reports] 100 "a test"]
    set section [lindex [regexp -inline {## 2\. Both Channels Against ngspice.*?## 3\.} $text] 0]
    string match "*inv_1:A->Y                 12    0.40    0.40    0.20    0.10       24    0.50    0.50    0.10    0.05*" $section
} -result 1

test report-pulse-sets-missing {a comparison report without the points by set fails} -body {
    feint::report::pulse_report tt [pulse_reports "Points by set"] 100 "a test"
} -returnCodes error -match glob -result {report: * has no section 'Points by set'}

test report-cancel-missing {a missing cancellation report fails} -body {
    feint::report::cancel_summary [file join $cases_dir no_cancel.txt]
} -returnCodes error -match glob -result {report: cancellation report * is missing}

test step-tables-by-arc {the comparison report's steps give each arc's core minutes, transients and decks in their own columns, a step without decks as zero, for two arcs with unequal costs in either order} -body {
    set compared [dict create \
        a:A->Y {cost {stages {template {seconds 120.0 transients 40 decks 2} {Wc nodes} {seconds 30.0 transients 300 decks 5}}}} \
        b:B->Y {cost {stages {template {seconds 60.0 transients 20 decks 1} {limit cells} {seconds 12.0 transients 50 decks 2} \
            other {seconds 6.0 transients 2 decks 1}}}}]
    set found {}
    foreach ids {{a:A->Y b:B->Y} {b:B->Y a:A->Y}} {
        set lines [feint::idm::step_tables [lmap id $ids {dict create id $id}] $compared]
        lappend found [lmap id $ids {
            lmap line $lines {expr {[string match "$id *" $line] ? [lrange $line 1 end] : [continue]}}
        }]
    }
    set found
} -result {{{{2.0 0.0 0.0 0.0 0.5 0.0 0.0 0.0 0.0 0.0} {40 0 0 0 300 0 0 0 0 0} {2 0 0 0 5 0 0 0 0 0}} {{1.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.2 0.1} {20 0 0 0 0 0 0 0 50 2} {1 0 0 0 0 0 0 0 2 1}}} {{{1.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.2 0.1} {20 0 0 0 0 0 0 0 50 2} {1 0 0 0 0 0 0 0 2 1}} {{2.0 0.0 0.0 0.0 0.5 0.0 0.0 0.0 0.0 0.0} {40 0 0 0 300 0 0 0 0 0} {2 0 0 0 5 0 0 0 0 0}}}}

cleanupTests
