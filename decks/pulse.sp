FEINT pulse @WHERE@
*****************************************************************************
* pulse.sp: output of one input pulse a point
*****************************************************************************
.param vdd=@VDD@ slew=10p load=1f wbase=100p wdelta=0 rest=0 start=@START@
* $ substitution writes six significant digits, too few for a width of ten
* nanoseconds to a hundredth of a picosecond, so the width is its six-digit
* part plus the remainder
.param width={wbase+wdelta}
.param ramp={slew*@RAMP_PER_SLEW@} swing={vdd-2*rest}

@CIRCUIT@

* Input pulse
* Two ramps in series over the rest level keep each PWL strictly increasing.
* A pulse narrower than its ramp turns back before the rail, and one narrower
* than half its ramp never reaches half the supply. Each ramp is written in
* collinear pieces, so that ngspice places a time point at every corner.
vrest  pulse_rest  0           {rest}
vfront pulse_front pulse_rest  pwl(0 0 @FRONT@)
vback  @PIN@       pulse_front pwl(0 0 @BACK@)

.control
set num_threads=1
* Widths are resolved below what the default six digits print
set numdgt=15

* Points
set slews     = ( @SLEWS@ )
set loads     = ( @LOADS@ )
set wbases    = ( @WBASES@ )
set wdeltas   = ( @WDELTAS@ )
set rests     = ( @RESTS@ )
set senses    = ( @SENSES@ )
set stops     = ( @STOPS@ )
set max_steps = ( @MAX_STEPS@ )

* A vector first made while a tran plot is current goes with that plot at
* destroy all, so loop vectors are made here in the const plot.
let point = 1
let index = 0
let transients = 0
let crossings = 0

* Lists index from 1 and $ substitution writes six significant digits.
while point le @COUNT@
  let index = point - 1
  alterparam slew=$slews[$&point]
  alterparam load=$loads[$&point]
  alterparam wbase=$wbases[$&point]
  alterparam wdelta=$wdeltas[$&point]
  alterparam rest=$rests[$&point]
  reset
  option klu method=@METHOD@ reltol=@RELTOL@

  * A failed crossing measure leaves its mark of -1
  let oa_$&index = -1
  let ob_$&index = -1
  let oc_$&index = -1

  tran $max_steps[$&point] $stops[$&point] 0 $max_steps[$&point]
  let transients = transients + 1
  meas tran ia_$&index when v(@PIN@)=@HALF@ cross=1
  meas tran ib_$&index when v(@PIN@)=@HALF@ cross=2
  if $senses[$&point] gt 0
    meas tran pk_$&index max v(@OUTPUT@)
  else
    meas tran pk_$&index min v(@OUTPUT@)
  end
  meas tran oa_$&index when v(@OUTPUT@)=@HALF@ cross=1
  meas tran ob_$&index when v(@OUTPUT@)=@HALF@ cross=2
  meas tran oc_$&index when v(@OUTPUT@)=@HALF@ cross=3

  * Output still away at the end of the window
  let crossings = (oa_$&index ge 0) + (ob_$&index ge 0) + (oc_$&index ge 0)
  if crossings eq 1
    * echo drops commas, so the line has none
    echo error: output crossed once and the window ended first at point $&index slew $slews[$&point] load $loads[$&point] width $wbases[$&point] plus $wdeltas[$&point]
  end

  destroy all
  let point = point + 1
end
print transients
quit
.endc
.end
