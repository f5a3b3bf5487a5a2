# ----------------------------------------------------------------------
# offgrid_points_sky130.toml     Bias points between the swept values
# ----------------------------------------------------------------------
# Devices of the SKY130 op-amp near their tt operating point at VCM, where L,
# VDS and VSB lie between the swept values and the tables blend neighbours.
# vds, vsb and vgs are magnitudes in V and are the same at every corner.
# MN2, MP2 and MN8 run at IC under 0.001 in the op-amp, below the tables'
# floor, so their VGS here is raised until ss_cold too lies above it.
# The last three points sit at a VSB between the grid values (0, 0.2, 0.45
# and 0.9 V), two of them on the kit's minimum finger of 0.42 um, with vgs
# read from the tt table at IC 0.3.

[[point]]
label    = "MP1"
device   = "sky130_fd_pr__pfet_01v8"
l        = 5
finger   = 2.0
fingers  = 4
vds      = 0.233
vsb      = 0.525
vgs      = 0.975

[[point]]
label    = "MP2"
device   = "sky130_fd_pr__pfet_01v8"
l        = 0.5
finger   = 2.0
fingers  = 10
vds      = 0.62
vsb      = 0.758
vgs      = 1.0

[[point]]
label    = "MN2"
device   = "sky130_fd_pr__nfet_01v8"
l        = 1
finger   = 2.0
fingers  = 10
vds      = 0.317
vsb      = 0.10
vgs      = 0.5

[[point]]
label    = "MN8"
device   = "sky130_fd_pr__nfet_01v8"
l        = 0.15
finger   = 2.0
fingers  = 10
vds      = 0.84
vsb      = 0.128
vgs      = 0.55

[[point]]
label    = "MN9"
device   = "sky130_fd_pr__nfet_01v8"
l        = 0.5
finger   = 2.0
fingers  = 10
vds      = 1.5
vsb      = 0.3
vgs      = 0.8

[[point]]
label    = "MN10"
device   = "sky130_fd_pr__nfet_01v8"
l        = 1
finger   = 2.0
fingers  = 4
vds      = 0.3
vsb      = 0
vgs      = 0.62

[[point]]
label    = "nfet_min"
device   = "sky130_fd_pr__nfet_01v8"
l        = 1
finger   = 0.42
fingers  = 3
vds      = 0.6
vsb      = 0.3
vgs      = 0.633

[[point]]
label    = "pfet_min"
device   = "sky130_fd_pr__pfet_01v8"
l        = 4
finger   = 0.42
fingers  = 2
vds      = 0.5
vsb      = 0.65
vgs      = 1.021

[[point]]
label    = "nfet_mid"
device   = "sky130_fd_pr__nfet_01v8"
l        = 2
finger   = 1.0
fingers  = 2
vds      = 0.9
vsb      = 0.1
vgs      = 0.580
