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
#
# --netlist runs another schematic netlist of the channel (an extracted one
# fails at its operating point, because the bench's nodeset names the
# schematic's nets; `signoff sim` runs the extracted channel); --sizes
# names the design whose sensitivity steps make the group "stepped devices",
# and --sensitivity adds the sensitivity run of that design at the same
# corner and supply; --params keeps only some of the kit's MOS mismatch
# parameters (delvto, factuo, dw, dl) and sets the others' sigmas to zero by
# a later .param; --groups picks groups by number.

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from llampsizer import kit, netlist, ngspice, sensitivity  # noqa: E402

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
    "stepped devices":                  "stepped",
    "every device but the stepped":     "unstepped",
    "every device":                     None,
}

PARAMS = ("delvto", "factuo", "dw", "dl")


def stepped_keep(sizes):
    names = {step.name for step in sensitivity.steps(sizes)}
    return {"shaper": [f"X{name}" for name in names], "comparator": [f"X{name}" for name in names]}


def unstepped(text, sizes):
    names = {f"X{step.name}" for step in sensitivity.steps(sizes)}
    keep, block = {}, None
    for line in text.splitlines():
        match = re.match(r"\.subckt (\S+)", line)
        if match:
            block = match.group(1)
        words = line.split()
        if words and words[0].startswith("X") and words[0] not in names:
            keep.setdefault(block, []).append(words[0])
    return keep


def overrides(params):
    return [f".param sg13g2_hv_{kind}_{name}_mm = 0" for kind in ("nmos", "pmos")
            for name in PARAMS if name not in params]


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
    parser.add_argument("--netlist", default="netlist/channel.spice")
    parser.add_argument("--sizes", default="design/channel.toml")
    parser.add_argument("--groups", default="", help="numbers, comma-separated; default all")
    parser.add_argument("--params", default=",".join(PARAMS))
    parser.add_argument("--sensitivity", action="store_true")
    args = parser.parse_args()
    params = [name for name in args.params.split(",") if name]
    if not params or set(params) - set(PARAMS):
        parser.error(f"--params takes some of {', '.join(PARAMS)}")
    chosen = [int(number) for number in args.groups.split(",") if number] or range(len(GROUPS))

    corner = {c.name: c for c in kit.load_corners()}[args.corner]
    work = Path(tempfile.mkdtemp(prefix="offset_groups_"))
    source = Path(args.netlist).read_text()
    runs = []
    for number, (name, keep) in enumerate(GROUPS.items()):
        if number not in chosen:
            continue
        if keep == "stepped":
            keep = stepped_keep(args.sizes)
        elif keep == "unstepped":
            keep = unstepped(source, args.sizes)
        path = work / f"group{number}.spice"
        path.write_text(variant(source, keep))
        lines = netlist.bench_deck(Path("benches/offset.sp"), path, corner, args.vdd).splitlines()
        libraries = kit.library_lines(corner, mismatch=True) + overrides(params)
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
          f"{args.samples} samples, seeds 1 to {args.samples}, {args.netlist}, "
          f"MOS mismatch parameters {', '.join(params)}")
    for number, name in enumerate(GROUPS):
        if number in shifts:
            print(f"  {name:34s} {np.std(shifts[number], ddof=1):5.2f} mV rms")
    if args.sensitivity:
        found = sensitivity.run([corner], [args.vdd], work / "sensitivity", args.jobs,
                                args.sizes)[(corner.name, args.vdd)]
        print(f"  {'sensitivity run, ' + args.sizes:34s} {found.total_mv:5.2f} mV rms, "
              f"{found.spread_fc:.4f} fC at {found.gain_mv_fc:.2f} mV/fC")


if __name__ == "__main__":
    main()
