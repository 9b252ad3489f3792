# ---------------------------------------------------------------------------
#  study_input.py : worst-corner ENC of M1 against its width
# ---------------------------------------------------------------------------
# Run from the repository root: python doc/study_input.py
# Writes doc/input_study.png and prints the preamplifier notes' study table.

import subprocess
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

from llampsizer import kit, size  # noqa: E402

TABLES = "build/tables"
FIGURE = Path("doc/input_study.png")
SUPPLY = 3.3
CAPTION = "Table 3. Least worst-corner ENC of M1 at each study current, L = {length:g} um"


def run_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"working tree after commit {head}" if changes else f"commit {head}"


def worst_corner(tables, width, length, current, conditions):
    """The corner of greatest ENC and its point, or None past a table's reach."""
    return size.input_search(tables, [length], [width], current, *conditions).get((length, width))


def sweep(tables, widths, length, current, conditions):
    return list(size.input_search(tables, [length], widths, current, *conditions).values())


def least(curve):
    return min(curve, key=lambda entry: entry[1].enc)


def rst_table(rows, length):
    lines = [f".. list-table:: {CAPTION.format(length=length)}",
             "   :header-rows: 1", ""]
    header = ("Current (uA)", "Width (um)", "ENC (e rms)", "gm/ID (1/V)", "Cgg (pF)", "Gamma",
              "Corner")
    for cells in (header, *rows):
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def row(label, corner, point):
    return (label, f"{point.width:.0f}", f"{point.enc:.0f}", f"{point.gm_id:.1f}",
            f"{point.cgg * 1e12:.2f}", f"{point.gamma:.2f}", corner)


def main():
    setup = size.load_setup()
    corners = kit.load_corners(kit.LIMITS)
    tables = size.load_tables(corners, TABLES)
    settings = setup.settings
    conditions = (settings["input_vds_v"], settings["input_wiring_pf"] * 1e-12,
            settings["enc_peaking_ns"] * 1e-9)
    widths = size.width_grid(setup.bounds)
    studied = [value * 1e-6 for value in setup.bounds["study_current_ua"]]
    chosen = settings["input_power_share"] * size.load_rows()["power"].high * 1e-3 / SUPPLY

    # chosen point over every length and width
    best = None
    for length in setup.bounds["input_length_um"]:
        curve = sweep(tables, widths, length, chosen, conditions)
        if curve and (best is None or least(curve)[1].enc < best[2][1].enc):
            best = (length, curve, least(curve))
    length, chosen_curve, (corner, point) = best

    # strong-inversion width on the chosen curve, read at the worst corner
    strong_width = size.strong_inversion_width(tables[corner], length, settings["input_vds_v"])
    strong = worst_corner(tables, strong_width, length, chosen, conditions)

    curves = {current: sweep(tables, widths, length, current, conditions) for current in studied}
    rows = [row(f"{current * 1e6:.0f}", *least(curve)) for current, curve in curves.items()]
    rows.append(row(f"{chosen * 1e6:.1f} (chosen)", corner, point))
    if strong is not None:
        rows.append(row(f"{chosen * 1e6:.1f} (strong-inversion width)", *strong))

    # figure
    label = run_label()
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis([0.85 * index / max(1, len(curves) - 1) for index in range(len(curves))])
    for colour, (current, curve) in zip(colours, curves.items()):
        axes.plot([entry[1].width for entry in curve], [entry[1].enc for entry in curve],
                  color=colour, linewidth=2.0)
        axes.annotate(f"{current * 1e6:.0f} uA", (curve[-1][1].width, curve[-1][1].enc),
                      xytext=(4, -3), textcoords="offset points", fontsize=7, color=colour)
    axes.plot([entry[1].width for entry in chosen_curve], [entry[1].enc for entry in chosen_curve],
              color="black", linewidth=0.9, linestyle="--", label=f"{chosen * 1e6:.1f} uA, chosen")
    axes.plot(point.width, point.enc, "o", color="tab:red", markersize=7, zorder=5,
              label=f"least ENC: {point.width:.0f} um, {point.enc:.0f} e")
    if strong is not None:
        axes.plot(strong[1].width, strong[1].enc, "s", color="tab:orange", markersize=7, zorder=5,
                  label=f"Cgg = 20 pF / 3: {strong[1].width:.0f} um, {strong[1].enc:.0f} e")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xticks([300, 1000, 3000, 10000])
    axes.set_xlim(widths[0] / 1.1, widths[-1] * 1.6)
    axes.set_xlabel("Width of M1 (um)")
    axes.set_ylabel("ENC of M1, white and flicker (e rms)")
    axes.set_title(f"M1 at L = {length:g} um, worst corner ({corner}), "
                   f"{settings['enc_peaking_ns']:g} ns CR-RC", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.grid(True, which="minor", axis="x", linewidth=0.2)
    axes.legend(fontsize=7, loc="upper center")
    figure.text(0.01, 0.01, f"Generated by doc/study_input.py on the {label}", fontsize=7,
                color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(FIGURE)
    plt.close(figure)

    print(f"chosen point: M1 {point.width:.0f} um / {length:g} um at {chosen * 1e6:.1f} uA, "
          f"{point.enc:.0f} e at {corner}; strong-inversion width {strong_width:.0f} um "
          f"({label})\n")
    print(rst_table(rows, length))

    # a least ENC at an end of the sweep is no minimum
    for current, curve in [*curves.items(), (chosen, chosen_curve)]:
        if least(curve)[1].width in (curve[0][1].width, curve[-1][1].width):
            print(f"\nnote: at {current * 1e6:.1f} uA the least ENC lies at an end of the width sweep")


if __name__ == "__main__":
    main()
