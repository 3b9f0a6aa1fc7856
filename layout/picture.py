"""Picture of the drawn cells side by side, in the kit's layer colours (make picture writes doc/pd_stage_layout.png)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("otra", "mos_pair", "zero_cap")
GAP_UM = 15.0
WIDTH_PX = 1200
HEIGHT_PX = 900


def main(folder, target):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("pd_stage_cells")
    x = 0.0
    for name in CELLS:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"no layout {path}")
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = top.name
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(*sys.argv[1:3])
