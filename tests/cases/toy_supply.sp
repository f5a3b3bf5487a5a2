* toy_supply.sp     Toy op-amp with a resistive supply coupling
* ----------------------------------------------------------------------

* gain 1000 with a pole at 100 Hz, 1 kOhm out, 1 MOhm from vdd to out
.subckt opamp inp inn out ibias vdd vss
gin    vss   a    inp  inn  1e-6
rin    a     vss  1e9
cin    a     vss  1.5915494e-12
ebuf   b     vss  a    vss  1
rout   b     out  1k
rsup   vdd   out  1meg
rbias  ibias vss  100k
.ends opamp
