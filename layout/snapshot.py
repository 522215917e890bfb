# power_segment snapshot
# klayout -zz -r layout/snapshot.py -rd gds=build/layout/power_segment.gds -rd png=doc/power_segment.png

import os
import pya

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write a small picture
view.save_image(png, 1000, 440)
print("wrote " + png)
