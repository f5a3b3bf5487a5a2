# ----------------------------------------------------------------------
# prediction_points_sg13g2.toml     Bias points of the SG13G2 prediction test
# ----------------------------------------------------------------------
# Three unequal points: weak, moderate and strong inversion at tt, each with
# its own device, length, finger width, VDS and VSB from the swept values.
# vgs is in V (a magnitude) and is the same at every corner; it was read from
# the tt table at IC 0.08, 1 and 15, so the IC differs at ss_cold and ff_hot.
# The strong point sits at VDS 0.2 V, in the linear region.
# vds and vsb are low (0.2 V), half or supply of the corner's own supply, or V.

[[point]]
label    = "weak"
device   = "sg13_lv_pmos"
l        = 8
finger   = 2.0
fingers  = 3
vds      = "half"
vsb      = 0.6
vgs      = 0.355

[[point]]
label    = "moderate"
device   = "sg13_lv_nmos"
l        = 0.5
finger   = 1.0
fingers  = 4
vds      = "supply"
vsb      = 0
vgs      = 0.272

[[point]]
label    = "strong"
device   = "sg13_lv_nmos"
l        = 4
finger   = 0.3
fingers  = 2
vds      = "low"
vsb      = 0
vgs      = 0.413
