# ------------------------------------------------------------------
# extblock.py  EXTBlock over the rppd bodies that Magic wrote
# ------------------------------------------------------------------

# Magic writes rppd without the EXTBlock layer that the kit's deck and
# extraction need, so the pSD over each PolyRes body is copied to it.

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(*PSD)
body = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)

top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(body))
if not bodies.is_empty():
    cover = db.Region(top.begin_shapes_rec(psd)).interacting(bodies)
    if not (bodies - cover).is_empty():
        raise SystemExit("extblock.py: an rppd body has no pSD to follow")

    # Segments side by side share one block, which closes the gaps under
    # the kit's EXTBlock spacing.
    cover = cover.sized(160).sized(-160)
    top.shapes(block).insert(cover)

layout.write(sys.argv[1])
