# ---------------------------------------------------------------------------
#  predict.py : predicted channel figures against ngspice
# ---------------------------------------------------------------------------

import statistics
from dataclasses import dataclass
from pathlib import Path

from llampsizer import channel, equations, headroom, kit, netlist, ngspice, sensitivity
from llampsizer.tables import Table

SUPPLIES   = (3.0, 3.3)
GATE_PCT   = 20.0
LISTED_PCT = 10.0


# ---------------------------------------------------------------------------
#  ngspice on the schematic
# ---------------------------------------------------------------------------

def op_deck(netlist_path, corner, vdd):
    prefix = "@n.xdut.xm1.nsg13_hv_nmos"
    return "\n".join([
        "input device operating point", *kit.library_lines(corner), f".temp {corner.temp:g}",
        f".include {Path(netlist_path).resolve()}", headroom.PREAMP_TOP.format(vdd=f"{vdd:g}"),
        ".control", "op", f"let gm_m1 = {prefix}[gm]", 'echo "gm_m1 = $&gm_m1"',
        ".endc", ".end", ""])


def simulated(netlist_path, bench, corners, root, jobs, chain_path, response):
    runs, keys = [], []
    for corner in corners:
        for vdd in SUPPLIES:
            tag = f"{corner.name}_{vdd:g}"
            runs.append(ngspice.Run(f"op_{tag}", op_deck(netlist_path, corner, vdd), ("gm_m1",)))
            deck = netlist.bench_deck(Path(bench), Path(netlist_path), corner, vdd)
            runs.append(ngspice.Run(f"bench_{tag}", deck, ("peak_mv_fc", "peaking_ns")))
            deck = netlist.bench_deck(Path(response), Path(chain_path), corner, vdd)
            runs.append(ngspice.Run(f"response_{tag}", deck, ("gain_mv_fc", "peaking_ns")))
            keys.append((corner.name, vdd))

    results = ngspice.run_batch(runs, root, jobs, check=True)
    table = {}
    for index, key in enumerate(keys):
        op, preamp, chain = results[3 * index: 3 * index + 3]
        table[key] = {**op.figures, **preamp.figures, "gain_mv_fc": chain.figures["gain_mv_fc"],
                      "chain_peaking_ns": chain.figures["peaking_ns"]}
    return table


def simulated_gm(netlist_path, corners, root, jobs):
    """gm of M1 alone, from one operating point at each corner and supply."""
    runs, keys = [], []
    for corner in corners:
        for vdd in SUPPLIES:
            runs.append(ngspice.Run(f"op_{corner.name}_{vdd:g}", op_deck(netlist_path, corner, vdd),
                                    ("gm_m1",)))
            keys.append((corner.name, vdd))
    results = ngspice.run_batch(runs, root, jobs, check=True)
    return {key: result.figures for key, result in zip(keys, results)}


# ---------------------------------------------------------------------------
#  Comparison
# ---------------------------------------------------------------------------

@dataclass
class Row:
    corner:    str
    vdd:       float
    predicted: dict
    simulated: dict

    def error_pct(self, name):
        return 100.0 * (self.predicted[name] / self.simulated[name] - 1.0)


def compare(tables="build/tables", sizes="design/channel.toml",
            netlist_path="netlist/preamp.spice", bench="benches/preamp.sp",
            root="build/runs/predict", jobs=1, limits=kit.LIMITS,
            chain_path="netlist/channel.spice", response="benches/response.sp"):
    corners = kit.load_corners(limits)
    block = channel.load(sizes, "preamp")
    shaper = channel.load(sizes, "shaper")
    sims = simulated(netlist_path, bench, corners, root, jobs, chain_path, response)
    rows = []
    for corner in corners:
        table = Table.load(Path(tables) / f"{corner.name}.npz")
        for vdd in SUPPLIES:
            figures = equations.preamp_figures(table, block, corner, vdd)
            figures.update(equations.chain_figures(table, block, shaper, corner, vdd))
            rows.append(Row(corner.name, vdd, figures, sims[(corner.name, vdd)]))
    return rows


def compare_gm(tables="build/tables", sizes="design/channel.toml",
               netlist_path="netlist/preamp.spice", root="build/runs/predict", jobs=1,
               limits=kit.LIMITS):
    """Predicted against simulated gm of M1 without the benches, for the
    fault run of acceptance check 2."""
    corners = kit.load_corners(limits)
    block = channel.load(sizes, "preamp")
    sims = simulated_gm(netlist_path, corners, root, jobs)
    rows = []
    for corner in corners:
        table = Table.load(Path(tables) / f"{corner.name}.npz")
        for vdd in SUPPLIES:
            predicted = equations.preamp_figures(table, block, corner, vdd)["gm_m1"]
            rows.append(Row(corner.name, vdd, {"gm_m1": predicted}, sims[(corner.name, vdd)]))
    return rows


def report(rows):
    lines = ["predicted / ngspice; preamplifier gm, peak and peaking, then the chain's gain "
             "and peaking at the comparator input",
             f"{'corner':8s} {'vdd':>4s}  {'gm M1 mS':>17s} {'err %':>6s}  "
             f"{'peak mV/fC':>13s} {'err %':>6s}  {'peaking ns':>13s}  "
             f"{'gain mV/fC':>13s} {'err %':>6s}  {'peaking ns':>13s}"]
    for row in rows:
        gm, peak, gain = (row.error_pct(name) for name in ("gm_m1", "peak_mv_fc", "gain_mv_fc"))
        misses = [name for name, error in (("gm", gm), ("gain", gain)) if abs(error) > LISTED_PCT]
        flag = f"  listed miss: {', '.join(misses)}" if misses else ""
        lines.append(
            f"{row.corner:8s} {row.vdd:4.1f}  "
            f"{row.predicted['gm_m1'] * 1e3:7.2f} / {row.simulated['gm_m1'] * 1e3:7.2f} {gm:6.1f}  "
            f"{row.predicted['peak_mv_fc']:5.2f} / {row.simulated['peak_mv_fc']:5.2f} {peak:6.1f}  "
            f"{row.predicted['peaking_ns']:5.1f} / {row.simulated['peaking_ns']:5.1f}  "
            f"{row.predicted['gain_mv_fc']:5.1f} / {row.simulated['gain_mv_fc']:5.1f} {gain:6.1f}  "
            f"{row.predicted['chain_peaking_ns']:5.1f} / {row.simulated['chain_peaking_ns']:5.1f}"
            f"{flag}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
#  Offset spread: budget, sensitivity run and mismatch samples
# ---------------------------------------------------------------------------

@dataclass
class OffsetRow:
    corner:      str
    vdd:         float
    budget:      equations.OffsetBudget
    predicted:   float          # fC rms
    stepped:     sensitivity.Sensitivity
    sampled:     float = None   # fC rms, when samples were run

    @property
    def ratio(self):
        return self.predicted / self.stepped.spread_fc

    @property
    def error_pct(self):
        return 100.0 * (self.ratio - 1.0)


def sample_spread(values):
    # sample sigma about the mean, the statistic of the offset_spread row
    if len(values) < 2:
        raise ValueError(f"a spread needs two samples or more, not {len(values)}")
    return statistics.stdev(values)


def sampled_offset(corners, netlist_path, bench, root, jobs, samples, supplies=SUPPLIES):
    runs, keys = [], []
    for corner in corners:
        for vdd in supplies:
            for seed in range(1, samples + 1):
                deck = netlist.bench_deck(Path(bench), Path(netlist_path), corner, vdd, seed=seed)
                runs.append(ngspice.Run(f"offset_{corner.name}_{vdd:g}_{seed}", deck,
                                        ("trip_mv", "follower_gain", "offset_fc")))
                keys.append((corner.name, vdd))
    values = {}
    for key, result in zip(keys, ngspice.run_batch(runs, root, jobs, check=True)):
        values.setdefault(key, []).append(result.figures["offset_fc"])
    return {key: sample_spread(found) for key, found in values.items()}


def compare_offset(tables="build/tables", sizes="design/channel.toml",
                   root="build/runs/predict", jobs=1, limits=kit.LIMITS,
                   bench=sensitivity.BENCH):
    corners = kit.load_corners(limits)
    coefficients = kit.mismatch()
    blocks = [channel.load(sizes, name) for name in ("preamp", "shaper", "comparator")]
    runs = sensitivity.run(corners, SUPPLIES, Path(root) / "sensitivity", jobs, sizes, bench,
                           sensitivity.steps(sizes, coefficients))
    rows = []
    for corner in corners:
        table = Table.load(Path(tables) / f"{corner.name}.npz")
        for vdd in SUPPLIES:
            budget, spread = equations.offset_figure(table, *blocks, corner, vdd, coefficients)
            rows.append(OffsetRow(corner.name, vdd, budget, spread, runs[(corner.name, vdd)]))
    return rows


def attach_samples(rows, samples, root="build/runs/predict", jobs=1, limits=kit.LIMITS,
                   chain_path="netlist/channel.spice", bench="benches/offset.sp"):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"offset samples must be at least 2, not {samples!r}")
    corners = {corner.name: corner for corner in kit.load_corners(limits)}
    chosen = [corners[name] for name in dict.fromkeys(row.corner for row in rows)]
    supplies = tuple(dict.fromkeys(row.vdd for row in rows))
    spreads = sampled_offset(chosen, chain_path, bench, Path(root) / "samples", jobs, samples,
                             supplies)
    for row in rows:
        row.sampled = spreads[(row.corner, row.vdd)]
    return rows


def offset_misses(rows, gate_pct=GATE_PCT):
    return sorted((row for row in rows if abs(row.error_pct) > gate_pct),
                  key=lambda row: -abs(row.error_pct))


def report_offset(rows):
    sampled = any(row.sampled is not None for row in rows)
    lines = ["offset spread at the comparator input and referred to the charge; budget over "
             "the predicted gain, sensitivity run over the AC gain",
             f"{'corner':8s} {'vdd':>4s}  {'budget mV':>9s} {'sens mV':>8s}  "
             f"{'gain mV/fC':>13s}  {'budget fC':>9s} {'sens fC':>8s} {'ratio':>6s}"
             + (f" {'sampled fC':>10s}" if sampled else "")]
    for row in rows:
        run = row.stepped
        flag = "  over the gate" if abs(row.error_pct) > GATE_PCT else ""
        lines.append(
            f"{row.corner:8s} {row.vdd:4.1f}  {row.budget.total_mv:9.2f} {run.total_mv:8.2f}  "
            f"{row.budget.total_mv / row.predicted:5.1f} / {run.gain_mv_fc:5.1f}  "
            f"{row.predicted:9.4f} {run.spread_fc:8.4f} {row.ratio:6.3f}"
            + (f" {row.sampled:10.4f}" if row.sampled is not None else
               f" {'':10s}" if sampled else "") + flag)
    return "\n".join(lines)
