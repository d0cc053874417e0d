* uses_fet.spice: a cell of one made-up transistor
.subckt cell_one a y vgnd vnb
X0 y a vgnd vnb test_fet w=0.65 l=0.15
R0 y a 100
.ends
