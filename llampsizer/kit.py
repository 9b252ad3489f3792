# ---------------------------------------------------------------------------
#  kit.py : IHP SG13G2 paths, corners and model library lines
# ---------------------------------------------------------------------------

import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

KIT       = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
GRADES    = ("typ", "wcs", "bcs")
LIMITS    = "signoff/channel.limits.toml"


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r} is")
    return name


# ---------------------------------------------------------------------------
#  Paths and environment
# ---------------------------------------------------------------------------

def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not (root / KIT).is_dir():
        raise KitError(f"kit folder {root / KIT} is missing")
    return root


def ngspice_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


def spiceinit_text():
    path = ngspice_folder() / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    text = path.read_text()
    if not text.endswith("\n"):
        text += "\n"
    return text + "set num_threads=1\n"


def environment():
    return {**os.environ,
            "PDK_ROOT":        str(pdk_root()),
            "PDK":             KIT,
            "OMP_NUM_THREADS": "1"}


# ---------------------------------------------------------------------------
#  Corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: unknown process {self.process!r}")
        for kind in ("res", "cap"):
            if getattr(self, kind) not in GRADES:
                raise KitError(f"corner {self.name}: unknown {kind} value "
                               f"{getattr(self, kind)!r}")


def load_corners(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"limits file {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"limits file {path} does not parse: {error}") from None

    if "kit" not in table:
        raise KitError(f"{path} names no kit")
    check_kit(table["kit"])

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path} holds no [[corner]] entries")

    # unknown keys fail, so a misspelt res or cap is never read as typ
    fields  = set(Corner.__dataclass_fields__)
    needed  = {"name", "process", "vdd", "temp"}
    corners = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise KitError(f"{path}: a corner entry is not a table")
        label = entry.get("name", "?")
        if set(entry) - fields:
            raise KitError(f"corner {label}: unknown keys {sorted(set(entry) - fields)}")
        if needed - set(entry):
            raise KitError(f"corner {label}: missing keys {sorted(needed - set(entry))}")
        if not isinstance(entry["name"], str):
            raise KitError(f"corner {label}: name is not a string")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KitError(f"corner {label}: {key} is not a number")
        corners.append(Corner(**{**entry, "vdd": float(entry["vdd"]),
                                 "temp": float(entry["temp"])}))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise KitError(f"{path} repeats a corner name")
    return corners


def library_lines(corner, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    return [f".lib cornerMOShv.lib mos_{corner.process}{suffix}",
            f".lib cornerRES.lib res_{corner.res}{suffix}",
            f".lib cornerCAP.lib cap_{corner.cap}{suffix}"]


# ---------------------------------------------------------------------------
#  Values read from the kit's model files
# ---------------------------------------------------------------------------

def _corner_param(library, section, name):
    """The text of one .param of one section of a corner library."""
    path = ngspice_folder() / "models" / library
    if not path.is_file():
        raise KitError(f"{path} is missing")
    found = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", path.read_text(), re.M | re.S | re.I)
    if found is None:
        raise KitError(f"{path} has no section {section}")
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", found[1], re.M)
    if value is None:
        raise KitError(f"{path}: no {name} in {section}")
    return path, value[1]


def _rppd_subcircuit(path):
    """The rppd subcircuit of a resistor model file, as text."""
    body = re.search(r"^\.subckt rppd .*?^\.ends rppd", path.read_text(errors="replace"),
                     re.M | re.S)
    if body is None:
        raise KitError(f"{path} has no rppd subcircuit")
    return body[0]


def _rppd_growth(text, where):
    # the subcircuit widens w to weff, and r3_cmc widens weff again by xw
    offset = _number(text, r"^\+weff=w\+(\S+)\s*$", where)
    return offset * 1e6 + _number(text, r"^\+xw=(\S+)", where)


# ---------------------------------------------------------------------------
#  MIM capacitance
# ---------------------------------------------------------------------------

def cmim_area_cap(grade):
    if grade not in GRADES:
        raise KitError(f"unknown cap grade {grade!r}")
    path, value = _corner_param("cornerCAP.lib", f"cap_{grade}", "cap_carea")
    # cap_cmim scales w and l by 1e6, so cap_carea is in F per um2
    try:
        return math.prod(float(factor) for factor in value.split("*"))
    except ValueError:
        raise KitError(f"{path}: cap_carea {value!r} is not a plain product") from None


# ---------------------------------------------------------------------------
#  rppd resistance
# ---------------------------------------------------------------------------

def rppd_sheet(grade):
    if grade not in GRADES:
        raise KitError(f"unknown res grade {grade!r}")
    path, value = _corner_param("cornerRES.lib", f"res_{grade}", "rsh_rppd")
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{path}: rsh_rppd {value!r} is not a number") from None


@cache
def rppd_model(path=None):
    """Head length, end capacitances, contact resistance (ohm m at each end) and
    width growth (um) of the rppd subcircuit."""
    path, _ = _model_text(path, "resistors_mod.lib")
    text = _rppd_subcircuit(path)
    where = f"{path} rppd"
    values = {name: _number(text, rf"^\+{name}=(\S+)\s*$", where)
              for name in ("lhead", "cax", "cpx", "rzspec")}
    values["growth"] = _rppd_growth(text, where)
    return values


def rppd_contact_ohms(w):
    return 2 * rppd_model()["rzspec"] / (w * 1e-6)


def rppd_ohms(w, l, grade="typ"):
    return rppd_sheet(grade) * l / (w + rppd_model()["growth"]) + rppd_contact_ohms(w)


def rppd_end_cap(w, l):
    # body capacitance that the model puts at each end, w and l in um; the
    # subcircuit takes the area from the drawn width
    model = rppd_model()
    length = l + model["lhead"] * 1e6
    area = 0.5 * length * w
    return model["cax"] * area + model["cpx"] * (length + w)


# ---------------------------------------------------------------------------
#  Local mismatch
# ---------------------------------------------------------------------------
# The HV devices draw delvto with sigma delvto_mm / sqrt(m w l), w the total
# width in um. r3_cmc draws rsh, w and l of each rppd with sigmas of
# smm_rsh / sqrt(w l) (in %), smm_w / sqrt(l) and smm_l / sqrt(w), on the
# effective width that the subcircuit and the model widen twice.

@dataclass(frozen=True)
class Mismatch:
    delvto:    dict    # V um, by device type
    rsh_pct:   float   # % um
    width:     float   # um^1.5
    length:    float   # um^1.5
    growth:    float   # um, effective minus drawn width of rppd


def _model_text(path, name):
    path = Path(path) if path else ngspice_folder() / "models" / name
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path, path.read_text(errors="replace")


def _number(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise KitError(f"{where}: expected one match of {pattern!r}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise KitError(f"{where}: {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{where}: {found[0]!r} is not a positive number")
    return value


def mos_delvto_mm(device, path=None):
    if device not in ("nmos", "pmos"):
        raise KitError(f"no mismatch for device type {device!r}")
    path, text = _model_text(path, "sg13g2_moshv_mismatch.lib")
    return _number(text, rf"^\.param\s+sg13g2_hv_{device}_delvto_mm\s*=\s*(\S+)\s*$", path)


def check_delvto_scaling(path=None):
    # the sigmas above hold only while the model divides by sqrt(m l w)
    path, text = _model_text(path, "sg13g2_moshv_mod_mismatch.lib")
    for device in ("nmos", "pmos"):
        form = f"agauss(0, sg13g2_hv_{device}_delvto_mm/sqrt(m*l*w*1e12)"
        if form not in text:
            raise KitError(f"{path}: sg13_hv_{device} does not draw delvto as {form}")


def rppd_mismatch(path=None):
    path, _ = _model_text(path, "resistors_mod_mismatch.lib")
    text = _rppd_subcircuit(path)
    if not re.search(r"^\+sw_mman=1\s*$", text, re.M):
        raise KitError(f"{path}: rppd has no mismatch switched on")
    values = {name: _number(text, rf"^\+{name}=(\S+)", f"{path} rppd")
              for name in ("smm_rsh", "smm_w", "smm_l")}
    return (values["smm_rsh"], values["smm_w"], values["smm_l"],
            _rppd_growth(text, f"{path} rppd"))


def mismatch():
    check_delvto_scaling()
    rsh, width, length, growth = rppd_mismatch()
    return Mismatch({device: mos_delvto_mm(device) for device in ("nmos", "pmos")},
                    rsh, width, length, growth)
