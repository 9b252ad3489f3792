# ---------------------------------------------------------------------------
#  cli.py : llampsizer command line
# ---------------------------------------------------------------------------

import argparse
import resource
import sys
import time
import zlib
from pathlib import Path

from llampsizer import channel, kit, netlist, ngspice

BLOCKS = ("preamp", "shaper", "comparator")
TOPS   = {"channel": BLOCKS, "channel_pair": ("channel",)}

# Exit status of a refused input file, apart from the 1 of a missed check
REFUSED = 2


def refuse(command, error):
    print(f"llampsizer {command}: {error}", file=sys.stderr)
    sys.exit(REFUSED)


def check_design(path):
    # every block before the first file is written, drawn or simulated
    for block in BLOCKS:
        channel.load(path, block)


# ---------------------------------------------------------------------------
#  Commands
# ---------------------------------------------------------------------------

def command_netlist(args):
    check_design(args.sizes)
    for block in BLOCKS:
        print(f"wrote {netlist.write_block(args.sizes, block, args.out)}")
    for top, parts in TOPS.items():
        print(f"wrote {netlist.write_top(top, args.out, parts)}")


def command_nodeset(args):
    from llampsizer import nodeset
    try:
        path = nodeset.write(args.netlist, args.out, args.runs)
    except (nodeset.NodesetError, ngspice.RunError) as error:
        sys.exit(f"llampsizer nodeset: {error}")
    print(f"wrote {path}")


def command_size(args):
    from llampsizer import size
    try:
        sizing, path = size.size(settings=args.settings, limits=args.limits,
                                 tables=args.tables, out=args.out)
    except size.SizingError as error:
        sys.exit(f"llampsizer size: {error}; no design file was written")
    for line in sizing.report:
        print(line)
    print(f"wrote {path} and {Path(args.out) / 'report.txt'}")


def command_refine(args):
    from llampsizer import refine, size
    try:
        if args.worker:
            url = refine.storage_url(args.storage, args.out)
            settings = refine.load_settings(args.variables)
            binding, constraints = refine.load_limits(settings, args.limits)
            points = refine.points_of(kit.load_corners(args.limits))
            design = refine.load_design(args.start)
            refine.check_drawable(design, settings.variables, args.variables)
            pitch = size.limit(size.load_rows(args.limits), "channel_pitch", "high")
            simulator = refine.Simulator(design, settings, points, binding, constraints,
                                         Path(args.out) / f"runs_{args.worker}", args.jobs,
                                         pitch=pitch)
            # each worker samples with a seed of its own, fixed by its name
            seed = settings.seed + zlib.crc32(args.worker.encode()) % 100000
            refine.search(url, args.study, settings.variables, simulator,
                          args.trials or settings.trials, args.batch or settings.batch, seed)
            print()
            return
        _, best, path = refine.refine(args.start, out=args.out, url=args.storage,
                                      study_name=args.study, variables_path=args.variables,
                                      limits=args.limits, tables=args.tables, jobs=args.jobs,
                                      trials=args.trials, batch=args.batch)
    except refine.InputError as error:
        refuse("refine", error)
    except refine.RefineError as error:
        sys.exit(f"llampsizer refine: {error}")
    print((Path(args.out) / "report.txt").read_text(), end="")
    print(f"wrote {path}")


def command_refine_timing(args):
    from llampsizer import refine
    settings = refine.load_settings(args.variables)
    corners = {corner.name: corner for corner in kit.load_corners(args.limits)}
    points = [refine.Point(corners[name], vdd) for name in (args.corner or ["tt"])
              for vdd in (args.vdd or [3.3])]
    batch_s, single_s, batch, single = refine.timing(args.start, settings, points, args.out,
                                                     args.jobs, args.candidates, settings.seed)
    passed, failed = batch
    same = all(abs(passed[index][tag][name] / single[index][tag][name] - 1) < 1e-6
               for index in passed for tag in passed[index] for name in passed[index][tag])
    print(f"{args.candidates} candidates at {len(points)} points with {args.jobs} workers: "
          f"batch {batch_s:.1f} s, one process each {single_s:.1f} s, ratio {single_s / batch_s:.2f}; "
          f"{len(failed)} failed in the batch; figures of both {'equal' if same else 'differ'}")


def command_layout(args):
    from llampsizer import layout
    from llampsizer.kit import KitError
    from llampsizer.layout.draw import LayoutError
    check_design(args.sizes)
    try:
        paths = layout.build_all(sizes=args.sizes, netlist_dir=args.netlist, out_dir=args.out)
    except (LayoutError, KitError) as error:
        sys.exit(f"llampsizer layout: {error}")
    for path in paths.values():
        print(f"wrote {path}")


def command_bench(args):
    corners = {corner.name: corner for corner in kit.load_corners(args.limits)}
    if args.corner not in corners:
        sys.exit(f"no corner {args.corner!r} in {args.limits}")
    corner  = corners[args.corner]
    deck    = netlist.bench_deck(Path(args.deck), Path(args.netlist), corner, args.vdd)
    figures = tuple(args.figure)
    run     = ngspice.Run(f"{Path(args.deck).stem}_{corner.name}_{args.vdd:g}", deck, figures)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = ngspice.run_batch([run], args.runs, args.jobs)[0]
    after  = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not result.ok:
        sys.exit(f"{result.name}: {result.reason}")
    for name in figures:
        print(f"{name} = {result.figures[name]:.6g}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"ngspice_cpu_s = {cpu:.2f}")


def command_headroom(args):
    from llampsizer import headroom
    table = headroom.run(Path(args.netlist), args.runs, args.jobs, args.limits)
    bad = []
    for (corner, vdd), values in table.items():
        name, value = headroom.worst(values)
        print(f"{corner:8s} {vdd:4.1f} V  least margin {value * 1e3:5.0f} mV ({name})")
        bad += [f"{corner} {vdd:g} V {fault}" for fault in headroom.faults(values)]
    if bad:
        sys.exit("\n".join(bad))


def command_predict(args):
    from llampsizer import predict
    check_design(args.sizes)
    folder = Path(args.netlist)
    rows = predict.compare(tables=args.tables, sizes=args.sizes, root=args.runs, jobs=args.jobs,
                           limits=args.limits, netlist_path=folder / "preamp.spice",
                           chain_path=folder / "channel.spice")
    print(predict.report(rows))

    start = time.monotonic()
    offsets = predict.compare_offset(tables=args.tables, sizes=args.sizes, root=args.runs,
                                     jobs=args.jobs, limits=args.limits)
    times = [f"sensitivity runs {time.monotonic() - start:.0f} s"]
    if args.offset_samples:
        start = time.monotonic()
        try:
            predict.attach_samples(offsets, args.offset_samples, args.runs, args.jobs, args.limits,
                                   chain_path=folder / "channel.spice")
        except ValueError as error:
            sys.exit(str(error))
        times.append(f"{args.offset_samples} samples a case {time.monotonic() - start:.0f} s")
    print()
    print(predict.report_offset(offsets))
    print(f"{', '.join(times)}, on {args.jobs} workers")

    misses = []
    for name, label in (("gm_m1", "gm of M1"), ("gain_mv_fc", "chain gain")):
        worst = max(abs(row.error_pct(name)) for row in rows)
        if worst > predict.GATE_PCT:
            misses.append(f"{label} off by {worst:.1f} %, over the {predict.GATE_PCT:g} % gate")
    for row in predict.offset_misses(offsets):
        misses.append(f"offset spread off by {row.error_pct:.1f} % at {row.corner} {row.vdd:g} V, "
                      f"over the {predict.GATE_PCT:g} % gate")
    if misses:
        sys.exit("\n".join(misses))


def command_noise(args):
    from llampsizer import noise
    corners = {corner.name: corner for corner in kit.load_corners(args.limits)}
    enc, parts = noise.run(args.netlist, corners[args.corner], args.vdd, args.runs)
    print(f"enc_e = {enc:.0f} at {args.corner} {args.vdd:g} V")
    for device, share in list(parts.items())[:args.top]:
        print(f"{device:16s} {share * 100:5.1f} %  {enc * share ** 0.5:5.0f} e")


# ---------------------------------------------------------------------------
#  Parser
# ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="llampsizer")
    sub = top.add_subparsers(dest="command", required=True)

    item = sub.add_parser("size", help="size the channel from the limits and the tables")
    item.add_argument("--settings", default="design/sizing.toml")
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--tables", default="build/tables")
    item.add_argument("--out", default="build/size")
    item.set_defaults(run=command_size)

    item = sub.add_parser("refine", help="refine a design on the equations and batch ngspice runs")
    item.add_argument("--start", default="build/size/channel.toml")
    item.add_argument("--variables", default="design/channel.toml",
                      help="file whose [refine] table gives the free sizes and the counts")
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--tables", default="build/tables")
    item.add_argument("--out", default="build/refine")
    item.add_argument("--storage", default=None,
                      help="optuna storage URL; an sqlite file under --out by default")
    item.add_argument("--study", default="refine")
    item.add_argument("--trials", type=int, default=None, help="trials of the study in all")
    item.add_argument("--batch", type=int, default=None, help="candidates of one batch")
    item.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    item.add_argument("--worker", default=None,
                      help="join the study as a worker of this name, with no stage one or report")
    item.set_defaults(run=command_refine)

    item = sub.add_parser("refine-timing", help="time a batch against one process a candidate")
    item.add_argument("--start", default="design/channel.toml")
    item.add_argument("--variables", default="design/channel.toml")
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--out", default="build/refine_timing")
    item.add_argument("--candidates", type=int, default=8)
    item.add_argument("--corner", action="append", default=None)
    item.add_argument("--vdd", type=float, action="append", default=None)
    item.add_argument("--jobs", type=int, default=2)
    item.set_defaults(run=command_refine_timing)

    item = sub.add_parser("netlist", help="render the subcircuits from the sizes")
    item.add_argument("--sizes", default="design/channel.toml")
    item.add_argument("--out", default="netlist")
    item.set_defaults(run=command_netlist)

    item = sub.add_parser("nodeset", help="starting guess of the channel benches' operating points")
    item.add_argument("--netlist", default="netlist/channel.spice")
    item.add_argument("--out", default="netlist/channel.nodeset")
    item.add_argument("--runs", default="build/runs/nodeset")
    item.set_defaults(run=command_nodeset)

    item = sub.add_parser("layout", help="draw the preamplifier, shaper and comparator layouts")
    item.add_argument("--sizes", default="design/channel.toml")
    item.add_argument("--netlist", default="netlist")
    item.add_argument("--out", default="build/layout")
    item.set_defaults(run=command_layout)

    item = sub.add_parser("bench", help="run one bench deck at one corner and supply")
    item.add_argument("deck")
    item.add_argument("netlist", help="subcircuit file the deck instantiates")
    item.add_argument("--corner", default="tt")
    item.add_argument("--vdd", type=float, default=3.3)
    item.add_argument("--figure", action="append", required=True)
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--runs", default="build/runs")
    item.add_argument("--jobs", type=int, default=1)
    item.set_defaults(run=command_bench)
    item = sub.add_parser("headroom", help="saturation margins of the preamplifier")
    item.add_argument("--netlist", default="netlist/preamp.spice")
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--runs", default="build/runs")
    item.add_argument("--jobs", type=int, default=1)
    item.set_defaults(run=command_headroom)
    item = sub.add_parser("predict", help="predicted channel figures against ngspice")
    item.add_argument("--tables", default="build/tables")
    item.add_argument("--sizes", default="design/channel.toml")
    item.add_argument("--netlist", default="netlist", help="folder of the rendered subcircuits")
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--runs", default="build/runs/predict")
    item.add_argument("--jobs", type=int, default=1)
    item.add_argument("--offset-samples", type=int, default=0,
                      help="mismatch samples of the offset bench at each corner and supply")
    item.set_defaults(run=command_predict)
    item = sub.add_parser("noise", help="noise of each device at the comparator input")
    item.add_argument("--netlist", default="netlist/channel.spice")
    item.add_argument("--corner", default="tt")
    item.add_argument("--vdd", type=float, default=3.0)
    item.add_argument("--top", type=int, default=12)
    item.add_argument("--limits", default=kit.LIMITS)
    item.add_argument("--runs", default="build/runs/noise")
    item.set_defaults(run=command_noise)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except channel.SizeError as error:
        refuse(args.command, error)


if __name__ == "__main__":
    main()
