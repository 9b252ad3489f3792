# ---------------------------------------------------------------------------
#  loop_peaking.py : preamplifier loop margin against closed-loop peaking
# ---------------------------------------------------------------------------
# Run from the repository root: python doc/probes/loop_peaking.py
# The loop is broken at the gate of M1 with its gate capacitance replicated
# on IN, which is an estimate and not the Tian probe of the loop-gain bench.

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from llampsizer import channel, kit  # noqa: E402

NETLIST = Path("netlist/preamp.spice").read_text()
HEADER  = ".subckt preamp IN OUT VDD VSS IREF_IN IREF_FB"


def deck(extra_drain_cap, data):
    opened = NETLIST.replace("XM1  D1   IN ", "XM1  D1   G  ").replace(HEADER, HEADER + " G")
    opened = opened.replace(".ends preamp", f"Cd1 D1 VSS {extra_drain_cap}\n.ends preamp")
    closed = NETLIST.replace(".ends preamp", f"Cd1 D1 VSS {extra_drain_cap}\n.ends preamp")
    closed = closed.replace(".subckt preamp ", ".subckt preamp_closed ")
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    return "\n".join([
        "preamplifier loop probe", *kit.library_lines(corner), opened, closed,
        "Vdd VDD 0 3.3",
        "Iin VDD IREF_IN 5u", "Ifb VDD IREF_FB 1u", "Cdet IN 0 20p",
        "X1 IN OUT VDD 0 IREF_IN IREF_FB G preamp",
        "Lbig IN G 1e9", "Cbig G drive 1", "Vac drive 0 ac 1", "Crep IN 0 1.9p",
        "Iin2 VDD IREF_IN2 5u", "Ifb2 VDD IREF_FB2 1u", "Cdet2 IN2 0 20p",
        "Iq 0 IN2 dc 0 ac 1",
        "X2 IN2 OUT2 VDD 0 IREF_IN2 IREF_FB2 preamp_closed",
        ".control", "op", "print @n.x2.xmf1.nsg13_hv_nmos[gm]",
        "ac dec 100 1e4 1e9",
        f"wrdata {data} abs(-v(in)/v(g)) cphase(-v(in)/v(g)) abs(v(out2))",
        ".endc", ".end", ""])


def probe(extra_drain_cap, folder):
    data = folder / "loop.dat"
    (folder / "deck.cir").write_text(deck(extra_drain_cap, data))
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    log = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=kit.environment(),
                         capture_output=True, text=True, check=True).stdout
    gm_feedback = float(re.search(r"xmf1\.nsg13_hv_nmos\[gm\] = (\S+)", log)[1])

    table = np.loadtxt(data)
    frequency, loop, phase, response = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    crossing = np.nonzero(loop < 1)[0][0]
    margin = 180 + np.degrees(np.unwrap(phase))[crossing]

    # feedback roll-off 1/(gm + s Cf) of the same netlist
    cf = channel.load().cap["CF1"]
    feedback_cap = 1.5e-15 * cf.w * cf.l
    rolloff = 1 / np.abs(gm_feedback + 2j * np.pi * frequency * feedback_cap)
    corrected = response / rolloff
    return margin, response.max() / response[0], corrected.max() / corrected[0]


if __name__ == "__main__":
    print("added C at D1   margin   |Z| peak/low   corrected peak/low")
    for extra in ("1f", "2p", "5p", "10p"):
        with tempfile.TemporaryDirectory() as folder:
            margin, plain, corrected = probe(extra, Path(folder))
        print(f"{extra:>12s} {margin:7.1f}  {plain:12.2f}  {corrected:18.2f}")
