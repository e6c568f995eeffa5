"""Draw the pump core's GDS as a small PNG for the documents."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = {
    "NWell": ((31, 0), "#8fbc8f"),
    "Activ": ((1, 0), "#2e8b57"),
    "GatPoly": ((5, 0), "#cc3333"),
    "Metal1": ((8, 0), "#4169e1"),
    "Metal4": ((50, 0), "#b8860b"),
    "MIM": ((36, 0), "#9370db"),
    "TopMetal2": ((134, 0), "#ff8c00"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        sys.exit(f"plot_layout: no such file: {arguments.gds}")

    view = lay.LayoutView()
    try:
        view.load_layout(str(arguments.gds), True)
    except RuntimeError as error:
        sys.exit(f"plot_layout: can't read {arguments.gds}: {error}")
    view.max_hier()
    view.clear_layers()
    for name, ((layer, datatype), colour) in LAYERS.items():
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}"
        properties.name = name
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    box = view.box()
    height = round(arguments.width * box.height() / box.width())
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
