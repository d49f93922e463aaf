# ----------------------------------------------------------------------------
# render.py    PNG picture of a drawn layout
# ----------------------------------------------------------------------------
# Run with: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG

import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 420)
print(f"{png} written from {gds}")
