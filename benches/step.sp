* step.sp     Step response and power-up in unity feedback
* ----------------------------------------------------------------------

* supply, steady for the step and ramped over 10 us on the second run
.param ramped=0 half=50m
vdd   vdd   0    pwl(0 {vdd * (1 - ramped)} 1u {vdd * (1 - ramped)} 11u {vdd})
vss   vss   0    0
iref  ibias vss  {iref}
vp    inp   vss  pulse({vcm - half} {vcm + half} 1u 1n 1n 20u 40u)
xdut  inp out out ibias vdd vss opamp
cl    out   vss  5p

.control
tran 10n 41u

* ----------------------------------------------------------------------
* Step, up at 1 us and down at 21 us
* ----------------------------------------------------------------------

meas tran low_v  avg v(out) from=0.5u to=1u
meas tran high_v avg v(out) from=19u  to=21u
meas tran back_v avg v(out) from=39u  to=41u
let step_in = vecmax(v(inp)) - vecmin(v(inp))
let rise_v  = high_v - low_v
let fall_v  = high_v - back_v
let band_v  = 0.01 * step_in

* An output that misses the input step by more than 10% sits at a rail or is unstable, so the edges
* are not measured and the step figures stay missing.
let follows = (abs(rise_v - step_in) lt 0.1 * step_in) * (abs(fall_v - step_in) lt 0.1 * step_in)
if follows > 0
  let rise20 = low_v  + 0.2 * rise_v
  let rise80 = low_v  + 0.8 * rise_v
  let fall20 = high_v - 0.2 * fall_v
  let fall80 = high_v - 0.8 * fall_v
  meas tran rise20_s when v(out)=$&rise20 rise=1 from=1u  to=21u
  meas tran rise80_s when v(out)=$&rise80 rise=1 from=1u  to=21u
  meas tran fall20_s when v(out)=$&fall20 fall=1 from=21u to=41u
  meas tran fall80_s when v(out)=$&fall80 fall=1 from=21u to=41u

  let rise_miss = abs(v(out) - high_v)
  let fall_miss = abs(v(out) - back_v)
  meas tran rise_settled_s when rise_miss=$&band_v cross=last from=1u  to=21u
  meas tran fall_settled_s when fall_miss=$&band_v cross=last from=21u to=41u

  meas tran peak_v max v(out) from=1u  to=21u
  meas tran dip_v  min v(out) from=21u to=41u

  let slew_rise_vus = 0.6 * rise_v / (rise80_s - rise20_s) / 1e6
  let slew_fall_vus = 0.6 * fall_v / (fall80_s - fall20_s) / 1e6
  let settle_rise_us = (rise_settled_s - 1e-6) * 1e6
  let settle_fall_us = (fall_settled_s - 21e-6) * 1e6
  let overshoot_rise_pct = (peak_v - high_v) / rise_v * 100
  let overshoot_fall_pct = (back_v - dip_v) / fall_v * 100

  * worse edge of each figure
  let slew_vus = slew_rise_vus
  if slew_fall_vus < slew_rise_vus
    let slew_vus = slew_fall_vus
  end
  let settle_us = settle_rise_us
  if settle_fall_us > settle_rise_us
    let settle_us = settle_fall_us
  end
  let overshoot_pct = overshoot_rise_pct
  if overshoot_fall_pct > overshoot_rise_pct
    let overshoot_pct = overshoot_fall_pct
  end

  * A last crossing inside the window that sets the final level means the output never settled.
  if rise_settled_s < 19e-6
    if fall_settled_s < 39e-6
      print slew_rise_vus
      print slew_fall_vus
      print slew_vus
      print settle_us
      print overshoot_pct
    end
  end
end

* ----------------------------------------------------------------------
* Power-up, supply ramped from 1 us to 11 us, 200 us run
* ----------------------------------------------------------------------

alterparam ramped=1
alterparam half=0
reset
tran 50n 200u

* The band is 1% of VCM, and vp holds VCM on this run.
let startup_miss = abs(v(out) - v(inp)) / v(inp)
let startup_s = 0
meas tran startup_s when startup_miss=0.01 fall=last
meas tran end_miss max startup_miss from=190u to=200u

* A failed measure keeps the zero set above, so an output that never enters the band prints nothing.
if startup_s > 0
  if end_miss < 0.01
    let startup_us = (startup_s - 1e-6) * 1e6
    print startup_us
  end
end
.endc
.end
