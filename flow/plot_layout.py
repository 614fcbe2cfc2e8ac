#!/usr/bin/env python3
"""Picture of the routed tx_digital from the flow's GDS (run with the klayout module of $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

# Drawn metal only. Fins, gates and the other front-end layers fill the rows with a grey
# that hides the routing at this size.
LAYERS = {
    "M1": 0x606060, "M2": 0x3070ff, "M3": 0x30c050, "M4": 0xe04040,
    "M5": 0xe0c030, "M6": 0xc040c0, "M7": 0x40d0d0,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="6_final.gds of a flow run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError:
        print("plot_layout: no klayout module in this Python, run it with $PYTHON_EXE", file=sys.stderr)
        return 2
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: no layout {gds}", file=sys.stderr)
        return 1

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(flow_home / "platforms" / "asap7" / "KLayout" / "asap7.lyp"))
    for layer in view.each_layer():
        words = layer.name.split()
        layer.visible = len(words) == 5 and words[3] in LAYERS and words[4] == "drawing"
        if layer.visible:
            layer.fill_color = layer.frame_color = LAYERS[words[3]]
            layer.dither_pattern = 1
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    if not Path(args.png).is_file():
        print(f"plot_layout: klayout wrote no {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
