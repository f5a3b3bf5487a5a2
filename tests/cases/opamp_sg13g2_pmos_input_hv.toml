# ----------------------------------------------------------------------
# opamp_sg13g2_pmos_input_hv.toml     SKY130 form on thick-oxide devices
# ----------------------------------------------------------------------
# The SKY130 form sized as the thick-oxide design is: hv devices on n1 with
# the same ICs, lengths and ratios. Kept to record the form weighed against
# it. vds and vsb are a first guess at half the supply, not the operating point.

kit      = "sg13g2"
cell     = "opamp"
vcm      = 0.30          # V, input common mode of every bench
iref_ua  = 1.0           # drawn out of ibias into vss

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
# l and finger in um, id_na the drain current at tt. A composite's upper
# device gives the ratio of the lower device's IC to its own and takes the
# lower device's current. MP3, MP4, MN3 and MN4 take the size of their twins.
# vds and vsb (V, magnitudes) are where the IC tables are read at tt: the
# operating point of the tt bench at VCM. A mirror's output (MP5, MP7, MP8,
# MN10) is read at its diode's VDS, so that its finger count sets the current
# ratio and not the drain voltage it happens to sit at. MN1 and MN7, the lower devices of
# the NMOS composites, sit at about 0.1 V, under the lowest swept VDS of
# 0.2 V, and are read at half the supply, where the forward current that
# sets their IC is the same.

[device.MP6]
role    = "reference diode"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 1000
vds     = 0.6
vsb     = 0

[device.MP5]
role    = "tail, a series stack of unit fingers"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 17
vds     = 0.6
vsb     = 0

[device.MP7]
role    = "stage-2 load, sets R2"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 4000
vds     = 0.6
vsb     = 0

[device.MP8]
role    = "NMOS reference leg"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 500
vds     = 0.6
vsb     = 0

[device.MP1]
device  = "sg13_hv_pmos"
role    = "input composite, lower"
l       = 4
finger  = 2.0
ic      = 0.03
id_na   = 8.5
vds     = 0.6
vsb     = 0

[device.MP2]
device  = "sg13_hv_pmos"
role    = "input composite, upper"
l       = 2
finger  = 2.0
lower   = "MP1"
ratio   = 10
vds     = 0.6
vsb     = 0

[device.MN1]
device  = "sg13_hv_nmos"
role    = "load composite, lower"
l       = 4
finger  = 2.0
ic      = 0.03
id_na   = 8.5
vds     = 0.6
vsb     = 0

[device.MN2]
device  = "sg13_hv_nmos"
role    = "load composite, upper"
l       = 2
finger  = 2.0
lower   = "MN1"
ratio   = 5
vds     = 0.6
vsb     = 0

[device.MN7]
device  = "sg13_hv_nmos"
role    = "stage-2 driver, lower"
l       = 0.5
finger  = 1.0
ic      = 0.3
id_na   = 4000
vds     = 0.6
vsb     = 0

[device.MN8]
device  = "sg13_hv_nmos"
role    = "stage-2 driver, upper"
l       = 0.45
finger  = 1.0
lower   = "MN7"
ratio   = 3
vds     = 0.6
vsb     = 0

[device.MN9]
role    = "source follower"
l       = 1
finger  = 2.0
ic      = 0.27
id_na   = 8000
vds     = 0.6
vsb     = 0

[device.MN10]
role    = "follower sink"
l       = 1
finger  = 2.0
ic      = 0.39
id_na   = 8000
vds     = 0.6
vsb     = 0

[device.MN11]
role    = "follower sink diode"
l       = 1
finger  = 2.0
ic      = 0.39
id_na   = 500
vds     = 0.6
vsb     = 0