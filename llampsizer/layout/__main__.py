# ---------------------------------------------------------------------------
#  __main__.py : draw the cell layouts
# ---------------------------------------------------------------------------

import argparse
import sys

from llampsizer.channel import SizeError
from llampsizer.kit import KitError
from llampsizer.layout import CELLS, build_all
from llampsizer.layout.draw import LayoutError, size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llampsizer.layout", description="Draw the cell layouts.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"{', '.join(CELLS)}; every cell by default")
    parser.add_argument("--sizes", default="design/channel.toml")
    parser.add_argument("--netlists", default="netlist")
    parser.add_argument("--out", default="build/layout")
    options = parser.parse_args(argv)
    unknown = [cell for cell in options.cells if cell not in CELLS]
    if unknown:
        parser.error(f"no layout generator for {', '.join(unknown)}")
    for cell in options.cells or CELLS:
        try:
            path = build_all(options.sizes, options.netlists, options.out, [cell])[cell]
        except (LayoutError, KitError, SizeError, OSError) as error:
            print(f"layout: {cell}: {error}", file=sys.stderr)
            return 1
        width, height = size(path)
        print(f"{path}: {width:.2f} um x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
