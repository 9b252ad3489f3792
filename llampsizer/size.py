# ---------------------------------------------------------------------------
#  size.py : the channel sized from the specification and the gm/ID tables
# ---------------------------------------------------------------------------
# The steps follow the plan's section 5.5: input device, cascode and current
# sources, feedback, shaper, comparator, power. Each reads the tables at the
# corner and supply where its row is tightest, and the result is a complete
# design file that the netlist and layout generators accept. The sizing reads
# design/sizing.toml (topology, bounds, layout rules and named settings), the
# limits and the tables, and never the committed sizes.

import dataclasses
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from llampsizer import channel, drawable, equations, kit
from llampsizer.equations import DETECTOR, UM, EquationError
from llampsizer.tables import Table, TableError

SETTINGS = "design/sizing.toml"
PROJECT  = "signoff/channel.toml"
OUT      = "build/size"
SUPPLIES = (3.0, 3.3)
BLOCKS   = ("preamp", "shaper", "comparator")
PASSES   = 8
# gm/ID at which the strong-inversion answer reads Cgg per width
STRONG_GM_ID = 5.0

# Bias at which the tables are read before the DC levels are solved, in V:
# the VDS of a device in its role
READ = {
    "source":          1.0,     # current sources and mirror masters
    "cascode":         1.0,     # M2 between D1 and OUT
    "load_cascode":    0.5,     # M4 and M6 under their sources
    "feedback":        1.3,     # Mf1 from OUT down to IN
    "feedback_source": 0.6,     # Mf2 under IN
    "stage1":          1.2,     # M8 from VDD down to its source
    "stage1_load":     1.5,     # M9 above OUT1
    "follower":        1.3,     # MFN and MFP from VDD down to the thresholds
    "follower_body":   1.8,     # their source above VSS
    "pair":            0.6,     # M12 and M13
    "pair_source":     0.9,     # the pair's VGS below OUT1
    "comparator_pair": 0.5,     # M17 and M18
    "stage_b_pair":    0.8,
    "stage_b_mirror":  0.9,
    "stage_c":         1.5,
    "diode":           0.8,     # MK before its VGS is read
}


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Inputs: settings, limits and tables
# ---------------------------------------------------------------------------

@dataclass
class Setup:
    settings: dict      # name -> value
    reasons:  dict      # name -> reason
    bounds:   dict
    layout:   dict
    topology: dict      # block -> {"nmos": [...], "pmos": [...], "res": [...], "cap": [...]}

    def __getitem__(self, name):
        if name not in self.settings:
            raise SizingError(f"design/sizing.toml has no setting {name!r}")
        return self.settings[name]


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{what} {path} is missing")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{what} {path} does not read as TOML: {error}") from None


def load_setup(path=SETTINGS):
    data = _read_toml(path, "sizing settings")
    for key in ("settings", "bounds", "layout", "topology"):
        if not isinstance(data.get(key), dict):
            raise SizingError(f"{path}: no [{key}] table")
    settings, reasons = {}, {}
    for name, entry in data["settings"].items():
        if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
            raise SizingError(f"{path}: setting {name} needs a value and a reason, and nothing else")
        value, reason = entry["value"], entry["reason"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: setting {name} = {value!r} is not a number")
        if not isinstance(reason, str) or len(reason.split()) < 3:
            raise SizingError(f"{path}: setting {name} gives no reason")
        settings[name], reasons[name] = float(value), reason
    topology = {}
    for block in BLOCKS:
        entry = data["topology"].get(block)
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: no [topology.{block}]")
        topology[block] = {kind: list(entry.get(kind, [])) for kind in ("nmos", "pmos", "res", "cap")}
    return Setup(settings, reasons, data["bounds"], data["layout"], topology)


@dataclass
class Row:
    name: str
    low:  float = None
    high: float = None


def load_rows(limits=kit.LIMITS, project=PROJECT):
    """The specification's rows and the project's own, by name."""
    rows = {}
    for path in (limits, project):
        data = _read_toml(path, "limits file")
        specs = data.get("spec")
        if not isinstance(specs, list) or not specs:
            raise SizingError(f"limits file {path} holds no [[spec]] rows")
        for spec in specs:
            name = spec.get("name")
            low, high = spec.get("min"), spec.get("max")
            if not isinstance(name, str) or (low is None and high is None):
                raise SizingError(f"limits file {path}: a row without a name or a limit")
            for value in (low, high):
                if value is not None and (isinstance(value, bool)
                                          or not isinstance(value, (int, float))):
                    raise SizingError(f"limits file {path}: row {name} has limit {value!r}")
            rows[name] = Row(name, low, high)
    return rows


def limit(rows, name, side):
    row = rows.get(name)
    value = None if row is None else getattr(row, side)
    if value is None:
        raise SizingError(f"row {name}: the limits give no {'least' if side == 'low' else 'greatest'} value")
    return float(value)


def load_tables(corners, folder):
    tables = {}
    for corner in corners:
        try:
            tables[corner.name] = Table.load(Path(folder) / f"{corner.name}.npz")
        except TableError as error:
            raise SizingError(str(error)) from None
    return tables


# ---------------------------------------------------------------------------
#  Worst point, least and best candidate
# ---------------------------------------------------------------------------

def worst(values, sense):
    """The key whose value is worst: the greatest for sense 'max' (a row with
    a greatest value), the least for 'min'. values maps key -> figure."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r} is neither max nor min")
    if not values:
        raise SizingError("no point to judge")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"figure {value!r} at {key} is not a number")
    pick = max if sense == "max" else min
    key = pick(values, key=lambda item: values[item])
    return key, values[key]


def best(candidates):
    """The candidate of least cost: candidates maps size -> cost."""
    if not candidates:
        raise SizingError("no candidate to choose from")
    return worst(candidates, "min")


# ---------------------------------------------------------------------------
#  Layout rules
# ---------------------------------------------------------------------------

class Rules:
    """The drawing limits of the sizing: the kit's least sizes (llampsizer
    drawable) and the layout's own settings and greatest sizes."""

    def __init__(self, setup):
        layout, bounds = setup.layout, setup.bounds
        kit_limits = drawable.limits()
        try:
            self.grid = kit_limits.grid
            self.finger_min = {kind: bound.value for kind, bound in kit_limits.mos_finger.items()}
            self.finger_max = float(layout["finger_max_um"])
            self.input_finger_max = float(layout["input_finger_max_um"])
            self.input_devices = int(layout["input_devices"])
            self.logic_width = float(layout["logic_width_um"])
            self.cap_side = [kit_limits.mim_side.value,
                             min(float(bounds["cap_side_max_um"]), math.sqrt(kit_limits.mim_area.value))]
            self.res_length = [kit_limits.res_length.value, float(bounds["res_length_max_um"])]
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"design/sizing.toml: layout rule or bound missing ({error})") from None
        self.cap_rule = kit_limits.mim_side.rule
        if self.cap_side[1] <= self.cap_side[0] or self.res_length[1] <= self.res_length[0]:
            raise SizingError(f"design/sizing.toml: the greatest MIM side or rppd length is under "
                              f"the kit's least")

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def mos(self, kind, w, l, finger_max=None, multiple=1, name="?"):
        if not (w > 0 and math.isfinite(w)):
            raise SizingError(f"{name}: width {w!r} um")
        finger_max = finger_max or self.finger_max
        ng = multiple * max(1, math.ceil(w / finger_max / multiple - 1e-9))
        finger = max(self.snap(w / ng), self.finger_min[kind])
        l = max(self.snap(l), drawable.limits().mos_length[kind].value)
        entry = {"type": kind, "w": round(finger * ng, 6), "l": l, "ng": ng}
        if multiple > 1:
            entry["m"] = multiple
        return entry

    def res(self, name, ohms, w):
        # the kit's rppd from its sheet, width growth and contacts at typ
        body = ohms - kit.rppd_contact_ohms(w)
        length = self.snap(body * (w + kit.rppd_model()["growth"]) / kit.rppd_sheet("typ"))
        low, high = self.res_length
        if not low <= length <= high:
            raise SizingError(f"{name}: {ohms / 1e3:.1f} kOhm needs {length:g} um of rppd "
                              f"{w:g} um wide, outside the {low:g} um to {high:g} um bound")
        return {"w": w, "l": length}

    def cap_range(self):
        low, high = self.cap_side
        return kit.cmim_area_cap("typ") * low ** 2, kit.cmim_area_cap("typ") * high ** 2

    def cap(self, name, farads, up=False):
        side = math.sqrt(farads / kit.cmim_area_cap("typ"))
        side = math.ceil(side / self.grid - 1e-9) * self.grid if up else side
        side = self.snap(side)
        low, high = self.cap_side
        if not low <= side <= high:
            raise SizingError(f"{name}: {farads * 1e15:.0f} fF needs a side of {side:g} um, "
                              f"outside the {low:g} um ({self.cap_rule}) to {high:g} um bound")
        return {"w": side, "l": side}


# ---------------------------------------------------------------------------
#  Table helpers
# ---------------------------------------------------------------------------

def width_for(table, kind, l, current, gm_id, vds, vsb=0.0):
    return equations.width_for(table, kind, l, current, gm_id, vds, vsb)


def width_for_vgs(table, kind, l, current, vgs, vds, vsb=0.0, name="?"):
    """Width at which the device carries current with this VGS."""
    if not (vgs > 0 and vds > 0):
        raise SizingError(f"{name}: VGS {vgs:.3f} V and VDS {vds:.3f} V leave it no bias")
    points = []
    for gm_id in np.linspace(1.0, 30.0, 291):
        try:
            points.append((table.lookup(kind, "vgs", l, gm_id, vds, vsb), gm_id))
        except TableError:
            continue
    if len(points) < 2:
        raise SizingError(f"{name}: the table holds no bias for L = {l:g} um")
    points.sort()
    levels = np.array([point[0] for point in points])
    if not levels[0] <= vgs <= levels[-1]:
        raise SizingError(f"{name}: VGS {vgs:.3f} V is outside {levels[0]:.3f} V to "
                          f"{levels[-1]:.3f} V at L = {l:g} um")
    gm_id = float(np.interp(vgs, levels, [point[1] for point in points]))
    return width_for(table, kind, l, current, gm_id, vds, vsb)


# ---------------------------------------------------------------------------
#  Input-device noise, the study's equation
# ---------------------------------------------------------------------------

def input_noise(table, width, length, current, vds, c_extra, peaking):
    """ENC of M1's white and flicker noise at the detector with c_extra of wiring."""
    return equations.input_point(table, width, length, current, vds, DETECTOR + c_extra, peaking)


def input_search(tables, lengths, widths, current, vds, c_extra, peaking):
    """Worst corner and its point for every length and width that the tables
    reach: (length, width) -> (corner, point)."""
    found = {}
    for length in lengths:
        for width in widths:
            try:
                by_corner = {name: input_noise(table, width, length, current, vds, c_extra, peaking)
                             for name, table in tables.items()}
            except TableError:
                # past the gm/ID peak, deeper than the tables reach
                continue
            corner, _ = worst({name: point.enc for name, point in by_corner.items()}, "max")
            found[(length, width)] = (corner, by_corner[corner])
    return found


def width_grid(bounds):
    low, high = (float(value) for value in bounds["input_width_um"])
    step = 1 + float(bounds["input_width_step_pct"]) / 100
    count = int(math.floor(math.log(high / low) / math.log(step))) + 1
    return [low * step ** index for index in range(count)]


def strong_inversion_width(table, length, vds, gm_id=STRONG_GM_ID):
    """Width at which Cgg with overlaps is a third of the detector, the
    classical optimum of a device in strong inversion, with Cgg per width
    read in strong inversion."""
    return DETECTOR / 3 / table.lookup("nmos", "cgg_w", length, gm_id, vds, 0.0) / UM


# ---------------------------------------------------------------------------
#  The sizing
# ---------------------------------------------------------------------------

@dataclass
class Sizing:
    setup:   Setup
    rows:    dict
    corners: list
    tables:  dict
    mismatch: object
    design:  dict = field(default_factory=lambda: {block: {"bias": {}, "mos": {}, "res": {}, "cap": {}}
                                                   for block in BLOCKS})
    report:  list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def __post_init__(self):
        self.rules = Rules(self.setup)
        self.points = [(corner, vdd) for corner in self.corners for vdd in SUPPLIES]

    # -- helpers -----------------------------------------------------------

    def s(self, name):
        return self.setup[name]

    def table(self, name="tt"):
        if name not in self.tables:
            raise SizingError(f"no table of corner {name}")
        return self.tables[name]

    def block(self, name):
        try:
            return channel.from_data(self.design[name], name)
        except channel.SizeError as error:
            raise SizingError(f"the sizing drew a size the layout cannot: {error}") from None

    def put(self, block, name, kind, w, l, **rule):
        self.design[block]["mos"][name] = self.rules.mos(kind, w, l, name=name, **rule)
        return self.design[block]["mos"][name]

    def note(self, text):
        self.report.append(text)

    def at_points(self, function):
        return {(corner.name, vdd): function(corner, vdd) for corner, vdd in self.points}

    def corner(self, name):
        return next(corner for corner in self.corners if corner.name == name)

    # -- step 1: input device -----------------------------------------------

    def input_device(self):
        limit_enc = limit(self.rows, "enc", "high")
        limit_power = limit(self.rows, "power", "high")
        current = self.s("input_power_share") * limit_power * 1e-3 / max(SUPPLIES)
        vds, c_extra = self.s("input_vds_v"), self.s("input_wiring_pf") * 1e-12
        peaking = self.s("enc_peaking_ns") * 1e-9
        points = input_search(self.tables, self.setup.bounds["input_length_um"],
                              width_grid(self.setup.bounds), current, vds, c_extra, peaking)
        candidates = {key: point.enc for key, (_, point) in points.items()}
        (length, width), enc = best(candidates)
        corner, point = points[(length, width)]
        budget = limit_enc * self.s("input_noise_share")
        if enc > budget:
            raise SizingError(
                f"row enc: M1 alone reaches {enc:.0f} e at best ({width:.0f} um / {length:g} um, "
                f"{current * 1e6:.0f} uA, {corner}), over the {budget:.0f} e that the "
                f"{limit_enc:g} e row leaves it within the power row")
        entry = self.put("preamp", "M1", "nmos", width, length,
                         finger_max=self.rules.input_finger_max,
                         multiple=self.rules.input_devices * 1)
        # the drawn width is read again for the figures
        drawn = input_noise(self.table(corner), entry["w"], entry["l"], current, vds, c_extra, peaking)
        self.figures["input"] = {"current": current, "corner": corner, "point": drawn,
                                 "strong_width": strong_inversion_width(
                                     self.table(corner), entry["l"], vds)}
        self.note(f"input device: M1 {entry['w']:g} um / {entry['l']:g} um in {entry['ng']} "
                  f"fingers at {current * 1e6:.1f} uA (the power row's share), the least worst-corner "
                  f"ENC of M1 over {len(candidates)} widths and lengths: {drawn.enc:.0f} e at {corner} "
                  f"(gm/ID {drawn.gm_id:.1f} /V, Cgg {drawn.cgg * 1e12:.2f} pF, Gamma {drawn.gamma:.2f}); "
                  f"the strong-inversion width, Cgg = 20 pF / 3, is "
                  f"{self.figures['input']['strong_width']:.0f} um")
        return current

    # -- step 2: cascode and current sources -----------------------------------

    def cascode(self, i1, corner="tt"):
        t = self.table(corner)
        i3 = self.s("main_branch_share") * i1
        i5 = i1 - i3
        iref = self.s("iref_in_ua") * 1e-6
        i_bias = self.s("cascode_bias_ua") * 1e-6
        vds1 = self.s("input_vds_v")
        self.design["preamp"]["bias"]["iref_in_ua"] = self.s("iref_in_ua")

        # PMOS sources, their master and the slave of the VCN diode, one length
        ls, gs = self.s("source_length_um"), self.s("source_gm_id")
        m5 = self.put("preamp", "M5", "pmos", width_for(t, "pmos", ls, i5, gs, READ["source"]), ls)
        self.put("preamp", "M3", "pmos", m5["w"] * i3 / i5, ls)
        self.put("preamp", "MB2", "pmos", m5["w"] * iref / i5, ls)
        self.put("preamp", "MB6", "pmos", m5["w"] * i_bias / i5, ls)

        # cascodes
        lc, gc = self.s("cascode_length_um"), self.s("cascode_gm_id")
        g6 = self.s("source_cascode_gm_id")
        vc, vl = READ["cascode"], READ["load_cascode"]
        self.put("preamp", "M2", "nmos", width_for(t, "nmos", lc, i3, gc, vc, vds1), lc)
        self.put("preamp", "M4", "pmos", width_for(t, "pmos", lc, i3, gc, vc, vl), lc)
        self.put("preamp", "M6", "pmos", width_for(t, "pmos", lc, i5, g6, vc, vl), lc)

        # NMOS masters of IREF_IN
        lm, gmm = self.s("mirror_length_um"), self.s("mirror_gm_id")
        mb0 = self.put("preamp", "MB0", "nmos", width_for(t, "nmos", lm, iref, gmm, READ["source"]), lm)
        self.put("preamp", "MB1", "nmos", mb0["w"], lm)
        self.put("preamp", "MB3", "nmos", mb0["w"] * i_bias / iref, lm)

        # cascode gate diodes: VCN holds D1 at its level, VCP holds M3 and M5
        # the cascode headroom beyond VDSAT
        ld = self.s("bias_diode_length_um")
        m2 = self.block("preamp").mos["M2"]
        vgs2 = equations.Device(t, m2).at("vgs", i3, vc, vds1)
        self.put("preamp", "MB7", "nmos",
                 width_for_vgs(t, "nmos", ld, i_bias, vds1 + vgs2, vds1 + vgs2, name="MB7"), ld)
        block = self.block("preamp")
        vdsat5 = equations.Device(t, block.mos["M5"]).at("vdsat", i5, READ["source"])
        vsg6 = equations.Device(t, block.mos["M6"]).at("vgs", i5, vc, vl)
        vsg_b4 = vdsat5 + self.s("cascode_headroom_v") + vsg6
        self.put("preamp", "MB4", "pmos",
                 width_for_vgs(t, "pmos", ld, i_bias, vsg_b4, vsg_b4, name="MB4"), ld)

        # decoupling of the cascode gates
        area, lcap = self.s("moscap_area_um2"), self.s("moscap_length_um")
        self.put("preamp", "CB1", "nmos", area / lcap, lcap)
        self.put("preamp", "CB2", "pmos", area / lcap, lcap)
        self.note(f"cascode and current sources: {i3 * 1e6:.1f} uA in the main branch and "
                  f"{i5 * 1e6:.1f} uA through M5 and M6; M3 and M5 at gm/ID {gs:g} /V and "
                  f"{ls:g} um, cascodes at gm/ID {gc:g} /V and M6 at {g6:g} /V; VCN {vds1 + vgs2:.3f} V for D1 at "
                  f"{vds1:g} V, VCP {vsg_b4:.3f} V under VDD, at {corner}")

    # -- step 3: feedback ----------------------------------------------------------

    def feedback(self):
        t = self.table("tt")
        i_f = self.s("feedback_ua") * 1e-6
        self.design["preamp"]["bias"]["iref_fb_ua"] = self.s("feedback_ua")
        cf1 = 1e-15 / (self.s("preamp_gain_mv_fc") * 1e-3)
        self.design["preamp"]["cap"]["CF1"] = self.rules.cap("CF1", cf1)
        decay = self.s("preamp_decay_ns") * 1e-9

        # the shortest length at which Mf1 is wide enough; at each length the
        # width is that of the corner whose decay is longest, so the decay is
        # held at every corner and not only at tt
        vsb, vds = self.s("input_vds_v"), READ["feedback"]
        for length in self.setup.bounds["feedback_length_um"]:
            widths = {}
            try:
                for corner in self.corners:
                    drawn = equations.cmim(self.block_caps("preamp"), "CF1", corner)
                    widths[corner.name] = width_for(self.table(corner.name), "nmos", length, i_f,
                                                    drawn / decay / i_f, vds, vsb)
            except TableError:
                continue
            slow, width = worst(widths, "max")
            if width >= self.s("feedback_min_width_um"):
                break
        else:
            raise SizingError(f"row peaking_time: Mf1 finds no length in the bounds that gives "
                              f"a decay of {decay * 1e9:g} ns at {i_f * 1e6:g} uA at every corner")
        drawn = equations.cmim(self.block_caps("preamp"), "CF1", self.corner(slow))
        gm_f = drawn / decay
        self.put("preamp", "MF1", "nmos", width, length)
        lf2 = self.s("feedback_source_length_um")
        mf2 = self.put("preamp", "MF2", "nmos",
                       width_for(t, "nmos", lf2, i_f, self.s("feedback_source_gm_id"),
                                 READ["feedback_source"]), lf2)
        self.put("preamp", "MB5", "nmos", mf2["w"], lf2)

        # RBP: the mirrors' gates low-passed below the shaper's band
        block = self.block_caps("preamp", c1=True)
        amps = equations.preamp_currents(block)
        gates = sum(equations.Device(t, block.mos[name]).per_width("cgg_w", amps[name], READ["source"])
                    for name in ("M3", "M5", "MB6"))
        ohms = 1 / (2 * math.pi * self.s("bias_filter_khz") * 1e3 * gates)
        self.design["preamp"]["res"]["RBP"] = self.rules.res("RBP", ohms, self.s("bias_res_width_um"))
        self.note(f"feedback: CF1 {drawn * 1e15:.0f} fF at {slow} for {self.s('preamp_gain_mv_fc'):g} mV/fC "
                  f"at typ, Mf1 {width:.2f} um / {length:g} um for {gm_f * 1e6:.2f} uS at {i_f * 1e6:g} uA "
                  f"(decay {self.s('preamp_decay_ns'):g} ns at {slow}, the longest); RBP {ohms / 1e3:.0f} kOhm on "
                  f"{gates * 1e12:.2f} pF of mirror gates")

    def block_caps(self, name, c1=False):
        # a block whose C1 is not sized yet gets a placeholder for the reads above
        data = self.design[name]
        if name == "preamp" and "C1" not in data["cap"]:
            data = {**data, "cap": {**data["cap"], "C1": {"w": 10.0, "l": 10.0}}}
        try:
            return channel.from_data(data, name)
        except channel.SizeError as error:
            raise SizingError(f"the sizing drew a size the layout cannot: {error}") from None

    def centre_c1(self, c_load):
        """C1 sets the loop's rise. The fast end of the preamplifier's window
        binds on the schematic and the slow end after extraction, so C1
        centres the schematic's fastest point and the extracted slowest
        point in the window, raised where that leaves the fastest point less
        than the margin inside it. Returns the schematic estimates of both
        ends, each with its point."""
        low = limit(self.rows, "preamp_peaking", "low")
        high = limit(self.rows, "preamp_peaking", "high")
        shift, error = self.s("preamp_extraction_ns"), self.s("preamp_model_error_ns")
        margin = self.s("preamp_window_margin_ns")

        # The operating point and the load do not move with C1, so the model
        # of each point is read once and only C1's share of c_out changes
        models = self.at_points(lambda corner, vdd: equations.preamp_model(
            self.table(corner.name), self.block("preamp"), corner, vdd,
            c_load=c_load(corner, vdd))[0])
        first = self.block("preamp")

        def ends(farads):
            self.design["preamp"]["cap"]["C1"] = self.rules.cap("C1", farads)
            block = self.block("preamp")
            times = {}
            for corner, vdd in self.points:
                step = equations.cmim(block, "C1", corner) - equations.cmim(first, "C1", corner)
                model = dataclasses.replace(models[(corner.name, vdd)],
                                            c_out=models[(corner.name, vdd)].c_out + step)
                times[(corner.name, vdd)] = equations.preamp_pulse(model)[1] * 1e9 - error
            return worst(times, "min"), worst(times, "max")

        def bisect(function, lo, hi):
            # function rises with C1 and changes sign between lo and hi
            for _ in range(14):
                middle = math.sqrt(lo * hi)
                lo, hi = (middle, hi) if function(middle) < 0 else (lo, middle)
            return math.sqrt(lo * hi)

        def balance(farads):
            (_, fast), (_, slow) = ends(farads)
            return (fast - low) - (high - shift - slow)

        def fast_margin(farads):
            return ends(farads)[0][1] - low - margin

        lo, hi = self.rules.cap_range()
        if balance(lo) > 0 or balance(hi) < 0:
            raise SizingError(f"row preamp_peaking: no C1 in {lo * 1e15:.0f} fF to "
                              f"{hi * 1e15:.0f} fF centres the window")
        farads = bisect(balance, lo, hi)
        if fast_margin(farads) < 0:
            farads = bisect(fast_margin, farads, hi)
        fast, slow = ends(farads)
        if fast[1] < low or slow[1] > high:
            raise SizingError(f"row preamp_peaking: {fast[1]:.2f} ns at {fast[0]} to {slow[1]:.2f} ns "
                              f"at {slow[0]} on the schematic does not fit {low:g} ns to {high:g} ns")
        return fast, slow

    # -- step 4: shaper ----------------------------------------------------------------

    def shaper(self):
        t = self.table("tt")
        design = self.design["shaper"]
        iref = self.s("iref_sh_ua") * 1e-6
        design["bias"]["iref_sh_ua"] = self.s("iref_sh_ua")
        i8, i9 = self.s("stage1_m8_ua") * 1e-6, self.s("stage1_out_ua") * 1e-6
        i2, i_r8 = self.s("stage2_tail_ua") * 1e-6, self.s("replica_ua") * 1e-6
        lm, gmm = self.s("mirror_length_um"), self.s("mirror_gm_id")
        v_s8, v_out1 = self.s("stage1_source_v"), self.s("stage1_out_v")

        # masters and mirrors
        vs = READ["source"]
        ms0 = self.put("shaper", "MS0", "nmos", width_for(t, "nmos", lm, iref, gmm, vs), lm)
        self.put("shaper", "MS1", "nmos", ms0["w"], lm)
        self.put("shaper", "MN9", "nmos", ms0["w"] * i9 / iref, lm)
        self.put("shaper", "MT12", "nmos", ms0["w"] * i2 / iref, lm)
        self.put("shaper", "MT13", "nmos", ms0["w"] * i2 / iref, lm)
        lp = self.s("stage1_source_length_um")
        gp = gmm * self.s("pmos_gm_id_share")
        msp = self.put("shaper", "MSP", "pmos", width_for(t, "pmos", lp, iref, gp, vs), lp)
        self.put("shaper", "MP8", "pmos", msp["w"] * i8 / iref, lp)
        self.put("shaper", "MSR8", "pmos", msp["w"] * i_r8 / iref, lp)

        # stage 1: M8, its replica and M9
        l1, g1 = self.s("stage1_length_um"), self.s("stage1_gm_id")
        m8 = self.put("shaper", "M8", "nmos",
                      width_for(t, "nmos", l1, i8, g1, READ["stage1"], v_s8), l1)
        self.put("shaper", "MR8", "nmos", m8["w"] * i_r8 / i8, l1)
        block = self.block("shaper")
        args8 = (i8, READ["stage1"], v_s8)
        gm8 = equations.Device(t, block.mos["M8"]).at("gm_w", *args8)
        gmb8 = equations.Device(t, block.mos["M8"]).at("gmb_w", *args8)
        follower = gm8 / (gm8 + gmb8)
        ratio = self.s("stage1_gain") / follower - 1
        r4 = (v_s8 - (v_out1 - v_s8) / ratio) / i8
        if r4 <= 0:
            raise SizingError("row gain: stage 1 finds no R4 for its DC levels")
        wres = self.s("bias_res_width_um")
        design["res"]["R4"] = self.rules.res("R4", r4, wres)
        design["res"]["R3"] = self.rules.res("R3", r4 * ratio, wres)
        design["res"]["RR8"] = self.rules.res("RR8", v_s8 / i_r8, wres)

        i9_total = equations.m9_current({"MN9": i9, "MR8": i_r8, "M8": i8},
                                        {"RR8": v_s8 / i_r8, "R3": r4 * ratio, "R4": r4})
        self.put("shaper", "M9", "pmos", width_for(t, "pmos", l1, i9_total,
                                                   g1 * self.s("pmos_gm_id_share"),
                                                   READ["stage1_load"]), l1)

        # coupling: CC1 passes most of the pulse to the gate of M8, RB1 sets
        # the time constant, no longer than the resistor bound allows
        block = self.block("shaper")
        m8d = equations.Device(t, block.mos["M8"])
        c_gate8 = m8d.per_width("cgd_w", *args8) + m8d.per_width("cgs_w", *args8) * (1 - follower)
        tau = self.s("coupling_ns") * 1e-9
        r_max = kit.rppd_ohms(wres, self.rules.res_length[1], "typ")
        share = self.s("coupling_share")
        cc1 = max(c_gate8 * share / (1 - share), tau / r_max - c_gate8)
        design["cap"]["CC1"] = self.rules.cap("CC1", cc1, up=True)
        cc1 = design["cap"]["CC1"]["w"] ** 2 * kit.cmim_area_cap("typ")
        design["res"]["RB1"] = self.rules.res("RB1", tau / (cc1 + c_gate8), wres)

        # stage 2: followers, loads, pair and degeneration
        lf, gf = self.s("follower_length_um"), self.s("follower_gm_id")
        vdd = max(SUPPLIES)
        v_th = vdd - self.s("threshold_drop_v")
        read_f = (READ["follower"], READ["follower_body"])
        self.put("shaper", "MFN", "nmos", width_for(t, "nmos", lf, i2, gf, *read_f), lf)
        self.put("shaper", "MFP", "nmos", width_for(t, "nmos", lf, i2, gf, *read_f), lf)
        block = self.block("shaper")
        v_tn = v_th - READ["follower"]
        for _ in range(PASSES):
            v_tn = v_th - equations.Device(t, block.mos["MFN"]).at("vgs", i2, vdd - v_tn, v_tn)
        r11 = (v_tn - self.s("comparator_input_v")) / i2
        if r11 <= 0:
            raise SizingError("row gain: the threshold followers leave no drop for R11 and R12")
        w11 = self.s("stage2_load_width_um")
        design["res"]["R11"] = self.rules.res("R11", r11, w11)
        design["res"]["R12"] = self.rules.res("R12", r11, w11)

        l12 = self.s("stage2_pair_length_um")
        a_vt = self.mismatch.delvto["nmos"] * 1e3
        pair_area = 2 * (a_vt * self.s("stage2_gain") / self.s("stage2_pair_offset_mv")) ** 2
        self.put("shaper", "M12", "nmos", pair_area / l12, l12)
        self.put("shaper", "M13", "nmos", pair_area / l12, l12)
        self.stage2_gain = self.s("stage2_gain")
        self.set_degeneration()

        # the M13 side's low-pass; the MOS capacitor grows where the resistor
        # would pass its bound, with 1 % left for the length's rounding
        lcap = self.s("moscap_length_um")
        per_um2 = equations.moscap_per_area(t, lcap)
        area = max(self.s("moscap_area_um2"), tau / (r_max * 0.99) / per_um2)
        mcf = self.put("shaper", "MCF", "nmos", area / lcap, lcap)
        c_filter = per_um2 * mcf["w"] * mcf["l"]
        design["res"]["RF"] = self.rules.res("RF", tau / c_filter, wres)
        design["cap"]["C3"] = self.rules.cap("C3", 50e-15)
        self.note(f"shaper: stage 1 R3/R4 {ratio:.2f} for a gain of {self.s('stage1_gain'):g} "
                  f"with M8 passing {follower:.3f} to its source, R4 {r4 / 1e3:.2f} kOhm for "
                  f"OUT1 at {v_out1:g} V; CC1 {cc1 * 1e12:.2f} pF on {c_gate8 * 1e15:.0f} fF of gate; "
                  f"R11 {r11 / 1e3:.1f} kOhm for the comparator input at "
                  f"{self.s('comparator_input_v'):g} V; M12 {pair_area:.0f} um2 for its offset share")

    def set_degeneration(self):
        t = self.table("tt")
        i2 = self.s("stage2_tail_ua") * 1e-6
        block = self.block("shaper")
        ohms = {name: kit.rppd_ohms(item.w, item.l, "typ") for name, item in block.res.items()}
        args = (i2, READ["pair"], self.s("stage1_out_v") - READ["pair_source"])
        m12 = equations.Device(t, block.mos["M12"])
        gm, gmb = m12.per_width("gm_w", *args), m12.per_width("gmb_w", *args)
        vdd = max(SUPPLIES)
        follower = equations.Device(t, block.mos["MFN"])
        v_tn = vdd - self.s("threshold_drop_v") - follower.at("vgs", i2, READ["follower"],
                                                              READ["follower_body"])
        g_f = follower.per_width("gm_w", i2, vdd - v_tn, v_tn)
        load = ohms["R11"] + 1 / g_f
        rd = (gm * load / self.stage2_gain - 1) / (gm + gmb)
        if rd <= kit.rppd_contact_ohms(self.s("degeneration_width_um")):
            raise SizingError(f"row gain: a stage-2 gain of {self.stage2_gain:.2f} needs "
                              f"more than the pair's gm gives with no degeneration")
        wd = self.s("degeneration_width_um")
        self.design["shaper"]["res"]["RD1"] = self.rules.res("RD1", rd, wd)
        self.design["shaper"]["res"]["RD2"] = self.rules.res("RD2", rd, wd)

    def chain(self):
        preamp, shaper = self.block("preamp"), self.block("shaper")
        return self.at_points(lambda corner, vdd: equations.chain_figures(
            self.table(corner.name), preamp, shaper, corner, vdd))

    def c_input(self, corner, vdd):
        return equations.shaper_stages(self.table(corner.name), self.block("shaper"),
                                       corner, vdd)[1]

    def close_chain(self):
        """C1 and C3 with the shaper's load, and the stage-2 gain for the
        lowest-gain corner; each pass reads the last one's result."""
        target = self.s("gain_target_mv_fc")
        low = self.s("chain_peaking_min_ns")
        aim = low - self.s("chain_model_error_ns")
        for _ in range(3):
            preamp = self.centre_c1(self.c_input)

            def fastest(farads):
                self.design["shaper"]["cap"]["C3"] = self.rules.cap("C3", farads)
                return worst({key: value["chain_peaking_ns"]
                              for key, value in self.chain().items()}, "min")[1]

            # the smallest C3 where the rest of the chain is already slower
            # than the aim; the row's own bounds are checked below
            lo, hi = self.rules.cap_range()
            if fastest(hi) < aim:
                raise SizingError(f"row peaking_time: no C3 up to {hi * 1e15:.0f} fF brings "
                                  f"the fastest corner to {low:g} ns")
            if fastest(lo) < aim:
                for _ in range(14):
                    middle = math.sqrt(lo * hi)
                    lo, hi = (lo, middle) if fastest(middle) > aim else (middle, hi)
                fastest(math.sqrt(lo * hi))
            point, gain = worst({key: value["gain_mv_fc"] for key, value in self.chain().items()},
                                "min")
            if gain >= target:
                break
            # one percent over, so that the next pass lands past the target
            self.stage2_gain *= target / gain * 1.01
            self.set_degeneration()
        figures = self.chain()
        gain_at, gain = worst({key: value["gain_mv_fc"] for key, value in figures.items()}, "min")
        if gain < target:
            raise SizingError(f"row gain: {gain:.1f} mV/fC at {gain_at}, under the "
                              f"{target:g} mV/fC target, after three passes")
        peak = {key: value["chain_peaking_ns"] for key, value in figures.items()}
        slow, fast = worst(peak, "max"), worst(peak, "min")
        for bound, (at, value) in (("low", fast), ("high", slow)):
            edge = limit(self.rows, "peaking_time", bound)
            if (bound == "low" and value < edge) or (bound == "high" and value > edge):
                raise SizingError(f"row peaking_time: {value:.2f} ns at {at}, past {edge:g} ns")
        self.figures["chain"] = figures
        self.figures["preamp_window"] = preamp
        self.note(f"chain: C1 {self.design['preamp']['cap']['C1']['w']:g} um square for the "
                  f"preamplifier's peaking on the schematic {preamp[0][1]:.2f} ns ({preamp[0][0]}) to "
                  f"{preamp[1][1]:.2f} ns ({preamp[1][0]}), {preamp[1][1] + self.s('preamp_extraction_ns'):.2f} ns "
                  f"there after extraction, equations less {self.s('preamp_model_error_ns'):g} ns; C3 "
                  f"{self.design['shaper']['cap']['C3']['w']:g} um square for the fastest corner at "
                  f"{fast[1]:.2f} ns ({fast[0]}) by the equations, which run "
                  f"{self.s('chain_model_error_ns'):g} ns early, slowest {slow[1]:.2f} ns ({slow[0]}); stage-2 gain "
                  f"{self.stage2_gain:.2f} for {gain:.1f} mV/fC at the lowest-gain point {gain_at}")

    # -- step 5: comparator ---------------------------------------------------------

    def comparator(self):
        t = self.table("tt")
        design = self.design["comparator"]
        iref = self.s("iref_cmp_ua") * 1e-6
        design["bias"]["iref_cmp_ua"] = self.s("iref_cmp_ua")
        i_a = self.s("comparator_stage_a_ua") * 1e-6
        i_b = self.s("comparator_stage_b_ua") * 1e-6
        i_c = self.s("comparator_stage_c_ua") * 1e-6
        lm, gmm = self.s("mirror_length_um"), self.s("mirror_gm_id")
        vs, gp = READ["source"], gmm * self.s("pmos_gm_id_share")
        mc0 = self.put("comparator", "MC0", "nmos", width_for(t, "nmos", lm, iref, gmm, vs), lm)
        self.put("comparator", "MC1", "nmos", mc0["w"], lm)
        mcp = self.put("comparator", "MCP", "pmos", width_for(t, "pmos", lm, iref, gp, vs), lm)
        for name, current in (("MT17", i_a), ("MT23", i_b), ("MT27", i_c)):
            self.put("comparator", name, "pmos", mcp["w"] * current / iref, lm)

        # stage B, its mirror and stage C
        lb, gb = self.s("stage_b_length_um"), self.s("stage_b_gm_id")
        for name in ("M23", "M24"):
            self.put("comparator", name, "pmos",
                     width_for(t, "pmos", lb, i_b / 2, gb, READ["stage_b_pair"]), lb)
        for name in ("M25", "M26"):
            self.put("comparator", name, "nmos",
                     width_for(t, "nmos", lb, i_b / 2, gb, READ["stage_b_mirror"]), lb)
        self.put("comparator", "M27", "nmos", width_for(t, "nmos", lb, i_c, gb, READ["stage_c"]), lb)
        design["res"]["RB"] = self.rules.res("RB", self.s("stage_b_load_kohm") * 1e3,
                                             self.s("bias_res_width_um"))
        logic, ratio = self.rules.logic_width, self.s("logic_pmos_ratio")
        for name in ("ML1", "ML2"):
            self.put("comparator", name, "pmos", ratio * logic, self.s("limiter_length_um"))
        self.put("comparator", "MIP", "pmos", ratio * logic, drawable.limits().mos_length["pmos"].value)
        self.put("comparator", "MIN", "nmos", logic, drawable.limits().mos_length["nmos"].value)

        # the pair: the narrowest width whose predicted offset holds the target
        # at the lowest-gain point
        target = self.s("offset_target_fc")
        lp = self.s("comparator_pair_length_um")
        step = float(self.setup.bounds["pair_width_step_um"])
        low, high = (float(value) for value in self.setup.bounds["pair_width_um"])
        width, why = low, "no width was tried"
        while width <= high + 1e-9:
            try:
                self.size_pair(width, lp, i_a)
            except SizingError as error:    # too narrow: its load leaves MK no bias
                why = str(error)
                width += step
                continue
            offsets = self.offsets()
            at, value = worst(offsets, "max")
            if value <= target:
                break
            why = f"{value:.3f} fC at {at}"
            width += step
        else:
            raise SizingError(f"row offset_spread: no pair width in {low:g} um to {high:g} um "
                              f"holds {target:g} fC; the widest gave {why}")
        self.figures["offset"] = offsets
        self.note(f"comparator: M17 and M18 {width:g} um / {lp:g} um, the narrowest in "
                  f"{step:g} um steps whose predicted offset, {value:.4f} fC at {at}, holds "
                  f"{target:g} fC; the delay at 8 mV of overdrive is not predicted by an equation "
                  f"here, and the stage currents come from the budget settings")

    def size_pair(self, width, length, i_a):
        t = self.table("tt")
        design = self.design["comparator"]
        for name in ("M17", "M18"):
            self.put("comparator", name, "pmos", width, length)
        block = self.block("comparator")
        pair = equations.Device(t, block.mos["M17"])
        gm17 = pair.per_width("gm_w", i_a / 2, READ["comparator_pair"])
        ra = self.s("stage_a_gain") / gm17
        w = self.s("bias_res_width_um")
        design["res"]["RA1"] = self.rules.res("RA1", ra, w)
        design["res"]["RA2"] = self.rules.res("RA2", ra, w)
        lk = self.s("stage_a_diode_length_um")
        self.put("comparator", "MK", "nmos",
                 width_for(t, "nmos", lk, i_a, self.s("stage_a_diode_gm_id"), READ["diode"]), lk)
        self.stage_a_levels(i_a, ra)

    def stage_a_levels(self, i_a, ra):
        """The stage-A outputs sit a diode and a load drop above VSS. Below
        them the pair must stay saturated, and above them stage B's tail."""
        block = self.block("comparator")
        margin, vdd = self.s("saturation_margin_v"), min(SUPPLIES)
        i_b = self.s("comparator_stage_b_ua") * 1e-6
        for corner in self.corners:
            t = self.table(corner.name)
            diode = equations.Device(t, block.mos["MK"])
            vgs_k = READ["diode"]
            for _ in range(PASSES):
                vgs_k = diode.at("vgs", i_a, vgs_k)
            level = vgs_k + i_a / 2 * ra
            pair = equations.Device(t, block.mos["M17"])
            source = self.s("comparator_input_v") + pair.at("vgs", i_a / 2, READ["comparator_pair"])
            spare_a = source - level - pair.at("vdsat", i_a / 2, READ["comparator_pair"])
            vsg_b = equations.Device(t, block.mos["M23"]).at("vgs", i_b / 2, READ["stage_b_pair"])
            tail = equations.Device(t, block.mos["MT23"]).at("vdsat", i_b, READ["source"])
            spare_b = vdd - level - vsg_b - tail
            for spare, what in ((spare_a, "the pair M17 and M18"), (spare_b, "the tail of stage B")):
                if spare < margin:
                    raise SizingError(f"comparator: stage A at {level:.3f} V leaves {what} "
                                      f"{spare * 1e3:.0f} mV beyond VDSAT at {corner.name} "
                                      f"{vdd:g} V, under {margin * 1e3:.0f} mV")

    def offsets(self):
        preamp, shaper, comparator = (self.block(name) for name in BLOCKS)
        return self.at_points(lambda corner, vdd: equations.offset_figure(
            self.table(corner.name), preamp, shaper, comparator, corner, vdd, self.mismatch)[1])

    # -- step 6: power and the headroom check ----------------------------------------------

    def power(self):
        preamp, shaper, comparator = (self.block(name) for name in BLOCKS)
        vdd = max(SUPPLIES)
        parts = {"preamp": equations.preamp_power(preamp, vdd),
                 "shaper": equations.shaper_power(shaper, vdd),
                 "comparator": equations.comparator_power(comparator, vdd)}
        total = sum(parts.values())
        limit_power = limit(self.rows, "power", "high") * 1e-3
        preamp_limit = limit(self.rows, "preamp_power", "high") * 1e-3
        self.figures["power"] = parts
        self.note("power at 3.3 V: " + ", ".join(f"{name} {value * 1e3:.3f} mW"
                                                 for name, value in parts.items())
                  + f", {total * 1e3:.3f} mW in all")
        if parts["preamp"] > preamp_limit:
            raise SizingError(f"row preamp_power: {parts['preamp'] * 1e3:.3f} mW, over "
                              f"{preamp_limit * 1e3:g} mW")
        if total > limit_power:
            raise SizingError(f"row power: {total * 1e3:.3f} mW, over {limit_power * 1e3:g} mW")

    def least_margin(self):
        """Least saturation margin of the preamplifier's signal devices over
        every point, with its point and device."""
        block = self.block("preamp")
        margins = {}
        for corner, vdd in self.points:
            v, get = equations.preamp_point(self.table(corner.name), block, vdd)
            vds = {"M1": v["d1"], "M2": v["out"] - v["d1"], "M3": vdd - v["pb"],
                   "M4": v["pb"] - v["out"], "M5": vdd - v["pc"], "M6": v["pc"] - v["d1"]}
            for name, value in vds.items():
                margins[(corner.name, vdd, name)] = value - get(name, "vdsat", False)
        return worst(margins, "min")

    def cascode_at_binding(self, i1):
        """The cascode step read at each corner's table in turn; the reading
        whose least saturation margin over every point is greatest is kept,
        because that margin is the row that binds these sizes."""
        found, kept = {}, len(self.report)
        for corner in self.corners:
            self.cascode(i1, corner.name)
            self.feedback()
            found[corner.name] = self.least_margin()[1]
        best_corner, value = worst(found, "max")
        del self.report[kept:]
        self.cascode(i1, best_corner)
        self.feedback()
        others = ", ".join(f"{name} {margin * 1e3:.0f} mV" for name, margin in found.items()
                           if name != best_corner)
        self.note(f"cascode read at {best_corner}, least margin {value * 1e3:.0f} mV over every "
                  f"point; read at {others}")

    def headroom(self):
        """Saturation margin of the preamplifier's signal devices at every point."""
        at, value = self.least_margin()
        self.figures["headroom"] = (at, value)
        self.note(f"headroom: least VDS beyond VDSAT of M1 to M6 {value * 1e3:.0f} mV "
                  f"({at[2]} at {at[0]} {at[1]:g} V)")
        if value < self.s("saturation_margin_v"):
            raise SizingError(f"headroom: {at[2]} at {at[0]} {at[1]:g} V is {value * 1e3:.0f} mV "
                              f"beyond VDSAT, under {self.s('saturation_margin_v') * 1e3:.0f} mV")

    def enc(self):
        """The whole ENC estimate: M1, M5 into the drain of M1, and the
        parallel noise of Mf1 and Mf2, at the noisiest corner."""
        block = self.block("preamp")
        limit_enc = limit(self.rows, "enc", "high")
        peaking = self.s("enc_peaking_ns") * 1e-9
        c_extra = self.s("input_wiring_pf") * 1e-12
        values, parts = {}, {}
        for corner in self.corners:
            table = self.table(corner.name)
            v, get = equations.preamp_point(table, block, min(SUPPLIES))
            gm1 = get("M1", "gm_w")
            series, flicker, parallel, c_total = equations.preamp_noise(get, c_extra)
            values[corner.name] = equations.enc_electrons(c_total, peaking, series, flicker, parallel)
            parts[corner.name] = {
                "M1": equations.enc_electrons(c_total, peaking, get("M1", "sid_white_w") / gm1 ** 2,
                                              get("M1", "sid_flicker_w") / gm1 ** 2),
                "M5": equations.enc_electrons(c_total, peaking, get("M5", "sid_white_w") / gm1 ** 2,
                                              get("M5", "sid_flicker_w") / gm1 ** 2),
                "Mf1, Mf2": equations.enc_electrons(c_total, peaking, parallel_white=parallel)}
        at, value = worst(values, "max")
        self.figures["enc"] = {"by_corner": values, "parts": parts}
        budget = limit_enc * (1 - self.s("enc_margin"))
        self.note(f"noise: ENC estimate {value:.0f} e at {at} (" + ", ".join(
            f"{name} {part:.0f} e" for name, part in parts[at].items()) + f"), budget {budget:.0f} e")
        if value > budget:
            raise SizingError(f"row enc: the estimate reaches {value:.0f} e at {at}, over the "
                              f"{budget:.0f} e that the {limit_enc:g} e row leaves with its margin")

    # -- all steps --------------------------------------------------------------------------

    def run(self):
        try:
            current = self.input_device()
            # C1 is held at a first guess until the chain step sizes it
            self.design["preamp"]["cap"]["C1"] = self.rules.cap("C1", 150e-15)
            self.cascode_at_binding(current)
            self.headroom()
            self.enc()
            self.shaper()
            self.close_chain()
            self.headroom()
            self.comparator()
            self.power()
        except (EquationError, TableError) as error:
            raise SizingError(f"the equations failed: {error}") from None
        self.check_topology()
        return self.design

    def check_topology(self):
        for block in BLOCKS:
            wanted = self.setup.topology[block]
            design = self.design[block]
            for kind in ("nmos", "pmos"):
                for name in wanted[kind]:
                    if name not in design["mos"] or design["mos"][name]["type"] != kind:
                        raise SizingError(f"{block}: {name} ({kind}) is not sized")
            for kind in ("res", "cap"):
                missing = set(wanted[kind]) - set(design[kind])
                if missing:
                    raise SizingError(f"{block}: {', '.join(sorted(missing))} not sized")
            placed = template_names(block)
            sized = set(design["mos"]) | set(design["res"]) | set(design["cap"])
            if placed != sized:
                raise SizingError(f"{block}: the template places {sorted(placed - sized)} that are "
                                  f"not sized, and {sorted(sized - placed)} are sized but not placed")


def template_names(block):
    from llampsizer.netlist import TEMPLATES
    text = (TEMPLATES / f"{block}.spice.j2").read_text()
    return set(re.findall(r"\{\{\s*(?:mos|res|cap)\.(\w+)\s*\}\}", text))


# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

def design_text(design, setup_path, limits, tables):
    lines = ["# " + "-" * 75,
             "#  channel.toml : sizes derived by `llampsizer size`",
             "# " + "-" * 75,
             "# Generated by llampsizer.size from " + str(setup_path) + ", the limits in "
             + str(limits) + " and the tables in " + str(tables) + ". Do not edit;",
             "# `make adopt` copies it over design/channel.toml.",
             "#",
             "# Widths and lengths in um, currents in uA, ng is the finger count.", ""]
    for block in BLOCKS:
        data = design[block]
        lines.append(f"[{block}.bias]")
        lines += [f"{key} = {value:g}" for key, value in data["bias"].items()]
        lines.append("")
        for name, entry in data["mos"].items():
            lines.append(f"[{block}.mos.{name}]")
            lines.append(f'type = "{entry["type"]}"')
            lines += [f"{key} = {entry[key]!r}" for key in ("w", "l", "ng", "m") if key in entry]
            lines.append("")
        for kind in ("res", "cap"):
            for name, entry in data[kind].items():
                lines += [f"[{block}.{kind}.{name}]", f"w = {entry['w']!r}", f"l = {entry['l']!r}", ""]
    return "\n".join(lines)


def trial_draw(text):
    """Render and draw the design in a scratch folder, so that a size the
    layout cannot draw stops here. Returns the channel cell's height in um."""
    import tempfile

    import klayout.db as kdb

    from llampsizer import layout, netlist
    from llampsizer.layout.draw import LayoutError
    with tempfile.TemporaryDirectory(prefix="llampsizer-size-") as scratch:
        sizes = Path(scratch) / "channel.toml"
        sizes.write_text(text)
        try:
            for block in BLOCKS:
                netlist.write_block(sizes, block, scratch)
            netlist.write_top("channel", scratch)
            paths = layout.build_all(sizes=sizes, netlist_dir=scratch, out_dir=scratch,
                                     cells=("channel",))
        except (LayoutError, ValueError) as error:
            raise SizingError(f"the layout cannot draw the channel: {error}") from None
        drawn = kdb.Layout()
        drawn.read(str(paths["channel"]))
        return drawn.top_cell().dbbox().height()


def check_pitch(height, rows):
    pitch = limit(rows, "channel_pitch", "high")
    if not height <= pitch:
        raise SizingError(f"row channel_pitch: the sized channel is drawn {height:.3f} um high, "
                          f"over {pitch:g} um")
    return f"layout: the channel is drawn {height:.3f} um high against the {pitch:g} um of channel_pitch"


def size(settings=SETTINGS, limits=kit.LIMITS, project=PROJECT, tables="build/tables", out=OUT):
    """Size the channel and write out/channel.toml and out/report.txt. Nothing
    is written when a row cannot be met."""
    setup = load_setup(settings)
    rows = load_rows(limits, project)
    try:
        corners = kit.load_corners(limits)
    except Exception as error:      # the kit module names the fault
        raise SizingError(f"limits file {limits}: {error}") from None
    sizing = Sizing(setup, rows, corners, load_tables(corners, tables), kit.mismatch())
    design = sizing.run()
    text = design_text(design, settings, limits, tables)
    tomllib.loads(text)
    sizing.note(check_pitch(trial_draw(text), rows))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "channel.toml").write_text(text)
    report = ["llampsizer size: the steps of the plan's section 5.5", *sizing.report]
    (out / "report.txt").write_text("\n".join(report) + "\n")
    return sizing, out / "channel.toml"
