###########################################################################
# models.test: device model include generated from the kit's section
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

fe_load_kit -pdk sky130A -corner tt
set kit $feint::kit
set models_dir [file join $cases_dir models]
set made_up [dict replace $kit models [file join $models_dir library.spice] section typical]

proc includes {lines} {
    set found {}
    foreach line [split $lines \n] {
        if {[regexp {^\.include "(.*)"$} $line -> path]} {
            lappend found [file tail $path]
        }
    }
    return $found
}

###########################################################################
# Selection
###########################################################################

test models-keeps-definers-and-parameters {the include holds the parameter lines, the files without devices and the definers in section order} -body {
    set lines [feint::kit::model_lines $made_up [list [file join $models_dir uses_fet.spice]]]
    list [includes $lines] [regexp -all -line {^\.param switch_[ab]=[01]$} $lines]
} -result {{parameters.spice device.spice base.spice} 2}

test models-binned-model-found-through-subcircuit {a subcircuit's binned model pulls in the file that defines it} -body {
    set lines [feint::kit::model_lines $made_up [list [file join $models_dir uses_fet.spice]]]
    expr {"base.spice" in [includes $lines] && "unused.spice" ni [includes $lines]}
} -result 1

test models-undefined-device {a device that no file of the section defines fails and names it} -body {
    feint::kit::model_lines $made_up [list [file join $models_dir uses_unknown.spice]]
} -returnCodes error -match glob -result {device models: no file of section typical of *library.spice defines nokit_fet_01v8}

test models-opaque-instance {a netlist instance whose model cannot be looked up fails} -body {
    feint::kit::model_lines $made_up [list [file join $models_dir uses_diode.spice]]
} -returnCodes error -match glob -result {device models: *uses_diode.spice has instances whose models are not looked up: d0}

test models-no-section {a corner with no section in the library fails} -body {
    feint::kit::model_lines [dict replace $made_up section nokit] [list [file join $models_dir uses_fet.spice]]
} -returnCodes error -match glob -result {device models: *library.spice has no section 'nokit'}

test models-stray-line {a section line that is neither a parameter nor an include fails} -body {
    feint::kit::model_lines [dict replace $made_up section stray] [list [file join $models_dir uses_fet.spice]]
} -returnCodes error -match glob -result {*section stray of *library.spice has a line that is neither .param nor .include: .option scale=1.0u}

test models-missing-include {an included file that is missing fails and names it} -body {
    feint::kit::model_lines [dict replace $made_up section missing] [list [file join $models_dir uses_fet.spice]]
} -returnCodes error -match glob -result {device models: *absent.spice is missing}

test models-missing-netlist {a netlist that is missing fails} -body {
    feint::kit::model_lines $made_up [list [file join $models_dir nokit_cell.spice]]
} -returnCodes error -match glob -result {*nokit_cell.spice*}

test models-kit-fet-files {the kit's tt section gives the FET file and the files of parameters only} -body {
    set netlist [file join $models_dir uses_fet.spice]
    set cell [file join [scratch_dir models_kit] cell.spice]
    set channel [open $cell w]
    puts $channel ".subckt cell_kit a y vgnd vpwr vnb vpb\nX0 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends"
    close $channel
    includes [feint::kit::model_lines $kit [list $cell]]
} -result {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice}

###########################################################################
# Same measures as the whole section
###########################################################################

# One static deck of each cell, once with the generated include and once
# with the whole corner section, compared measure by measure as printed
set build [scratch_dir models]
set saved_build $feint::build
set feint::build $build
feint::runner::configure -build $build

set arcs {
    sky130_fd_sc_hd__inv_1  {id inv_1:A->Y  pin A output Y sense negative_unate side {}}
    sky130_fd_sc_hd__nor2_1 {id nor2_1:A->Y pin A output Y sense negative_unate side {B 0}}
    sky130_fd_sc_hd__or2_2  {id or2_2:A->X  pin A output X sense positive_unate side {B 0}}
    sky130_fd_sc_hd__xor2_1 {id xor2_1:A->X[B] pin A output X sense negative_unate side {B 1}}
    sky130_fd_sc_hd__maj3_1 {id maj3_1:A->X[B&!C] pin A output X sense positive_unate side {B 1 C 0}}
    sky130_fd_sc_hd__buf_8  {id buf_8:A->X  pin A output X sense positive_unate side {}}
}
set corners {slews {1e-11 1.5e-9} loads {5e-16 1.8e-13}
    delay {0 {0 2e-11 1 1e-9} 1 {0 2e-10 1 1.2e-9}}
    transition {0 {0 1e-11 1 1.5e-9} 1 {0 3e-10 1 1.6e-9}}}
set feint::cells [dict create]
set decks {}
dict for {cell arc} $arcs {
    set netlist [feint::extract::netlist $cell [file join $build extracted]]
    dict set feint::cells $cell [dict create name $cell ports [feint::kit::spice_ports $kit $cell] netlist $netlist]
    set deck [feint::static::deck $kit $cell $arc [list [feint::static::point $kit $corners 1e-10 1e-14]]]
    set block [feint::kit::model_lines $kit [list $netlist]]
    set whole [string map [list $block ".lib \"[dict get $kit models]\" [dict get $kit section]"] $deck]
    if {$whole eq $deck} {
        error "models.test: the generated include is not in the static deck of $cell"
    }
    lappend decks [dict create label "$cell [dict get $arc id] include" deck $deck needs [feint::static::measure_names 0]] \
        [dict create label "$cell [dict get $arc id] section" deck $whole needs [feint::static::measure_names 0]]
}
set results [feint::runner::run $decks]

test models-same-measures-six-cells {every measure of a deck of each cell prints the same with the include as with the whole section} -body {
    set differing {}
    set compared 0
    foreach {cell arc} $arcs {light whole} $results {
        foreach name [feint::static::measure_names 0] {
            incr compared
            if {[dict get $light $name] ne [dict get $whole $name]} {
                lappend differing "$cell $name [dict get $light $name] [dict get $whole $name]"
            }
        }
    }
    list $compared $differing
} -result {84 {}}

set feint::build $saved_build
feint::runner::configure -build $saved_build
cleanupTests
