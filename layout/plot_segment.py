#!/usr/bin/env python3
"""Picture of the drawn segment for the design notes (run with a Python that has klayout)."""

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layer, colour; diffusion and poly filled, wells and metals outlined
LAYERS = [
    ((64, 20), 0xd8d0a0), ((65, 20), 0x30a030), ((65, 44), 0x208020), ((66, 20), 0xd03030),
    ((67, 20), 0x8080ff), ((68, 20), 0x3050c0), ((69, 20), 0xc060c0), ((70, 20), 0x20a0a0),
    ((71, 20), 0xe08020),
]


def main():
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", "segment.gds"), True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (65, 66) else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    out = os.path.join(ROOT, "doc", "plots", "segment_layout.png")
    view.save_image(out, 900, 1150)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
