* noise.sp     Input-referred noise density in unity feedback
* ----------------------------------------------------------------------

vdd   vdd   0    {vdd}
vss   vss   0    0
iref  ibias vss  {iref}
vp    inp   vss  dc {vcm} ac 1
xdut  inp out out ibias vdd vss opamp
cl    out   vss  5p

.control
* Unity feedback adds no noisy part, and the amplifier's noise and the gain from vp see the same
* closed loop, so their ratio is the input noise at every frequency without the servo's 1e9 F.
noise v(out) vp dec 1 10 1k

* density at 10 Hz and 1 kHz, in the plot before the integrated noise
setplot previous
let vn_10_nv = inoise_spectrum[0] * 1e9
let vn_1k_nv = inoise_spectrum[2] * 1e9
print vn_10_nv
print vn_1k_nv
.endc
.end
