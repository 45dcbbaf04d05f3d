# doc/csa_core_layout.png: the csa_core layout drawn by KLayout with the kit's layer colours.
# Run by `make layout-png`:  klayout -zz -rd gds_in=GDS -rd png_out=PNG -r layout/png.py
import pya

lyp = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layout(gds_in, 0)
lv.load_layer_props(lyp)
lv.max_hier()
# hide the fill-free markers that cover everything (thick-oxide, EXTBlock) for a readable plot
it = lv.begin_layers()
while not it.at_end():
    p = it.current()
    if p.source_layer in (44, 111, 235, 63):
        q = p.dup(); q.visible = False; lv.set_layer_properties(it, q)
    it.next()
lv.zoom_fit()
lv.save_image(png_out, 1100, 560)
print("wrote", png_out)
