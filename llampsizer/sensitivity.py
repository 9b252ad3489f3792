# ---------------------------------------------------------------------------
#  sensitivity.py : offset shares of each device, one sigma at a time
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from llampsizer import channel, equations, kit, netlist, ngspice, offset

# The long form, whose one trip sweep each step repeats
BENCH = Path("benches/long/offset.sp")

# Stage-2 devices that carry the signal, the loads or the threshold; every
# MOS and rppd of the comparator is stepped as well
SHAPER_MOS = ("M12", "M13", "MT12", "MT13", "MFN", "MFP")
SHAPER_RES = ("R11", "R12", "RD1", "RD2")

# Lines of the offset bench that the steps repeat, so both find the trip alike
SWEEP = {"dc":   r"^dc\s+vdth\s.*$",
         "half": r"^let\s+half\s*=.*$",
         "meas": r"^meas\s+dc\s+trip_v\s.*$"}


class SensitivityError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Devices and their sigmas
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    name:      str
    kind:      str     # "mos" or "res"
    parameter: str
    value:     float   # V of gate source, or relative length change

    @property
    def figure(self):
        return f"trip_{self.name.lower()}"


def steps(sizes="design/channel.toml", coefficients=None):
    return steps_of(channel.load(sizes, "shaper"), channel.load(sizes, "comparator"), coefficients)


def steps_of(shaper, comparator, coefficients=None):
    coefficients = coefficients or kit.mismatch()
    chosen = [(shaper, SHAPER_MOS, SHAPER_RES),
              (comparator, tuple(comparator.mos), tuple(comparator.res or {}))]
    found = []
    for block, mos_names, res_names in chosen:
        for name in mos_names:
            mos = block.mos[name]
            found.append(Step(name, "mos", f"dvt_{name.lower()}",
                              equations.mos_sigma(coefficients, mos.type, mos.w, mos.l)))
        for name in res_names:
            res = block.res[name]
            found.append(Step(name, "res", f"drl_{name.lower()}",
                              equations.rppd_sigma(coefficients, res.w, res.l)))
    names = [step.name for step in found]
    if len(set(names)) != len(names):
        raise SensitivityError("a device name is in two blocks")
    return found


# ---------------------------------------------------------------------------
#  Netlist with a source on each gate and a factor on each length
# ---------------------------------------------------------------------------

SI = {"": 1.0, "u": 1e-6, "n": 1e-9}


def metres(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([un]?)", text, re.I)
    if match is None:
        raise SensitivityError(f"length {text!r} is not a plain number")
    return float(match[1]) * SI[match[2].lower()]


def device_lines(text, chosen):
    """Each line of a block with its words and the step of its instance, or
    None where chosen, which maps an instance name to its step, has none."""
    for line in text.splitlines():
        words = line.split()
        yield line, words, chosen.get(words[0][1:]) if words and words[0].startswith("X") else None


def perturbed_block(text, chosen):
    # a positive gate source raises the gate above its net
    lines, seen = [], set()
    nets = set(re.findall(r"\S+", text))
    for line, words, step in device_lines(text, chosen):
        if step is None:
            lines.append(line)
            continue
        seen.add(step.name)
        if step.kind == "mos":
            node = f"vt_{step.name}"
            if node in nets:
                raise SensitivityError(f"net {node} is already in the netlist")
            lines.append(f"Vvt_{step.name} {node} {words[2]} dc {{{step.parameter}}}")
            words[2] = node
        else:
            lengths = [index for index, word in enumerate(words) if word.startswith("l=")]
            if len(lengths) != 1:
                raise SensitivityError(f"{step.name} has no single length: {line}")
            drawn = metres(words[lengths[0]][2:])
            words[lengths[0]] = f"l={{{drawn:.6g}*(1+{step.parameter})}}"
        lines.append(" ".join(words))
    return "\n".join(lines), seen


def perturbed_netlist(all_steps, sizes="design/channel.toml"):
    chosen = {step.name: step for step in all_steps}
    blocks, seen = [], set()
    for name in ("preamp", "shaper", "comparator"):
        text = netlist.render_block(channel.load(sizes, name)).strip()
        if name != "preamp":
            text, found = perturbed_block(text, chosen)
            seen |= found
        blocks.append(text)
    missing = set(chosen) - seen
    if missing:
        raise SensitivityError(f"devices not in the netlist: {sorted(missing)}")
    params = [f".param {step.parameter} = 0" for step in all_steps]
    top = netlist.environment().get_template("channel.spice.j2").render(blocks="\n\n".join(blocks))
    return "\n".join(params) + "\n\n" + top


# ---------------------------------------------------------------------------
#  Deck
# ---------------------------------------------------------------------------

def sweep_lines(bench=BENCH):
    text = Path(bench).read_text()
    found = {}
    for name, pattern in SWEEP.items():
        lines = re.findall(pattern, text, re.M | re.I)
        if len(lines) != 1:
            raise SensitivityError(f"{bench}: expected one '{name}' line of the trip sweep, "
                                   f"found {len(lines)}")
        found[name] = lines[0].strip()
    return found


def deck(netlist_path, corner, vdd, all_steps, bench=BENCH):
    # the bench's own control block runs first and gives the nominal trip,
    # A_f and the AC sweep; each step then repeats the trip sweep
    sweep = sweep_lines(bench)
    text = netlist.bench_deck(Path(bench), Path(netlist_path), corner, vdd)
    if text.count("\n.endc") != 1:
        raise SensitivityError(f"{bench} has no single .endc")
    lines = []
    for step in all_steps:
        lines += [f"alterparam {step.parameter} = {step.value:.6e}", "reset",
                  sweep["dc"], sweep["half"], sweep["meas"],
                  f"let {step.figure} = trip_v * 1e3",
                  f'echo "{step.figure} = $&{step.figure}"',
                  f"alterparam {step.parameter} = 0"]
    return text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")


# ---------------------------------------------------------------------------
#  Shares
# ---------------------------------------------------------------------------

@dataclass
class Sensitivity:
    corner:        str
    vdd:           float
    trip_mv:       float
    follower_gain: float
    gain_mv_fc:    float
    shares_mv:     dict    # at the comparator input

    @property
    def total_mv(self):
        return math.sqrt(sum(value ** 2 for value in self.shares_mv.values()))

    @property
    def spread_fc(self):
        return self.total_mv / self.gain_mv_fc


def shares(figures, all_steps, corner, vdd, gain_mv_fc):
    needed = ["trip_mv", "follower_gain"] + [step.figure for step in all_steps]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SensitivityError(f"{corner} {vdd:g} V: no {', '.join(missing)}")
    values = [figures[name] for name in needed]
    if not all(math.isfinite(value) for value in values + [gain_mv_fc]):
        raise SensitivityError(f"{corner} {vdd:g} V: a figure is not finite")
    follower = figures["follower_gain"]
    if follower <= 0 or gain_mv_fc <= 0:
        raise SensitivityError(f"{corner} {vdd:g} V: follower gain {follower:g} or pulse gain "
                               f"{gain_mv_fc:g} mV/fC is not positive")
    nominal = figures["trip_mv"]
    parts = {step.name: follower * (figures[step.figure] - nominal) for step in all_steps}
    return Sensitivity(corner, vdd, nominal, follower, gain_mv_fc, parts)


def result_of(result, all_steps, corner, vdd):
    if not result.ok:
        raise SensitivityError(f"{corner} {vdd:g} V: {result.reason} "
                               f"(log in {result.folder / ngspice.LOG})")
    try:
        gain = offset.figures(result.folder, ngspice.LOG)["ac_gain_mv_fc"]
    except offset.OffsetError as error:
        raise SensitivityError(f"{corner} {vdd:g} V: {error}") from None
    return shares(result.figures, all_steps, corner, vdd, gain)


def run(corners, supplies, root, jobs, sizes="design/channel.toml", bench=BENCH,
        all_steps=None):
    all_steps = steps(sizes) if all_steps is None else all_steps
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    netlist_path = root / "channel_sensitivity.spice"
    netlist_path.write_text(perturbed_netlist(all_steps, sizes))

    figures = ("trip_mv", "follower_gain", *(step.figure for step in all_steps))
    runs, keys = [], []
    for corner in corners:
        for vdd in supplies:
            runs.append(ngspice.Run(f"sensitivity_{corner.name}_{vdd:g}",
                                    deck(netlist_path, corner, vdd, all_steps, bench), figures))
            keys.append((corner.name, vdd))
    results = ngspice.run_batch(runs, root, jobs)
    return {key: result_of(result, all_steps, *key) for key, result in zip(keys, results)}
