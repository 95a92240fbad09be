# ==============================================================================
# png.py: picture of the drawn csarray for the layout notes
# ==============================================================================

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS as a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"png.py: no layout {args.gds}", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.png, args.width, args.height, 0, 1, 0,
                                 view.box(), False)
    if not os.path.isfile(args.png):
        print(f"png.py: {args.png} not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
