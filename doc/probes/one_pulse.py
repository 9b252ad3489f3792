# ---------------------------------------------------------------------------
#  one_pulse.py : ramps, charge scans and return runs on timewalk folders
# ---------------------------------------------------------------------------
# Run from the repository root on the timewalk run folders that `signoff sim`
# or `signoff run` left, for example
#   python doc/probes/one_pulse.py ramp build/sim/spec/timewalk/tt_vdd_3.3 --step 0.25n
# A probe for the comparator notes, not a gate. Each run copies the folder's
# deck up to the restart of its nodeset (the trip point and the nets at rest
# of that point), adds the analyses asked for, and runs ngspice once on one
# core in a scratch folder.

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

RESTART_END = "save v(out) v(vddd) v(vth_p) v(vth_n) v(xdut.cmp_p) v(xdut.cmp_n)"
FIGURE      = re.compile(r"^(\w+) = (\S+)$", re.M)

# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------


def prefix(folder):
    """The folder's deck to the end of its restart, with the control block
    left open."""
    deck = (folder / "run.sp").read_text()
    head, control = deck.split(".control\n", 1)
    lines = control.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip() == RESTART_END]
    if len(ends) < 2:
        raise SystemExit(f"{folder}: no restart of the nodeset in its deck")
    return head + ".control\n" + "\n".join(lines[:ends[1] + 1]) + "\n"


# Every edge of OUT at half VDDD, with the threshold at the pins from the
# trip point at each, counted on the points of the transient
EDGES = """
let o      = v(out)
let last   = length(o) - 1
let up     = o gt $half
let rose   = up[1,last] gt up[0,last-1]
let fell   = up[0,last-1] gt up[1,last]
let rises  = floor(mean(rose) * last + 0.5)
let falls  = floor(mean(fell) * last + 0.5)
let edges  = rises + falls
let pins   = (v(vth_p) - v(vth_n) - $trip) * 1e3
let index  = vector(length(o))
echo "rises = $&rises"
echo "falls = $&falls"
echo "points = $&last"
let k = 1
while k le last
  if up[k] ne up[k - 1]
    let at_ns = time[k] * 1e9
    let at_mv = pins[k]
    let sense = up[k]
    echo "edge $&sense $&at_ns $&at_mv"
  end
  let k = k + 1
end
"""


def ramp_deck(folder, step, stop_at=None, start_mv=30.0, slope=30.0):
    """The bench's ramp, run whole or stopped at the edge stop_at."""
    span  = 2 * start_mv / slope
    lines = [prefix(folder),
             f"let top_v    = $trip + {start_mv * 1e-3}",
             f"let bottom_v = $trip - {start_mv * 1e-3}",
             "alter @iq[pulse] = [ 0 0 10n 0.1n 0.1n 0.9n 1 ]",
             "alter vdth dc = $&top_v",
             f"alter @vdth[pwl] = [ 0 $&top_v {span}u $&bottom_v {2 * span}u $&top_v ]",
             "delete all"]
    if stop_at:
        lines.append(f"stop when v(out) > $half")
    lines += [f"tran 0.05n {2 * span}u 0 {step}"]
    if stop_at:
        # each stop moves the breakpoint to the opposite edge
        for edge in range(2, stop_at + 1):
            sense = "<" if edge % 2 == 0 else ">"
            lines += ["delete all", f"stop when v(out) {sense} $half", "resume"]
    lines += [EDGES, "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def count_lines():
    """The time-walk bench's count of OUT after a hit, cut at its labels."""
    lines = [line.strip() for line in Path("benches/timewalk.sp").read_text().splitlines()]
    first = lines.index("*  Rises of OUT, and its highest level after the last fall")
    return lines[first + 1:lines.index("*  End of the count")]


def hits_deck(folder, threshold_mv, charges, window=400e-9, step="1n"):
    """Hits at the given threshold at the pins, each counted as the bench
    counts them."""
    lines = [prefix(folder), f"alter vdth dc = {threshold_mv * 1e-3}", "delete all"]
    for charge in charges:
        lines += [f"alter @iq[pulse] = [ 0 {charge * 1e-6:.6g} 10n 0.1n 0.1n 0.9n 1 ]",
                  f"tran 0.05n {(window + 10e-9) * 1e9:.6g}n 0 {step}", *count_lines(),
                  f"echo \"hit {charge:.4f} $&rises $&after\""]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
#  Netlist edits
# ---------------------------------------------------------------------------

def named(net, name):
    """A net of the extraction is its schematic name or a piece of it."""
    return net == name or net.startswith(name + "__")


def pieces(cells, drain, gate, model="sg13_hv_nmos"):
    """Each instance line of cells.spice of the model whose drain and gate
    are on the named nets, as (index of the line, its words)."""
    found = []
    for number, line in enumerate(cells.splitlines()):
        words = line.split()
        if len(words) > 5 and words[5] == model:
            if named(words[1], drain) and named(words[2], gate):
                found.append((number, words))
    return found


def ideal_sources(cells, devices):
    """cells.spice with the source of each NMOS named by its drain and gate
    nets on node 0, its body left where it was."""
    lines = cells.splitlines()
    for drain, gate in devices:
        found = pieces(cells, drain, gate)
        if not found:
            raise SystemExit(f"no device with drain {drain} and gate {gate}")
        for number, words in found:
            words[3] = "0"
            lines[number] = " ".join(words)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
#  Runs
# ---------------------------------------------------------------------------

def run(folder, deck, cells=None, keep=None):
    """ngspice's log, and the text of the file keep if the deck wrote one."""
    work = Path(tempfile.mkdtemp(prefix="one_pulse_"))
    try:
        shutil.copy(folder / "cells.spice", work / "cells.spice")
        if cells is not None:
            (work / "cells.spice").write_text(cells)
        shutil.copy(folder.parents[2] / "spice" / ".spiceinit", work / ".spiceinit")
        (work / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        if keep is None:
            return done.stdout + done.stderr
        written = work / keep
        return done.stdout + done.stderr, written.read_text() if written.is_file() else None
    finally:
        shutil.rmtree(work)



# Groups whose VSS pieces are watched: the source of the first NMOS with the
# named drain and gate, or the VSS end of the first rppd segment on a net
WATCHED = {"comparator output NMOS (MIN)":   ("OUT", "xcmp_b2"),
           "comparator stage C (M27)":       ("xcmp_b2", "xcmp_b1"),
           "comparator reference (MC0)":     ("IREF_CMP", "IREF_CMP"),
           "shaper reference (MS0)":         ("IREF_SH", "IREF_SH"),
           "shaper stage-2 tail (MT12)":     ("xsh_st", "IREF_SH"),
           "shaper stage-1 sink (MN9)":      ("xsh_out1", "IREF_SH"),
           "shaper stage-1 R4 (source of M8)": ("xsh_s8", "rppd"),
           "input device (M1)":              ("xpa_d1", "IN")}
SWITCHING = [("OUT", "xcmp_b2"), ("xcmp_b2", "xcmp_b1")]
VDDD_HALF = {"3.0": 1.5, "3.3": 1.65}


def watched_nets(cells):
    """The VSS piece at the source of the first device of each group."""
    nets = {}
    for label, (drain, gate) in WATCHED.items():
        if gate == "rppd":
            ends = [line.split()[2] for line in cells.splitlines()
                    if len(line.split()) > 4 and line.split()[4] == "rppd"
                    and named(line.split()[1], drain) and named(line.split()[2], "VSS")]
            if not ends:
                raise SystemExit(f"no rppd segment from {drain} to VSS")
            nets[label] = ends[0]
            continue
        found = pieces(cells, drain, gate)
        if not found:
            raise SystemExit(f"no device with drain {drain} and gate {gate}")
        nets[label] = found[0][1][3]
    return nets


def bounce_deck(folder, nets, threshold_mv, charge, stop_ns=200):
    vectors = ["v(out)", "v(xdut.cmp_p)", "v(xdut.cmp_n)", "i(vddd)"]
    vectors += [f"v(xdut.{net.lower()})" for net in nets.values()]
    lines = [prefix(folder), "save " + " ".join(vectors), f"alter vdth dc = {threshold_mv * 1e-3}",
             "delete all", f"alter @iq[pulse] = [ 0 {charge * 1e-6:.6g} 10n 0.1n 0.1n 0.9n 1 ]",
             f"tran 0.05n {stop_ns}n 0 0.1n", "wrdata bounce.txt " + " ".join(vectors),
             ".endc", ".end", ""]
    return "\n".join(lines), list(nets)


def columns(text, count):
    """time and the count vectors of a wrdata file."""
    import numpy
    data = numpy.loadtxt(text.splitlines())
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit("wrdata wrote an unexpected table")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def report_bounce(folder, threshold_mv, charge):
    import numpy
    cells = (folder / "cells.spice").read_text()
    nets = watched_nets(cells)
    traces = {}
    for form, netlist in (("as drawn", cells), ("ideal pin", ideal_sources(cells, SWITCHING))):
        deck, labels = bounce_deck(folder, nets, threshold_mv, charge)
        log, written = run(folder, deck, netlist, keep="bounce.txt")
        if written is None:
            raise SystemExit(f"{folder}: no waveforms written; {log[-400:]}")
        traces[form] = columns(written, 4 + len(labels))
    for form, (time, (out, *_)) in traces.items():
        up = out > VDDD_HALF[folder.name.split("_vdd_")[1]]
        rises = numpy.flatnonzero(up[1:] & ~up[:-1]) + 1
        falls = numpy.flatnonzero(~up[1:] & up[:-1]) + 1
        print(f"{folder.name} {charge} fC at {threshold_mv:.3f} mV, {form}: OUT rises at "
              + ", ".join(f"{time[i] * 1e9:.1f}" for i in rises) + " ns, falls at "
              + ", ".join(f"{time[i] * 1e9:.1f}" for i in falls) + " ns")
    time, (out, cmp_p, cmp_n, supply, *sources) = traces["as drawn"]
    base = numpy.searchsorted(time, 9.5e-9)
    up = out > VDDD_HALF[folder.name.split("_vdd_")[1]]
    rises = numpy.flatnonzero(up[1:] & ~up[:-1]) + 1
    falls = numpy.flatnonzero(~up[1:] & up[:-1]) + 1
    for kind, edges in (("rise", rises[:1]), ("fall", falls[:1])):
        for edge in edges:
            window = (time >= time[edge] - 2e-9) & (time <= time[edge] + 30e-9)
            print(f"  first {kind} at {time[edge] * 1e9:.1f} ns, over the 30 ns after it "
                  f"VDDD delivers up to {-1e6 * supply[window].min():.1f} uA:")
            for label, trace in zip(labels, sources):
                swing = trace[window] - trace[base]
                print(f"    {label:34s} VSS piece {1e3 * swing.min():+8.2f} mV to {1e3 * swing.max():+8.2f} mV")

    if len(rises) and len(falls):
        high = (time >= time[rises[0]] + 5e-9) & (time <= time[falls[0]] - 1e-9)
        if high.any():
            print(f"  VDDD current while OUT is high, from 5 ns after the rise: "
                  f"{-1e6 * supply[high].mean():.1f} uA on average, {-1e6 * supply[high].min():.1f} uA at most")

    # the kick is read after the first rise, which both forms share, up to
    # the earlier first fall of the two
    ideal_time, (ideal_out, ideal_p, ideal_n, _, *_) = traces["ideal pin"]
    ideal_up = ideal_out > VDDD_HALF[folder.name.split("_vdd_")[1]]
    ideal_falls = numpy.flatnonzero(~ideal_up[1:] & ideal_up[:-1]) + 1
    if len(rises) and len(falls) and len(ideal_falls):
        end = min(time[falls[0]], ideal_time[ideal_falls[0]])
        window = (time >= time[rises[0]]) & (time <= end)
        kick = (cmp_p - cmp_n - numpy.interp(time, ideal_time, ideal_p - ideal_n))[window]
        worst = numpy.argmin(kick)
        print(f"  comparator input, drawn less ideal pin, from the first rise to {end * 1e9:.1f} ns: "
              f"{1e3 * kick.min():+.2f} mV at {time[window][worst] * 1e9:.1f} ns, "
              f"at most {1e3 * kick.max():+.2f} mV; threshold at the input "
              f"{threshold_mv * 0.83:.1f} mV for A_f of 0.83")


def cpu(text):
    found = re.findall(r"Total elapsed time \(seconds\) =\s*([0-9.]+)", text)
    return float(found[-1]) if found else float("nan")


def report_ramp(name, text):
    figures = dict(FIGURE.findall(text))
    edges = re.findall(r"^edge (\S+) (\S+) (\S+)$", text, re.M)
    if "rises" not in figures:
        return f"{name}: no count; {text[-400:]}"
    shown = edges if len(edges) <= 9 else edges[:6] + [("", "", "")] + edges[-3:]
    listed = " ".join(f"{'r' if float(s) > 0.5 else 'f'}{float(t):.1f}ns/{float(v):+.2f}mV" if s else "..."
                      for s, t, v in shown)
    return (f"{name}: edges {int(float(figures['rises']) + float(figures['falls']))} "
            f"(rises {figures['rises']}, falls {figures['falls']}), points {figures['points']}, "
            f"cpu {cpu(text):.1f} s; {listed}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("ramp", "hits", "bounce"))
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--step", default="1n", help="step limit of the transient")
    parser.add_argument("--stop", type=int, default=None, help="stop at this edge of OUT")
    parser.add_argument("--threshold", type=float, action="append",
                        help="threshold at the pins in mV, one for each folder (hits)")
    parser.add_argument("--charges", default="1.2,2,3.5,10",
                        help="charges in fC, or FIRST:LAST:STEP")
    parser.add_argument("--batch", type=int, default=20, help="hits in one ngspice process")
    parser.add_argument("--ideal", action="append", default=[],
                        help="DRAIN,GATE of a device whose source goes to node 0")
    parser.add_argument("--span", type=float, default=30.0,
                        help="ramp from this many mV over the trip point to as many under it (ramp)")
    parser.add_argument("--slope", type=float, default=30.0, help="ramp slope in mV/us (ramp)")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    if args.kind == "bounce":
        for number, folder in enumerate(args.folders):
            report_bounce(folder, args.threshold[number], float(args.charges.split(",")[0]))
        return

    devices = [tuple(item.split(",")) for item in args.ideal]
    jobs = []
    for number, folder in enumerate(args.folders):
        cells = ideal_sources((folder / "cells.spice").read_text(), devices) if devices else None
        if args.kind == "ramp":
            jobs.append((folder.name, folder,
                         ramp_deck(folder, args.step, args.stop, args.span, args.slope), cells))
            continue
        if not args.threshold or len(args.threshold) != len(args.folders):
            sys.exit("hits need one --threshold for each folder")
        if ":" in args.charges:
            first, final, step = (float(part) for part in args.charges.split(":"))
            count = int(round((final - first) / step)) + 1
            charges = [round(first + index * step, 6) for index in range(count)]
        else:
            charges = [float(part) for part in args.charges.split(",")]
        for start in range(0, len(charges), args.batch):
            part = charges[start:start + args.batch]
            jobs.append((f"{folder.name} {part[0]:.2f}", folder,
                         hits_deck(folder, args.threshold[number], part), cells))

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        texts = list(pool.map(lambda job: run(job[1], job[2], job[3]), jobs))
    for (name, *_), text in zip(jobs, texts):
        if args.kind == "ramp":
            print(report_ramp(name, text))
        else:
            hits = re.findall(r"^hit (\S+) (\S+) (\S+)$", text, re.M)
            if not hits:
                print(f"{name}: no hits; {text[-400:]}")
            for charge, rises, after in hits:
                print(f"{name.split()[0]} {float(charge):.2f} fC rises {int(float(rises))} "
                      f"after {float(after):.3f} V")


if __name__ == "__main__":
    main()
