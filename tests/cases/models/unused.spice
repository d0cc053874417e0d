* unused.spice: devices that no test netlist uses
.subckt other_diode a k
d1 a k other_diode_model
.ends
.model other_diode_model d is=1e-15
