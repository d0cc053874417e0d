* uses_unknown.spice: a cell of a device that no library file defines
.subckt cell_two a y vgnd vnb
X0 y a vgnd vnb nokit_fet_01v8 w=0.65 l=0.15
.ends
