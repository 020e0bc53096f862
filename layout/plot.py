#!/usr/bin/env python3
"""Renders doc/core_layout.png from build/gds/core.gds with KLayout and the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(source, target, width=1200, height=520):
    if not source.is_file():
        raise SystemExit(f"{source}: no such layout")
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)


if __name__ == "__main__":
    main(ROOT / "build/gds/core.gds", Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/core_layout.png")
