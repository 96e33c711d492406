"""Layout pictures for the documents."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (128, 0), (28, 0)}   # heat, text and marker layers


def picture(gds, png, pixels=480):
    """Draw every level of a GDS with the kit's layer colours into a PNG at most pixels wide."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(160, int(pixels * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), pixels, min(height, 2 * pixels))


# write one picture for each drawn block
if __name__ == "__main__":
    folder = ROOT / "build/layout"
    found = sorted(folder.glob("*.gds"))
    if not found:
        sys.exit(f"pictures: no GDS in {folder}; run make layout first")
    for gds in found:
        png = ROOT / "doc" / f"layout_{gds.stem}.png"
        picture(gds, png)
        print(f"pictures: {png.relative_to(ROOT)}")
