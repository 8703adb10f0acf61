"""Balance core picture

Writes doc/balance_core.png from build/layout/balance_core.gds, with the kit's layer
colours. Run it with a Python that has the klayout module ($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/balance_core.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/balance_core.png"
    width = int(argv[3]) if len(argv) > 3 else 640

    # Load with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Keep the aspect of the drawing
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv)
