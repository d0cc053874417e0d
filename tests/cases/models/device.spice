* device.spice: a transistor subcircuit over a binned model from another file
.subckt test_fet d g s b w=1 l=0.15
mtest_fet d g s b
+ test_fet_model w = {w} l = {l}
.ends test_fet
.subckt test_fet_unused d g s b
xinner d g s b other_diode
.ends
