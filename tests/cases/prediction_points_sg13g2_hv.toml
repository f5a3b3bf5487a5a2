# ----------------------------------------------------------------------
# prediction_points_sg13g2_hv.toml     Thick-oxide points of the SG13G2 prediction test
# ----------------------------------------------------------------------
# Three unequal points on sg13_hv_nmos and sg13_hv_pmos: weak, moderate and
# strong inversion at tt, each with its own length, finger width, VDS and VSB,
# every one a swept value. vgs is in V (a magnitude) and the same at every
# corner; it was read from the tt table at IC 0.09, 1 and 15. Body bias is
# swept at half the supply only, so the strong point at VDS 0.2 V and VSB
# 0.15 V also takes the body shift from there. The wide point is the 10 um
# finger of sg13_hv_pmos at the driver's length, read at IC 3.
# vds and vsb are low (0.2 V), half or supply of the corner's own supply, or V.

[[point]]
label    = "weak"
device   = "sg13_hv_nmos"
l        = 1
finger   = 1.0
fingers  = 3
vds      = "half"
vsb      = 0.3
vgs      = 0.607

[[point]]
label    = "moderate"
device   = "sg13_hv_pmos"
l        = 0.5
finger   = 2.0
fingers  = 2
vds      = "supply"
vsb      = 0
vgs      = 0.619

[[point]]
label    = "strong"
device   = "sg13_hv_nmos"
l        = 2
finger   = 0.3
fingers  = 4
vds      = "low"
vsb      = 0.15
vgs      = 0.849

[[point]]
label    = "wide"
device   = "sg13_hv_pmos"
l        = 0.4
finger   = 10.0
fingers  = 2
vds      = "half"
vsb      = 0.15
vgs      = 0.730
