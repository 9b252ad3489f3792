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
    found = {}
    for name, drain, gate, _source, _body, model in INSTANCE.findall(netlist_text):
        if drain != gate:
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
