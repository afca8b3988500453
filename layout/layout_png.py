import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a picture of a layout.")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/hantap_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/hantap_core_layout.png"))
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
