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


def input_width_min_enc(table, l, current, vds, capacitance, peaking, temp_c,
                        widths):
    best = None
    for width in widths:
        id_w   = current / (width * UM)
        gm_id  = table.at_density("nmos", "gm_id", l, id_w, vds, 0.0)
        gm     = gm_id * current
        cgg    = table.at_density("nmos", "cgg_w", l, id_w, vds, 0.0) * width * UM
        white  = table.at_density("nmos", "sid_white_w", l, id_w, vds, 0.0) * width * UM
        enc    = enc_electrons(capacitance + cgg, peaking, series_white=white / gm ** 2)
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


def chain_pulse(model, stages, charge=1e-15, width=1e-9, stop=600e-9, step=0.05e-9):
    from scipy import signal

    c, g, b = preamp_matrices(model)
    a = -linalg.solve(c, g)
    drive = linalg.solve(c, b).reshape(-1, 1)
    times = np.arange(0.0, stop, step)
    current = np.where(times < width, charge / width, 0.0)
    _, wave, _ = signal.lsim(signal.StateSpace(a, drive, np.array([[0.0, 0.0, 1.0]]), 0.0),
                             current, times)

    # the preamplifier output falls for positive charge; the chain is read
    # with that sign taken out
    wave = -wave
    for numerator, denominator in stages:
        _, wave, _ = signal.lsim(signal.TransferFunction(numerator, denominator), wave, times)

    peak_index = int(np.argmax(wave))
    if peak_index in (0, len(wave) - 1):
        raise EquationError("the chain pulse has no peak inside the window")
    return wave[peak_index], times[peak_index]
