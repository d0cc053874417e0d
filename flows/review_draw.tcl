###########################################################################
# review_draw.tcl: review points of every arc as a fixed case
###########################################################################

fe_load_kit -pdk sky130A -corner tt -netlist extracted
fe_read_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__or2_2 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__buf_8}
fe_write_liberty

# Template channels, which place the drawn widths
fe_define_template pulse5x5 -slew_from_liberty -load_from_liberty
fe_bisect_cancel
fe_sample -points 9
fe_fit -channel table

# Review draw, seed and count of the review
fe_draw_review -seed 20261221 -count 24 -out tests/cases/review_20261221.txt \
    -generator "bin/feint flows/review_draw.tcl: fe_draw_review -seed 20261221 -count 24 on every arc after fe_fit -channel table on the 5 by 5 template"
