#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py    picture of the routed logic from its GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"

# Metals and vias of the kit's GDS as (layer, datatype): name, colour, dither pattern
LAYERS = {
    (100, 0): ("boundary", 0x808080, 1),
    (19, 0):  ("M1", 0xb0b0b0, 2),
    (20, 0):  ("M2", 0x3060e0, 0),
    (30, 0):  ("M3", 0x20a040, 0),
    (40, 0):  ("M4", 0xe08020, 0),
    (50, 0):  ("M5", 0xd02060, 0),
    (60, 0):  ("M6", 0x8040c0, 0),
    (70, 0):  ("M7", 0x40b0b0, 0),
    (21, 0):  ("V1", 0x000000, 0),
    (25, 0):  ("V2", 0x000000, 0),
    (35, 0):  ("V3", 0x000000, 0),
    (45, 0):  ("V4", 0x000000, 0),
    (55, 0):  ("V5", 0x000000, 0),
    (65, 0):  ("V6", 0x000000, 0),
}


def plot(gds, output, width):
    if not gds.is_file():
        raise FileNotFoundError(f"no routed GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), (name, colour, dither) in LAYERS.items():
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    view.zoom_fit()
    view.save_image(str(output), width, width)
    if not output.is_file() or output.stat().st_size == 0:
        raise RuntimeError(f"klayout wrote no image at {output}")


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "flow_routed.png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.output, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
