# ----------------------------------------------------------------------
# opamp_sg13g2_small_driver.toml     Trial SG13G2 sizing with a small driver
# ----------------------------------------------------------------------
# Kept to record the driver sizing that was weighed and dropped: 1 uA in
# stage 2 and a driver of a few um2 of gate, which keeps A1 but not the
# phase margin.

kit      = "sg13g2"
cell     = "opamp"
form     = "nmos-input"
vcm      = 0.535          # V, input common mode of every bench
iref_ua  = 1.0           # drawn out of ibias into vss

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
# l and finger in um, id_na the drain current at tt. A composite's upper
# device gives the ratio of the lower device's IC to its own and takes the
# lower device's current. MN3, MN4, MP3 and MP4 take the size of their twins.
# vds and vsb (V, magnitudes) are where the IC tables are read at tt: the
# operating point of the tt bench at VCM. A mirror's output is read at its
# diode's VDS. The lower devices of the composites (MN1, MP1, MP7) sit under
# 0.1 V and are read at half the supply, and MN11 and its mirrors at 0.2 V,
# the lowest swept VDS, because MN11 sits at 0.14 V.
#
# The form is the complement of the SKY130 one. The sg13_lv_nmos keeps an
# intrinsic gain of 30 to 70 where sg13_lv_pmos keeps 500 to 3000, so the
# composite load and the stage-2 driver are PMOS here. The driver's gate
# area is kept to a few um2, because the gate current of a large driver
# loads n1 and took A1 from about 50 dB to 35 dB.

[device.MP6]
role    = "reference diode"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 1000
vds     = 0.302
vsb     = 0


[device.MP10]
role    = "follower source"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 8000
vds     = 0.302
vsb     = 0


[device.MP11]
role    = "NMOS reference leg"
l       = 0.5
finger  = 1.0
ic      = 0.145
id_na   = 500
vds     = 0.302
vsb     = 0


[device.MN11]
role    = "NMOS reference diode"
l       = 8
finger  = 2.0
ic      = 0.143
id_na   = 500
vds     = 0.2
vsb     = 0


[device.MN5]
role    = "tail, a series stack of unit fingers"
l       = 8
finger  = 2.0
ic      = 0.143
id_na   = 17
vds     = 0.2
vsb     = 0


[device.MN7]
role    = "stage-2 load, sets R2"
l       = 8
finger  = 2.0
ic      = 0.143
id_na   = 1000
vds     = 0.2
vsb     = 0


[device.MN1]
role    = "input composite, lower"
l       = 4
finger  = 2.0
ic      = 0.02
id_na   = 8.5
vds     = 0.6
vsb     = 0.391


[device.MN2]
role    = "input composite, upper"
l       = 1
finger  = 2.0
lower   = "MN1"
ratio   = 20
vds     = 0.404
vsb     = 0.453


[device.MP1]
role    = "load composite, lower"
l       = 4
finger  = 0.3
ic      = 1.0
id_na   = 8.5
vds     = 0.6
vsb     = 0


[device.MP2]
role    = "load composite, upper"
l       = 2
finger  = 1.0
lower   = "MP1"
ratio   = 10
vds     = 0.286
vsb     = 0.057


[device.MP7]
role    = "stage-2 driver, lower"
l       = 0.5
finger  = 1.0
ic      = 1.0
id_na   = 1000
vds     = 0.6
vsb     = 0


[device.MP8]
role    = "stage-2 driver, upper"
l       = 0.5
finger  = 1.0
lower   = "MP7"
ratio   = 5
vds     = 0.892
vsb     = 0.063


[device.MP9]
role    = "source follower"
l       = 0.5
finger  = 2.0
ic      = 0.1
id_na   = 8000
vds     = 0.535
vsb     = 0
