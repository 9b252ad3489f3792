# ---------------------------------------------------------------------------
#  predict.py : predicted preamplifier figures against ngspice
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from llampsizer import channel, equations, headroom, kit, netlist, ngspice
from llampsizer.equations import UM, PreampModel
from llampsizer.tables import Table

SUPPLIES   = (3.0, 3.3)
GATE_PCT   = 20.0
LISTED_PCT = 10.0
PASSES     = 12


# ---------------------------------------------------------------------------
#  Operating point from the tables
# ---------------------------------------------------------------------------

class Device:
    def __init__(self, table, mos):
        self.table, self.mos = table, mos

    def at(self, quantity, current, vds, vsb=0.0):
        id_w = current / (self.mos.w * UM)
        return self.table.at_density(self.mos.type, quantity, self.mos.l, id_w, vds, vsb)

    def per_width(self, quantity, current, vds, vsb=0.0):
        return self.at(quantity, current, vds, vsb) * self.mos.w * UM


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


def preamp_model(table, block, corner, vdd):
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
        c_out = (c1 + get("M2", "cdb_w") + get("M2", "cgd_w") + get("M4", "cdb_w")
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


def simulated(netlist_path, bench, corners, root, jobs):
    runs, keys = [], []
    for corner in corners:
        for vdd in SUPPLIES:
            tag = f"{corner.name}_{vdd:g}"
            runs.append(ngspice.Run(f"op_{tag}", op_deck(netlist_path, corner, vdd), ("gm_m1",)))
            deck = netlist.bench_deck(Path(bench), Path(netlist_path), corner, vdd)
            runs.append(ngspice.Run(f"bench_{tag}", deck, ("peak_mv_fc", "peaking_ns")))
            keys.append((corner.name, vdd))

    results = ngspice.run_batch(runs, root, jobs, check=True)
    table = {}
    for index, key in enumerate(keys):
        op, bench_run = results[2 * index], results[2 * index + 1]
        table[key] = {**op.figures, **bench_run.figures}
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
            root="build/runs/predict", jobs=1, limits=kit.LIMITS):
    corners = kit.load_corners(limits)
    block = channel.load(sizes, "preamp")
    sims = simulated(netlist_path, bench, corners, root, jobs)
    rows = []
    for corner in corners:
        table = Table.load(Path(tables) / f"{corner.name}.npz")
        for vdd in SUPPLIES:
            rows.append(Row(corner.name, vdd, predicted(table, block, corner, vdd),
                            sims[(corner.name, vdd)]))
    return rows


def report(rows):
    lines = [f"{'corner':8s} {'vdd':>4s}  {'gm M1 mS':>17s} {'err %':>6s}  "
             f"{'peak mV/fC':>13s} {'err %':>6s}  {'peaking ns':>13s}"]
    for row in rows:
        gm, peak = row.error_pct("gm_m1"), row.error_pct("peak_mv_fc")
        flag = "  listed miss" if abs(gm) > LISTED_PCT else ""
        lines.append(
            f"{row.corner:8s} {row.vdd:4.1f}  "
            f"{row.predicted['gm_m1'] * 1e3:7.2f} / {row.simulated['gm_m1'] * 1e3:7.2f} {gm:6.1f}  "
            f"{row.predicted['peak_mv_fc']:5.2f} / {row.simulated['peak_mv_fc']:5.2f} {peak:6.1f}  "
            f"{row.predicted['peaking_ns']:5.1f} / {row.simulated['peaking_ns']:5.1f}{flag}")
    return "\n".join(lines)
