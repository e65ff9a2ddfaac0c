# channel picture
import os
import sys

import klayout.lay as lay

gds = "build/gds/channel.gds"
png = "doc/channel.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# refuse to draw what is not there
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"channel_render: missing {path}")

print(f"channel_render: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

view.save_image(png, 900, 560)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit("channel_render: no picture written")
print(f"channel_render: wrote {png}, {os.path.getsize(png)} bytes")
