FEINT static sweep @CELL@ @ARC@
*****************************************************************************
* static.sp: delay, transition and supply charge of one arc
*****************************************************************************
@MODELS@
.include "@NETLIST@"
.temp @TEMP@

.param vdd=@VDD@ slew=10p load=1f start=2p from=0 to=@VDD@
.param ramp={slew*@RAMP_PER_SLEW@}

* Supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb  vpb  0 {vdd}
vvnb  vnb  0 0

* Side inputs
@SIDES@

* Input edge from a settled state, run once rising and once falling, so that
* no edge sees inner nodes still moving from the one before. The ramp is
* written in collinear pieces, so that ngspice places a time point at every
* corner.
vin @PIN@ 0 pwl(0 {from} @RAMP@)

xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

.control
set num_threads=1
@POINTS@
quit
.endc
.end
