###########################################################################
# feint.tcl: package entry, session state and file loading
###########################################################################

package require Tcl 8.6

namespace eval feint {
    variable library_dir [file dirname [file normalize [info script]]]
    variable root        [file dirname [file dirname $library_dir]]

    # Session state
    variable kit    {}
    variable cells  {}
    variable build  [file join [pwd] build]
}

foreach feint_file {
    args.tcl
    kit.tcl
    logic.tcl
    cells.tcl
    extract.tcl
    table.tcl
    runner.tcl
    static.tcl
    pulse.tcl
    liberty.tcl
    idm.tcl
    template.tcl
    cancel.tcl
    sample.tcl
    degradation.tcl
    refine.tcl
    wc_grid.tcl
    curve_grid.tcl
    fit.tcl
    compare.tcl
    predict.tcl
    pending.tcl
    report.tcl
} {
    set feint_path [file join $feint::library_dir $feint_file]
    if {![file exists $feint_path]} {
        error "feint: library file $feint_file is missing from $feint::library_dir"
    }
    source $feint_path
}
unset -nocomplain feint_file feint_path

package provide feint 0.1
