# -----------------------------------------------------------------------------
# plot_bank.py         picture of the drawn bank from its GDS (KLayout)
# -----------------------------------------------------------------------------
# $PYTHON_EXE layout/plot_bank.py build/bank/bank.gds doc/bank_layout.png

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_bank: no layout {gds}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_fit()
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()) + 20)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_bank.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
