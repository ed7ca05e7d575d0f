#!/usr/bin/env python3
# ==========================================================================
# plot.py   layout pictures of the drawn blocks
# ==========================================================================
"""Writes doc/<cell>_layout.png from build/layout/<cell>.gds with the kit's layer colours."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HEIGHT = 700


def plot(gds):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if not PROPERTIES.is_file():
        raise FileNotFoundError(PROPERTIES)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = max(200, int(HEIGHT * box.width() / box.height()))
    out = ROOT / "doc" / f"{pathlib.Path(gds).stem}_layout.png"
    view.save_image(str(out), width, HEIGHT)
    return out


def main(paths):
    if not paths:
        print("plot.py: no GDS given", file=sys.stderr)
        return 1
    for path in paths:
        if not pathlib.Path(path).is_file():
            print(f"plot.py: {path}: no such file", file=sys.stderr)
            return 1
        print(plot(path))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
