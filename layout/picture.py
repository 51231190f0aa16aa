# ------------------------------------------------------------------
# picture.py  PNG of a drawn block for the documentation
# ------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYERS = {
    "1/0":   ("#6fbf4a", "Activ"),
    "5/0":   ("#d23c3c", "GatPoly"),
    "31/0":  ("#c8b46e", "NWell"),
    "14/0":  ("#d8a0d8", "pSD"),
    "6/0":   ("#202020", "Cont"),
    "8/0":   ("#3a6fd8", "Metal1"),
    "10/0":  ("#d89a3a", "Metal2"),
    "30/0":  ("#38b0b0", "Metal3"),
    "50/0":  ("#a050c8", "Metal4"),
    "67/0":  ("#c0c040", "Metal5"),
    "126/0": ("#808080", "TopMetal1"),
    "36/0":  ("#e07070", "MIM"),
    "128/0": ("#40a0a0", "PolyRes"),
}


def main(gds, png, width=640, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for source, (colour, name) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{source}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if source in ("31/0", "14/0") else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if window:
        import klayout.db as db
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
    main(sys.argv[1], sys.argv[2], window=window)
