# Layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing order and colours, wells first
STYLE = [
    ((64, 20), 0x9090ff, 2), ((65, 20), 0x20c020, 0), ((65, 44), 0x80e080, 0), ((66, 20), 0xe02020, 0),
    ((67, 20), 0xb080ff, 9), ((68, 20), 0x3070ff, 5), ((68, 44), 0x000000, 0), ((69, 20), 0xe0a000, 10),
]
WIDTH_PIXELS = 1600


def main():
    source, target = sys.argv[1], Path(sys.argv[2])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()

    # show only the drawing layers, each in its colour
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    labels = lay.LayerPropertiesNode()
    labels.source = f"69/5@{index + 1}"
    view.insert_layer(view.end_layers(), labels)

    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(WIDTH_PIXELS * box.height() / box.width()) + 40)
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH_PIXELS, height)
    print(f"plot: {target} ({target.stat().st_size // 1024} kB) from {source}, {layout.top_cell().name}")


if __name__ == "__main__":
    sys.exit(main())
