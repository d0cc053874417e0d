###########################################################################
# first_release.tcl: the first release session on every arc
###########################################################################

fe_load_kit -pdk sky130A -corner tt -netlist extracted
fe_read_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__or2_2 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__buf_8}
fe_write_liberty

# Committed sample, held to this library by sign-off
fe_write_liberty -cells {inv_1 nor2_1} -out build/lib/tt/sample/feint_tt_sample.lib

# Pulse method on every arc
fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty
fe_bisect_cancel
fe_sample -points 9
fe_fit -channel table
fe_refine_template
fe_sample -points 4
fe_fit -channel exp
fe_compare -spice -unseen 12 -review tests/cases/review_20261221.txt -case tests/cases/case_r37.txt -histogram
fe_predict -table degradation -out tables/
