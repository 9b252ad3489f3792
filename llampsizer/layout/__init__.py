# ---------------------------------------------------------------------------
#  __init__.py : layout generators drawn with the SG13_dev PCells
# ---------------------------------------------------------------------------

from pathlib import Path

from llampsizer.layout import channel, comparator, preamp, shaper
from llampsizer.layout import circuit as schematic
from llampsizer.layout.comparator import build as build_comparator
from llampsizer.layout.preamp import build
from llampsizer.layout.shaper import build as build_shaper

DRAWERS = {"preamp": preamp.Preamp, "shaper": shaper.Shaper, "comparator": comparator.Comparator}
TOPS    = (channel.CELL, channel.PAIR)
CELLS   = tuple(DRAWERS) + TOPS


def build_all(sizes="design/channel.toml", netlist_dir="netlist", out_dir="build/layout", cells=None):
    """Draw each cell into out_dir/CELL.gds, and return the paths by cell.

    The channel and the pair place the blocks as drawn here, so asking for either draws all three."""
    wanted = cells or CELLS
    tops = any(cell in TOPS for cell in wanted)
    drawn, paths = {}, {}
    for name, drawer in DRAWERS.items():
        if name not in wanted and not tops:
            continue
        block = drawer(schematic.load(sizes, Path(netlist_dir) / f"{name}.spice", name))
        block.draw()
        drawn[name] = block
        if name in wanted:
            paths[name] = block.canvas.save(Path(out_dir) / f"{name}.gds")
    if tops:
        built = channel.build(drawn, Path(netlist_dir) / f"{channel.CELL}.spice", out_dir)
        paths.update({cell: path for cell, path in built.items() if cell in wanted})
    return paths


__all__ = ["CELLS", "build", "build_all", "build_comparator", "build_shaper"]
