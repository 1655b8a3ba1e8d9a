"""Picture of the drawn leaf cells side by side, each named under its outline."""

import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
NAME_UM = 12.0
WIDTH_PX = 1600
NAME_LAYER = (255, 0)


def read_cells(folder, names):
    layout = db.Layout()
    cells = []
    for name in names:
        gds = folder / f"{name}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds}: no such file; run make layout first")
        layout.read(str(gds))
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"{gds}: no cell named {name}")
        cells.append(cell)
    return layout, cells


def shelves(cells):
    """Rows of cells in the given order, none much wider than the square of their total area."""
    area = sum(cell.dbbox().width() * cell.dbbox().height() for cell in cells)
    limit = max(1.6 * math.sqrt(area), max(cell.dbbox().width() for cell in cells))
    rows, row, width = [], [], 0.0
    for cell in cells:
        step = cell.dbbox().width() + GAP_UM
        if row and width + step > limit + GAP_UM:
            rows.append(row)
            row, width = [], 0.0
        row.append(cell)
        width += step
    rows.append(row)
    return rows


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: plot_layout.py GDS_FOLDER PNG CELL...")
    folder, png, names = Path(argv[1]), Path(argv[2]), argv[3:]
    layout, cells = read_cells(folder, names)
    top = layout.create_cell("cells")
    names_layer = layout.layer(*NAME_LAYER)
    text = db.TextGenerator.default_generator()

    # rows from the top down, bottoms aligned within a row
    y = 0.0
    for row in shelves(cells):
        height = max(cell.dbbox().height() for cell in row)
        y -= height + NAME_UM + GAP_UM
        x = 0.0
        for cell in row:
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y + NAME_UM - box.bottom)))
            label = text.text(f"{cell.name} {box.width() * box.height():,.0f} um2", layout.dbu, NAME_UM / 1.6)
            top.shapes(names_layer).insert(label.moved(db.Vector(round(x / layout.dbu), round(y / layout.dbu))))
            x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "cells"
    properties = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        view.add_missing_layers()
    names_style = lay.LayerPropertiesNode()
    names_style.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@1"
    names_style.fill_color = 0x000000
    names_style.frame_color = 0x000000
    names_style.dither_pattern = 0
    view.insert_layer(view.end_layers(), names_style)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width()) + 40
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, height_px)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
