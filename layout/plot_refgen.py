"""Refgen layout picture."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=1100):
    print(f"plot_refgen: reading {gds}")
    if not os.path.exists(gds):
        sys.exit(f"plot_refgen: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
    print(f"plot_refgen: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
