# ---------------------------------------------------------------------------
#  headroom.py : saturation margins at the operating point
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from llampsizer import kit, ngspice

LIMIT_V  = 0.1
INSTANCE = re.compile(r"^X(M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.M)

# Bias of the preamplifier as in its bench
PREAMP_TOP = """\
Vdd   VDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Cdet  IN 0 20p
Xdut  IN OUT VDD 0 IREF_IN IREF_FB preamp
"""


def devices(netlist_text):
    # diodes and MOS capacitors are left out, having no saturation to keep
    found = {}
    for name, drain, gate, source, _body, model in INSTANCE.findall(netlist_text):
        if drain != gate and drain != source:
            found[name.lower()] = model
    if not found:
        raise ValueError("no transistor outside a diode in the netlist")
    return found


def deck(netlist_path, corner, vdd, top=PREAMP_TOP):
    parts = devices(Path(netlist_path).read_text())
    prints = []
    for name, model in parts.items():
        prefix = f"@n.xdut.x{name}.n{model}"
        prints.append(f"let vds_{name} = abs({prefix}[vds])")
        prints.append(f"let vdsat_{name} = abs({prefix}[vdss])")
        prints.append(f'echo "margin_{name} = $&vds_{name}" "$&vdsat_{name}"')
    lines = ["operating-point headroom", *kit.library_lines(corner), f".temp {corner.temp:g}",
             f".include {Path(netlist_path).resolve()}", top.format(vdd=f"{vdd:g}"),
             ".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"margin_{name}" for name in parts]


# ---------------------------------------------------------------------------
#  Margins
# ---------------------------------------------------------------------------

def margins(pairs):
    return {name: vds - vdsat for name, (vds, vdsat) in pairs.items()}


def worst(values):
    if not values:
        raise ValueError("no margin to judge")
    name = min(values, key=values.get)
    return name, values[name]


def faults(values, limit=LIMIT_V):
    return [f"{name}: {value * 1e3:.0f} mV beyond VDSAT, under {limit * 1e3:.0f} mV"
            for name, value in sorted(values.items()) if not value >= limit]


def run(netlist_path, root, jobs, limits=kit.LIMITS, supplies=(3.0, 3.3)):
    runs, cases = [], []
    for corner in kit.load_corners(limits):
        for vdd in supplies:
            text, names = deck(netlist_path, corner, vdd)
            runs.append(ngspice.Run(f"headroom_{corner.name}_{vdd:g}", text, ()))
            cases.append((corner.name, vdd))

    expected = {name.removeprefix("margin_") for name in names}
    table = {}
    for case, result in zip(cases, ngspice.run_batch(runs, root, jobs)):
        result.check()
        pairs = read_pairs((result.folder / ngspice.LOG).read_text())
        if set(pairs) != expected:
            raise ValueError(f"{result.name}: margins printed for {sorted(pairs)}, "
                             f"expected {sorted(expected)}")
        table[case] = margins(pairs)
    return table


def read_pairs(text):
    pairs = {}
    for name, vds, vdsat in re.findall(r"^margin_(\S+) = (\S+) (\S+)\s*$", text, re.M):
        if name in pairs:
            raise ValueError(f"margin of {name} printed twice")
        pairs[name] = (float(vds), float(vdsat))
    if not pairs:
        raise ValueError("no margin printed")
    return pairs


# ---------------------------------------------------------------------------
#  Channel through the shaper
# ---------------------------------------------------------------------------

RAIL_V = 0.2
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh")

CHANNEL_TOP = """\
Vdd   VDD  0 {vdd}
Vddd  VDDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Ish   VDD IREF_SH 5u
Icmp  VDD IREF_CMP 5u
Vthn  VTH_N 0 {threshold}
Vthp  VTH_P 0 {threshold}
Cdet  IN 0 20p
Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
"""

BLOCK = re.compile(r"^\.subckt (\S+) (.*?)^\.ends", re.M | re.S)
CALL  = re.compile(r"^X(\S+)\s.*\s(preamp|shaper)\s*$", re.M)


def channel_parts(netlist_text):
    blocks = {name: body for name, body in BLOCK.findall(netlist_text)}
    calls = {block: "x" + name.lower() for name, block in CALL.findall(blocks.get("channel", ""))}
    if set(calls) != {"preamp", "shaper"}:
        raise ValueError("the channel does not call both the preamplifier and the shaper")
    parts = {}
    for block, instance in calls.items():
        for name, model in devices(blocks[block]).items():
            parts[f"{instance}.x{name}"] = model
    ports = {port.lower() for port in blocks["shaper"].split("\n")[0].split()}
    nets = set()
    for line in blocks["shaper"].splitlines()[1:]:
        if line.startswith("X"):
            for word in line.split()[1:]:
                if word in MODELS or "=" in word:
                    break
                nets.add(word.lower())
    nets = sorted(nets - ports)
    return parts, [f"{calls['shaper']}.{net}" for net in nets]


def channel_deck(netlist_path, corner, vdd):
    parts, nets = channel_parts(Path(netlist_path).read_text())
    prints = []
    for name, model in parts.items():
        prefix = f"@n.xdut.{name}.n{model}"
        tag = name.replace(".", "_")
        prints.append(f"let vds_{tag} = abs({prefix}[vds])")
        prints.append(f"let vdsat_{tag} = abs({prefix}[vdss])")
        prints.append(f'echo "margin_{tag} = $&vds_{tag}" "$&vdsat_{tag}"')
    for net in nets:
        tag = net.replace(".", "_")
        prints.append(f"let node_{tag} = v(xdut.{net})")
        prints.append(f'echo "node_{tag} = $&node_{tag}"')
    top = CHANNEL_TOP.format(vdd=f"{vdd:g}", threshold=f"{vdd - 0.3:g}")
    lines = ["channel operating point", *kit.library_lines(corner), f".temp {corner.temp:g}",
             f".include {Path(netlist_path).resolve()}", top,
             ".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n", [name.replace(".", "_") for name in parts], \
        [net.replace(".", "_") for net in nets]


def read_nodes(text):
    nodes = {}
    for name, value in re.findall(r"^node_(\S+) = (\S+)\s*$", text, re.M):
        if name in nodes:
            raise ValueError(f"node {name} printed twice")
        nodes[name] = float(value)
    if not nodes:
        raise ValueError("no node printed")
    return nodes


def rail_faults(nodes, vdd, limit=RAIL_V):
    return [f"{name} at {value:.3f} V is within {limit * 1e3:.0f} mV of a rail"
            for name, value in sorted(nodes.items())
            if not (limit <= value <= vdd - limit)]


def run_channel(netlist_path, root, jobs, cases):
    runs, expected = [], None
    for corner, vdd in cases:
        text, parts, nets = channel_deck(netlist_path, corner, vdd)
        runs.append(ngspice.Run(f"channel_op_{corner.name}_{vdd:g}", text, ()))
        expected = (set(parts), set(nets))

    table = {}
    for (corner, vdd), result in zip(cases, ngspice.run_batch(runs, root, jobs)):
        result.check()
        text = (result.folder / ngspice.LOG).read_text()
        pairs, nodes = read_pairs(text), read_nodes(text)
        if (set(pairs), set(nodes)) != expected:
            raise ValueError(f"{result.name}: printed margins or nodes differ from the deck's")
        table[(corner.name, vdd)] = (margins(pairs), nodes)
    return table
