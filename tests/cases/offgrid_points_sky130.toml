# ----------------------------------------------------------------------
# offgrid_points_sky130.toml     Bias points between the swept values
# ----------------------------------------------------------------------
# Devices of the SKY130 op-amp near their tt operating point at VCM, where L,
# VDS and VSB lie between the swept values and the tables blend neighbours.
# vds, vsb and vgs are magnitudes in V and are the same at every corner.
# MN2, MP2 and MN8 run at IC under 0.001 in the op-amp, below the tables'
# floor, so their VGS here is raised until ss_cold too lies above it.

[[point]]
label    = "MP1"
polarity = "p"
l        = 5
finger   = 2.0
fingers  = 4
vds      = 0.233
vsb      = 0.525
vgs      = 0.975

[[point]]
label    = "MP2"
polarity = "p"
l        = 0.5
finger   = 2.0
fingers  = 10
vds      = 0.62
vsb      = 0.758
vgs      = 1.0

[[point]]
label    = "MN2"
polarity = "n"
l        = 1
finger   = 2.0
fingers  = 10
vds      = 0.317
vsb      = 0.10
vgs      = 0.5

[[point]]
label    = "MN8"
polarity = "n"
l        = 0.15
finger   = 2.0
fingers  = 10
vds      = 0.84
vsb      = 0.128
vgs      = 0.55

[[point]]
label    = "MN9"
polarity = "n"
l        = 0.5
finger   = 2.0
fingers  = 10
vds      = 1.5
vsb      = 0.3
vgs      = 0.8

[[point]]
label    = "MN10"
polarity = "n"
l        = 1
finger   = 2.0
fingers  = 4
vds      = 0.3
vsb      = 0
vgs      = 0.62
