"""Draw a GDS cell into a PNG with KLayout's default layer colours.

    $PYTHON_EXE layout/picture.py CELL.gds CELL.png WIDTH HEIGHT

Needs the klayout module (KLayout's Python package); the pictures in layout/
were made with it from build/layout/*.gds.
"""

import sys
from pathlib import Path


def main(arguments):
    if len(arguments) != 4:
        print("usage: picture.py CELL.gds CELL.png WIDTH HEIGHT", file=sys.stderr)
        return 2
    gds, png, width, height = arguments
    if not Path(gds).is_file():
        print(f"picture.py: no layout {gds}", file=sys.stderr)
        return 1
    try:
        width, height = int(width), int(height)
    except ValueError:
        print(f"picture.py: size {width} x {height} is not two whole numbers", file=sys.stderr)
        return 2
    if width < 100 or height < 100:
        print(f"picture.py: size {width} x {height} is too small", file=sys.stderr)
        return 2

    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        print(f"picture.py: KLayout wrote no {png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
