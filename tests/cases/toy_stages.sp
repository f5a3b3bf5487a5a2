* toy_stages.sp     Three behavioural stages with a known n2 pole
* A1 = 1000 with its pole at 100 Hz, A2 = 100 with R2 = 100k and C2 = 1.59 pF,
* so the n2 pole is at 1 MHz, and a unity buffer drives out.
.subckt opamp inp inn out ibias vdd vss
g1     vss  n1   inp  inn  1e-6
r1     n1   vss  1e9
c1     n1   vss  1.5915494e-12
g2     vss  n2   n1   vss  1e-3
r2     n2   vss  100k
c2     n2   vss  1.5915494e-12
e3     out  vss  n2   vss  1
rbias  ibias vss 100k
.ends opamp
