# ladder layout picture

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 260


def render(layout_path, picture_path):
    if not os.path.isfile(layout_path):
        raise SystemExit(f"error: no layout at {layout_path}")
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                           "klayout", "tech", "sg13g2.lyp")

    # show every level of the hierarchy in the kit's colours
    view = lay.LayoutView()
    view.load_layout(layout_path)
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    view.save_image(picture_path, WIDTH, HEIGHT)
    print(f"{picture_path}: {WIDTH} x {HEIGHT} from {layout_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: ladder_render.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
