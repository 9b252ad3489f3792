# ---------------------------------------------------------------------------
#  equations.py : design equations evaluated on the gm/ID tables
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from llampsizer import kit

BOLTZMANN = 1.380649e-23
ELECTRON  = 1.602176634e-19
DETECTOR  = 20e-12


class EquationError(ValueError):
    pass


# Widths and lengths are in um as in design/channel.toml, the tables hold
# quantities per metre of width.
UM = 1e-6


def kelvin(temp_c):
    return temp_c + 273.15


# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------

class Device:
    """One transistor of design/channel.toml read from the tables at its current density."""

    def __init__(self, table, mos):
        self.table, self.mos = table, mos

    def at(self, quantity, current, vds, vsb=0.0):
        id_w = current / (self.mos.w * UM)
        return self.table.at_density(self.mos.type, quantity, self.mos.l, id_w, vds, vsb)

    def per_width(self, quantity, current, vds, vsb=0.0):
        return self.at(quantity, current, vds, vsb) * self.mos.w * UM


def gm_from_current(table, device, l, current, width, vds, vsb=0.0):
    gm_id = table.at_density(device, "gm_id", l, current / (width * UM), vds, vsb)
    return gm_id * current


def square_law_kp(table, device, l, vds, gm_id=4.0):
    # kp W/L from gm^2 = 2 kp (W/L) ID, read deep in strong inversion
    gm_w = table.lookup(device, "gm_w", l, gm_id, vds, 0.0)
    id_w = table.lookup(device, "id_w", l, gm_id, vds, 0.0)
    return gm_w ** 2 / (2 * id_w) * l * UM


def square_law_gm(kp, width, l, current):
    return math.sqrt(2 * kp * width / l * current)


def width_for(table, device, l, current, gm_id, vds, vsb=0.0):
    return current / table.lookup(device, "id_w", l, gm_id, vds, vsb) / UM


def excess_noise(table, device, l, gm_id, vds, vsb, temp_c):
    white = table.lookup(device, "sid_white_w", l, gm_id, vds, vsb)
    gm_w  = table.lookup(device, "gm_w", l, gm_id, vds, vsb)
    return white / (4 * BOLTZMANN * kelvin(temp_c) * gm_w)


def feedback(table, l, current, width, vds, vsb, capacitance):
    # Mf1 stands for a resistor 1/gm across Cf1, which sets the decay
    gm = gm_from_current(table, "nmos", l, current, width, vds, vsb)
    resistance = 1.0 / gm
    return gm, resistance, capacitance * resistance


# ---------------------------------------------------------------------------
#  Noise of a CR-RC equivalent
# ---------------------------------------------------------------------------
# Series white S_v (V2/Hz), series flicker S_v = K/f (K in V2), parallel white
# S_i (A2/Hz), total input capacitance C and peaking time tau give
#   ENC^2 = e^2/8 (S_i tau + S_v C^2 / tau) + e^2/2 K C^2

def enc_electrons(capacitance, peaking, series_white=0.0, series_flicker=0.0,
                  parallel_white=0.0):
    if capacitance <= 0 or peaking <= 0:
        raise EquationError("ENC needs a positive capacitance and peaking time")
    e2 = math.e ** 2
    charge2 = (e2 / 8 * (parallel_white * peaking + series_white * capacitance ** 2 / peaking)
               + e2 / 2 * series_flicker * capacitance ** 2)
    return math.sqrt(charge2) / ELECTRON


@dataclass
class InputPoint:
    width:   float      # um
    length:  float      # um
    current: float      # A
    gm:      float
    cgg:     float      # F, overlaps included
    gamma:   float
    enc:     float      # e rms of the input device alone

    @property
    def gm_id(self):
        return self.gm / self.current


def input_point(table, width, length, current, vds, capacitance, peaking, flicker=True):
    """The input device at one width, its series noise referred to the gate
    and its Cgg added to capacitance, CR-RC equivalent."""
    id_w  = current / (width * UM)
    scale = width * UM
    gm    = table.at_density("nmos", "gm_id", length, id_w, vds, 0.0) * current
    cgg   = table.at_density("nmos", "cgg_w", length, id_w, vds, 0.0) * scale
    white = table.at_density("nmos", "sid_white_w", length, id_w, vds, 0.0) * scale
    pink  = (table.at_density("nmos", "sid_flicker_w", length, id_w, vds, 0.0) * scale
             if flicker else 0.0)
    gamma = white / (4 * BOLTZMANN * kelvin(table.temp) * gm)
    enc   = enc_electrons(capacitance + cgg, peaking, series_white=white / gm ** 2,
                          series_flicker=pink / gm ** 2)
    return InputPoint(width, length, current, gm, cgg, gamma, enc)


def input_width_min_enc(table, l, current, vds, capacitance, peaking, widths):
    best = None
    for width in widths:
        enc = input_point(table, width, l, current, vds, capacitance, peaking, flicker=False).enc
        if best is None or enc < best[1]:
            best = (width, enc)
    if best is None:
        raise EquationError("no width to try")
    return best


# ---------------------------------------------------------------------------
#  Preamplifier
# ---------------------------------------------------------------------------

@dataclass
class PreampModel:
    gm1:   float
    gds1:  float
    gm2:   float
    gds2:  float
    gmf:   float
    gmbf:  float
    g_out: float
    c_in:  float
    c_d1:  float
    c_out: float
    c_fb:  float
    c_gd1: float


def preamp_matrices(model):
    # nodes IN, D1, OUT; C dv/dt + G v = b i
    c = np.array([
        [model.c_in + model.c_fb + model.c_gd1, -model.c_gd1, -model.c_fb],
        [-model.c_gd1, model.c_d1 + model.c_gd1, 0.0],
        [-model.c_fb, 0.0, model.c_out + model.c_fb],
    ])
    g = np.array([
        [model.gmf + model.gmbf, 0.0, -model.gmf],
        [model.gm1, model.gds1 + model.gm2 + model.gds2, -model.gds2],
        [0.0, -model.gm2 - model.gds2, model.gds2 + model.g_out],
    ])
    b = np.array([1.0, 0.0, 0.0])
    return c, g, b


def preamp_pulse(model, charge=1e-15, width=1e-9, stop=300e-9, step=0.05e-9):
    c, g, b = preamp_matrices(model)
    a = -linalg.solve(c, g)
    drive = linalg.solve(c, b) * charge / width

    # exact response to a current step of length width, then free decay,
    # on the eigenvectors of the network
    poles, vectors = linalg.eig(a)
    if not np.all(poles.real < 0):
        raise EquationError("the preamplifier model is unstable")
    start = linalg.solve(vectors, linalg.solve(a, drive).astype(complex))
    times = np.arange(0.0, stop, step)
    on = np.minimum(times, width)
    off = np.maximum(times - width, 0.0)
    modes = (np.exp(np.outer(on, poles)) - 1) * np.exp(np.outer(off, poles)) * start
    values = (modes @ vectors.T)[:, 2].real

    peak_index = int(np.argmax(np.abs(values)))
    if peak_index in (0, len(values) - 1):
        raise EquationError("the preamplifier pulse has no peak inside the window")
    return abs(values[peak_index]), times[peak_index]


# ---------------------------------------------------------------------------
#  Currents of the preamplifier
# ---------------------------------------------------------------------------

def mirrored(reference, master, slave):
    if not math.isclose(master.l, slave.l):
        raise EquationError(f"{slave.name} mirrors {master.name} with another length")
    return reference * slave.w / master.w


def preamp_currents(block):
    mos = block.mos
    iref_in = block.bias["iref_in_ua"] * 1e-6
    iref_fb = block.bias["iref_fb_ua"] * 1e-6
    pmos_master = mirrored(iref_in, mos["MB0"], mos["MB1"])
    currents = {
        "M5":  mirrored(pmos_master, mos["MB2"], mos["M5"]),
        "M3":  mirrored(pmos_master, mos["MB2"], mos["M3"]),
        "MF2": mirrored(iref_fb, mos["MB5"], mos["MF2"]),
        "MB1": pmos_master,
        "MB3": mirrored(iref_in, mos["MB0"], mos["MB3"]),
        "MB6": mirrored(pmos_master, mos["MB2"], mos["MB6"]),
    }
    currents["M1"] = currents["M5"] + currents["M3"]
    currents["MF1"] = currents["MF2"]
    return currents


def preamp_power(block, vdd):
    currents = preamp_currents(block)
    iref_in = block.bias["iref_in_ua"] * 1e-6
    iref_fb = block.bias["iref_fb_ua"] * 1e-6
    total = (currents["M1"] + currents["MF1"] + iref_in + iref_fb
             + currents["MB1"] + currents["MB3"] + currents["MB6"])
    return total * vdd


def shaper_power(block, vdd):
    mos = block.mos
    iref = block.bias["iref_sh_ua"] * 1e-6
    amps = shaper_currents(block)
    ohms = {name: kit.rppd_ohms(item.w, item.l, "typ") for name, item in block.res.items()}
    master = mirrored(iref, mos["MS0"], mos["MS1"])
    return (iref + master + amps["M8"] + m9_current(amps, ohms) + amps["MR8"]
            + 2 * amps["M12"]) * vdd


def comparator_power(block, vdd):
    mos = block.mos
    iref = block.bias["iref_cmp_ua"] * 1e-6
    master = mirrored(iref, mos["MC0"], mos["MC1"])
    stages = sum(mirrored(master, mos["MCP"], mos[name]) for name in ("MT17", "MT23", "MT27"))
    return (iref + master + stages) * vdd


def cmim(block, name, corner):
    cap = block.cap[name]
    return cap.w * cap.l * kit.cmim_area_cap(corner.cap)


# ---------------------------------------------------------------------------
#  Whole chain
# ---------------------------------------------------------------------------
# The preamplifier network drives a cascade of stages, each a rational
# function in s given as (numerator, denominator) coefficients, highest
# power first, as scipy.signal takes them.

def highpass(tau, gain=1.0):
    return ([gain * tau, 0.0], [tau, 1.0])


def lowpass(tau, gain=1.0):
    return ([gain], [tau, 1.0])


def integrating_gain(ratio, tau, follower=1.0):
    # follower * (1 + ratio / (1 + s tau)), the stage-1 feedback of R3 || C3 over R4
    return ([follower * tau, follower * (1.0 + ratio)], [tau, 1.0])


def closed_loop(ideal, loop_gain, first_pole, second_pole, zero=None, feedback_pole=None):
    # ideal(s) * T/(1 + T), T = T0 (1 + s/z) / ((1 + s/pf)(1 + s/p1)(1 + s/p2)),
    # where z and pf are the feedback network's own zero and pole
    numerator, denominator = ideal
    top = [loop_gain] if zero is None else np.polymul([loop_gain / zero, loop_gain], [1.0])
    bottom = np.polymul([1 / first_pole, 1.0], [1 / second_pole, 1.0])
    if feedback_pole is not None:
        bottom = np.polymul(bottom, [1 / feedback_pole, 1.0])
    return (np.polymul(numerator, top), np.polymul(denominator, np.polyadd(bottom, top)))


def chain_pulse(model, stages, charge=1e-15, width=1e-9, stop=600e-9, step=0.5e-9,
                fine=0.01e-9):
    """Peak and peaking time of the chain's response to a charge delivered as
    a rectangular current pulse. The preamplifier and the stages are one
    state-space system, and its response is the exact matrix exponential:
    the state at the end of the pulse, then the free response on a grid of
    step, then a grid of fine about the largest sample."""
    from scipy import signal

    c, g, b = preamp_matrices(model)
    a = -linalg.solve(c, g)
    drive = linalg.solve(c, b).reshape(-1, 1)
    # the preamplifier output falls for positive charge; the chain is read
    # with that sign taken out
    out = np.array([[0.0, 0.0, -1.0]])
    for numerator, denominator in stages:
        sa, sb, sc, sd = signal.tf2ss(numerator, denominator)
        n, m = a.shape[0], sa.shape[0]
        a = np.block([[a, np.zeros((n, m))], [sb @ out, sa]])
        drive = np.vstack([drive, np.zeros((m, 1))])
        out = np.hstack([sd @ out, sc])

    n = a.shape[0]
    augmented = np.zeros((n + 1, n + 1))
    augmented[:n, :n], augmented[:n, n:] = a * width, drive * width
    state = linalg.expm(augmented)[:n, n] * (charge / width)

    def walk(start, interval, count):
        advance = linalg.expm(a * interval)
        states = np.empty((count, n))
        states[0] = start
        for index in range(1, count):
            states[index] = advance @ states[index - 1]
        return states, (states @ out[0])

    count = int(round((stop - width) / step)) + 1
    states, wave = walk(state, step, count)
    peak_index = int(np.argmax(wave))
    if peak_index in (0, count - 1):
        raise EquationError("the chain pulse has no peak inside the window")
    steps = int(round(2 * step / fine)) + 1
    _, near = walk(states[peak_index - 1], fine, steps)
    index = int(np.argmax(near))
    return float(near[index]), width + (peak_index - 1) * step + index * fine


# ---------------------------------------------------------------------------
#  Local mismatch of one device
# ---------------------------------------------------------------------------

def mos_sigma(coefficients, device, w, l):
    # threshold sigma in V, w the total width in um
    return coefficients.delvto[device] / math.sqrt(w * l)


def rppd_sigma(coefficients, w, l):
    # relative sigma of the body resistance from rsh, width and length
    width = w + coefficients.growth
    return math.sqrt((0.01 * coefficients.rsh_pct / math.sqrt(l * width)) ** 2
                     + (coefficients.width / (math.sqrt(l) * width)) ** 2
                     + (coefficients.length / (l * math.sqrt(width))) ** 2)


# ---------------------------------------------------------------------------
#  Offset budget at the comparator input
# ---------------------------------------------------------------------------
# Every share is one device's sigma times its gain to the comparator input,
# and the shares add in quadrature. The comparator trips where stage C
# balances, which pins B1, so the stage-B mirror is referred through RB as
# well as through its own gm, and M27 through RB alone.

OFFSET_GROUPS = {
    "comparator pair M17, M18":  ("M17", "M18"),
    "stage-A loads RA1, RA2":    ("RA1", "RA2"),
    "stage-B pair M23, M24":     ("M23", "M24"),
    "stage-B mirror M25, M26":   ("M25", "M26"),
    "stage C M27, MT27":         ("M27", "MT27"),
    "stage-2 pair M12, M13":     ("M12", "M13"),
    "stage-2 loads R11, R12":    ("R11", "R12"),
    "degeneration RD1, RD2":     ("RD1", "RD2"),
    "threshold followers":       ("MFN", "MFP"),
}
OP_PASSES = 12


@dataclass
class OffsetPoint:
    # stage 2: pair current, pair gm and gmb, load and degeneration resistance,
    # follower gm, gmb and gds
    i2:        float
    gm12:      float
    gmb12:     float
    r_load:    float
    r_degen:   float
    gm_f:      float
    gmb_f:     float
    gds_f:     float
    # comparator: pair current, stage-A gm and gds with its loads, stage-B
    # pair and mirror gm, RB, stage-C gm and that of its current source
    i17:       float
    gm17:      float
    gds17:     float
    r_a:       float
    gm23:      float
    gm25:      float
    r_b:       float
    gm27:      float
    gm_t27:    float

    @property
    def follower_gain(self):
        return self.gm_f / (self.gm_f + self.gmb_f + self.gds_f)

    @property
    def stage2_gain(self):
        # the follower's source resistance is in series with each load
        load = self.r_load + 1 / (self.gm_f + self.gmb_f + self.gds_f)
        return self.gm12 * load / (1 + (self.gm12 + self.gmb12) * self.r_degen)

    @property
    def stage_a_gain(self):
        return self.gm17 / (1 / self.r_a + self.gds17)


def offset_coefficients(point):
    """Gain of each device to the comparator input: per volt of threshold
    for a MOS, per ohm of body resistance for an rppd."""
    g2 = point.stage2_gain
    to_b = point.stage_a_gain * point.gm23
    g_rb = 1 / point.r_b
    source = (point.gm12 + point.gmb12) / point.gm12
    load_a = point.i17 / (point.gm17 * point.r_a)
    return {
        "M17": 1.0, "M18": 1.0,
        "RA1": load_a, "RA2": load_a,
        "M23": 1 / point.stage_a_gain, "M24": 1 / point.stage_a_gain,
        "M25": (point.gm25 - g_rb) / to_b, "M26": (point.gm25 + g_rb) / to_b,
        "M27": 2 * g_rb / to_b, "MT27": 2 * g_rb * point.gm_t27 / point.gm27 / to_b,
        "M12": g2, "M13": g2,
        "R11": point.i2, "R12": point.i2,
        "RD1": g2 * source * point.i2, "RD2": g2 * source * point.i2,
        "MFN": point.follower_gain, "MFP": point.follower_gain,
    }


def _point(table, mos, current, vds, vsb=0.0):
    device = Device(table, mos)
    return {"vgs": device.at("vgs", current, vds, vsb),
            "gm": device.at("gm_id", current, vds, vsb) * current,
            "gmb": device.per_width("gmb_w", current, vds, vsb),
            "gds": device.per_width("gds_w", current, vds, vsb)}


def offset_point(table, shaper, comparator, ohms, vdd, v_gate, v_threshold):
    """Small-signal values from the tables at each device's current density.
    v_gate is the DC level on the gates of M12 and M13, v_threshold the
    common mode on VTH_P and VTH_N."""
    iref_sh = shaper.bias["iref_sh_ua"] * 1e-6
    i2 = (mirrored(iref_sh, shaper.mos["MS0"], shaper.mos["MT12"])
          + mirrored(iref_sh, shaper.mos["MS0"], shaper.mos["MT13"])) / 2
    r_load = (ohms["R11"] + ohms["R12"]) / 2

    # stage-2 levels
    v_tn = v_threshold - 1.0
    for _ in range(OP_PASSES):
        follower = _point(table, shaper.mos["MFN"], i2, vdd - v_tn, v_tn)
        v_tn = v_threshold - follower["vgs"]
    v_outp = v_tn - i2 * r_load
    v_s12 = v_gate - 1.0
    for _ in range(OP_PASSES):
        pair2 = _point(table, shaper.mos["M12"], i2, v_outp - v_s12, v_s12)
        v_s12 = v_gate - pair2["vgs"]

    # comparator currents
    mos = comparator.mos
    iref = comparator.bias["iref_cmp_ua"] * 1e-6
    i_p = mirrored(iref, mos["MC0"], mos["MC1"])
    i_a = mirrored(i_p, mos["MCP"], mos["MT17"])
    i_b = mirrored(i_p, mos["MCP"], mos["MT23"])
    i_c = mirrored(i_p, mos["MCP"], mos["MT27"])
    r_a = (ohms["RA1"] + ohms["RA2"]) / 2

    # comparator levels; stage C is taken at half the supply, where it trips
    v_k = 0.7
    for _ in range(OP_PASSES):
        v_k = _point(table, mos["MK"], i_a, v_k)["vgs"]
    v_a = v_k + i_a / 2 * r_a
    v_sa = v_outp + 1.0
    for _ in range(OP_PASSES):
        pair_a = _point(table, mos["M17"], i_a / 2, v_sa - v_a)
        v_sa = v_outp + pair_a["vgs"]
    v_d23 = 0.7
    for _ in range(OP_PASSES):
        mirror = _point(table, mos["M25"], i_b / 2, v_d23)
        v_d23 = mirror["vgs"]
    v_sb = v_a + 1.0
    for _ in range(OP_PASSES):
        pair_b = _point(table, mos["M23"], i_b / 2, v_sb - v_d23, vdd - v_sb)
        v_sb = v_a + pair_b["vgs"]
    stage_c = _point(table, mos["M27"], i_c, vdd / 2)
    source_c = _point(table, mos["MT27"], i_c, vdd / 2)

    return OffsetPoint(
        i2=i2, gm12=pair2["gm"], gmb12=pair2["gmb"], r_load=r_load,
        r_degen=(ohms["RD1"] + ohms["RD2"]) / 2,
        gm_f=follower["gm"], gmb_f=follower["gmb"], gds_f=follower["gds"],
        i17=i_a / 2, gm17=pair_a["gm"], gds17=pair_a["gds"], r_a=r_a,
        gm23=pair_b["gm"], gm25=mirror["gm"], r_b=ohms["RB"],
        gm27=stage_c["gm"], gm_t27=source_c["gm"])


@dataclass
class OffsetBudget:
    shares: dict    # V at the comparator input, by device
    point:  OffsetPoint

    def group_mv(self, devices):
        return 1e3 * math.sqrt(sum(self.shares[name] ** 2 for name in devices))

    @property
    def groups_mv(self):
        return {label: self.group_mv(devices) for label, devices in OFFSET_GROUPS.items()}

    @property
    def total_mv(self):
        return self.group_mv(self.shares)


def offset_shares(point, sigmas):
    """sigmas: threshold sigma in V of each MOS and body-resistance sigma in
    ohm of each rppd, by device name."""
    coefficients = offset_coefficients(point)
    missing = sorted(set(coefficients) - set(sigmas))
    if missing:
        raise EquationError(f"no sigma for {', '.join(missing)}")
    for name in coefficients:
        if not math.isfinite(sigmas[name]) or sigmas[name] < 0:
            raise EquationError(f"sigma of {name} is {sigmas[name]!r}")
    return {name: factor * sigmas[name] for name, factor in coefficients.items()}


def offset_budget(table, shaper, comparator, ohms, contacts, coefficients, vdd, v_gate,
                  v_threshold):
    """ohms and contacts hold the rppd values of both blocks by name; the
    mismatch moves the body part alone."""
    point = offset_point(table, shaper, comparator, ohms, vdd, v_gate, v_threshold)
    mos = {**shaper.mos, **comparator.mos}
    res = {**shaper.res, **comparator.res}
    sigmas = {}
    for name in offset_coefficients(point):
        if name in mos:
            sigmas[name] = mos_sigma(coefficients, mos[name].type, mos[name].w, mos[name].l)
        else:
            body = ohms[name] - contacts[name]
            sigmas[name] = rppd_sigma(coefficients, res[name].w, res[name].l) * body
    return OffsetBudget(offset_shares(point, sigmas), point)


# ---------------------------------------------------------------------------
#  Whole channel on the tables: operating points, pulse, offset
# ---------------------------------------------------------------------------
# The prediction and the sizing read these alone.

PASSES = 12

# A MOS capacitor is read in strong inversion, its gate well above its channel
MOSCAP_GM_ID = 3.0
MOSCAP_VDS   = 0.2


def moscap_per_area(table, length):
    """Gate capacitance of an NMOS capacitor of this length, F per um2."""
    return table.lookup("nmos", "cgg_w", length, MOSCAP_GM_ID, MOSCAP_VDS, 0.0) * UM / length


def preamp_point(table, block, vdd):
    mos = {name: Device(table, item) for name, item in block.mos.items()}
    amps = preamp_currents(block)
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


def preamp_noise(get, c_extra):
    """Series white and flicker noise of M1 and M5 referred to the gate of M1
    (V^2/Hz), parallel noise of Mf1 and Mf2 (A^2/Hz) and the capacitance at
    the input, from the getter of preamp_point."""
    gm1 = get("M1", "gm_w")
    series = (get("M1", "sid_white_w") + get("M5", "sid_white_w")) / gm1 ** 2
    flicker = (get("M1", "sid_flicker_w") + get("M5", "sid_flicker_w")) / gm1 ** 2
    parallel = get("MF1", "sid_white_w") + get("MF2", "sid_white_w")
    return series, flicker, parallel, DETECTOR + c_extra + get("M1", "cgg_w")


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
        c_in  = (DETECTOR + get("M1", "cgg_w") - get("M1", "cgd_w")
                 + get("MF2", "cdb_w")),
        c_d1  = (get("M1", "cdb_w") + get("M6", "cdb_w") + get("M6", "cgd_w")
                 + get("M2", "cgs_w") + get("M2", "cdb_w")),
        c_out = (c1 + c_load + get("M2", "cdb_w") + get("M2", "cgd_w") + get("M4", "cdb_w")
                 + get("M4", "cgd_w") + get("MF1", "cgg_w") - get("MF1", "cgs_w")),
        c_fb  = cf1 + get("MF1", "cgs_w"),
        c_gd1 = get("M1", "cgd_w"),
    )
    return model, get


# ---------------------------------------------------------------------------
#  Shaper stages from the tables
# ---------------------------------------------------------------------------

def shaper_currents(block):
    mos = block.mos
    iref = block.bias["iref_sh_ua"] * 1e-6
    pmos_master = mirrored(iref, mos["MS0"], mos["MS1"])
    return {
        "M8":  mirrored(pmos_master, mos["MSP"], mos["MP8"]),
        "MN9": mirrored(iref, mos["MS0"], mos["MN9"]),
        "MR8": mirrored(pmos_master, mos["MSP"], mos["MSR8"]),
        "M12": mirrored(iref, mos["MS0"], mos["MT12"]),
    }


def stage1_levels(amps, ohms):
    v_s8 = amps["MR8"] * ohms["RR8"]
    return v_s8, v_s8 * (1 + ohms["R3"] / ohms["R4"]) - amps["M8"] * ohms["R3"]


def m9_current(amps, ohms):
    # M9 feeds MN9 and the R3, R4 divider
    v_s8, v_out1 = stage1_levels(amps, ohms)
    return amps["MN9"] + (v_out1 - v_s8) / ohms["R3"]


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
    i9 = m9_current(amps, ohms)
    v_d8 = vdd - mos["M9"].at("vgs", i9, vdd - v_out1)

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
    c_filter = moscap_per_area(table, cap_mos.l) * cap_mos.w * cap_mos.l
    c_load = (mos["M12"].per_width("cdb_w", *args12) + mos["M12"].per_width("cgd_w", *args12)
              + ends["R11"])

    # stage-1 loop: M8 from its source into D8, M9 from D8 into OUT1, back
    # through R3 to the source of M8; poles at D8 (with M9's Miller
    # capacitance) and at OUT1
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
    stage1 = closed_loop(integrating_gain(ratio, tau3, follower),
                         loop_gain, 1 / (r_d8 * c_d8), 1 / (r_out1 * c_out1),
                         zero=1 / tau3,
                         feedback_pole=(ohms["R3"] + r_source) / (r_source * tau3))

    # the preamplifier output sees CC1 in series with the gate of M8
    c_input = cc1 * c_gate8 / (cc1 + c_gate8)
    return [
        highpass(ohms["RB1"] * (cc1 + c_gate8), cc1 / (cc1 + c_gate8)),
        stage1,
        highpass(ohms["RF"] * c_filter, transconductance * ohms["R11"]),
        lowpass(ohms["R11"] * c_load),
    ], c_input


def preamp_figures(table, block, corner, vdd):
    model, get = preamp_model(table, block, corner, vdd)
    peak, at = preamp_pulse(model)
    m1 = block.mos["M1"]
    current = preamp_currents(block)["M1"]
    v, _ = preamp_point(table, block, vdd)
    gm1 = gm_from_current(table, "nmos", m1.l, current, m1.w, v["d1"])
    return {"gm_m1": gm1, "peak_mv_fc": peak * 1e3, "peaking_ns": at * 1e9}


def chain_figures(table, preamp, shaper, corner, vdd):
    stages, c_input = shaper_stages(table, shaper, corner, vdd)
    model, _ = preamp_model(table, preamp, corner, vdd, c_load=c_input)
    peak, at = chain_pulse(model, stages)
    return {"gain_mv_fc": peak * 1e3, "chain_peaking_ns": at * 1e9}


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


def offset_figure(table, preamp, shaper, comparator, corner, vdd, coefficients):
    ohms, contacts = resistor_values((shaper, comparator), corner)
    _, v_out1 = stage1_levels(shaper_currents(shaper), ohms)
    budget = offset_budget(table, shaper, comparator, ohms, contacts, coefficients,
                           vdd, v_out1, vdd - THRESHOLD_DROP)
    gain = chain_figures(table, preamp, shaper, corner, vdd)["gain_mv_fc"]
    return budget, budget.total_mv / gain
