"""Draws a layout as a PNG with KLayout's default layer colours (run with the Python that has klayout)."""
import argparse
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=1000)
    arguments = parser.parse_args()
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png: the klayout module is missing; run it with $PYTHON_EXE")
    if not arguments.gds.is_file():
        sys.exit(f"layout_png: no layout at {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), 0)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(arguments.png), arguments.pixels, arguments.pixels)


if __name__ == "__main__":
    main()
