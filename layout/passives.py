# ------------------------------------------------------------------
# passives.py  MIM and poly resistor cells from the kit's PCells
# ------------------------------------------------------------------

# Run as: klayout -zz -rd out=FILE -rd cells="cmim:W:L rppd:W:L ..." -r passives.py
# Magic's own MIM generator writes no MIM or TopMetal1 layer, and its rppd
# no EXTBlock, so these devices come from the kit's KLayout PCells.

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("passives.py: the kit's SG13_dev PCell library is not loaded")

layout = pya.Layout()
layout.dbu = 0.001
holder = layout.create_cell("passives")

for entry in cells.split():  # noqa: F821, set by -rd
    kind, width, length = entry.split(":")
    name = f"{kind}_w{width}_l{length}".replace(".", "p")
    if kind == "cmim":
        parameters = {"w": f"{width}u", "l": f"{length}u"}
    elif kind == "rppd":
        parameters = {"w": f"{width}u", "l": f"{length}u", "b": 0, "Calculate": "R"}
    else:
        raise SystemExit(f"passives.py: no PCell for {kind}")
    variant = layout.create_cell(kind, "SG13_dev", parameters)
    static = layout.create_cell(name)
    static.copy_tree(variant)
    holder.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))

layout.cleanup()
layout.write(out)  # noqa: F821, set by -rd
