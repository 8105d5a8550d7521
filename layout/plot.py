import os
from pathlib import Path

import pya

# Usage: klayout -zz -r layout/plot.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1200


def main(gds, png):
    if not Path(gds).is_file():
        raise SystemExit(f"plot: {gds}: no such file")
    if not LAYERS.is_file():
        raise SystemExit(f"plot: {LAYERS}: no such file")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYERS))
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, min(height, 2 * WIDTH))
    print(f"plot: {png} from {gds}")


main(gds, png)  # noqa: F821  set by klayout's -rd
