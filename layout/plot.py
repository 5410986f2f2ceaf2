# ==============================================================================
# plot.py: PNG views of the drawn core cells
# ==============================================================================

import os

import klayout.lay as lay

PDK_ROOT = os.environ["PDK_ROOT"]
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["pail_input", "pail_combiner"]
PIXELS_PER_UM = 6


def plot(cell):
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    view.save_image(f"doc/img/{cell}.png", width, height)


if __name__ == "__main__":
    for cell in CELLS:
        plot(cell)
