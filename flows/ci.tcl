###########################################################################
# ci.tcl: CI's fixed sample of the first release session
###########################################################################

fe_load_kit -pdk sky130A -corner tt -netlist extracted
fe_read_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__or2_2 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__buf_8}

# Library of all six cells, because the kit median is a figure of the corner
fe_write_liberty
fe_write_liberty -cells {inv_1 nor2_1} -out build/lib/tt/sample/feint_tt_sample.lib

# Pulse method on the arcs that the specification's example commands name
set pulse_arcs {nor2_1:A->Y or2_2:A->X}
fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty
fe_bisect_cancel -arc $pulse_arcs
fe_sample -arc $pulse_arcs -points 9
fe_fit -arc $pulse_arcs -channel table
fe_refine_template -arc $pulse_arcs
fe_sample -arc $pulse_arcs -points 4
fe_fit -arc $pulse_arcs -channel exp
fe_compare -arc $pulse_arcs -spice -unseen 12 -review tests/cases/review_20261221.txt -case tests/cases/case_r37.txt -histogram
fe_predict -arc $pulse_arcs -table degradation -out tables/
