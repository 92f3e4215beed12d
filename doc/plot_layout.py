import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
TITLE = (255, 0)

# GDS layer, name, colour; layers not listed are hidden
LAYERS = [
    ((31, 0), "NWell", 0xD8D8D8),
    ((1, 0), "Activ", 0x2CA02C),
    ((14, 0), "pSD", 0xBCBD22),
    ((5, 0), "GatPoly", 0xD62728),
    ((128, 0), "PolyRes", 0x8C564B),
    ((8, 0), "Metal1", 0x1F77B4),
    ((10, 0), "Metal2", 0xFF7F0E),
    ((30, 0), "Metal3", 0x9467BD),
    ((50, 0), "Metal4", 0x17BECF),
    ((67, 0), "Metal5", 0xE377C2),
    ((36, 0), "MIM", 0x7F7F7F),
    ((126, 0), "TopMetal1", 0xAEC7E8),
    (TITLE, "title", 0x000000),
]


def add_title(layout, cell):
    top = layout.top_cell()
    box = top.dbbox()
    text = f"{cell} {box.width():.1f} x {box.height():.1f} um (doc/plot_layout.py {cell})"
    height = box.width() / 40.0
    glyphs = db.TextGenerator.default_generator().text(text, layout.dbu, height / 0.7)
    shift = db.Trans(round(box.left / layout.dbu), round((box.top + height) / layout.dbu))
    top.shapes(layout.layer(*TITLE)).insert(glyphs.transformed(shift))


def main(cell):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / f"{cell}.gds"))
    add_title(layout, cell)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("title", "NWell") else 5
        props.transparent = name != "title"
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / f"{cell}_layout.png"), 1200, 1000)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    main(sys.argv[1])
