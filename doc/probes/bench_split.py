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
ELAPSED  = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)
COUNT    = re.compile(r"^Total iterations = (\d+)", re.M)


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


def split(folder, spiceinit):
    work = Path(tempfile.mkdtemp(prefix="bench_split_"))
    for name in ("run.sp", "cells.spice"):
        shutil.copy(folder / name, work / name)
    shutil.copy(spiceinit, work / ".spiceinit")
    deck, labels = marked((work / "run.sp").read_text())
    (work / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    # a control loop repeats the analyses that it holds
    times = [float(value) for value in ELAPSED.findall(text)]
    counts = [0] + [int(value) for value in COUNT.findall(text)][1:]
    rows, before, count_before = [], 0.0, 0
    for index, (elapsed, count) in enumerate(zip(times, counts)):
        label = labels[index] if index < len(labels) else labels[-1] + " (again)"
        rows.append((label, elapsed - before, count - count_before))
        before, count_before = elapsed, count
    shutil.rmtree(work)
    return rows, times[-1] if times else float("nan")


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
        for label, seconds, iterations in rows:
            print(f"  {label:28s} {seconds:6.2f} s  {iterations:6d} iterations")


if __name__ == "__main__":
    main()
