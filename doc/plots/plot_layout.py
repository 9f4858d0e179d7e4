#!/usr/bin/env python3
"""Render the fh_core layout to a PNG."""

import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build/layout/fh_core.gds"
PNG = ROOT / "doc/plots/fh_core_layout.png"

# Layers drawn, bottom first: GDS layer, datatype, name, colour
LAYERS = [
    (64, 20, "nwell", 0xC8C8C8),
    (65, 20, "diffusion", 0x2E9E3E),
    (65, 44, "tap", 0x7FBF5F),
    (66, 20, "poly", 0xD03030),
    (67, 20, "li", 0x9E7BD0),
    (68, 20, "metal1", 0x3060E0),
    (69, 20, "metal2", 0xE0A020),
    (70, 20, "metal3", 0x20B0B0),
    (71, 20, "metal4", 0xB040B0),
    (89, 44, "mim", 0x604020),
]


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout.py: {GDS} is missing; run make layout first")
    print(f"plot_layout.py: reading {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.clear_layers()
    for number, datatype, name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if number == 64 else 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the cell's aspect ratio at 800 pixels wide
    box = view.active_cellview().cell.dbbox()
    height = int(800 * box.height() / box.width()) + 40
    view.save_image_with_options(str(PNG), 800, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
    print(f"plot_layout.py: wrote {PNG.relative_to(ROOT)} (800 x {height} px)")


if __name__ == "__main__":
    main()
