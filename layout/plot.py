# ==============================================================================
# plot.py: PNG views of the drawn cells
# ==============================================================================

import os

import klayout.lay as lay

PDK_ROOT = os.environ["PDK_ROOT"]
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["pail_input", "pail_combiner", "pail_driver", "pail_bias"]
PIXELS_PER_UM = 6
LARGEST = 1200


def plot(cell):
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Large cells are drawn at a coarser scale, to keep the picture small
    box = view.active_cellview().cell.dbbox()
    scale = min(PIXELS_PER_UM, LARGEST / max(box.width(), box.height()))
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    view.save_image(f"doc/img/{cell}.png", width, height)


if __name__ == "__main__":
    for cell in CELLS:
        plot(cell)
