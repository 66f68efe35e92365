"""Renders build/layout/pa_core.gds into doc/layout.png with KLayout's own layer colours."""
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1200, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
