###########################################################################
# loader.test: package entry and its list of files
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Copy of the library in a scratch folder, without the files of LEFT_OUT
# and with the files of GARBLED cut short, loaded in an interpreter of its own
proc load_copy {name {left_out {}} {garbled {}}} {
    set folder [file join [scratch_dir $name] feint]
    file mkdir $folder
    foreach path [glob -directory [file join $::repo_root lib feint] *.tcl] {
        set file [file tail $path]
        if {$file ni $left_out} {
            file copy $path [file join $folder $file]
        }
    }
    foreach file $garbled {
        set channel [open [file join $folder $file] a]
        puts $channel "proc feint::broken \{"
        close $channel
    }
    set child [interp create]
    try {
        set code [catch {$child eval [list source [file join $folder feint.tcl]]} message]
        if {!$code} {
            set message [$child eval {llength [info commands fe_refine_template]}]
        }
    } finally {
        interp delete $child
    }
    return [list $code [string map [list $folder FOLDER] $message]]
}

test loader-whole-copy {a copy with every listed file loads and defines the commands} -body {
    load_copy whole
} -result {0 1}

test loader-missing-file {a listed file that is missing fails and names the file} -body {
    load_copy missing wc_grid.tcl
} -result {1 {feint: library file wc_grid.tcl is missing from FOLDER}}

test loader-missing-last-file {the last listed file missing fails as well} -body {
    load_copy missing_last report.tcl
} -result {1 {feint: library file report.tcl is missing from FOLDER}}

test loader-garbled-file {a listed file cut short in a brace fails} -body {
    lindex [load_copy garbled {} curve_grid.tcl] 0
} -result 1

cleanupTests
