* ac.sp     Open-loop gain with a DC servo
* ----------------------------------------------------------------------

vdd   vdd   0    {vdd}
vss   vss   0    0
iref  ibias vss  {iref}
vp    inp   vss  dc {vcm} ac 0.5
xdut  inp inn out ibias vdd vss opamp
cl    out   vss  5p

* servo, buffered so that it does not load the output at AC
eservo  sense vss  out vss  1
rservo  sense inn  1k
cservo  inn   vn   1e9

* opposite half of the drive, at inn behind the servo capacitor
vn    vn    vss  dc 0 ac 0.5 180

.control
op
let servo_uv = (v(out) - v(inn)) * 1e6
print servo_uv

ac dec 20 0.01 100meg
let gain = db(v(out))
meas ac gain_db find gain at=0.1
let khz = frequency / 1000
meas ac ugb_khz find khz when gain=0
let corner_db = gain_db - 3
meas ac f3db_hz when gain=$&corner_db
.endc
.end
