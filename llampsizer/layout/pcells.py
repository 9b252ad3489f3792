# ---------------------------------------------------------------------------
#  pcells.py : SG13_dev PCells, rule values and kit layers
# ---------------------------------------------------------------------------

import json
import sys
import tempfile
from functools import cache
from xml.dom import minidom

import klayout.db as db

from llampsizer import kit
from llampsizer.kit import KitError

LIBRARY    = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU        = 0.001


# ---------------------------------------------------------------------------
#  Kit files
# ---------------------------------------------------------------------------

def klayout_folder():
    return kit.pdk_root() / kit.KIT / "libs.tech" / "klayout"


def _python_folders():
    python = klayout_folder() / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]


@cache
def load_library():
    for folder in _python_folders():
        if not folder.is_dir():
            raise KitError(f"{folder} is missing")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    # The kit's library writes each PCell module to <temp>/<module>_pre.py and
    # deletes it after the import, so two processes that load it at once can
    # lose each other's files; each load gets a temporary folder of its own.
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="llampsizer-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        finally:
            tempfile.tempdir = previous
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"the PCell library {LIBRARY} did not register")
    return LIBRARY


@cache
def _tech():
    path = klayout_folder() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, KeyError, ValueError) as error:
        raise KitError(f"{path} does not give techParams ({error})") from None


@cache
def rules():
    values = {}
    for name, value in _tech().items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            continue
    return values


def rule(name):
    try:
        return rules()[name]
    except KeyError:
        raise KitError(f"the kit gives no rule {name}") from None


SCALE = {"m": 1e3, "u": 1.0, "n": 1e-3}


def quantity(name):
    """A device parameter that the kit writes with a unit, such as '0.18u', in um."""
    try:
        text = str(_tech()[name]).strip()
        return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text) * 1e6
    except (KeyError, ValueError, IndexError):
        raise KitError(f"the kit gives no device value {name}") from None


@cache
def layers():
    path = klayout_folder() / "tech" / "sg13g2.lyp"
    try:
        dom = minidom.parse(str(path))
    except (OSError, ValueError) as error:
        raise KitError(f"{path} does not parse ({error})") from None
    found = {}
    for entry in dom.getElementsByTagName("properties"):
        names   = entry.getElementsByTagName("name")
        sources = entry.getElementsByTagName("source")
        if not names or not sources or names[0].firstChild is None or sources[0].firstChild is None:
            continue
        source = sources[0].firstChild.nodeValue.split("@")[0].strip()
        if "/" not in source:
            continue
        number, datatype = source.split("/")
        found[names[0].firstChild.nodeValue.strip()] = (int(number), int(datatype))
    return found


def layer_of(name, purpose="drawing"):
    try:
        return layers()[f"{name}.{purpose}"]
    except KeyError:
        raise KitError(f"the kit names no layer {name}.{purpose}") from None


# ---------------------------------------------------------------------------
#  Layouts and devices
# ---------------------------------------------------------------------------

def new_layout():
    load_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def length(value):
    return f"{value:g}u"


def create(layout, kind, **parameters):
    cell = layout.create_cell(kind, LIBRARY, {key: str(value) for key, value in parameters.items()})
    if cell is None or cell.bbox().empty():
        raise KitError(f"the PCell {kind} {parameters} drew nothing")
    return cell


def boxes(cell, name, purpose="drawing"):
    """Boxes of one layer in a PCell, in um."""
    layout = cell.layout()
    index  = layout.find_layer(*layer_of(name, purpose))
    if index is None:
        return []
    found = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
    return sorted(found, key=lambda box: (box.left, box.bottom))
