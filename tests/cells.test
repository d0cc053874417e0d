###########################################################################
# cells.test: cell records, arc names and netlists
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

fe_load_kit -pdk sky130A -corner tt -netlist plain
set saved_build $feint::build
set feint::build [scratch_dir cells]

test cells-before-kit {fe_read_cells without a kit fails} -body {
    set kit $feint::kit
    set feint::kit {}
    set code [catch {fe_read_cells {inv_1}} message]
    set feint::kit $kit
    list $code $message
} -result {1 {fe_read_cells: no kit loaded; run fe_load_kit first}}

test cells-xor-arc-names {xor2_1 gets two arcs a pin, named by side state} -body {
    fe_read_cells {sky130_fd_sc_hd__xor2_1}
    join [lmap arc [dict get $feint::cells sky130_fd_sc_hd__xor2_1 arcs] {dict get $arc id}]
} -result {xor2_1:A->X[!B] xor2_1:A->X[B] xor2_1:B->X[!A] xor2_1:B->X[A]}

test cells-record {nor2_1 has its pins, kit port order, area and index range} -body {
    fe_read_cells {nor2_1}
    set record [dict get $feint::cells sky130_fd_sc_hd__nor2_1]
    list [dict get $record inputs] [dict get $record outputs] [dict get $record ports] \
        [format %.4f [dict get $record area]] [lmap value [dict get $record slew_range] {format %.3e $value}]
} -result {{A B} Y {A B VGND VNB VPB VPWR Y} 3.7536 {1.000e-11 1.500e-09}}

test cells-plain-netlist {a plain netlist is the kit's subcircuit written alone} -body {
    fe_read_cells {inv_1}
    set channel [open [dict get $feint::cells sky130_fd_sc_hd__inv_1 netlist]]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y$} $text] \
        [regexp -all -line {^X} $text] [string match *.ends* $text] \
        [string match */plain/netlists/* [dict get $feint::cells sky130_fd_sc_hd__inv_1 netlist]]
} -result {1 2 1 1}

test cells-unknown-cell {a cell the kit does not have fails} -body {
    fe_read_cells {nokit_cell_1}
} -returnCodes error -match glob -result {fe_read_cells: sky130_fd_sc_hd__nokit_cell_1 is not in *}

test cells-find-arcs {arcs are found by name prefix and an unknown name fails} -body {
    fe_read_cells {xor2_1}
    list [join [lmap arc [feint::cells::find_arcs xor2_1:B] {dict get $arc id}]] \
        [catch {feint::cells::find_arcs nor2_1:A->Y} message] $message
} -result {{xor2_1:B->X[!A] xor2_1:B->X[A]} 1 {no arc matches 'nor2_1:A->Y'}}

test cells-find-arcs-side-state {a name with its side state in brackets finds that arc alone, not the other side state} -body {
    fe_read_cells {xor2_1}
    list [join [lmap arc [feint::cells::find_arcs {xor2_1:A->X[!B]}] {dict get $arc id}]] \
        [join [lmap arc [feint::cells::find_arcs {xor2_1:A->X[B]}] {dict get $arc id}]] \
        [join [lmap arc [feint::cells::find_arcs {xor2_1:A->X[}] {dict get $arc id}]]
} -result {{xor2_1:A->X[!B]} {xor2_1:A->X[B]} {xor2_1:A->X[!B] xor2_1:A->X[B]}}

set feint::build $saved_build
cleanupTests
