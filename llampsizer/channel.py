# ---------------------------------------------------------------------------
#  channel.py : channel sizes from design/channel.toml
# ---------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Minimum lengths of the thick-oxide devices, um
MIN_LENGTH = {"nmos": 0.45, "pmos": 0.40}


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
    if l < MIN_LENGTH[kind]:
        raise SizeError(f"{where}: l = {l} um is under the minimum {MIN_LENGTH[kind]} um")
    if ng < 1 or w <= 0 or w / ng < 0.3:
        raise SizeError(f"{where}: w = {w} um in {ng} fingers is not drawable")
    return Mos(name, kind, w, l, ng, m)


def _cap(block, name, entry):
    where = f"{block}.cap.{name}"
    try:
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{where}: needs w and l ({error})") from None
    if min(w, l) < 1.14:
        raise SizeError(f"{where}: a cmim side under 1.14 um")
    return Cap(name, w, l)


def _res(block, name, entry):
    where = f"{block}.res.{name}"
    try:
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{where}: needs w and l ({error})") from None
    if min(w, l) < 0.5:
        raise SizeError(f"{where}: an rppd side under 0.5 um")
    return Res(name, w, l)


@dataclass
class Block:
    name: str
    mos: dict
    cap: dict
    bias: dict
    res: dict = None


def load(path="design/channel.toml", block="preamp"):
    path = Path(path)
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    if block not in data:
        raise SizeError(f"{path}: no block {block!r}")
    return from_data(data[block], block)


def from_data(entry, block):
    """One block from its table as design/channel.toml holds it."""
    mos = {name: _mos(block, name, item) for name, item in entry.get("mos", {}).items()}
    cap = {name: _cap(block, name, item) for name, item in entry.get("cap", {}).items()}
    res = {name: _res(block, name, item) for name, item in entry.get("res", {}).items()}
    return Block(block, mos, cap, dict(entry.get("bias", {})), res)
