*****************************************************************************
* ramp_rc_cell.spice: RC subcircuit with the ports of a one-input cell
*****************************************************************************
.subckt ramp_rc_cell A VGND VNB VPB VPWR Y
rcell a y 10k
ccell y vgnd 1f
.ends
