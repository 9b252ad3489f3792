# ---------------------------------------------------------------------------
#  offset_groups.py : offset spread of the channel by groups of devices
# ---------------------------------------------------------------------------
# A probe for doc/comparator.rst, not a gate. Each group runs benches/offset.sp
# under the mismatch libraries with fixed seeds, with the mismatch of every
# device outside the group switched off by the kit's instance parameter
# mm_ok=0, and prints the spread of the trip point referred to the comparator
# input (trip at the pins times A_f) in mV rms.
#
#     .venv/bin/python doc/probes/offset_groups.py --samples 20 --jobs 4

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from llampsizer import kit, netlist, ngspice  # noqa: E402

GROUPS = {
    "comparator pair M17, M18":         {"comparator": ["XM17", "XM18"]},
    "comparator stage-A loads":         {"comparator": ["XRA1", "XRA2", "XMK", "XML1", "XML2"]},
    "comparator stage B":               {"comparator": ["XM23", "XM24", "XM25", "XM26", "XRB"]},
    "comparator stage C, tails, bias":  {"comparator": ["XM27", "XMT27", "XMIP", "XMIN", "XMT17",
                                                        "XMT23", "XMC0", "XMC1", "XMCP"]},
    "stage-2 pair M12, M13":            {"shaper": ["XM12", "XM13"]},
    "stage-2 tails MT12, MT13":         {"shaper": ["XMT12", "XMT13"]},
    "R11, R12, RD1, RD2":               {"shaper": ["XR11", "XR12", "XRD1", "XRD2"]},
    "threshold followers MFN, MFP":     {"shaper": ["XMFN", "XMFP"]},
    "every device":                     None,
}


def variant(text, keep):
    lines, block = [], None
    for line in text.splitlines():
        match = re.match(r"\.subckt (\S+)", line)
        if match:
            block = match.group(1)
        if keep is not None and line.startswith("X") and ("sg13_hv" in line or " rppd " in line):
            if line.split()[0] not in keep.get(block, []):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args()

    corner = {c.name: c for c in kit.load_corners()}[args.corner]
    work = Path(tempfile.mkdtemp(prefix="offset_groups_"))
    source = Path("netlist/channel.spice").read_text()
    runs = []
    for number, (name, keep) in enumerate(GROUPS.items()):
        path = work / f"group{number}.spice"
        path.write_text(variant(source, keep))
        lines = netlist.bench_deck(Path("benches/offset.sp"), path, corner, args.vdd).splitlines()
        libraries = kit.library_lines(corner, mismatch=True)
        lines = [line for line in lines if not line.startswith(".lib")]
        for seed in range(1, args.samples + 1):
            deck = [lines[0], f".option seed={seed}", *libraries, *lines[1:]]
            runs.append(ngspice.Run(f"group{number}_{seed}", "\n".join(deck) + "\n",
                                    ("trip_mv", "follower_gain")))

    shifts = {}
    for result in ngspice.run_batch(runs, work / "runs", args.jobs):
        result.check()
        group = int(result.name.split("_")[0][5:])
        shifts.setdefault(group, []).append(result.figures["trip_mv"] * result.figures["follower_gain"])
    print(f"offset at the comparator input, {args.corner}, {args.vdd:g} V, "
          f"{args.samples} samples, seeds 1 to {args.samples}")
    for number, name in enumerate(GROUPS):
        print(f"  {name:34s} {np.std(shifts[number], ddof=1):5.2f} mV rms")


if __name__ == "__main__":
    main()
