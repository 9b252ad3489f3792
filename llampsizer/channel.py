# ---------------------------------------------------------------------------
#  channel.py : channel sizes from design/channel.toml
# ---------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from llampsizer import drawable

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}



class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    type: str
    w: float
    l: float
    ng: int
    m: int = 1

    @property
    def model(self):
        return MODELS[self.type]

    def spice(self):
        # w and ng are totals; m kit devices share them, as the layout draws m cells
        text = f"{self.model} w={number(self.w / self.m)}u l={number(self.l)}u ng={self.ng // self.m}"
        return text + (f" m={self.m}" if self.m > 1 else "")


@dataclass(frozen=True)
class Cap:
    name: str
    w: float
    l: float

    def spice(self):
        return f"cap_cmim w={number(self.w)}u l={number(self.l)}u"


@dataclass(frozen=True)
class Res:
    name: str
    w: float
    l: float

    def spice(self):
        return f"rppd w={number(self.w)}u l={number(self.l)}u"


def number(value):
    return f"{value:g}"


def _mos(block, name, entry):
    where = f"{block}.mos.{name}"
    try:
        kind, w, l, ng = entry["type"], float(entry["w"]), float(entry["l"]), int(entry["ng"])
        m = int(entry.get("m", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{where}: needs type, w, l and ng ({error})") from None
    if m < 1 or ng % m:
        raise SizeError(f"{where}: {ng} fingers do not split into m = {m} devices")
    if kind not in MODELS:
        raise SizeError(f"{where}: type {kind!r} is neither nmos nor pmos")
    fault = drawable.mos_fault(kind, w, l, ng)
    if fault:
        raise SizeError(f"{where}: {fault}")
    return Mos(name, kind, w, l, ng, m)


def _cap(block, name, entry):
    where = f"{block}.cap.{name}"
    try:
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{where}: needs w and l ({error})") from None
    fault = drawable.cap_fault(w, l)
    if fault:
        raise SizeError(f"{where}: {fault}")
    return Cap(name, w, l)


def _res(block, name, entry):
    where = f"{block}.res.{name}"
    try:
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{where}: needs w and l ({error})") from None
    fault = drawable.res_fault(w, l)
    if fault:
        raise SizeError(f"{where}: {fault}")
    return Res(name, w, l)


@dataclass
class Block:
    name: str
    mos: dict
    cap: dict
    bias: dict
    res: dict = None


def read(path):
    """Tables of a design file. A file that cannot be read or parsed is
    refused with its path, which the parser's own message lacks."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizeError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise SizeError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML, {error}") from None


def block_of(data, block, path):
    """One block of a parsed design file, its faults prefixed by the path."""
    entry = data.get(block)
    if entry is None:
        raise SizeError(f"{path}: no block {block!r}")
    kinds = ("bias", "mos", "cap", "res")
    if not isinstance(entry, dict) or not all(isinstance(entry.get(kind, {}), dict) for kind in kinds):
        raise SizeError(f"{path}: {block}: not a table of bias, mos, cap and res tables")
    try:
        return from_data(entry, block)
    except SizeError as error:
        raise SizeError(f"{path}: {error}") from None


def load(path="design/channel.toml", block="preamp"):
    return block_of(read(path), block, path)


def from_data(entry, block):
    """One block from its table as design/channel.toml holds it."""
    mos = {name: _mos(block, name, item) for name, item in entry.get("mos", {}).items()}
    cap = {name: _cap(block, name, item) for name, item in entry.get("cap", {}).items()}
    res = {name: _res(block, name, item) for name, item in entry.get("res", {}).items()}
    return Block(block, mos, cap, dict(entry.get("bias", {})), res)
