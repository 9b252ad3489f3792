# ---------------------------------------------------------------------------
#  __main__.py : draw the preamplifier layout
# ---------------------------------------------------------------------------

import argparse
import sys

from llampsizer.channel import SizeError
from llampsizer.kit import KitError
from llampsizer.layout import preamp
from llampsizer.layout.draw import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llampsizer.layout", description="Draw the preamplifier layout.")
    parser.add_argument("--sizes", default="design/channel.toml")
    parser.add_argument("--netlist", default="netlist/preamp.spice")
    parser.add_argument("--out", default="build/layout/preamp.gds")
    options = parser.parse_args(argv)
    try:
        path = preamp.build(options.sizes, options.netlist, options.out)
    except (LayoutError, KitError, SizeError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    width, height = preamp.size(path)
    print(f"{path}: {width:.2f} um x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
