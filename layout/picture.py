"""PNG of the bgr_core layout, drawn by KLayout without a display"""
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, pdk_root):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(f"{pdk_root}/{LAYER_PROPERTIES}")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 800)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
