# ---------------------------------------------------------------------------
#  predict.py : predicted channel figures against ngspice
# ---------------------------------------------------------------------------

import statistics
from dataclasses import dataclass
from pathlib import Path

from llampsizer import channel, equations, headroom, kit, netlist, ngspice, offset, sensitivity
from llampsizer.equations import UM, Device, PreampModel
from llampsizer.tables import Table

SUPPLIES   = (3.0, 3.3)
GATE_PCT   = 20.0
LISTED_PCT = 10.0
PASSES     = 12


# ---------------------------------------------------------------------------
#  Operating point from the tables
# ---------------------------------------------------------------------------

def preamp_point(table, block, vdd):
    mos = {name: Device(table, item) for name, item in block.mos.items()}
    amps = equations.preamp_currents(block)
    i1, i3, i5, i_f = amps["M1"], amps["M3"], amps["M5"], amps["MF1"]
    i_cp = amps["MB3"]
    i_cn = amps["MB6"]

    # node voltages by fixed-point passes, starting mid-rail
    v = {"in": 0.6, "d1": 0.6, "out": 1.6, "vcn": 1.4, "vcp": 1.0, "pb": 2.4, "pc": 2.4}
    for _ in range(PASSES):
        v["in"]  = mos["M1"].at("vgs", i1, v["d1"])
        v["vcn"] = mos["MB7"].at("vgs", i_cn, v["vcn"])
        v["d1"]  = v["vcn"] - mos["M2"].at("vgs", i3, v["out"] - v["d1"], v["d1"])
        v["out"] = v["in"] + mos["MF1"].at("vgs", i_f, vdd - v["out"], v["in"])
        v["vcp"] = vdd - mos["MB4"].at("vgs", i_cp, vdd - v["vcp"])
        v["pb"]  = v["vcp"] + mos["M4"].at("vgs", i3, v["pb"] - v["out"], vdd - v["pb"])
        v["pc"]  = v["vcp"] + mos["M6"].at("vgs", i5, v["pc"] - v["d1"], vdd - v["pc"])

    vds = {"M1": v["d1"], "M2": v["out"] - v["d1"], "M3": vdd - v["pb"], "M4": v["pb"] - v["out"],
           "M5": vdd - v["pc"], "M6": v["pc"] - v["d1"], "MF1": vdd - v["out"], "MF2": v["in"]}
    vsb = {"M2": v["d1"], "M4": vdd - v["pb"], "M6": vdd - v["pc"], "MF1": v["in"]}
    current = {"M1": i1, "M2": i3, "M3": i3, "M4": i3, "M5": i5, "M6": i5, "MF1": i_f, "MF2": i_f}

    def get(name, quantity, scaled=True):
        args = (quantity, current[name], vds[name], vsb.get(name, 0.0))
        return mos[name].per_width(*args) if scaled else mos[name].at(*args)

    return v, get


def preamp_model(table, block, corner, vdd, c_load=0.0):
    _, get = preamp_point(table, block, vdd)
    area = kit.cmim_area_cap(corner.cap)
    cf1 = block.cap["CF1"].w * block.cap["CF1"].l * area
    c1  = block.cap["C1"].w * block.cap["C1"].l * area

    gds3, gds4 = get("M3", "gds_w"), get("M4", "gds_w")
    gm4 = get("M4", "gm_w") + get("M4", "gmb_w")
    model = PreampModel(
        gm1   = get("M1", "gm_w"),
        gds1  = get("M1", "gds_w") + get("M6", "gds_w") * get("M5", "gds_w") / get("M6", "gm_w"),
        gm2   = get("M2", "gm_w") + get("M2", "gmb_w"),
        gds2  = get("M2", "gds_w"),
        gmf   = get("MF1", "gm_w"),
        gmbf  = get("MF1", "gmb_w"),
        g_out = gds4 * gds3 / gm4,
        c_in  = (equations.DETECTOR + get("M1", "cgg_w") - get("M1", "cgd_w")
                 + get("MF2", "cdb_w")),
        c_d1  = (get("M1", "cdb_w") + get("M6", "cdb_w") + get("M6", "cgd_w")
                 + get("M2", "cgs_w") + get("M2", "cdb_w")),
        c_out = (c1 + c_load + get("M2", "cdb_w") + get("M2", "cgd_w") + get("M4", "cdb_w")
                 + get("M4", "cgd_w") + get("MF1", "cgg_w") - get("MF1", "cgs_w")),
        c_fb  = cf1 + get("MF1", "cgs_w"),
        c_gd1 = get("M1", "cgd_w"),
    )
    return model, get


def predicted(table, block, corner, vdd):
    model, get = preamp_model(table, block, corner, vdd)
    peak, at = equations.preamp_pulse(model)
    m1 = block.mos["M1"]
    current = equations.preamp_currents(block)["M1"]
    v, _ = preamp_point(table, block, vdd)
    gm1 = equations.gm_from_current(table, "nmos", m1.l, current, m1.w, v["d1"])
    return {"gm_m1": gm1, "peak_mv_fc": peak * 1e3, "peaking_ns": at * 1e9}


def predicted_chain(table, preamp, shaper, corner, vdd):
    stages, c_input = shaper_stages(table, shaper, corner, vdd)
    model, _ = preamp_model(table, preamp, corner, vdd, c_load=c_input)
    peak, at = equations.chain_pulse(model, stages)
    return {"gain_mv_fc": peak * 1e3, "chain_peaking_ns": at * 1e9}


# ---------------------------------------------------------------------------
#  Offset spread from the budget
# ---------------------------------------------------------------------------

# The offset bench holds the threshold common mode this far under the supply
THRESHOLD_DROP = 0.3


def resistor_values(blocks, corner):
    ohms, contacts = {}, {}
    for block in blocks:
        for name, item in (block.res or {}).items():
            if name in ohms:
                raise ValueError(f"resistor {name} is in two blocks")
            ohms[name] = kit.rppd_ohms(item.w, item.l, corner.res)
            contacts[name] = kit.rppd_contact_ohms(item.w)
    return ohms, contacts


def predicted_offset(table, preamp, shaper, comparator, corner, vdd, coefficients):
    ohms, contacts = resistor_values((shaper, comparator), corner)
    _, v_out1 = stage1_levels(shaper_currents(shaper), ohms)
    budget = equations.offset_budget(table, shaper, comparator, ohms, contacts, coefficients,
                                     vdd, v_out1, vdd - THRESHOLD_DROP)
    gain = predicted_chain(table, preamp, shaper, corner, vdd)["gain_mv_fc"]
    return budget, budget.total_mv / gain


# ---------------------------------------------------------------------------
#  Shaper stages from the tables
# ---------------------------------------------------------------------------

def shaper_currents(block):
    mos = block.mos
    iref = block.bias["iref_sh_ua"] * 1e-6
    pmos_master = equations.mirrored(iref, mos["MS0"], mos["MS1"])
    return {
        "M8":  equations.mirrored(pmos_master, mos["MSP"], mos["MP8"]),
        "MN9": equations.mirrored(iref, mos["MS0"], mos["MN9"]),
        "MR8": equations.mirrored(pmos_master, mos["MSP"], mos["MSR8"]),
        "M12": equations.mirrored(iref, mos["MS0"], mos["MT12"]),
    }


def stage1_levels(amps, ohms):
    v_s8 = amps["MR8"] * ohms["RR8"]
    return v_s8, v_s8 * (1 + ohms["R3"] / ohms["R4"]) - amps["M8"] * ohms["R3"]


def shaper_stages(table, block, corner, vdd):
    mos = {name: Device(table, item) for name, item in block.mos.items()}
    amps = shaper_currents(block)
    ohms = {name: kit.rppd_ohms(item.w, item.l, corner.res) for name, item in block.res.items()}
    area = kit.cmim_area_cap(corner.cap)

    # stage-1 source and output from the replica bias, then the pair's sources
    v_s8, v_out1 = stage1_levels(amps, ohms)
    ratio = ohms["R3"] / ohms["R4"]
    v_s12 = 0.5
    for _ in range(PASSES):
        v_s12 = v_out1 - mos["M12"].at("vgs", amps["M12"], 0.6, v_s12)
    v_d8 = vdd - mos["M9"].at("vgs", amps["MN9"] + (v_out1 - v_s8) / ohms["R3"],
                              vdd - v_out1)

    # stage 1: M8 follows its gate to its source with gm / (gm + gmb)
    args8 = (amps["M8"], v_d8 - v_s8, v_s8)
    gm8, gmb8 = mos["M8"].at("gm_w", *args8), mos["M8"].at("gmb_w", *args8)
    follower = gm8 / (gm8 + gmb8)
    ends = {name: kit.rppd_end_cap(item.w, item.l) for name, item in block.res.items()}
    c_gate8 = (mos["M8"].per_width("cgd_w", *args8)
               + mos["M8"].per_width("cgs_w", *args8) * (1 - follower) + ends["RB1"])
    cc1 = block.cap["CC1"].w * block.cap["CC1"].l * area
    c3 = block.cap["C3"].w * block.cap["C3"].l * area
    args12 = (amps["M12"], 0.6, v_s12)
    gm12 = mos["M12"].per_width("gm_w", *args12)
    gmb12 = mos["M12"].per_width("gmb_w", *args12)

    # stage 2: degenerated pair, M13 side low-passed by RF and the MOS capacitor
    transconductance = gm12 / (1 + (gm12 + gmb12) * (ohms["RD1"] + ohms["RD2"]) / 2)
    cap_mos = block.mos["MCF"]
    c_filter = table.lookup("nmos", "cgg_w", cap_mos.l, 3.0, 0.2, 0.0) * cap_mos.w * UM
    c_load = (mos["M12"].per_width("cdb_w", *args12) + mos["M12"].per_width("cgd_w", *args12)
              + ends["R11"])

    # stage-1 loop: M8 from its source into D8, M9 from D8 into OUT1, back
    # through R3 to the source of M8; poles at D8 (with M9's Miller
    # capacitance) and at OUT1
    i9 = amps["MN9"] + (v_out1 - v_s8) / ohms["R3"]
    args9 = (i9, vdd - v_out1, 0.0)
    gm9 = mos["M9"].per_width("gm_w", *args9)
    argsp8 = (amps["M8"], vdd - v_d8, 0.0)
    argsn9 = (amps["MN9"], v_out1, 0.0)
    source8 = 1 / ((gm8 + gmb8) * block.mos["M8"].w * UM)
    r_out1 = 1 / (1 / (ohms["R3"] + ohms["R4"]) + mos["M9"].per_width("gds_w", *args9)
                  + mos["MN9"].per_width("gds_w", *argsn9))
    r_d8 = 1 / mos["MP8"].per_width("gds_w", *argsp8)
    r_source = 1 / (1 / ohms["R4"] + 1 / source8)
    loop_gain = r_d8 / source8 * gm9 * r_out1 * r_source / (ohms["R3"] + r_source)
    c_d8 = (mos["M9"].per_width("cgs_w", *args9)
            + mos["M9"].per_width("cgd_w", *args9) * (1 + gm9 * r_out1)
            + mos["M8"].per_width("cdb_w", *args8) + mos["MP8"].per_width("cdb_w", *argsp8))
    c_out1 = (mos["M9"].per_width("cdb_w", *args9) + mos["MN9"].per_width("cdb_w", *argsn9)
              + c3 + ends["R3"] + ends["RF"] + mos["M12"].per_width("cgd_w", *args12)
              + mos["M12"].per_width("cgs_w", *args12) * (1 - gm12 / (gm12 + gmb12)))
    tau3 = ohms["R3"] * c3
    stage1 = equations.closed_loop(equations.integrating_gain(ratio, tau3, follower),
                                   loop_gain, 1 / (r_d8 * c_d8), 1 / (r_out1 * c_out1),
                                   zero=1 / tau3,
                                   feedback_pole=(ohms["R3"] + r_source) / (r_source * tau3))

    # the preamplifier output sees CC1 in series with the gate of M8
    c_input = cc1 * c_gate8 / (cc1 + c_gate8)
    return [
        equations.highpass(ohms["RB1"] * (cc1 + c_gate8), cc1 / (cc1 + c_gate8)),
        stage1,
        equations.highpass(ohms["RF"] * c_filter, transconductance * ohms["R11"]),
        equations.lowpass(ohms["R11"] * c_load),
    ], c_input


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
            figures = predicted(table, block, corner, vdd)
            figures.update(predicted_chain(table, block, shaper, corner, vdd))
            rows.append(Row(corner.name, vdd, figures, sims[(corner.name, vdd)]))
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
                                        ("trip_mv", "follower_gain")))
                keys.append((corner.name, vdd))
    values = {}
    for key, result in zip(keys, ngspice.run_batch(runs, root, jobs, check=True)):
        values.setdefault(key, []).append(offset.figures(result.folder, ngspice.LOG)["offset_fc"])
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
            budget, spread = predicted_offset(table, *blocks, corner, vdd, coefficients)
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
