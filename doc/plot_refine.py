# ---------------------------------------------------------------------------
#  plot_refine.py : margin and ENC against power of the refinement
# ---------------------------------------------------------------------------
# Run from the repository root after the two refinements of the refinement
# notes: python doc/plot_refine.py [folder ...]
# Reads trials.json of each folder and writes doc/refine_margin.png and
# doc/refine_enc_power.png. Margins under FLOOR and ENC over CEILING times
# the enc row are drawn at the frame.

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from llampsizer import size  # noqa: E402

FOLDERS = {"from the sized design": "build/refine_sized",
           "from the committed design": "build/refine_committed"}
MARGIN_FIGURE = Path("doc/refine_margin.png")
SPREAD_FIGURE = Path("doc/refine_enc_power.png")
WORST   = -1000.0
FLOOR   = -0.3
CEILING = 1.1


def clipped(points):
    """Trial numbers and margins, the margins under FLOOR drawn at FLOOR."""
    return [number for number, _ in points], [max(value, FLOOR) for _, value in points]


def load(folder):
    path = Path(folder) / "trials.json"
    trials = json.loads(path.read_text())
    if not trials:
        raise SystemExit(f"{path} holds no trials")
    return sorted(trials, key=lambda trial: trial["number"])


def feasible(trial):
    return trial["figures"] is not None and not any(trial["violations"] or [1.0])


def worst_point(trials):
    """Point of the greatest ENC of the best feasible trial."""
    best = max((trial for trial in trials if feasible(trial)), key=lambda trial: trial["value"])
    return max(best["figures"], key=lambda tag: best["figures"][tag]["enc_e"])


def main(folders):
    limit = size.limit(size.load_rows(), "enc", "high")
    margin_axes = plt.figure(figsize=(6.4, 4.0)).gca()
    spread_axes = plt.figure(figsize=(6.4, 4.0)).gca()
    for (label, folder), marker in zip(folders.items(), ("o", "s")):
        trials = load(folder)
        numbers, running, best = [], [], None
        for trial in trials:
            if trial["value"] is None or trial["value"] <= WORST:
                continue
            numbers.append(trial["number"])
            if feasible(trial):
                best = trial["value"] if best is None else max(best, trial["value"])
            running.append(best)
        met = [(t["number"], t["value"]) for t in trials if t["value"] is not None
               and t["value"] > WORST and feasible(t)]
        missed = [(t["number"], t["value"]) for t in trials if t["value"] is not None
                  and t["value"] > WORST and not feasible(t)]
        line, = margin_axes.plot(*clipped(met), marker, markersize=3, alpha=0.6,
                                 label=f"{label}, trials that meet the gating rows")
        margin_axes.plot(*clipped(missed), marker, markersize=3, alpha=0.6, fillstyle="none",
                         color=line.get_color(), label=f"{label}, trials that miss a gating row")
        margin_axes.step(numbers, running, where="post", color=line.get_color(),
                         label=f"{label}, best so far")

        tag = worst_point(trials)
        enc = [min(trial["figures"][tag]["enc_e"], limit * CEILING) for trial in trials
               if trial["figures"]]
        power = [trial["figures"][tag]["power_mw"] for trial in trials if trial["figures"]]
        spread_axes.plot(power, enc, marker, markersize=3, alpha=0.6, label=f"{label} ({tag})")

    margin_axes.set_ylim(FLOOR - 0.02, None)
    finish(margin_axes, "trial", f"least normalised margin (floor {FLOOR:g})", MARGIN_FIGURE)
    spread_axes.axhline(limit, color="black", linewidth=0.8, label=f"enc row, {limit:g} e")
    spread_axes.set_ylim(None, limit * CEILING)
    finish(spread_axes, "quiescent power (mW)", f"ENC (e rms, ceiling {limit * CEILING:g})",
           SPREAD_FIGURE)
    print(f"wrote {MARGIN_FIGURE} and {SPREAD_FIGURE}")


def finish(axes, x_label, y_label, path):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.figure.tight_layout()
    axes.figure.savefig(path, dpi=120)


if __name__ == "__main__":
    main(dict(zip(sys.argv[1::2], sys.argv[2::2])) if len(sys.argv) > 1 else FOLDERS)
