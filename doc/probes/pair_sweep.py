# ---------------------------------------------------------------------------
#  pair_sweep.py : a design's margins and comparator delay against the pair width
# ---------------------------------------------------------------------------
# A probe for the refinement notes, not a gate. It copies a design file with
# the refinement variable "pair" (the width of M17 and M18) set to each width
# given, runs the refinement's batch decks on the copies at every corner and
# supply in one batch, and prints each copy's least binding margin, its
# largest gating shortfall and its offset figure, judged as the refinement
# judges them. With --delay it also renders each copy's netlists and runs
# the comparator-delay bench on the schematic at ss_hot and 3.0 V through
# `signoff sim`, whose line for the row it prints as it stands.
#
#     .venv/bin/python doc/probes/pair_sweep.py build/refine/channel.toml \
#         --widths 6,8,10,12,14.72 --jobs 2 --delay

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from llampsizer import kit, refine  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design", type=Path)
    parser.add_argument("--widths", required=True, help="pair widths in um, comma-separated")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--delay", action="store_true")
    args = parser.parse_args()

    settings = refine.load_settings()
    binding, constraints = refine.load_limits(settings)
    offset = next(limit for limit in binding if limit.row == "offset_spread")
    points = refine.points_of(kit.load_corners())
    variables = settings.variables
    design = refine.load_design(args.design)
    base = refine.values_of(design, variables)
    widths = [float(text) for text in args.widths.split(",") if text]
    work = Path(tempfile.mkdtemp(prefix="pair_sweep_"))

    candidates = []
    for index, width in enumerate(widths):
        values = {**base, "pair": width}
        candidates.append(refine.Candidate(index, refine.apply(design, variables, values), values))
    checked, missed = refine.run_batch(candidates, variables, points, work / "batch", args.jobs)

    print(f"{args.design}, pair width swept, offset judged at {offset.scale:g} times its figure "
          f"against {offset.high:g} fC; runs in {work}")
    for index, width in enumerate(widths):
        if index not in checked:
            print(f"  pair {width:6.2f} um: no figures ({missed[index][:200]})")
            continue
        _, violations = refine.score(checked[index], binding, constraints)
        objective, row, tag = refine.worst_margin(checked[index], binding)
        _, value, where = refine.row_worst(checked[index], offset)
        line = (f"  pair {width:6.2f} um: least binding margin {objective:+.4f} ({row} at {tag}), "
                f"largest gating shortfall {max(violations):.4f}, offset {value:.4f} fC at {where}")
        if args.delay:
            line += ", " + delay(args.design, variables, candidates[index].values, work / f"w{index}")
        print(line, flush=True)


def delay(design_path, variables, values, folder):
    folder.mkdir(parents=True, exist_ok=True)
    sizes = folder / "channel.toml"
    sizes.write_text(refine.edited_text(Path(design_path).read_text(), variables, values,
                                        refine.VARIABLES))
    subprocess.run([sys.executable, "-m", "llampsizer", "netlist", "--sizes", str(sizes),
                    "--out", str(folder / "netlist")], check=True, capture_output=True)
    done = subprocess.run(["signoff", "sim", "signoff/channel.toml", "cmpdelay", "--schematic",
                           "-D", f"netlist={folder / 'netlist'}", "--corner", "ss_hot",
                           "--at", "vdd=3.0", "--out", str(folder / "sim")],
                          capture_output=True, text=True)
    rows = [line.strip() for line in done.stdout.splitlines() if "comparator_delay" in line]
    return "cmpdelay: " + (rows[0] if rows else f"no row line, exit {done.returncode}")


if __name__ == "__main__":
    main()
