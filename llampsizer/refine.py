# ---------------------------------------------------------------------------
#  refine.py : refinement on the equations and over batch ngspice runs
# ---------------------------------------------------------------------------

import copy
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from llampsizer import channel, drawable, equations, kit, netlist, ngspice, sensitivity, size
from llampsizer.tables import TableError

VARIABLES = "design/channel.toml"
OUT       = "build/refine"
SUPPLIES  = (3.0, 3.3)
BLOCKS    = ("preamp", "shaper", "comparator")

# Objective of a candidate that failed at any point, under every real margin
WORST = -1000.0

# Objectives this close count as equal when the best trial is chosen, 0.1 %
# of a limit, and the gating rows whose figure is only met or missed
TIE   = 0.001
FLAGS = ("out_polarity", "quiet_at_zero", "fires_at_3p5")

# Trip search of the offset steps: a one-sigma step moves the trip point at
# the pins by 3 mV at most on the committed design
WINDOW_MV = 10.0

BEGIN = "candidate_begin"
END   = "candidate_end"
MARK  = re.compile(r"^\s*(candidate_begin|candidate_end)\s*=\s*(\d+)\s*$")

# Rows of the search and the deck figure that each one reads
BINDING = {"peaking_time":  "peaking_ns",
           "gain":          "gain_mv_fc",
           "enc":           "enc_e",
           "offset_spread": "offset_fc",
           "time_walk":     "walk_ns",
           "power":         "power_mw"}
CONSTRAINTS = {"preamp_peak":    "preamp_peak_mv_fc",
               "preamp_peaking": "preamp_peaking_ns",
               "preamp_power":   "preamp_power_mw",
               "stage1_dc_gain": "dc_gain",
               "out_polarity":   "rising_on_hit",
               "quiet_at_zero":  "quiet_at_zero",
               "fires_at_3p5":   "fires_at_3p5"}
# Every other row of the limits and of the project, with the reason that it
# is not searched; a row that is in none of the three stops the refinement
NOT_SEARCHED = {
    "phase_margin":      "stretch row, whose loop-gain bench is not written yet",
    "linearity":         "stretch row, whose linearity bench is not written yet",
    "yield_3v0":         "stretch row, sampled over 40 mismatch draws, not searched",
    "channel_pitch":     "layout row: every candidate is drawn, and one that is drawn over the pitch fails",
    "comparator_delay":  "out of reach with three recorded attempts, and not among the binding rows",
    "loopgain_methods":  "the loop-gain bench is not written yet",
    "trim_range":        "the trim DAC is not designed yet",
    "trim_monotonic":    "the trim DAC is not designed yet",
    "trim_power":        "the trim DAC is not designed yet",
    "trimmed_spread":    "the trim DAC is not designed yet",
    "inject_accuracy":   "the charge injector is not designed yet",
    "inject_spread":     "the charge injector is not designed yet",
    "idle_charge":       "the charge injector is not designed yet",
    "idle_quiet":        "the charge injector is not designed yet",
    "inject_input_load": "the charge injector is not designed yet",
    "single_pulse":      "a fault of the drawn channel's shared return, absent from the schematic that the search runs",
    "no_chatter":        "a fault of the drawn channel's shared return, absent from the schematic that the search runs",
}
FIGURES = {"channel": ("gain_mv_fc", "peaking_ns", "power_mw", "dc_gain", "offset_fc", "walk_ns",
                       "rising_on_hit", "quiet_at_zero", "fires_at_3p5", "enc_e"),
           "preamp":  ("preamp_peak_mv_fc", "preamp_peaking_ns", "preamp_power_mw")}


class RefineError(Exception):
    pass


class InputError(RefineError):
    """A settings file or study storage refused before any run."""


# ---------------------------------------------------------------------------
#  Free variables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    name:    str
    targets: tuple     # (block, kind, device, attribute)
    low:     float
    high:    float
    step:    float

    @property
    def param(self):
        return f"v_{self.name}"

    def snap(self, value):
        value = min(max(value, self.low), self.high)
        return round(self.low + round((value - self.low) / self.step) * self.step, 6)


@dataclass
class Settings:
    variables:   list
    seed:        int
    trials:      int
    batch:       int
    evaluations: int
    offset_fc:   float
    extraction_ns: float
    chain_error_ns: float
    chain_extraction_ns: float = 0.0
    walk_extraction_ns: float = 0.0
    offset_extraction: float = 1.0


ATTRIBUTES = {"mos": ("w", "l"), "res": ("w", "l"), "cap": ("w", "l", "side")}


def _target(text, where):
    parts = text.split(".")
    if len(parts) != 4 or parts[0] not in BLOCKS or parts[1] not in ATTRIBUTES:
        raise RefineError(f"{where}: size {text!r} is not block.kind.device.attribute")
    if parts[3] not in ATTRIBUTES[parts[1]]:
        # finger and instance counts stay out, because alterparam cannot change them
        raise RefineError(f"{where}: {parts[3]!r} of a {parts[1]} is not a free size")
    return tuple(parts)


def load_settings(path=VARIABLES, sizing=size.SETTINGS):
    try:
        with Path(path).open("rb") as handle:
            data = tomllib.load(handle).get("refine")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"refinement settings {path}: {error}") from None
    if not isinstance(data, dict):
        raise RefineError(f"{path}: no [refine] table")
    try:
        entries = data["variable"]
        seed, trials, batch = int(data["seed"]), int(data["trials"]), int(data["batch"])
        evaluations = int(data["stage_one_evaluations"])
    except (KeyError, TypeError, ValueError) as error:
        raise RefineError(f"{path}: [refine] needs seed, trials, batch, stage_one_evaluations "
                          f"and variables ({error})") from None
    if min(trials, batch, evaluations) < 1:
        raise RefineError(f"{path}: trial, batch and evaluation counts must be at least 1")
    variables = []
    for index, entry in enumerate(entries):
        where = f"{path} [[refine.variable]] {index + 1}"
        try:
            name = str(entry["name"])
            targets = tuple(_target(item, where) for item in entry["sizes"])
            low, high, step = float(entry["low"]), float(entry["high"]), float(entry["step"])
        except (KeyError, TypeError, ValueError) as error:
            raise RefineError(f"{where}: needs name, sizes, low, high and step ({error})") from None
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not targets:
            raise RefineError(f"{where}: name {name!r} or its sizes are not usable")
        if not 0 < step <= high - low:
            raise RefineError(f"{where}: step {step} does not fit {low} to {high}")
        variables.append(Variable(name, targets, low, high, step))
    names = [variable.name for variable in variables]
    targets = [target for variable in variables for target in variable.targets]
    if len(set(names)) != len(names) or len(set(targets)) != len(targets):
        raise RefineError(f"{path}: a variable or a size is named twice")
    setup = size.load_setup(sizing)
    names = ("offset_target_fc", "preamp_extraction_ns", "chain_model_error_ns",
             "chain_extraction_ns", "walk_extraction_ns", "offset_extraction_factor")
    missing = [name for name in names if name not in setup.settings]
    if missing:
        raise RefineError(f"{sizing}: no setting {', '.join(missing)}")
    found = [setup.settings[name] for name in names]
    if found[-1] <= 0:
        raise RefineError(f"{sizing}: offset_extraction_factor {found[-1]:g} is not positive")
    return Settings(variables, seed, trials, batch, evaluations, *found)


# ---------------------------------------------------------------------------
#  Designs
# ---------------------------------------------------------------------------

def load_design(path):
    data = channel.read(path)
    design = {}
    for block in BLOCKS:
        # checked before the copy, which needs every device to be a table
        channel.block_of(data, block, path)
        entry = data[block]
        design[block] = {"bias": dict(entry.get("bias", {})),
                         **{kind: {name: dict(item) for name, item in entry.get(kind, {}).items()}
                            for kind in ("mos", "res", "cap")}}
    return design


def load_design_text(text):
    import tempfile
    with tempfile.TemporaryDirectory(prefix="llampsizer-refine-") as scratch:
        path = Path(scratch) / "channel.toml"
        path.write_text(text)
        return load_design(path)


def _item(design, target):
    block, kind, device, _ = target
    try:
        return design[block][kind][device]
    except KeyError:
        raise RefineError(f"no device {block}.{kind}.{device} in the design") from None


def _get(design, target):
    block, kind, device, attribute = target
    item = _item(design, target)
    if attribute == "side":
        if item["w"] != item["l"]:
            raise RefineError(f"{block}.{kind}.{device} is not square, so it has no side")
        return float(item["w"])
    return float(item[attribute])


def values_of(design, variables):
    values = {}
    for variable in variables:
        found = {_get(design, target) for target in variable.targets}
        if len(found) != 1:
            raise RefineError(f"variable {variable.name}: its sizes differ in the design")
        values[variable.name] = found.pop()
    return values


def apply(design, variables, values):
    changed = copy.deepcopy(design)
    for variable in variables:
        value = float(values[variable.name])
        for block, kind, device, attribute in variable.targets:
            item = changed[block][kind][device]
            for key in (("w", "l") if attribute == "side" else (attribute,)):
                item[key] = value
    for block in BLOCKS:
        channel.from_data(changed[block], block)
    return changed


def drawable_fault(design, variable, value):
    """Why the layout could not draw the variable's sizes at value, or None."""
    for block, kind, device, attribute in variable.targets:
        item = _item(design, (block, kind, device, attribute))
        sizes = {key: value if attribute in (key, "side") else float(item[key]) for key in ("w", "l")}
        if kind == "mos":
            fault = drawable.mos_fault(item["type"], sizes["w"], sizes["l"], int(item["ng"]))
        else:
            fault = (drawable.cap_fault if kind == "cap" else drawable.res_fault)(sizes["w"], sizes["l"])
        if fault:
            return f"{block}.{kind}.{device}: {fault}"
    return None


def check_drawable(design, variables, path):
    """Both ends of every variable drawable on the start's finger counts, so
    that no candidate of the search breaks a drawing rule."""
    for variable in variables:
        for end, value in (("low", variable.low), ("high", variable.high)):
            fault = drawable_fault(design, variable, value)
            if fault:
                raise InputError(f"{path}: [[refine.variable]] {variable.name}: {end} = {value:g} "
                                 f"is not drawable, {fault}")


def blocks_of(design):
    return {block: channel.from_data(design[block], block) for block in BLOCKS}


def edited_text(text, variables, values, source):
    """The start's design file with the variables' sizes set to values and
    every other line, its comments among them, kept. A start without a
    [refine] table gets the one of source appended."""
    lines = text.splitlines()
    for variable in variables:
        for block, kind, device, attribute in variable.targets:
            header = f"[{block}.{kind}.{device}]"
            try:
                start = next(index for index, line in enumerate(lines) if line.strip() == header)
            except StopIteration:
                raise RefineError(f"the design file has no table {header}") from None
            keys = ("w", "l") if attribute == "side" else (attribute,)
            for key in keys:
                for index in range(start + 1, len(lines)):
                    if lines[index].lstrip().startswith("["):
                        raise RefineError(f"{header} has no {key}")
                    match = re.match(rf"^(\s*{key}\s*=\s*)(\S+)(.*)$", lines[index])
                    if match:
                        lines[index] = f"{match[1]}{values[variable.name]!r}{match[3]}"
                        break
    note = ["# The sizes of the [refine] variables were set by `llampsizer refine` from",
            f"# {source_name(text)}; every other line is that design's."]
    banner = 3 if len(lines) > 3 and lines[0].startswith("# ---") and lines[2].startswith("# ---") else 0
    if not any(line.startswith("# The sizes of the [refine] variables were set") for line in lines):
        lines[banner:banner] = note
    edited = "\n".join(lines).rstrip() + "\n"
    if not any(line.strip() == "[refine]" for line in lines):
        edited += "\n" + refine_table_text(source).strip() + "\n"
    return edited


def source_name(text):
    match = re.search(r"^#\s+(\S+) : (.*)$", text, re.M)
    return f"the {match[2]}" if match else "its start"


def refine_table_text(path=VARIABLES):
    """The [refine] tables of the variables file, as written there."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "[refine]":
            start = index
            while start > 0 and lines[start - 1].startswith("#"):
                start -= 1
            return "\n".join(lines[start:])
    raise RefineError(f"{path}: no [refine] table")


# ---------------------------------------------------------------------------
#  Netlists with the free sizes as parameters
# ---------------------------------------------------------------------------

class _Text:
    def __init__(self, text):
        self.text = text

    def spice(self):
        return self.text


def _size(value, param, divide=1):
    if param is None:
        return f"{channel.number(value / divide)}u"
    return f"{{{param}*1e-6}}" if divide == 1 else f"{{{param}*1e-6/{divide}}}"


def _device_text(kind, item, params):
    if kind == "mos":
        text = (f"{item.model} w={_size(item.w, params.get('w'), item.m)} "
                f"l={_size(item.l, params.get('l'))} ng={item.ng // item.m}")
        return text + (f" m={item.m}" if item.m > 1 else "")
    if "side" in params:
        params = {"w": params["side"], "l": params["side"]}
    model = "cap_cmim" if kind == "cap" else "rppd"
    return f"{model} w={_size(item.w, params.get('w'))} l={_size(item.l, params.get('l'))}"


def block_text(block, variables):
    params = {}
    for variable in variables:
        for name, kind, device, attribute in variable.targets:
            if name == block.name:
                params.setdefault((kind, device), {})[attribute] = variable.param
    sizes = {}
    for kind, items in (("mos", block.mos), ("res", block.res or {}), ("cap", block.cap)):
        sizes[kind] = netlist._Sizes({name: _Text(_device_text(kind, item, params.get((kind, name), {})))
                                      for name, item in items.items()})
    template = netlist.environment().get_template(f"{block.name}.spice.j2")
    return template.render(mos=sizes["mos"], cap=sizes["cap"], res=sizes["res"], bias=block.bias)


@dataclass(frozen=True)
class OffsetStep:
    name:  str
    kind:  str       # "mos" or "res"
    value: float     # V on a gate, or the relative change of a resistor

    @property
    def param(self):
        return f"s_{self.name.lower()}"


SELECTOR = "sel_step"


def step_block(text, block, chosen, first=1):
    """Block text with a step source on the gate of each chosen MOS and in
    series with each chosen resistor. chosen maps a device name to its
    sensitivity step. The step numbered k is on while the node sel_step is
    at k and off otherwise, so one two-way DC sweep finds every step's trip
    point. Returns the text and the steps in their order."""
    lines, steps = [], []
    nets = set(re.findall(r"\S+", text.lower()))
    for line, words, step in sensitivity.device_lines(text, chosen):
        if step is None:
            lines.append(line)
            continue
        name = step.name.lower()
        node, far = f"st_{name}", f"sf_{name}"
        for net in (node, far):
            if net in nets:
                raise RefineError(f"net {net} is already in the {block} netlist")
        index = first + len(steps)
        on = f"(abs(v({SELECTOR}) - {index}) < 0.5 ? 1 : 0)"
        if step.kind == "mos":
            lines.append(f"Bst_{step.name} {node} {words[2]} V = {{s_{name}}} * {on}")
            words[2] = node
        else:
            # a drop of the relative change times the drop across R, in
            # series with R, is the changed resistor; the second 0 V source
            # keeps both ends of R inner nets whatever it joins
            lines.append(f"Bst_{step.name} {words[1]} {node} V = {{s_{name}}} * "
                         f"(v({node}) - v({far})) * {on}")
            lines.append(f"Vsf_{step.name} {far} {words[2]} dc 0")
            words[1], words[2] = node, far
        steps.append(OffsetStep(step.name, step.kind, step.value))
        lines.append(" ".join(words))
    return "\n".join(lines), steps


def batch_netlists(design, variables):
    """Parameterised preamplifier and channel netlists, and the offset steps
    of the channel, whose values belong to this design."""
    blocks = blocks_of(design)
    steps_all = sensitivity.steps_of(blocks["shaper"], blocks["comparator"])
    chosen = {step.name: step for step in steps_all}
    texts, steps, found = [], [], set()
    for name in BLOCKS:
        text = block_text(blocks[name], variables).strip()
        if name != "preamp":
            text, more = step_block(text, name, chosen, len(steps) + 1)
            steps += more
            found |= {step.name for step in more}
        texts.append(text)
    missing = set(chosen) - found
    if missing:
        raise RefineError(f"devices not in the netlist: {sorted(missing)}")
    top = netlist.environment().get_template("channel.spice.j2").render(blocks="\n\n".join(texts))
    return texts[0], f".global {SELECTOR}\n" + top, steps


# ---------------------------------------------------------------------------
#  Batch decks
# ---------------------------------------------------------------------------

@dataclass
class Candidate:
    index:  int
    design: dict
    values: dict


def _counts(design):
    return {(block, name): (item["ng"], item.get("m", 1))
            for block in BLOCKS for name, item in design[block]["mos"].items()}


def check_batch(candidates, variables):
    """The shared netlists of a batch. Candidates whose instance or finger
    counts differ, or whose sizes differ outside the variables, are refused,
    because alterparam changes neither."""
    if not candidates:
        raise RefineError("a batch without candidates")
    first = candidates[0]
    shared = batch_netlists(first.design, variables)
    counts = _counts(first.design)
    for candidate in candidates[1:]:
        if _counts(candidate.design) != counts:
            raise RefineError(f"candidate {candidate.index} has other instance or finger counts "
                              f"than candidate {first.index}, so it needs a batch of its own")
        own = batch_netlists(candidate.design, variables)
        if own[:2] != shared[:2]:
            raise RefineError(f"candidate {candidate.index} differs from candidate {first.index} "
                              f"in a size that is not a variable of the batch")
    return shared


def _params(candidate, variables, steps=()):
    found = [(variable.param, f"{candidate.values[variable.name]:.6g}") for variable in variables]
    return found + [(step.param, f"{step.value:.6g}") for step in steps]


def render_deck(kind, corner, vdd, path, candidates, variables, window_mv=WINDOW_MV):
    entries = []
    for candidate in candidates:
        steps = batch_netlists(candidate.design, variables)[2] if kind == "channel" else ()
        entries.append({"index": candidate.index, "steps": steps,
                        "params": _params(candidate, variables, steps)})
    lines = kit.library_lines(corner) + [f".temp {corner.temp:g}"]
    lines += [f".param {name} = {value}" for name, value in entries[0]["params"]]
    head = "\n".join(lines + [f".include {Path(path).resolve()}"])
    template = netlist.environment().get_template(f"refine_{kind}.sp.j2")
    return template.render(head=head, vdd=vdd, candidates=entries, window_mv=window_mv)


# ---------------------------------------------------------------------------
#  Judging a batch log candidate by candidate
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    figures:  dict = field(default_factory=dict)
    reason:   str = ""
    finished: bool = True

    @property
    def ok(self):
        return self.finished and not self.reason


def split_log(text):
    """Text before the first marker, and each candidate's lines with whether
    its end marker was printed."""
    text = ngspice.without_osdi_warnings(text)
    head, blocks, current = [], {}, None
    for line in text.splitlines():
        mark = MARK.match(line)
        if mark:
            which, index = mark[1], int(mark[2])
            if which == BEGIN:
                if index in blocks:
                    raise RefineError(f"candidate {index} begins twice in one log")
                blocks[index] = {"lines": [], "finished": False}
                current = index
            elif current == index:
                blocks[index]["finished"] = True
                current = None
            else:
                raise RefineError(f"candidate {index} ends where it never began")
            continue
        if current is None:
            if not blocks:
                head.append(line)
            continue
        blocks[current]["lines"].append(line)
    return "\n".join(head), {index: ("\n".join(entry["lines"]), entry["finished"])
                             for index, entry in blocks.items()}


def judge(text, indices, expected):
    """Outcome of each candidate of a batch from its log."""
    head, blocks = split_log(text)
    _, trouble = ngspice.parse_log(head, ())
    if trouble:
        raise RefineError(f"the batch deck fails before its first candidate: {'; '.join(trouble)}")
    outcomes = {}
    for index in indices:
        if index not in blocks or not blocks[index][1]:
            outcomes[index] = Outcome(reason="unfinished", finished=False)
            continue
        figures, problems = ngspice.parse_log(blocks[index][0], expected)
        outcomes[index] = Outcome(figures, "; ".join(problems)) if problems else Outcome(figures)
    unknown = set(blocks) - set(indices)
    if unknown:
        raise RefineError(f"the log holds candidates {sorted(unknown)} that the batch never had")
    return outcomes


@dataclass(frozen=True)
class Point:
    corner: object
    vdd:    float

    @property
    def tag(self):
        return f"{self.corner.name}_{self.vdd:g}"


def points_of(corners, supplies=SUPPLIES):
    return [Point(corner, vdd) for corner in corners for vdd in supplies]


def simulate(render, indices, expected, points, root, jobs):
    """Run every kind of deck at every point and judge each candidate.
    render(kind, point, indices) gives the deck of those candidates, and
    expected maps each kind to its figures. Returns {index: {point tag:
    figures}} for the candidates that passed everywhere and {index: reason}
    for the failed ones. Candidates that a crash left unfinished run again
    alone, in a process of their own."""
    root = Path(root)

    def runs_for(group, suffix):
        runs, keys = [], []
        for point in points:
            for kind in expected:
                runs.append(ngspice.Run(f"{kind}_{point.tag}{suffix}", render(kind, point, group)))
                keys.append((kind, point.tag))
        return runs, keys

    def read(result):
        return (result.folder / ngspice.LOG).read_text(errors="replace")

    outcomes, again = {}, set()
    runs, keys = runs_for(indices, "")
    for (kind, tag), result in zip(keys, ngspice.run_batch(runs, root, jobs)):
        for index, outcome in judge(read(result), indices, expected[kind]).items():
            outcomes[(index, kind, tag)] = outcome
            if not outcome.finished:
                again.add(index)
    for index in sorted(again):
        runs, keys = runs_for([index], f"_alone_{index}")
        for (kind, tag), result in zip(keys, ngspice.run_batch(runs, root, jobs)):
            if outcomes[(index, kind, tag)].finished:
                continue
            outcome = judge(read(result), [index], expected[kind])[index]
            if not outcome.finished:
                outcome = Outcome(reason="unfinished when run alone", finished=False)
            outcomes[(index, kind, tag)] = outcome

    passed, failed = {}, {}
    for index in indices:
        merged, reasons = {}, []
        for point in points:
            merged[point.tag] = {}
            for kind in expected:
                outcome = outcomes[(index, kind, point.tag)]
                if not outcome.ok:
                    reasons.append(f"{kind} at {point.tag}: {outcome.reason}")
                merged[point.tag].update(outcome.figures)
        if reasons:
            failed[index] = "; ".join(reasons)
        else:
            passed[index] = merged
    return passed, failed


def run_batch(candidates, variables, points, root, jobs, kinds=("channel", "preamp"),
              window_mv=WINDOW_MV):
    """Figures of every candidate of a batch at every point, as simulate
    gives them. One ngspice process for each point and netlist steps through
    the batch."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    preamp_text, channel_text, _ = check_batch(candidates, variables)
    paths = {"preamp": root / "preamp.spice", "channel": root / "channel.spice"}
    paths["preamp"].write_text(preamp_text + "\n")
    paths["channel"].write_text(channel_text)
    by_index = {candidate.index: candidate for candidate in candidates}

    def render(kind, point, indices):
        return render_deck(kind, point.corner, point.vdd, paths[kind],
                           [by_index[index] for index in indices], variables, window_mv)

    return simulate(render, list(by_index), {kind: FIGURES[kind] for kind in kinds}, points,
                    root, jobs)


# ---------------------------------------------------------------------------
#  Margins
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    row:    str
    figure: str
    low:    float = None
    high:   float = None
    shift:  float = 0.0   # added to the figure before it is judged
    scale:  float = 1.0   # multiplies the figure before the shift is added

    def margin(self, value):
        """Normalised margin: (figure - least) / least, (greatest - figure) /
        greatest, the smaller where a row has both, of the figure times the
        scale plus the shift. Negative past a limit."""
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"row {self.row}: figure {value!r} is not a number")
        value = value * self.scale + self.shift
        found = []
        if self.low is not None:
            found.append((value - self.low) / abs(self.low))
        if self.high is not None:
            found.append((self.high - value) / abs(self.high))
        return min(found)


def load_limits(settings, limits=kit.LIMITS, project=size.PROJECT):
    rows = size.load_rows(limits, project)
    unknown = set(rows) - set(BINDING) - set(CONSTRAINTS) - set(NOT_SEARCHED)
    if unknown:
        raise RefineError(f"rows {sorted(unknown)} are neither searched nor given a reason")
    binding, constraints = [], []
    for names, found in ((BINDING, binding), (CONSTRAINTS, constraints)):
        for row, figure in names.items():
            if row not in rows:
                raise RefineError(f"row {row} is not in the limits")
            low, high, shift, scale = rows[row].low, rows[row].high, 0.0, 1.0
            if row == "offset_spread":
                high = settings.offset_fc
                scale = settings.offset_extraction
            # the schematic's figures moved by what RC extraction adds, so that
            # the search holds the margins of the netlist that is signed off
            if row == "preamp_peaking":
                shift = settings.extraction_ns
            if row == "peaking_time":
                shift = settings.chain_extraction_ns
            if row == "time_walk":
                shift = settings.walk_extraction_ns
            found.append(Limit(row, figure, low, high, shift, scale))
    return binding, constraints


def worst_margin(figures, limits):
    """Least margin over rows and points, and where: (margin, row, tag).
    figures maps a point tag to that point's figures."""
    found = None
    for tag, values in figures.items():
        for limit in limits:
            if limit.figure not in values:
                raise RefineError(f"row {limit.row}: no {limit.figure} at {tag}")
            margin = limit.margin(values[limit.figure])
            if found is None or margin < found[0]:
                found = (margin, limit.row, tag)
    if found is None:
        raise RefineError("no figures to judge")
    return found


def row_worst(figures, limit):
    """Worst figure of one row over the points: (margin, figure, tag)."""
    found = None
    for tag, values in figures.items():
        margin = limit.margin(values[limit.figure])
        if found is None or margin < found[0]:
            found = (margin, values[limit.figure], tag)
    return found


def score(figures, binding, constraints):
    """Objective (least binding margin) and the constraint violations, each
    the largest shortfall of a gating row, positive where it is missed."""
    objective = worst_margin(figures, binding)[0]
    violations = [max(0.0, -worst_margin(figures, [limit])[0]) for limit in constraints]
    return objective, violations


# ---------------------------------------------------------------------------
#  Stage one: the equations
# ---------------------------------------------------------------------------

PREDICTED = {"peaking_time", "gain", "enc", "offset_spread", "power",
             "preamp_peak", "preamp_peaking", "preamp_power"}


class Equations:
    """Predicted figures of a design at every point, from the tables."""

    def __init__(self, corners, tables, settings, sizing=size.SETTINGS):
        self.corners = corners
        self.tables = tables
        self.settings = settings
        self.setup = size.load_setup(sizing)
        self.coefficients = kit.mismatch()

    def figures(self, design):
        blocks = blocks_of(design)
        preamp, shaper, comparator = (blocks[name] for name in BLOCKS)
        c_extra = self.setup.settings["input_wiring_pf"] * 1e-12
        found = {}
        for corner in self.corners:
            table = self.tables[corner.name]
            for vdd in SUPPLIES:
                pre = equations.preamp_figures(table, preamp, corner, vdd)
                chain = equations.chain_figures(table, preamp, shaper, corner, vdd)
                _, offset = equations.offset_figure(table, preamp, shaper, comparator, corner, vdd,
                                                    self.coefficients)
                _, get = equations.preamp_point(table, preamp, vdd)
                series, flicker, parallel, c_total = equations.preamp_noise(get, c_extra)
                # at the chain's own peaking time, so that the shaping trades noise for walk
                peaking_ns = chain["chain_peaking_ns"] + self.settings.chain_error_ns
                enc = equations.enc_electrons(c_total, peaking_ns * 1e-9, series, flicker, parallel)
                power = (equations.preamp_power(preamp, vdd) + equations.shaper_power(shaper, vdd)
                         + equations.comparator_power(comparator, vdd))
                found[f"{corner.name}_{vdd:g}"] = {
                    "peaking_ns": peaking_ns,
                    "gain_mv_fc": chain["gain_mv_fc"], "enc_e": enc, "offset_fc": offset,
                    "power_mw": power * 1e3, "preamp_peak_mv_fc": pre["peak_mv_fc"],
                    "preamp_peaking_ns": pre["peaking_ns"],
                    "preamp_power_mw": equations.preamp_power(preamp, vdd) * 1e3}
        return found


def predicted_margin(model, design, binding, constraints):
    figures = model.figures(design)
    rows = [limit for limit in binding if limit.row in PREDICTED]
    gates = [limit for limit in constraints if limit.row in PREDICTED]
    return score(figures, rows, gates)


class _StageOne:
    """Cost of a point in the unit box, for scipy; picklable for its workers."""

    def __init__(self, start, settings, corners, tables_folder, binding, constraints):
        self.start, self.settings = start, settings
        self.corners, self.tables_folder = corners, tables_folder
        self.binding, self.constraints = binding, constraints
        self.model = None

    def values(self, unit):
        return {variable.name: variable.snap(variable.low + float(x) * (variable.high - variable.low))
                for variable, x in zip(self.settings.variables, unit)}

    def __call__(self, unit):
        if self.model is None:
            self.model = Equations(self.corners, size.load_tables(self.corners, self.tables_folder),
                                   self.settings)
        try:
            design = apply(self.start, self.settings.variables, self.values(unit))
            objective, violations = predicted_margin(self.model, design, self.binding,
                                                     self.constraints)
        except (equations.EquationError, channel.SizeError, RefineError, TableError, ValueError,
                ArithmeticError):
            return -WORST
        return -objective + 10.0 * sum(violations)


def stage_one(start, settings, corners, tables_folder, binding, constraints, jobs):
    from scipy.optimize import differential_evolution
    cost = _StageOne(start, settings, corners, tables_folder, binding, constraints)
    variables = settings.variables
    start_values = values_of(start, variables)
    x0 = [(start_values[v.name] - v.low) / (v.high - v.low) for v in variables]
    if not all(0.0 <= x <= 1.0 for x in x0):
        raise RefineError("the start design lies outside the bounds of the variables")
    # the population and the generations are counts, so the evaluations are
    # too; the Sobol start rounds the population up to a power of two (16 for
    # 10 variables), and the generations are counted on the unrounded one
    population = max(2, len(variables))
    generations = max(1, settings.evaluations // population - 1)
    result = differential_evolution(cost, [(0.0, 1.0)] * len(variables), x0=x0, seed=settings.seed,
                                    popsize=1, init="sobol", maxiter=generations, polish=False,
                                    tol=0.0, workers=jobs if jobs > 1 else 1,
                                    updating="deferred" if jobs > 1 else "immediate")
    return cost.values(result.x), int(result.nfev)


# ---------------------------------------------------------------------------
#  Stage two: optuna over batch ngspice runs
# ---------------------------------------------------------------------------

# Database drivers of a study URL that an extra of pyproject.toml installs
DRIVER_EXTRAS = {"psycopg2": "postgres"}


def storage_url(url, out):
    if url:
        check_driver(url)
        return url
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{(folder / 'study.db').resolve()}"


def check_driver(url):
    """Refuse a study URL whose database driver does not import. Building
    the engine, as optuna does, imports the driver but opens no connection,
    so the fault shows before stage one and no database is contacted."""
    from sqlalchemy import create_engine
    from sqlalchemy.engine import make_url
    from sqlalchemy.exc import ArgumentError
    try:
        shown = make_url(url)
    except ArgumentError as error:
        raise InputError(f"storage {url}: not a database URL ({error})") from None
    try:
        create_engine(shown).dispose()
    except ArgumentError as error:
        raise InputError(f"storage {shown}: {error}") from None
    except ImportError as error:
        module = error.name or "of the URL"
        text = f"storage {shown}: the database driver {module} is not installed"
        if module in DRIVER_EXTRAS:
            extra = DRIVER_EXTRAS[module]
            text += (f", and it comes with the project's .[{extra}] extra "
                     f"(pip install '.[{extra}]')")
        elif shown.get_backend_name() == "postgresql":
            text += (", and the project's .[postgres] extra installs psycopg2, "
                     "which a URL that begins postgresql+psycopg2:// uses")
        raise InputError(text) from None


def open_study(url, name, seed):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed)
    return optuna.create_study(study_name=name, storage=url, direction="maximize",
                               sampler=sampler, load_if_exists=True)


def suggest(trial, variables):
    return {variable.name: trial.suggest_float(variable.name, variable.low, variable.high,
                                               step=variable.step)
            for variable in variables}


def progress(text):
    sys.stdout.write("\r" + text[:150].ljust(150))
    sys.stdout.flush()


def search(url, name, variables, evaluate, trials, batch, seed, enqueue=(), on_line=progress):
    """Ask, evaluate and tell trials in batches until the study holds
    `trials` finished or running ones, whichever worker ran them. evaluate
    maps [(trial number, values)] to {trial number: (objective,
    violations, attributes)}."""
    import os
    import socket

    import optuna
    study = open_study(url, name, seed)
    owner = f"{socket.gethostname()}:{os.getpid()}"
    # the start and stage one's result, unless a trial that can still count holds them,
    # so that a resumed study whose first trials failed with their worker runs them again
    holding = [trial for trial in study.get_trials(deepcopy=False)
               if trial.state != optuna.trial.TrialState.FAIL]
    for values in enqueue:
        if not any(all(abs(trial.params.get(name, math.nan) - value) < 1e-9
                       for name, value in values.items()) for trial in holding):
            study.enqueue_trial(values)
    counted = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.RUNNING)
    told = 0
    while True:
        remaining = trials - len(study.get_trials(deepcopy=False, states=counted))
        if remaining < 1:
            break
        asked = [study.ask() for _ in range(min(batch, remaining))]
        for trial in asked:
            trial.set_user_attr("owner", owner)
        items = [(trial.number, suggest(trial, variables)) for trial in asked]
        results = evaluate(items)
        for trial in asked:
            objective, violations, attributes = results[trial.number]
            trial.set_user_attr("violations", [float(v) for v in violations])
            for index, value in enumerate(violations):
                trial.set_constraint(f"gate_{index}", float(value))
            for key, value in attributes.items():
                trial.set_user_attr(key, value)
            study.tell(trial, float(objective))
            told += 1
        best = best_trial(study)
        done = len(study.get_trials(deepcopy=False, states=counted[:1]))
        where = f", {best.user_attrs['worst']}" if best and "worst" in best.user_attrs else ""
        on_line(f"trial {done}/{trials}, {told} here, best margin {best.value:+.4f} "
                f"(trial {best.number}{where})" if best else
                f"trial {done}/{trials}, {told} here, no trial meets the gating rows yet")
    return study


def best_trial(study, constraints=None):
    """The feasible trial of greatest objective. Given the gating rows,
    objectives within TIE of the greatest count as equal, and of those the
    trial with the most margin on the gating rows that have one is taken."""
    import optuna
    feasible = [trial for trial in study.get_trials(states=(optuna.trial.TrialState.COMPLETE,))
                if not any(v > 0 for v in trial.user_attrs.get("violations", [1.0]))]
    if not feasible:
        return None
    best = max(feasible, key=lambda trial: (trial.value, -trial.number))
    if not constraints:
        return best
    graded = [limit for limit in constraints if limit.row not in FLAGS]
    near = [trial for trial in feasible
            if trial.value >= best.value - TIE and trial.user_attrs.get("figures")]
    return max(near, key=lambda trial: (worst_margin(trial.user_attrs["figures"], graded)[0],
                                        trial.value, -trial.number), default=best)


def _drawing(text):
    try:
        return drawn_height(text), ""
    except RefineError as error:
        return None, str(error)


def draw_all(texts, jobs):
    """Drawn channel height or the reason it cannot be drawn, for each design
    text, on `jobs` worker processes."""
    if jobs <= 1 or len(texts) <= 1:
        return [_drawing(text) for text in texts]
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=min(jobs, len(texts))) as pool:
        return list(pool.map(_drawing, texts))


class Simulator:
    """Evaluates trials by batch ngspice runs of the schematic. Each
    candidate is drawn first, and one that the layout cannot draw, or draws
    over the channel pitch, fails without a simulation."""

    def __init__(self, start, settings, points, binding, constraints, root, jobs,
                 kinds=("channel", "preamp"), runner=None, pitch=None):
        self.runner = runner or run_batch
        self.pitch = pitch
        self.start, self.settings, self.points = start, settings, points
        self.binding, self.constraints = binding, constraints
        self.root, self.jobs, self.kinds = Path(root), jobs, kinds
        self.batches = 0
        self.seconds = []

    def __call__(self, items):
        candidates, out, refused = [], {}, {}
        for number, values in items:
            try:
                candidates.append(Candidate(number, apply(self.start, self.settings.variables, values),
                                            values))
            except (channel.SizeError, RefineError) as error:
                refused[number] = str(error)
        if self.pitch is not None and candidates:
            texts = [size.design_text(candidate.design, "design/sizing.toml", kit.LIMITS,
                                      "build/tables") for candidate in candidates]
            drawn = draw_all(texts, self.jobs)
            kept = []
            for candidate, (height, reason) in zip(candidates, drawn):
                if height is None:
                    refused[candidate.index] = reason
                elif height > self.pitch:
                    refused[candidate.index] = (f"row channel_pitch: drawn {height:.2f} um high, "
                                                f"over {self.pitch:g} um")
                else:
                    kept.append(candidate)
            candidates = kept
        self.batches += 1
        began = time.perf_counter()
        passed, failed = (self.runner(candidates, self.settings.variables, self.points,
                                      self.root / f"batch_{self.batches:03d}", self.jobs, self.kinds)
                          if candidates else ({}, {}))
        self.seconds.append(time.perf_counter() - began)
        failed.update(refused)
        for number, figures in passed.items():
            objective, violations = score(figures, self.binding, self.constraints)
            _, row, tag = worst_margin(figures, self.binding)
            out[number] = (objective, violations, {"figures": figures, "worst": f"{row} at {tag}"})
        for number, reason in failed.items():
            out[number] = (WORST, [1.0] * max(1, len(self.constraints)), {"failed": reason[:2000]})
        return out


# ---------------------------------------------------------------------------
#  Whole refinement and its report
# ---------------------------------------------------------------------------

def stale_trials(study):
    """Fail the trials that a worker on this host left running when it
    ended, so that the count of a resumed study holds only real trials."""
    import socket

    import optuna
    import psutil
    host = socket.gethostname()
    for trial in study.get_trials(states=(optuna.trial.TrialState.RUNNING,)):
        owner = trial.user_attrs.get("owner", "")
        name, _, pid = owner.rpartition(":")
        if name == host and pid.isdigit() and not psutil.pid_exists(int(pid)):
            study._storage.set_trial_state_values(trial._trial_id, optuna.trial.TrialState.FAIL)


def _figures_of(trial):
    return trial.user_attrs.get("figures")


def trial_with(study, values, variables):
    for trial in study.trials:
        if all(abs(trial.params.get(v.name, math.nan) - values[v.name]) < 1e-9 for v in variables):
            if _figures_of(trial) or "failed" in trial.user_attrs:
                return trial
    return None


def row_lines(label, figures, limits, predicted=None):
    lines = []
    for limit in limits:
        margin, value, tag = row_worst(figures, limit)
        text = f"  {label:<7} {limit.row:<15} {value:>10.4g} at {tag:<11} margin {margin:+.4f}"
        if predicted:
            text += ("   predicted " + (f"{row_worst(predicted, limit)[0]:+.4f}"
                                        if limit.figure in next(iter(predicted.values()))
                                        else "none, no equation"))
        else:
            text += "   predicted none"
        lines.append(text)
    return lines


def quarter_area(design):
    """Copy of a design with the comparator input pair at a quarter of its
    area as the planted fault draws it: each finger a quarter as wide,
    snapped down to the grid and never under the kit's narrowest finger."""
    copied = copy.deepcopy(design)
    limits = drawable.limits()
    for name in ("M17", "M18"):
        item = copied["comparator"]["mos"][name]
        finger = math.floor(item["w"] / item["ng"] / 4 / limits.grid + 1e-9) * limits.grid
        least = limits.mos_finger[item["type"]].value
        item["w"] = round(max(finger, least) * item["ng"], 6)
    return copied


def refine(start, out=OUT, url=None, study_name="refine", variables_path=VARIABLES,
           limits=kit.LIMITS, project=size.PROJECT, tables="build/tables", jobs=1,
           trials=None, batch=None, stage_one_jobs=None, on_line=progress):
    settings = load_settings(variables_path)
    trials = settings.trials if trials is None else trials
    batch = settings.batch if batch is None else batch
    if min(trials, batch, jobs) < 1:
        raise RefineError("trial, batch and worker counts must be at least 1")
    binding, constraints = load_limits(settings, limits, project)
    corners = kit.load_corners(limits)
    points = points_of(corners)
    design = load_design(start)
    variables = settings.variables
    start_values = values_of(design, variables)
    for variable in variables:
        if not variable.low <= start_values[variable.name] <= variable.high:
            raise RefineError(f"variable {variable.name}: the start's {start_values[variable.name]:g} "
                              f"lies outside {variable.low:g} to {variable.high:g}")
    check_drawable(design, variables, variables_path)
    url = storage_url(url, out)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report = [f"llampsizer refine from {start}"]

    # stage one
    one_values, evaluations = stage_one(design, settings, corners, tables, binding, constraints,
                                        stage_one_jobs or jobs)
    model = Equations(corners, size.load_tables(corners, tables), settings)
    one_design = apply(design, variables, one_values)
    start_predicted = model.figures(design)
    one_predicted = model.figures(one_design)
    report.append(f"stage one: {evaluations} evaluations of the equations, predicted least margin "
                  f"{predicted_margin(model, design, binding, constraints)[0]:+.4f} at the start and "
                  f"{predicted_margin(model, one_design, binding, constraints)[0]:+.4f} at its result "
                  f"(rows with an equation: "
                  f"{', '.join(l.row for l in binding if l.row in PREDICTED)})")

    # stage two
    pitch = size.limit(size.load_rows(limits, project), "channel_pitch", "high")
    simulator = Simulator(design, settings, points, binding, constraints, out / "runs", jobs,
                          pitch=pitch)
    study = open_study(url, study_name, settings.seed)
    stale_trials(study)
    study = search(url, study_name, variables, simulator, trials, batch, settings.seed,
                   enqueue=(start_values, one_values), on_line=on_line)
    on_line("")
    sys.stdout.write("\n")

    first = trial_with(study, start_values, variables)
    best = best_trial(study, constraints)
    import optuna
    finished = study.get_trials(states=(optuna.trial.TrialState.COMPLETE,))
    failed = [trial for trial in finished if "failed" in trial.user_attrs]
    report.append(f"stage two: {len(study.trials)} trials in the study ({len(failed)} failed), "
                  f"{simulator.batches} batches of at most {batch} run here at "
                  f"{len(points)} points, seed {settings.seed}")
    if first is None or not _figures_of(first):
        report.append("the start design gave no figures: "
                      + (first.user_attrs.get("failed", "not run") if first else "not run"))
    if best is None:
        report.append("no trial meets every gating row")
        (out / "report.txt").write_text("\n".join(report) + "\n")
        raise RefineError("no trial meets every gating row; see " + str(out / "report.txt"))

    best_values = {variable.name: best.params[variable.name] for variable in variables}
    final = apply(design, variables, best_values)
    try:
        final_predicted = model.figures(final)
    except (equations.EquationError, channel.SizeError, TableError, ValueError,
            ArithmeticError) as error:
        final_predicted = None
        report.append(f"the equations cannot evaluate the refined design: {error}")
    top = best_trial(study)
    report.append(f"best trial {best.number}: least binding margin {best.value:+.4f}"
                  + (f", taken over trial {top.number} ({top.value:+.4f}) for its margin on the "
                     f"gating rows" if top.number != best.number else ""))
    if first is not None and _figures_of(first):
        report.append(f"start trial {first.number}: least binding margin {first.value:+.4f}, "
                      f"gating rows {'met' if not any(first.user_attrs['violations']) else 'missed'}")
    report.append("")
    report.append("  design  row             worst figure at point       margin")
    for label, trial, predicted in (("before", first, start_predicted),
                                    ("after", best, final_predicted)):
        if trial is not None and _figures_of(trial):
            report += row_lines(label, _figures_of(trial), binding + constraints, predicted or {})
    report.append("")
    report.append("variables: " + ", ".join(
        f"{v.name} {start_values[v.name]:g} -> {best_values[v.name]:g}" for v in variables))
    if simulator.seconds:
        report.append(f"batch time: {sum(simulator.seconds):.0f} s over {len(simulator.seconds)} "
                      f"batches with {jobs} workers")

    # design review A4: the final design and its quarter-area copy through the same decks
    copy_design = quarter_area(final)
    checked, missed = run_batch([Candidate(0, final, best_values),
                                 Candidate(1, copy_design, values_of(copy_design, variables))],
                                variables, points, out / "runs" / "quarter_area", jobs)
    offset = next(limit for limit in binding if limit.row == "offset_spread")
    for index, label in ((0, "final design"), (1, "quarter-area copy")):
        if index in checked:
            _, value, tag = row_worst(checked[index], offset)
            report.append(f"offset of the {label} from the sensitivity run: {value:.4f} fC at {tag}")
        else:
            report.append(f"offset of the {label}: no figure ({missed[index][:300]})")

    text = edited_text(Path(start).read_text(), variables, best_values, variables_path)
    if load_design_text(text) != final:
        raise RefineError("the edited design file does not hold the refined sizes")
    height = drawn_height(text)
    report.append(f"channel drawn {height:.2f} um high, against the {pitch:g} um of channel_pitch")
    if height > pitch:
        (out / "report.txt").write_text("\n".join(report) + "\n")
        raise RefineError(f"row channel_pitch: the refined channel is drawn {height:.2f} um high")
    (out / "channel.toml").write_text(text)
    (out / "report.txt").write_text("\n".join(report) + "\n")
    write_trials(study, out / "trials.json")
    return study, best, out / "channel.toml"


def drawn_height(text):
    """Height of the channel cell drawn from a design file, in um."""
    try:
        return size.trial_draw(text)
    except size.SizingError as error:
        raise RefineError(str(error)) from None


def write_trials(study, path):
    import json
    rows = []
    for trial in study.trials:
        rows.append({"number": trial.number, "state": trial.state.name, "value": trial.value,
                     "params": trial.params, "violations": trial.user_attrs.get("violations"),
                     "failed": trial.user_attrs.get("failed"),
                     "figures": trial.user_attrs.get("figures")})
    Path(path).write_text(json.dumps(rows, indent=1) + "\n")


# ---------------------------------------------------------------------------
#  Batch against one process for each candidate
# ---------------------------------------------------------------------------

def timing(start, settings, points, root, jobs, count, seed):
    """Wall time of `count` candidates in one batch against the same
    candidates each in a process of its own, on the same workers, with the
    figures of both. The candidates are drawn with a fixed seed."""
    design = load_design(start)
    check_drawable(design, settings.variables, "the [refine] table")
    rng = np.random.default_rng(seed)
    candidates = []
    for index in range(count):
        values = {v.name: v.snap(rng.uniform(v.low, v.high)) for v in settings.variables}
        candidates.append(Candidate(index, apply(design, settings.variables, values), values))
    root = Path(root)
    began = time.perf_counter()
    batch = run_batch(candidates, settings.variables, points, root / "batch", jobs)
    batch_s = time.perf_counter() - began

    # each candidate in its own process at each point, with the same workers
    began = time.perf_counter()
    single_root = root / "single"
    single_root.mkdir(parents=True, exist_ok=True)
    preamp_text, channel_text, _ = check_batch(candidates, settings.variables)
    paths = {"preamp": single_root / "preamp.spice", "channel": single_root / "channel.spice"}
    paths["preamp"].write_text(preamp_text + "\n")
    paths["channel"].write_text(channel_text)
    runs, keys = [], []
    for candidate in candidates:
        for point in points:
            for kind in ("channel", "preamp"):
                deck = render_deck(kind, point.corner, point.vdd, paths[kind], [candidate],
                                   settings.variables)
                runs.append(ngspice.Run(f"{kind}_{point.tag}_{candidate.index}", deck))
                keys.append((candidate.index, kind, point.tag))
    results = ngspice.run_batch(runs, single_root, jobs)
    single_s = time.perf_counter() - began
    single = {}
    for (index, kind, tag), result in zip(keys, results):
        text = (result.folder / ngspice.LOG).read_text(errors="replace")
        outcome = judge(text, [index], FIGURES[kind])[index]
        single.setdefault(index, {}).setdefault(tag, {}).update(outcome.figures if outcome.ok else {})
    return batch_s, single_s, batch, single
