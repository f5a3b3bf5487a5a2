* psrr.sp     Positive-supply rejection in unity feedback
* ----------------------------------------------------------------------

* drive, input first and supply on the second run
.param drive=1 ripple=0
vdd   vdd   0    dc {vdd} ac {ripple}
vss   vss   0    0
iref  ibias vss  {iref}
vp    inp   vss  dc {vcm} ac {drive}
xdut  inp out out ibias vdd vss opamp
cl    out   vss  5p

.control
ac dec 10 1 10k
alterparam drive=0
alterparam ripple=1
reset
ac dec 10 1 10k

let input_db  = db(ac1.v(out))
let supply_db = db(ac2.v(out))
let rejection = input_db - supply_db
meas ac psrr_100_db find rejection at=100
.endc
.end
