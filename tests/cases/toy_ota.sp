* toy_ota.sp     One-stage toy op-amp with a supply-scaled tail
* ----------------------------------------------------------------------

* The output current is GM times the input, limited to KTAIL times the supply, and each side
* fades within 10 mV of its rail. With SELFSTART=0 the pull-up also needs the output above
* 10 mV, as a self-biased stage does, so the output can rest at vss with no current.
.subckt opamp inp inn out ibias vdd vss
bup    vdd   out  i = min({ktail} * v(vdd, vss), max(0, {gm} * v(inp, inn)))
+                   * min(1, max(0, v(vdd, out) / 0.01))
+                   * ({selfstart} + (1 - {selfstart}) * min(1, max(0, v(out, vss) / 0.01)))
bdown  out   vss  i = min({ktail} * v(vdd, vss), max(0, {-gm} * v(inp, inn)))
+                   * min(1, max(0, v(out, vss) / 0.01))
rleak  out   vss  1e9
rbias  ibias vss  100k
.ends opamp
