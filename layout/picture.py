import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="a PNG of a GDS, in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
