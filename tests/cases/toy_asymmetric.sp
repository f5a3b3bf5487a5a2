* toy_asymmetric.sp     Two-pole toy op-amp whose output resistance depends on direction
* ----------------------------------------------------------------------

* The first stage is that of toy_opamp.sp: A0 = 1000 with its pole at 100 Hz. The output
* is driven through RUP while the buffer sits over the output and through RDOWN while it
* sits under it, so with the bench's 5 pF load a step up and a step down ring differently.
* The toy is otherwise linear, so swapping RUP and RDOWN swaps the two edges.
.subckt opamp inp inn out ibias vdd vss
gin    vss  a    inp  inn  1e-6
rin    a    vss  1e9
cin    a    vss  1.5915494e-12
ebuf   b    vss  a    vss  1
bout   vss  out  i = v(b, out) > 0 ? v(b, out) / {rup} : v(b, out) / {rdown}
rbias  ibias vss 100k
.ends opamp
