# ---------------------------------------------------------------------------
#  test_equations.py : design equations against hand calculations
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from llampsizer import channel, equations, ngspice
from llampsizer.equations import PreampModel
from llampsizer.tables import Table


# ---------------------------------------------------------------------------
#  ENC
# ---------------------------------------------------------------------------

def test_enc_of_the_plan_budget():
    # M1 thermal noise of the plan's noise budget: Gamma 0.69, gm 10.6 mS,
    # 23 pF and 20 ns, by hand:
    #   S_v = 4 k T Gamma / gm = 4 * 1.381e-23 * 300 * 0.69 / 10.6e-3 = 1.078e-18 V2/Hz
    #   ENC^2 = e^2/8 * S_v * C^2 / tau = 0.9236 * 1.078e-18 * 5.29e-22 / 20e-9 = 2.634e-32 C2
    #   ENC = 1.623e-16 C = 1013 e
    series = 4 * equations.BOLTZMANN * 300 * 0.69 / 10.6e-3
    enc = equations.enc_electrons(23e-12, 20e-9, series_white=series)
    assert enc == pytest.approx(1013, rel=0.01)


def test_enc_parallel_and_flicker_by_hand():
    # 1 pA/sqrt(Hz) for 20 ns: ENC^2 = e^2/8 * 1e-24 * 20e-9 = 1.847e-32, ENC = 848 e
    assert equations.enc_electrons(1e-12, 20e-9, parallel_white=1e-24) == pytest.approx(848, rel=0.01)
    # K = 1e-12 V2 on 10 pF: ENC^2 = e^2/2 * 1e-12 * 1e-22 = 3.695e-34, ENC = 120 e
    assert equations.enc_electrons(10e-12, 20e-9, series_flicker=1e-12) == pytest.approx(120, rel=0.01)


def test_enc_terms_add_in_quadrature():
    one = equations.enc_electrons(10e-12, 20e-9, series_white=1e-18)
    two = equations.enc_electrons(10e-12, 20e-9, parallel_white=1e-24)
    both = equations.enc_electrons(10e-12, 20e-9, series_white=1e-18, parallel_white=1e-24)
    assert both == pytest.approx(math.hypot(one, two))


def test_enc_needs_positive_inputs():
    with pytest.raises(equations.EquationError):
        equations.enc_electrons(0.0, 20e-9, series_white=1e-18)
    with pytest.raises(equations.EquationError):
        equations.enc_electrons(1e-12, -1e-9, series_white=1e-18)


# ---------------------------------------------------------------------------
#  Preamplifier pulse
# ---------------------------------------------------------------------------

def ideal_model(**changes):
    values = dict(gm1=10e-3, gds1=20e-6, gm2=1e-3, gds2=2e-6, gmf=5e-6, gmbf=1e-6,
                  g_out=0.5e-6, c_in=22e-12, c_d1=2e-12, c_out=0.3e-12, c_fb=0.2e-12,
                  c_gd1=0.5e-12)
    values.update(changes)
    return PreampModel(**values)


def test_pulse_of_an_ideal_amplifier():
    # A very fast loop leaves Rf parallel Cf: v = Q/Cf * tau/w * (1 - exp(-w/tau))
    # at the end of a pulse of width w, with tau = Cf/gmf = 40 ns.
    model = ideal_model(gm1=100.0, gm2=100.0, c_d1=1e-15, c_out=1e-15, c_gd1=0.0)
    peak, _ = equations.preamp_pulse(model, charge=1e-15, width=1e-9, step=0.01e-9)
    tau = 0.2e-12 / 5e-6
    expected = 1e-15 / 0.2e-12 * tau / 1e-9 * (1 - math.exp(-1e-9 / tau))
    assert peak == pytest.approx(expected, rel=0.01)


def test_pulse_against_a_second_simulation(tmp_path):
    # The same linear network in ngspice, from ideal elements. Gf takes the
    # feedback current from ground, as Mf1 takes it from VDD, not from OUT.
    model = ideal_model()
    peak, at = equations.preamp_pulse(model, charge=1e-15, width=1e-9, step=0.02e-9)
    deck = f"""linear preamplifier model
Iq 0 in pulse(0 1u 0 1p 1p 1n 1)
Cin in 0 {model.c_in}
Cfb in out {model.c_fb}
Cgd in d1 {model.c_gd1}
Cd1 d1 0 {model.c_d1}
Cout out 0 {model.c_out}
Gf 0 in out in {model.gmf}
Gfb in 0 in 0 {model.gmbf}
G1 d1 0 in 0 {model.gm1}
Rds1 d1 0 {1 / model.gds1}
G2 out d1 0 d1 {model.gm2}
Rds2 out d1 {1 / model.gds2}
Rout out 0 {1 / model.g_out}
.control
tran 0.02n 300n 0 0.02n
meas tran low min v(out)
meas tran when_low min_at v(out)
.endc
.end
"""
    result = ngspice.run_batch([ngspice.Run("linear", deck, ("low", "when_low"))], tmp_path, 1)[0]
    result.check()
    assert peak == pytest.approx(-result.figures["low"], rel=0.01)
    assert at == pytest.approx(result.figures["when_low"], abs=0.1e-9)


def test_pulse_without_a_peak_fails():
    model = ideal_model(gmf=1e-12, gmbf=1e-12)
    with pytest.raises(equations.EquationError):
        equations.preamp_pulse(model, stop=5e-9)


# ---------------------------------------------------------------------------
#  Device equations on the committed small table
# ---------------------------------------------------------------------------

SMALL = Path("tests/cases/tables/tt.npz")


@pytest.fixture(scope="module")
def small():
    return Table.load(SMALL)


def test_gm_of_the_probe_device(small):
    # The kit probe: W 3000 um, L 0.5 um, VDS 0.8 V, 428 uA gave gm 10.6 mS
    # (gm/ID 24.7 /V). The table must land within 5 %, and the square law,
    # which assumes strong inversion, must not.
    gm = equations.gm_from_current(small, "nmos", 0.5, 428e-6, 3000.0, 0.8)
    assert gm == pytest.approx(10.6e-3, rel=0.05)
    kp = equations.square_law_kp(small, "nmos", 0.5, 0.8)
    square = equations.square_law_gm(kp, 3000.0, 0.5, 428e-6)
    assert square > 1.5 * gm


def test_width_for_the_probe_current(small):
    # 428 uA at gm/ID 24.7 /V needs about 3000 um. The small table steps VGS
    # by 0.1 V, so it is held to 20 %, which still shows a factor of 2.
    width = equations.width_for(small, "nmos", 0.5, 428e-6, 24.7, 0.8)
    assert width == pytest.approx(3000.0, rel=0.2)


def test_excess_noise_of_the_probe_device(small):
    # S_id / (4 k T gm) = 0.69 at the probe point
    gamma = equations.excess_noise(small, "nmos", 0.5, 24.7, 0.8, 0.0, 27.0)
    assert gamma == pytest.approx(0.69, rel=0.1)


def test_feedback_decay_by_hand(small):
    # 1 uA at gm/ID near 5 gives about 5 uS, and 180 fF / 5 uS = 36 ns
    gm, resistance, decay = equations.feedback(small, 2.0, 1e-6, 0.5, 1.2, 0.0, 180e-15)
    assert resistance == pytest.approx(1 / gm)
    assert decay == pytest.approx(180e-15 / gm)
    assert 3e-6 < gm < 12e-6


class SquareLawTable:
    # gm/ID = sqrt(2 kp / (L ID/W)) and a constant Cgg per width: the
    # strong-inversion optimum puts Cgg at a third of the other capacitance.
    kp, cgg_w = 100e-6, 2e-9
    temp = 27.0

    def at_density(self, device, quantity, l, id_w, vds, vsb):
        gm_id = math.sqrt(2 * self.kp / (l * equations.UM * id_w))
        return {"gm_id": gm_id, "cgg_w": self.cgg_w,
                "sid_white_w": 4 * equations.BOLTZMANN * 300 * gm_id * id_w}[quantity]


def test_input_width_at_minimum_enc_by_hand():
    widths = np.geomspace(100, 100000, 2000)
    width, _ = equations.input_width_min_enc(SquareLawTable(), 0.5, 400e-6, 0.8, 20e-12,
                                             20e-9, widths)
    # C_gg = C_det / 3: W = 20 pF / 3 / 2 fF/um = 3333 um
    assert width == pytest.approx(3333, rel=0.01)


def test_enc_at_the_minimum_by_hand():
    # At W = 3333 um, by hand:
    #   ID/W  = 400 uA / 3333 um = 0.12 A/m
    #   gm/ID = sqrt(2 * 100e-6 / (0.5e-6 * 0.12)) = 57.74 /V, so gm = 23.09 mS
    #   S_v   = 4 k T / gm = 4 * 1.381e-23 * 300 / 23.09e-3 = 7.174e-19 V2/Hz
    #   C     = 20 pF + 3333 um * 2 fF/um = 26.67 pF
    #   ENC^2 = e^2/8 * S_v * C^2 / tau = 0.9236 * 7.174e-19 * 7.111e-22 / 20e-9 = 2.356e-32 C2
    #   ENC   = 1.535e-16 C = 958 e
    widths = np.geomspace(100, 100000, 2000)
    _, enc = equations.input_width_min_enc(SquareLawTable(), 0.5, 400e-6, 0.8, 20e-12,
                                           20e-9, widths)
    assert enc == pytest.approx(958, rel=0.005)


def test_power_by_hand():
    # 5 uA mirrored 1:1 to the PMOS master; M5 (300/4) and M3 (32/4) of it
    # give 415 uA in M1; the feedback pair 2 x 1 uA; references 5 + 1 uA;
    # MB1 5 uA, MB3 and MB6 2.5 uA each: 432 uA, or 1.426 mW at 3.3 V.
    block = channel.load("design/channel.toml", "preamp")
    assert [block.mos[name].w for name in ("MB2", "M5", "M3")] == [4.0, 300.0, 32.0]
    assert equations.preamp_power(block, 3.3) == pytest.approx(432e-6 * 3.3, rel=0.005)
