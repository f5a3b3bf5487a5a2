* toy_common_mode.sp     Toy op-amp with a set common-mode gain
* ----------------------------------------------------------------------

* differential gain 1000, common-mode gain ACM, one pole at 100 Hz
.subckt opamp inp inn out ibias vdd vss
gin    vss   a    inp  inn  1e-6
gcp    vss   a    inp  vss  {acm / 2e9}
gcn    vss   a    inn  vss  {acm / 2e9}
rin    a     vss  1e9
cin    a     vss  1.5915494e-12
ebuf   out   vss  a    vss  1
rbias  ibias vss  100k
.ends opamp
