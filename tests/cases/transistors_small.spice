* transistors_small.spice     Known transistor count for the instance counter
* Written for tests/test_pools.py. It holds six transistors: M1 and M2 (M2 continued on
* the next line), XMN1 and XMP1 of SKY130 with the model in either case, and xmn2_1 and
* XMP2 of SG13G2 (XMP2 with its parameters on a continuation line). The call of the
* subcircuit half, the commented-out XMN3, the resistor, the capacitor and the lines of
* the control block count for nothing.
.model nmos_toy nmos level=1

.subckt half a b vss
M1 a b vss vss nmos_toy w=1u l=1u
R1 a vss 1k
.ends half

.subckt cell inp out vdd vss
M2 out inp vss
+ vss nmos_toy w=2u l=1u
XMN1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP1 out inp vdd vdd SKY130_FD_PR__PFET_01V8 w=2 l=0.15 $ upper device
xmn2_1 out inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 out inp vdd vdd sg13_hv_pmos
+ w=1u l=0.4u ng=1
Xhalf out inp vss half
* XMN3 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 out vss 1p
.ends cell

.control
meas tran peak_v max v(out) from=2u to=34u
.endc
