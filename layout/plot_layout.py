import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, whole, slice_png):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    print(f"dowtap_array: {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(sys.argv[4] if len(sys.argv) > 4 else LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(whole, 1400, 260)

    # the left dummy and the first two slices
    view.zoom_box(db.DBox(box.left, box.bottom, box.left + 0.11 * box.width(), box.bottom + 0.5 * box.height()))
    view.save_image(slice_png, 1000, 700)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
