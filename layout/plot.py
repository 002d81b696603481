"""PNG of a drawn cell from its GDS, with the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        raise SystemExit(f"plot: no GDS at {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
