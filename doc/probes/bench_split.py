# ---------------------------------------------------------------------------
#  bench_split.py : CPU time of a bench run by analysis
# ---------------------------------------------------------------------------
# Run from the repository root on run folders that signoff left, for example
#   taskset -c 7 python doc/probes/bench_split.py \
#       build/signoff/channel/spec/response/tt_vdd_3.3
# A probe for doc/timing.rst, not a gate. Each folder's run.sp is copied
# with `rusage all` after the parse and after each analysis command of its
# control block, and run once on the core that the probe is given.

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ANALYSIS = re.compile(r"^\s*(op|dc|ac|tran|noise)\b", re.I)
FIELDS   = {"elapsed":    r"Total elapsed time \(seconds\)",
            "iterations": r"Total iterations",
            "tran_iter":  r"Transient iterations",
            "analysis":   r"Total analysis time \(seconds\)",
            "tran_time":  r"Transient analysis time",
            "ac_time":    r"AC analysis time"}


def marked(deck):
    """The deck with rusage after its parse and after each analysis."""
    lines, inside, labels = [], False, ["parse"]
    for line in deck.splitlines():
        lines.append(line)
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            lines.append("rusage all")
            continue
        if word.startswith(".endc"):
            inside = False
        if inside and ANALYSIS.match(line):
            lines.append("rusage all")
            labels.append(" ".join(line.split()[:2]))
    return "\n".join(lines) + "\n", labels


def blocks(text):
    """The counters of each rusage report, in order."""
    found = []
    for part in text.split("Total elapsed time (seconds) =")[1:]:
        part = "Total elapsed time (seconds) =" + part
        values = {}
        for name, label in FIELDS.items():
            match = re.search(rf"^{label}\s*=\s*([0-9.eE+-]+)", part, re.M)
            if not match:
                raise SystemExit(f"an rusage report of ngspice holds no '{label}' line")
            values[name] = float(match.group(1))
        found.append(values)
    return found


def split(folder, spiceinit):
    """Rows of (analysis, seconds, iterations, seconds of its operating
    point, iterations of its operating point) after a row for the parse.
    The operating point of a transient or AC analysis is its share of the
    total analysis time outside the transient or AC time; a DC sweep's
    first point and a noise analysis's operating point are not told apart."""
    work = Path(tempfile.mkdtemp(prefix="bench_split_"))
    for name in ("run.sp", "cells.spice"):
        shutil.copy(folder / name, work / name)
    shutil.copy(spiceinit, work / ".spiceinit")
    deck, labels = marked((work / "run.sp").read_text())
    (work / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    reports = blocks(done.stdout + done.stderr)
    shutil.rmtree(work)
    if not reports:
        raise SystemExit(f"{folder}: ngspice printed no rusage")
    rows, before = [("parse", reports[0]["elapsed"], 0, None, None)], reports[0]
    for index, now in enumerate(reports[1:], 1):
        # a control loop repeats the analyses that it holds
        label = labels[index] if index < len(labels) else "repeated " + labels[-1]
        change = {name: now[name] - before[name] for name in now}
        kind = label.split()[-2] if label.startswith("repeated") else label.split()[0]
        op_time = op_count = None
        if kind == "tran":
            op_time = change["analysis"] - change["tran_time"]
            op_count = int(change["iterations"] - change["tran_iter"])
        elif kind == "ac":
            op_time = change["analysis"] - change["ac_time"]
            op_count = int(change["iterations"])
        rows.append((label, change["elapsed"], int(change["iterations"]), op_time, op_count))
        before = now
    return rows, reports[-1]["elapsed"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--spiceinit", type=Path, default=None,
                        help="the .spiceinit of the sign-off run (default: the folders' run's spice/)")
    args = parser.parse_args()
    for folder in args.folders:
        spiceinit = args.spiceinit or folder.parents[2] / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            sys.exit(f"no .spiceinit at {spiceinit}")
        rows, total = split(folder, spiceinit)
        print(f"{folder}: {total:.2f} s")
        for label, seconds, iterations, op_time, op_count in rows:
            line = f"  {label:28s} {seconds:6.2f} s  {iterations:6d} iterations"
            if op_time is not None:
                line += f", operating point {op_time:5.2f} s in {op_count} iterations"
            print(line)


if __name__ == "__main__":
    main()
