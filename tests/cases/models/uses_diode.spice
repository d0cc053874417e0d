* uses_diode.spice: a cell with a diode, whose model is not looked up
.subckt cell_three a vgnd
D0 vgnd a some_diode_model area=1
.ends
