FEINT bisection @WHERE@
*****************************************************************************
* bisect.sp: narrowest input pulse that crosses the output
*****************************************************************************
.param vdd=@VDD@ slew=10p load=1f wbase=100p wdelta=0 rest=0 start=@START@
* $ substitution writes six significant digits, too few for a width of a
* nanosecond to a hundredth of a picosecond, so the width is the bracket's
* low end as listed plus a small offset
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
set rests     = ( @RESTS@ )
set senses    = ( @SENSES@ )
set lows      = ( @LOWS@ )
set highs     = ( @HIGHS@ )
* Remainders of the ends below their six printed digits
set low_rests = ( @LOW_RESTS@ )
set high_rests = ( @HIGH_RESTS@ )
set settles   = ( @SETTLES@ )
set max_steps = ( @MAX_STEPS@ )
set resolutions = ( @RESOLUTIONS@ )
set reltols   = ( @RELTOLS@ )
* Fraction above the held width of a point's own-k pulse, 0 for none
set owns      = ( @OWNS@ )

* Limits
let step_limit = @STEP_LIMIT@

* A vector first made while a tran plot is current goes with that plot at
* destroy all, so loop vectors are made here in the const plot.
let point = 1
let index = 0
let transients = 0
let serial = 0
let sense = 0
let ramp = 0
let lo = 0
let hi = 0
let width = 0
let stop = 0
let extreme = 0
let crosses = 0
let low_crosses = 0
let high_crosses = 0
let held = 0
let count = 0
let trial = 0
let going = 1
let g_lo = 0
let g_hi = 0
let g_w = 0
let side = 0
let span = 0
let estimate = 0
let last_estimate = 0
let change = 0
let settled = 0
let toward = 0
let moved = 0
let overshoot = 0
let margin = 0
let resolution = 0
let offset = 0
let own = 0
let own_run = 0

* Lists index from 1 and $ substitution writes six significant digits.
* Inside let, > is an output redirection, so comparisons use gt and lt.
while point le @COUNT@
  let index = point - 1
  let sense = $senses[$&point]
  let ramp = $slews[$&point] * @RAMP_PER_SLEW@
  let lo = $lows[$&point] + $low_rests[$&point]
  let hi = $highs[$&point] + $high_rests[$&point]
  let resolution = $resolutions[$&point]
  let low_crosses = 0
  let high_crosses = 0
  let count = 0
  let trial = 0
  let going = 1
  let side = 0
  alterparam slew=$slews[$&point]
  alterparam load=$loads[$&point]
  alterparam rest=$rests[$&point]
  alterparam wbase=$lows[$&point]

  * Trial 0 runs the low end, trial 1 the high end, then Illinois steps
  while going
    if trial eq 0
      let width = lo
    else
      if trial eq 1
        let width = hi
      else
        * Illinois estimate
        let span = hi - lo
        let estimate = lo - g_lo * span / (g_hi - g_lo)
        let change = abs(estimate - last_estimate)
        let last_estimate = estimate
        let settled = (side ne 0) & (change le 0.1 * span)

        * Regula falsi closes in from the end that moved last while the other
        * stays put. A settled estimate, one that moved by a tenth of the span
        * or less, is overshot towards the end that stayed by that move and at
        * least half a resolution. One within a resolution of the moved end is
        * tried 0.99 resolutions from it instead, which ends the search if it
        * crosses over. A whole resolution can round to just above one.
        if settled
          let toward = -side
          let moved = lo
          if side gt 0
            let moved = hi
          end
          if (toward * (estimate - moved)) le resolution
            let width = moved + toward * 0.99 * resolution
          else
            let overshoot = change
            if overshoot lt resolution / 2
              let overshoot = resolution / 2
            end
            let width = estimate + toward * overshoot
            let margin = resolution / 2
            if margin gt span / 4
              let margin = span / 4
            end
            if width lt lo + margin
              let width = lo + margin
            end
            if width gt hi - margin
              let width = hi - margin
            end
          end
        else
          * Unsettled, a tenth of the span inside while wide, halving when narrow
          let width = (lo + hi) / 2
          if span gt 8 * resolution
            let width = estimate
            if width lt lo + 0.1 * span
              let width = lo + 0.1 * span
            end
            if width gt hi - 0.1 * span
              let width = hi - 0.1 * span
            end
          end
        end
      end
    end
    * A window that ends between steps once stopped a fine-step run with
    * "timestep too small", so it ends on a whole step past the settling
    let stop = @START@ + width + ramp + $settles[$&point]
    let stop = (floor(stop / $max_steps[$&point]) + 2) * $max_steps[$&point]
    let offset = width - $lows[$&point]
    alterparam wdelta=$&offset
    reset
    option klu method=@METHOD@ reltol=$reltols[$&point]
    tran $max_steps[$&point] $&stop 0 $max_steps[$&point]
    let serial = serial + 1
    let transients = transients + 1

    * Output extreme against half the supply, in the direction of the output pulse
    if sense gt 0
      meas tran ex_$&serial max v(@OUTPUT@)
    else
      meas tran ex_$&serial min v(@OUTPUT@)
    end
    let extreme = ex_$&serial
    let g_w = sense * (extreme - @HALF@)
    let crosses = g_w gt 0
    destroy all

    * An end kept twice has its distance halved, the Illinois rule
    if trial eq 0
      let low_crosses = crosses
      let g_lo = g_w
    else
      if trial eq 1
        let high_crosses = crosses
        let g_hi = g_w
      else
        if crosses
          let hi = width
          let g_hi = g_w
          if side gt 0
            let g_lo = g_lo / 2
          end
          let side = 1
        else
          let lo = width
          let g_lo = g_w
          if side lt 0
            let g_hi = g_hi / 2
          end
          let side = -1
        end
        let count = count + 1
      end
    end
    let trial = trial + 1
    let held = (low_crosses eq 0) & (high_crosses eq 1)
    let going = (trial lt 2) | (held & ((hi - lo) gt resolution) & (count lt step_limit))
  end

  * Own k: one pulse the point's fraction above the held width, at the
  * same step, in the window of a pulse deck, both edges and the settling
  let own = $owns[$&point]
  let own_run = (own gt 0) & held & ((hi - lo) le resolution)
  if own_run
    let width = (1 + own) * (lo + hi) / 2
    let stop = @START@ + 2 * ramp + width + $settles[$&point]
    let stop = (floor(stop / $max_steps[$&point]) + 2) * $max_steps[$&point]
    let offset = width - $lows[$&point]
    alterparam wdelta=$&offset
    reset
    option klu method=@METHOD@ reltol=$reltols[$&point]
    tran $max_steps[$&point] $&stop 0 $max_steps[$&point]
    let transients = transients + 1
    meas tran wa_$&index when v(@OUTPUT@)=@HALF@ cross=1
    meas tran wb_$&index when v(@OUTPUT@)=@HALF@ cross=2
    meas tran wc_$&index when v(@OUTPUT@)=@HALF@ cross=3
    destroy all
  end

  * Results
  let or_$&index = own_run
  let bl_$&index = lo
  let bh_$&index = hi
  let ok_$&index = held
  let lx_$&index = low_crosses
  let hx_$&index = high_crosses
  let n_$&index = count
  print bl_$&index
  print bh_$&index
  print ok_$&index
  print lx_$&index
  print hx_$&index
  print n_$&index
  print or_$&index
  let point = point + 1
end
print transients
quit
.endc
.end
