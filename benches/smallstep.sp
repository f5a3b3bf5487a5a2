* smallstep.sp     Small step in unity feedback, 10 mV up and down
* ----------------------------------------------------------------------

* Each edge has a window of 20 time constants of the lowest allowed UGB, the ugb row's
* 100 kHz: 20 / (2 pi 100 kHz) = 31.8 us, taken as 32 us. The step rises at 2 us and falls
* at 34 us, and the run ends at 66 us. A 10 mV step keeps the input pair in its linear range.
vdd   vdd   0    {vdd}
vss   vss   0    0
iref  ibias vss  {iref}
vp    inp   vss  pulse({vcm - 5m} {vcm + 5m} 2u 10n 10n 32u 1)
xdut  inp out out ibias vdd vss opamp
cl    out   vss  5p

.control
tran 50n 66u

* ----------------------------------------------------------------------
* Levels before each edge, and the nominal step
* ----------------------------------------------------------------------

* The input source is ideal, so its swing is the nominal 10 mV. Each edge is read against
* the level before it plus or minus that swing, not against the end of its own window,
* which still moves while the output rings.
meas tran before_up_v   avg v(out) from=1.5u to=2u
meas tran before_down_v avg v(out) from=33.5u to=34u
let step_v = vecmax(v(inp)) - vecmin(v(inp))
let band_v = 0.01 * step_v
let target_up_v   = before_up_v + step_v
let target_down_v = before_down_v - step_v

* ----------------------------------------------------------------------
* Overshoot of each edge
* ----------------------------------------------------------------------

meas tran peak_v max v(out) from=2u  to=34u
meas tran dip_v  min v(out) from=34u to=66u
let overshoot_up_pct   = (peak_v - target_up_v) / step_v * 100
let overshoot_down_pct = (target_down_v - dip_v) / step_v * 100

* ----------------------------------------------------------------------
* Settling into 1% of the nominal step
* ----------------------------------------------------------------------

* A measure that finds no crossing keeps the zero set here, and the guard below then holds.
let settled_up_s = 0
let settled_down_s = 0
let miss_up   = abs(v(out) - target_up_v)
let miss_down = abs(v(out) - target_down_v)
meas tran settled_up_s   when miss_up=$&band_v   cross=last from=2u  to=34u
meas tran settled_down_s when miss_down=$&band_v cross=last from=34u to=66u
meas tran tail_up_v      max miss_up   from=31u to=34u
meas tran tail_down_v    max miss_down from=63u to=66u
let settle_up_us   = (settled_up_s - 2e-6) * 1e6
let settle_down_us = (settled_down_s - 34e-6) * 1e6
print overshoot_up_pct
print overshoot_down_pct

* An edge that is outside the band in the last 3 us of its window did not settle. Then
* no settling or worse-edge figure is printed, the row's figure is missing, and the run is void.
if tail_up_v < band_v
  if tail_down_v < band_v
    print settle_up_us
    print settle_down_us
    * worse edge of each figure; an edge that never passes its nominal level overshoots by 0
    let settle_small_us = settle_up_us
    if settle_down_us > settle_up_us
      let settle_small_us = settle_down_us
    end
    let overshoot_small_pct = 0
    if overshoot_up_pct > overshoot_small_pct
      let overshoot_small_pct = overshoot_up_pct
    end
    if overshoot_down_pct > overshoot_small_pct
      let overshoot_small_pct = overshoot_down_pct
    end
    print settle_small_us
    print overshoot_small_pct
  end
end
.endc
.end
