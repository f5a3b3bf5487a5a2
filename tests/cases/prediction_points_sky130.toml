# ----------------------------------------------------------------------
# prediction_points_sky130.toml     Bias points of the SKY130 prediction test
# ----------------------------------------------------------------------
# Three unequal points: weak, moderate and strong inversion at tt, each with
# its own device, length, finger width, VDS and VSB from the swept values.
# vgs is in V (a magnitude) and is the same at every corner; it was read from
# the tt table at IC 0.03, 1 and 20, so the IC differs at ss_cold and ff_hot.
# The wide point is the 10 um finger at the driver's length, read at IC 3.
# vds and vsb are low (0.2 V), half or supply of the corner's own supply, or V.

[[point]]
label    = "weak"
device   = "sky130_fd_pr__nfet_01v8"
l        = 16
finger   = 1.0
fingers  = 4
vds      = "half"
vsb      = 0.9
vgs      = 0.614

[[point]]
label    = "moderate"
device   = "sky130_fd_pr__pfet_01v8"
l        = 2
finger   = 2.0
fingers  = 3
vds      = "low"
vsb      = 0
vgs      = 1.048

[[point]]
label    = "strong"
device   = "sky130_fd_pr__pfet_01v8"
l        = 0.5
finger   = 0.42
fingers  = 2
vds      = "supply"
vsb      = 0
vgs      = 1.383

[[point]]
label    = "wide"
device   = "sky130_fd_pr__nfet_01v8"
l        = 0.15
finger   = 10.0
fingers  = 2
vds      = "half"
vsb      = 0.2
vgs      = 0.773
