# ----------------------------------------------------------------------
# sg13g2_devices.py     SG13_dev transistor PCells into a GDS library
# ----------------------------------------------------------------------

# KLayout runs this with -rd target=GDS -rd units=NAME:PCELL:W:L,...
# It cannot be imported: pya and the SG13_dev library exist only there,
# once KLAYOUT_PATH names the kit's klayout folder.

import pya

PCELLS = ("nmos", "pmos", "nmosHV", "pmosHV")


def unit_cell(layout, name, pcell, width, length):
    """One static copy of a one-gate PCell, named name."""
    if pcell not in PCELLS:
        raise RuntimeError(f"{name}: {pcell} is none of the transistor PCells {', '.join(PCELLS)}")
    variant = layout.create_cell(pcell, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    if static.bbox().empty():
        raise RuntimeError(f"{name}: the PCell drew nothing for w={width}u l={length}u")
    return static


def main(target, units):
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the SG13_dev PCell library is not loaded; KLAYOUT_PATH must name the kit's klayout folder")
    layout = pya.Layout()
    layout.dbu = 0.001
    items = [item.split(":") for item in units.split(",") if item]
    for name, pcell, width, length in items:
        unit_cell(layout, name, pcell, width, length)
    layout.write(target)
    print(f"{target}: {len(items)} unit cells")


main(globals().get("target", ""), globals().get("units", ""))
