* cmrr.sp     Common-mode rejection with a buffered DC servo
* ----------------------------------------------------------------------

vdd   vdd   0    {vdd}
vss   vss   0    0
iref  ibias vss  {iref}
xdut  inp inn out ibias vdd vss opamp
cl    out   vss  5p

* drive, differential first and common mode on the second run
.param diff=1 common=0
vp    inp   vss  dc {vcm} ac {common + diff / 2}
vn    vn    vss  dc 0     ac {common - diff / 2}

* servo, buffered as in the ac bench
eservo  sense vss  out vss  1
rservo  sense inn  1k
cservo  inn   vn   1e9

.control
ac dec 10 0.1 10
alterparam diff=0
alterparam common=1
reset
ac dec 10 0.1 10

let diff_db   = db(ac1.v(out))
let common_db = db(ac2.v(out))
let rejection = diff_db - common_db
meas ac adm_db  find diff_db   at=1
meas ac acm_db  find common_db at=1
meas ac cmrr_db find rejection at=1
.endc
.end
