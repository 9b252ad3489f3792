# ---------------------------------------------------------------------------
#  __init__.py : layout generators drawn with the SG13_dev PCells
# ---------------------------------------------------------------------------

from pathlib import Path

from llampsizer.layout import comparator, preamp, shaper
from llampsizer.layout.comparator import build as build_comparator
from llampsizer.layout.preamp import build
from llampsizer.layout.shaper import build as build_shaper

CELLS = {"preamp": preamp.build, "shaper": shaper.build, "comparator": comparator.build}


def build_all(sizes="design/channel.toml", netlist_dir="netlist", out_dir="build/layout", cells=None):
    """Draw netlist_dir/CELL.spice into out_dir/CELL.gds for each cell, and return the paths by cell."""
    return {cell: CELLS[cell](sizes, Path(netlist_dir) / f"{cell}.spice", Path(out_dir) / f"{cell}.gds")
            for cell in cells or CELLS}


__all__ = ["CELLS", "build", "build_all", "build_comparator", "build_shaper"]
