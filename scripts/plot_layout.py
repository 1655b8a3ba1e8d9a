"""Picture of the drawn core: the mirror beside the control amplifier."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
WIDTH_PX = 1400


def main(argv):
    folder, png = Path(argv[1]), Path(argv[2])
    layout = db.Layout()
    cells = []
    for name in ("mirror", "ota"):
        gds = folder / f"{name}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds}: no such file; run make layout first")
        layout.read(str(gds))
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"{gds}: no cell named {name}")
        cells.append(cell)

    # side by side, bottoms aligned
    top = layout.create_cell("core")
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "core"
    properties = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width()) + 40
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, height_px)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
