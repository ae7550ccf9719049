# ==============================================================================
# picture.py                   PNG of the drawn apasync_mux
# ==============================================================================
# klayout -zz -r layout/picture.py -rd gds=build/layout/apasync_mux.gds -rd png=doc/apasync_mux.png

import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
# the kit's layer colours, which must be there
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.zoom_fit()
view.save_image(png, 900, 600)
