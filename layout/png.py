"""Render the integ1 layout to a small PNG with the kit's layer colours (KLayout)."""

import os
import sys

import klayout.lay as lay

SIZE = (1100, 760)


def main(gds, png):
    print(f"png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    print(f"png: writing {png}")
    view.save_image(png, *SIZE)
    print(f"png: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
