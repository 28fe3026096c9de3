# Picture of a drawn cell

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "epicascode_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
PICTURES = {"epicascode_core": "core_layout.png"}
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 800


def main(gds=GDS, png=PNG):
    if not gds.is_file():
        sys.exit(f"{gds}: no layout; run make layout first")
    print(f"reading {gds.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # leave out marker and text layers, which hide the metal
    hidden = {"TEXT", "NoRCX", "Recog", "EXTBlock", "PWell", "HeatTrans", "HeatRes", "TRANS"}
    for node in view.each_layer():
        if node.source_layer < 0 or node.name.split(".")[0] in hidden or node.source_datatype not in (0, 25):
            node.visible = False

    bounds = view.active_cellview().cell.dbbox()
    height = round(WIDTH * bounds.height() / bounds.width())
    view.zoom_box(bounds.enlarged(1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png.relative_to(ROOT)}, {WIDTH} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        cell = sys.argv[1]
        main(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "doc" / PICTURES.get(cell, f"{cell}_layout.png"))
    else:
        main()
