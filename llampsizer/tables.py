# ---------------------------------------------------------------------------
#  tables.py : gm/ID tables from ngspice sweeps
# ---------------------------------------------------------------------------

import argparse
import math
import numbers
import re
import sys
import time
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from llampsizer import kit, ngspice

FORMAT    = "llampsizer-tables-1"
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
DEVICES   = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PREFIX    = {"nmos": "n", "pmos": "p"}

# Quantities per metre of gate width where the name ends in _w, so A/m reads
# as uA/um, S/m as uS/um and 1e-9 F/m as 1 fF/um. Voltages are magnitudes for
# both devices. Scale is how a quantity is interpolated.
#
#   name             unit         scale   meaning
QUANTITIES = {
    "id_w":          ("A/m",      "log",  "drain current"),
    "gm_w":          ("S/m",      "log",  "transconductance"),
    "gds_w":         ("S/m",      "log",  "output conductance"),
    "gmb_w":         ("S/m",      "log",  "body transconductance"),
    "cgg_w":         ("F/m",      "lin",  "gate capacitance, overlaps included"),
    "cgs_w":         ("F/m",      "lin",  "-dQg/dVs, overlap included"),
    "cgd_w":         ("F/m",      "lin",  "-dQg/dVd, overlap included"),
    "cdb_w":         ("F/m",      "lin",  "-dQb/dVd, drain junction included"),
    "sid_white_w":   ("A2/Hz/m",  "log",  "white drain-noise current density"),
    "sid_flicker_w": ("A2/m",     "log",  "flicker drain-noise density at 1 Hz"),
    "flicker_ef":    ("1",        "lin",  "flicker exponent, density at f is sid_flicker_w / f^ef"),
    "vth":           ("V",        "lin",  "threshold voltage"),
    "vdsat":         ("V",        "lin",  "saturation voltage"),
    "vgs":           ("V",        "lin",  "gate-source voltage"),
    "gm_id":         ("1/V",      "lin",  "gm/ID"),
    "gamma":         ("1",        "lin",  "white noise factor sid / (4 k T gm)"),
    "ft":            ("Hz",       "log",  "gm / (2 pi cgg)"),
    "gm_gds":        ("1",        "log",  "intrinsic gain"),
}
STORED  = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "cdb_w",
           "sid_white_w", "sid_flicker_w", "flicker_ef", "vth", "vdsat")

# Operating-point parameters of the PSP103 instance read in the sweep
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "lp_cgbov",
         "cbd", "cjd", "sid", "sfl", "lp_ef", "vth", "vdss")

RAW_NAME = re.compile(r"^[vi]\((?P<name>.*)\)$")
CLOSE    = 1e-9


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Sweep grids
# ---------------------------------------------------------------------------

# The swept device has ten fingers of 10 um. The PSP instance adds a fixed
# overlap capacitance of about 1.2 fF a side whatever its finger count, and a
# single finger has a drain of its own, so per-width figures of one finger
# would overstate Cgg by about a fifth and Cdb by about three quarters.
@dataclass(frozen=True)
class Grid:
    name:     str
    lengths:  dict
    vgs_step: float
    vds:      tuple
    vsb:      tuple
    vgs_max:  float = 3.3
    width:    float = 100.0
    fingers:  int   = 10

    @property
    def vgs(self):
        count = round(self.vgs_max / self.vgs_step) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)


FULL = Grid("full",
            lengths  = {"nmos": (0.45, 0.5, 0.7, 1.0, 2.0, 4.0, 10.0, 20.0),
                        "pmos": (0.40, 0.5, 0.7, 1.0, 2.0, 4.0, 10.0, 20.0)},
            vgs_step = 0.01,
            vds      = (0.2, 0.4, 0.8, 1.6, 2.4, 3.3),
            vsb      = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5))

SMALL = Grid("small",
             lengths  = {"nmos": (0.5, 2.0), "pmos": (0.5, 2.0)},
             vgs_step = 0.1,
             vds      = (0.4, 1.2),
             vsb      = (0.0, 1.0))

GRIDS = {grid.name: grid for grid in (FULL, SMALL)}


# ---------------------------------------------------------------------------
#  Deck
# ---------------------------------------------------------------------------

def instance(device, index):
    return f"@n.x{PREFIX[device]}{index}.n{DEVICES[device]}"


def sweep_file(vds_index, vsb_index):
    return f"sweep_{vds_index}_{vsb_index}.raw"


def deck(corner, grid):
    lines = [f"gm/ID sweep of {' and '.join(DEVICES.values())} at corner {corner.name}",
             *kit.library_lines(corner),
             f".temp {corner.temp:g}",
             "",
             "* PMOS terminals mirror the NMOS ones, sources at ground",
             "Vg  g  0 0",
             f"Vd  d  0 {grid.vds[0]:g}",
             "Vb  b  0 0",
             "Egp gp 0 g 0 -1",
             "Edp dp 0 d 0 -1",
             "Ebp bp 0 b 0 -1"]
    nodes = {"nmos": "d g 0 b", "pmos": "dp gp 0 bp"}
    saves = []
    for device, model in DEVICES.items():
        for index, length in enumerate(grid.lengths[device]):
            lines.append(f"X{PREFIX[device]}{index} {nodes[device]} {model} "
                         f"w={grid.width:g}u l={length:g}u ng={grid.fingers}")
            saves += [f"{instance(device, index)}[{name}]" for name in SAVED]

    figures = []
    control = [".control", "set filetype=binary", "save " + " ".join(saves)]
    for vds_index, vds in enumerate(grid.vds):
        for vsb_index, vsb in enumerate(grid.vsb):
            figure = f"points_{vds_index}_{vsb_index}"
            control += [f"alter vd dc = {vds:g}",
                        f"alter vb dc = {0.0 - vsb:g}",
                        f"dc vg 0 {grid.vgs_max:g} {grid.vgs_step:g}",
                        f"write {sweep_file(vds_index, vsb_index)}",
                        f"let {figure} = length({instance('nmos', 0)}[ids])",
                        f'echo "{figure} = $&{figure}"']
            figures.append(figure)
    lines += ["", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(figures)


# ---------------------------------------------------------------------------
#  Raw files
# ---------------------------------------------------------------------------

def read_raw(path):
    data = Path(path).read_bytes()
    mark = b"Binary:\n"
    if mark not in data:
        raise TableError(f"{path} is not a binary ngspice raw file")
    start  = data.index(mark) + len(mark)
    header = data[:start].decode(errors="replace")
    flags  = re.search(r"^Flags: (\S+)", header, re.M)
    count  = re.search(r"^No. Variables: (\d+)", header, re.M)
    points = re.search(r"^No. Points: (\d+)", header, re.M)
    if not (flags and count and points) or flags[1] != "real":
        raise TableError(f"{path}: raw header does not parse")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+", header, re.M)
    if [int(index) for index, _ in names] != list(range(count)):
        raise TableError(f"{path}: raw header lists {len(names)} of {count} variables")
    body = data[start:]
    if len(body) != count * points * 8:
        raise TableError(f"{path}: {len(body)} data bytes, expected {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for column, (_, name) in enumerate(names):
        match = RAW_NAME.match(name)
        vectors[match["name"] if match else name] = values[:, column]
    return vectors


def curves(vectors, device, index, width, fingers):
    def get(name):
        key = f"{instance(device, index)}[{name}]"
        if key not in vectors:
            raise TableError(f"sweep holds no {key}")
        return vectors[key]

    # lp_cgbov is the gate-bulk overlap of one finger
    scale = width * 1e-6
    return {"id_w":          np.abs(get("ids")) / scale,
            "gm_w":          get("gm") / scale,
            "gds_w":         get("gds") / scale,
            "gmb_w":         get("gmb") / scale,
            "cgg_w":         (get("cgg") + get("cgsol") + get("cgdol")
                              + fingers * get("lp_cgbov")) / scale,
            "cgs_w":         (get("cgs") + get("cgsol")) / scale,
            "cgd_w":         (get("cgd") + get("cgdol")) / scale,
            "cdb_w":         (get("cbd") + get("cjd")) / scale,
            "sid_white_w":   get("sid") / scale,
            "sid_flicker_w": get("sfl") / scale,
            "flicker_ef":    get("lp_ef"),
            "vth":           get("vth"),
            "vdsat":         get("vdss")}


def collect(folder, corner, grid):
    vgs    = grid.vgs
    shapes = {device: (len(grid.lengths[device]), len(grid.vds), len(grid.vsb), len(vgs))
              for device in DEVICES}
    arrays = {device: {name: np.empty(shapes[device]) for name in STORED} for device in DEVICES}
    for vds_index in range(len(grid.vds)):
        for vsb_index in range(len(grid.vsb)):
            path    = folder / sweep_file(vds_index, vsb_index)
            vectors = read_raw(path)
            sweep   = vectors.get("v-sweep")
            if sweep is None or sweep.shape != vgs.shape or not np.allclose(sweep, vgs, atol=CLOSE):
                raise TableError(f"{path}: gate sweep does not match the grid")
            for device in DEVICES:
                for index in range(len(grid.lengths[device])):
                    for name, values in curves(vectors, device, index, grid.width,
                                                 grid.fingers).items():
                        arrays[device][name][index, vds_index, vsb_index] = values
            path.unlink()

    contents = {"format":    np.array(FORMAT),
                "kit":       np.array(kit.KIT),
                "corner":    np.array(corner.name),
                "process":   np.array(corner.process),
                "temp":      np.array(corner.temp),
                "generator": np.array(f"generated by python -m llampsizer.tables "
                                      f"--grid {grid.name}, do not edit"),
                "width":     np.array(grid.width),
                "fingers":   np.array(grid.fingers),
                "vgs":       vgs,
                "vds":       np.array(grid.vds, dtype=float),
                "vsb":       np.array(grid.vsb, dtype=float)}
    for device in DEVICES:
        contents[f"{device}.length"] = np.array(grid.lengths[device], dtype=float)
        for name, values in arrays[device].items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{folder}: {device} {name} holds a value that is not finite")
            contents[f"{device}.{name}"] = values
    return contents


# ---------------------------------------------------------------------------
#  Build
# ---------------------------------------------------------------------------

def run_name(corner, grid):
    return f"tables_{corner.name}" if grid is FULL else f"tables_{grid.name}_{corner.name}"


def build(out, runs, jobs, limits=kit.LIMITS, grid=FULL, names=None):
    corners = kit.load_corners(limits)
    if names:
        known   = {corner.name: corner for corner in corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise TableError(f"no corner {', '.join(unknown)} in {limits}")
        corners = [known[name] for name in names]

    batch = []
    for corner in corners:
        text, figures = deck(corner, grid)
        batch.append(ngspice.Run(run_name(corner, grid), text, figures))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    points = len(grid.vgs)
    paths  = []
    for corner, result in zip(corners, ngspice.run_batch(batch, runs, jobs)):
        result.check()
        short = {name: value for name, value in result.figures.items() if value != points}
        if short:
            raise TableError(f"run {result.name}: sweeps of {sorted(short)} "
                             f"hold other than {points} points")
        path = out / f"{corner.name}.npz"
        np.savez_compressed(path, **collect(result.folder, corner, grid))
        paths.append(path)
    return paths


# ---------------------------------------------------------------------------
#  Lookup
# ---------------------------------------------------------------------------

def bracket(axis, value, what, label, logarithmic=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or (logarithmic and value <= 0):
        raise TableError(f"{label}: {what} {value!r} is not a usable number")
    grid  = np.log(axis) if logarithmic else axis
    point = math.log(value) if logarithmic else float(value)
    slack = CLOSE * max(1.0, abs(grid[-1] - grid[0]))
    if point < grid[0] - slack or point > grid[-1] + slack:
        raise TableError(f"{label}: {what} {value:g} is outside the swept "
                         f"{axis[0]:g} to {axis[-1]:g}")
    if len(grid) == 1:
        return [(0, 1.0)]
    point = min(max(point, grid[0]), grid[-1])
    index = int(np.clip(np.searchsorted(grid, point, side="right") - 1, 0, len(grid) - 2))
    share = (point - grid[index]) / (grid[index + 1] - grid[index])
    if share <= slack:
        return [(index, 1.0)]
    if share >= 1.0 - slack:
        return [(index + 1, 1.0)]
    return [(index, 1.0 - share), (index + 1, share)]


class Table:
    def __init__(self, path, contents):
        self.path   = Path(path)
        self.corner = str(contents["corner"])
        self.label  = f"table {self.path} (corner {self.corner})"
        self.temp   = float(contents["temp"])
        self.vgs    = contents["vgs"]
        self.vds    = contents["vds"]
        self.vsb    = contents["vsb"]
        self.length = {device: contents[f"{device}.length"] for device in DEVICES}
        self.data   = {device: {name: contents[f"{device}.{name}"] for name in STORED}
                       for device in DEVICES}
        for values in self.data.values():
            self.derive(values)

        # Lookups run on the branch above the gm/ID peak, where gm/ID falls
        # strictly as the current rises. Below the peak the model's gm/ID falls
        # again in deep weak inversion, so one gm/ID would map to two biases.
        self.branch = {}
        for device, values in self.data.items():
            ratio = values["gm_id"]
            start = np.argmax(ratio, axis=-1)
            stop  = np.empty_like(start)
            for index in np.ndindex(start.shape):
                falls = np.diff(ratio[index][start[index]:]) < 0
                run   = len(falls) if falls.all() else int(np.argmin(falls))
                stop[index] = start[index] + 1 + run
            self.branch[device] = (start, stop)

    def derive(self, values):
        kelvin = self.temp + KELVIN
        values["vgs"]    = np.broadcast_to(self.vgs, values["id_w"].shape)
        values["gm_id"]  = values["gm_w"] / values["id_w"]
        values["gamma"]  = values["sid_white_w"] / (4 * BOLTZMANN * kelvin * values["gm_w"])
        values["ft"]     = values["gm_w"] / (2 * math.pi * values["cgg_w"])
        values["gm_gds"] = values["gm_w"] / values["gds_w"]

    # ---------------------------------------------------------------------------
    #  Loading
    # ---------------------------------------------------------------------------

    @classmethod
    def load(cls, path):
        path  = Path(path)
        label = f"table {path} (corner {path.stem})"
        if not path.is_file():
            raise TableError(f"{label} is missing")
        try:
            with np.load(path, allow_pickle=False) as archive:
                contents = {key: archive[key] for key in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{label} does not read as a table: {error}") from None

        if contents.get("format") is None or str(contents["format"]) != FORMAT:
            raise TableError(f"{label} is not a {FORMAT} file")
        label = f"table {path} (corner {contents.get('corner', path.stem)})"
        if str(contents.get("kit")) != kit.KIT:
            raise TableError(f"{label} is for kit {contents.get('kit')}, not {kit.KIT}")

        needed = ["corner", "temp", "vgs", "vds", "vsb"]
        needed += [f"{device}.{name}" for device in DEVICES for name in ("length", *STORED)]
        missing = [key for key in needed if key not in contents]
        if missing:
            raise TableError(f"{label} holds no {', '.join(missing)}")

        for key in ("vgs", "vds", "vsb", *(f"{device}.length" for device in DEVICES)):
            axis = contents[key]
            if axis.ndim != 1 or not len(axis) or not np.all(np.isfinite(axis)) \
                    or np.any(np.diff(axis) <= 0):
                raise TableError(f"{label}: axis {key} is not a rising list of numbers")
        for device in DEVICES:
            shape = (len(contents[f"{device}.length"]), len(contents["vds"]),
                     len(contents["vsb"]), len(contents["vgs"]))
            for name in STORED:
                values = contents[f"{device}.{name}"]
                if values.shape != shape:
                    raise TableError(f"{label}: {device}.{name} has shape {values.shape}, "
                                     f"expected {shape}")
                if not np.all(np.isfinite(values)):
                    raise TableError(f"{label}: {device}.{name} holds a value that is not finite")
        table = cls(path, contents)

        # pmos gm turns negative in deep weak inversion, below the branch
        for device, values in table.data.items():
            start, stop = table.branch[device]
            steps  = np.arange(len(table.vgs))
            inside = (steps >= start[..., None]) & (steps < stop[..., None])
            for name, (_, scale, _) in QUANTITIES.items():
                if scale == "log" and np.any(values[name][inside] <= 0):
                    raise TableError(f"{table.label}: {device}.{name} is not positive "
                                     f"above the gm/ID peak")
        return table

    # ---------------------------------------------------------------------------
    #  Interpolation
    # ---------------------------------------------------------------------------

    def check_names(self, device, quantity):
        if device not in DEVICES:
            raise TableError(f"{self.label}: no device {device!r}, only {', '.join(DEVICES)}")
        if quantity not in QUANTITIES:
            raise TableError(f"{self.label}: no quantity {quantity!r}")

    def on_curve(self, device, quantity, index, along, target):
        start, stop = (ends[index] for ends in self.branch[device])
        values = self.data[device]
        if along == "gm_id":
            axis, point = -values["gm_id"][index][start:stop], -target
        else:
            axis, point = np.log(values["id_w"][index][start:stop]), math.log(target)

        length = self.length[device][index[0]]
        where  = (f"{device} L = {length:g} um, VDS = {self.vds[index[1]]:g} V, "
                  f"VSB = {self.vsb[index[2]]:g} V")
        low, high = sorted(abs(axis[[0, -1]]) if along == "gm_id" else np.exp(axis[[0, -1]]))
        if len(axis) < 2 or point < axis[0] or point > axis[-1]:
            raise TableError(f"{self.label}: {along} {target:g} is outside {low:g} to {high:g} "
                             f"for {where}")

        step  = int(np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2))
        share = (point - axis[step]) / (axis[step + 1] - axis[step])
        pair  = values[quantity][index][start:stop][step:step + 2]
        if QUANTITIES[quantity][1] == "log":
            return math.log(pair[0]) * (1 - share) + math.log(pair[1]) * share
        return pair[0] * (1 - share) + pair[1] * share

    def interpolate(self, device, quantity, l, along, target, vds, vsb):
        self.check_names(device, quantity)
        if isinstance(target, bool) or not isinstance(target, numbers.Real) \
                or not math.isfinite(target) or target <= 0:
            raise TableError(f"{self.label}: {along} {target!r} is not a positive number")
        target = float(target)
        axes = [bracket(self.length[device], l, "L (um)", self.label, logarithmic=True),
                bracket(self.vds, vds, "VDS (V)", self.label),
                bracket(self.vsb, vsb, "VSB (V)", self.label)]
        total = 0.0
        for (length, wl), (drain, wd), (body, wb) in ((a, b, c) for a in axes[0]
                                                      for b in axes[1] for c in axes[2]):
            total += wl * wd * wb * self.on_curve(device, quantity, (length, drain, body),
                                                  along, target)
        return math.exp(total) if QUANTITIES[quantity][1] == "log" else float(total)

    def lookup(self, device, quantity, l, gm_id, vds, vsb):
        return self.interpolate(device, quantity, l, "gm_id", gm_id, vds, vsb)

    def at_density(self, device, quantity, l, id_w, vds, vsb):
        return self.interpolate(device, quantity, l, "id_w", id_w, vds, vsb)


# ---------------------------------------------------------------------------
#  Single operating point, the second simulation for the tables
# ---------------------------------------------------------------------------

POINT_FIGURES = ("point_id", "point_gm", "point_cgg", "point_white", "point_total")


def point_deck(corner, device, l, vgs, vds, vsb, width=FULL.width, fingers=FULL.fingers,
               white=1e7, low=100.0):
    sign   = 1 if device == "nmos" else -1
    model  = DEVICES[device]
    source = f"onoise_n.xm.n{model}"
    lines  = [f"operating point of {model} at corner {corner.name}",
              *kit.library_lines(corner),
              f".temp {corner.temp:g}",
              "",
              f"Vg  g  0 dc {sign * vgs:g} ac 1",
              f"Vd  dd 0 {sign * vds:g}",
              "Vm  dd d 0",
              f"Vb  b  0 {0.0 - sign * vsb:g}",
              f"Xm  d g 0 b {model} w={width:g}u l={l:g}u ng={fingers}",
              "Hm  out 0 Vm 1",
              "",
              ".control",
              "op",
              "let point_id = abs(i(vm))",
              'echo "point_id = $&point_id"',
              "ac lin 1 1k 1k",
              "let point_gm = abs(real(i(vm)))",
              "let point_cgg = abs(imag(i(vg))) / (2 * pi * 1e3)",
              'echo "point_gm = $&point_gm"',
              'echo "point_cgg = $&point_cgg"',
              # PSP splits its channel noise into the idid and igig sources, and
              # their sum is the white drain noise. Gate, bulk and well resistors
              # add their own few percent to the drain total. A noise run at one
              # frequency leaves no integrated plot, so its spectrum stays current.
              f"noise v(out) vg lin 1 {white:g} {white:g} 1",
              f"let point_white = {source}_idid^2 + {source}_igig^2",
              'echo "point_white = $&point_white"',
              f"noise v(out) vg lin 1 {low:g} {low:g}",
              "let point_total = onoise_spectrum^2",
              'echo "point_total = $&point_total"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", POINT_FIGURES


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llampsizer.tables",
                                     description="gm/ID tables of every corner")
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--limits", default=kit.LIMITS)
    parser.add_argument("--grid", choices=sorted(GRIDS), default=FULL.name)
    parser.add_argument("--corner", action="append", help="one corner only, repeatable")
    args = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        paths = build(args.out, args.runs, args.jobs, args.limits, GRIDS[args.grid], args.corner)
    except (TableError, ngspice.RunError, kit.KitError) as error:
        sys.exit(str(error))
    elapsed = time.perf_counter() - start
    for path in paths:
        print(f"wrote {path}")
    print(f"tables of {len(paths)} corners in {elapsed:.1f} s on {args.jobs} workers")


if __name__ == "__main__":
    main()
