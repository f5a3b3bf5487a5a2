# ----------------------------------------------------------------------
# offgrid_points_sg13g2.toml     SG13G2 bias points between the swept values
# ----------------------------------------------------------------------
# Thin- and thick-oxide devices at a VSB between the grid values (0, 0.15,
# 0.3 and 0.6 V), most of them on the kit's minimum finger of 0.3 um, with
# L and VDS off the grid where the label says mid. vgs was read from the tt
# table at IC 0.3. vds, vsb and vgs are magnitudes in V, the same at every corner.

[[point]]
label    = "lvn_min"
device   = "sg13_lv_nmos"
l        = 1
finger   = 0.3
fingers  = 2
vds      = 0.5
vsb      = 0.2
vgs      = 0.232

[[point]]
label    = "lvp_min"
device   = "sg13_lv_pmos"
l        = 2
finger   = 0.3
fingers  = 3
vds      = 0.4
vsb      = 0.45
vgs      = 0.378

[[point]]
label    = "hvn_mid"
device   = "sg13_hv_nmos"
l        = 1.5
finger   = 1.0
fingers  = 4
vds      = 0.45
vsb      = 0.1
vgs      = 0.582

[[point]]
label    = "hvp_min"
device   = "sg13_hv_pmos"
l        = 0.8
finger   = 0.3
fingers  = 2
vds      = 0.7
vsb      = 0.25
vgs      = 0.670

[[point]]
label    = "hvn_min"
device   = "sg13_hv_nmos"
l        = 4
finger   = 0.3
fingers  = 6
vds      = 0.3
vsb      = 0.5
vgs      = 0.674
