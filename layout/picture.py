# ------------------------------------------------------------------------------
# picture.py   PNG picture of drawn cells side by side
# ------------------------------------------------------------------------------

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
MARGIN = 1.15
GAP = 10.0   # um between cells
LAYER_COLOURS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                             "sky130A.lyp")


def side_by_side(sources):
    """One layout holding each source's top cell, left to right at one scale,
    with their bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(source)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + GAP
    return layout


def main():
    target, sources = sys.argv[1], sys.argv[2:]
    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "blocks.gds")
        layout = side_by_side(sources)
        layout.write(combined)
        box = layout.top_cell().dbbox()
        height = int(WIDTH * MARGIN * box.height() / box.width()) + 80
        view = lay.LayoutView()
        view.load_layout(combined)
        view.load_layer_props(LAYER_COLOURS)
        view.max_hier()
        view.zoom_fit()
        view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    main()
