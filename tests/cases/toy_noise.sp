* toy_noise.sp     Toy op-amp whose only noise is one resistor
* ----------------------------------------------------------------------

* Two stages of unity gain, the first with a pole at 1 kHz. The 100 kOhm load of the second
* stage is the only noisy part, so its 4kTR is referred to the input through the first stage.
.subckt opamp inp inn out ibias vdd vss
gin    vss   a    inp  inn  1e-6
rin    a     vss  1meg     noisy=0
cin    a     vss  1.5915494e-10
gmid   vss   b    a    vss  1e-5
rmid   b     vss  100k
ebuf   out   vss  b    vss  1
rbias  ibias vss  100k     noisy=0
.ends opamp
