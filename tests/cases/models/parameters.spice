* parameters.spice: parameters of the made-up corner, no devices
.param
+ width_scale = 1.0
+ length_scale = 1.0
