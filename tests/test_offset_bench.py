# ---------------------------------------------------------------------------
#  test_offset_bench.py : pulse gain and offset in the offset bench's deck
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from llampsizer import ngspice, offset

BENCH   = Path("benches/offset.sp")
CASES   = Path("tests/cases/offset")
FIGURES = ("ac_gain_mv_fc", "offset_fc")
BANNER  = "*  Pulse of 1 fC from the transfer function"


def arithmetic():
    """The bench's control lines from its pulse banner to .endc."""
    lines = BENCH.read_text().splitlines()
    assert lines.count(BANNER) == 1 and lines.count(".endc") == 1
    return lines[lines.index(BANNER) - 1:lines.index(".endc")]


def write_raw(path, freq, h, name="h"):
    """An ngspice ASCII raw file of an AC plot holding one vector."""
    lines = ["Title: written transfer function", "Date: none", "Plotname: AC Analysis",
             "Flags: complex", "No. Variables: 2", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency", f"\t1\t{name}\tvoltage", "Values:"]
    for index, (f, value) in enumerate(zip(freq, h)):
        lines += [f" {index}\t{f:.17e},0.0", f"\t{value.real:.17e},{value.imag:.17e}"]
    path.write_text("\n".join(lines) + "\n")


def deck(raw, follower_gain=0.8, trip_mv=2.0):
    settings = []
    if follower_gain is not None:
        settings.append(f"set follower_gain = {follower_gain!r}")
    if trip_mv is not None:
        settings.append(f"set trip_mv = {trip_mv!r}")
    return "\n".join(["offset arithmetic on a written sweep", "V1 a 0 1", "R1 a 0 1", ".control",
                      *settings, "op", f"load {raw}", *arithmetic(), ".endc", ".end", ""])


def run_cases(folder, cases):
    """Each case is (freq, h, keyword arguments of deck, vector name)."""
    runs = []
    for name, (freq, h, settings, vector) in cases.items():
        raw = (folder / f"{name}.raw").resolve()
        write_raw(raw, freq, h, vector)
        runs.append(ngspice.Run(name, deck(raw, **settings), FIGURES))
    return {result.name: result for result in ngspice.run_batch(runs, folder / "runs", 2)}


def case(freq, h, vector="h", **settings):
    return freq, h, settings, vector


def cr_rc2(freq, tau=10e-9, ohms=1e5):
    s = 2j * math.pi * freq
    return ohms * s * tau / (1 + s * tau) ** 3


def rc(freq, tau, order, ohms=1e5):
    return ohms / (1 + 2j * math.pi * freq * tau) ** order


def log_sweep(per_decade=10, start=0.25e6, stop=500e6):
    # as ngspice's ac dec: a constant ratio that lands on the stop frequency
    count = round(per_decade * math.log10(stop / start))
    return start * (stop / start) ** (np.arange(count + 1) / count)


def python_gain(freq, h, fine=offset.FINE_S):
    grid, resampled = offset.resample(freq, h)
    peak, _ = offset.pulse_peak(grid, resampled, fine=fine)
    return peak * 1e3


def turned(freq, h, last_jump):
    """h with the phase of its last step set to last_jump."""
    phase = np.unwrap(np.angle(h))
    phase[-1] = phase[-2] + last_jump
    return np.abs(h) * np.exp(1j * phase)


SWEEP = log_sweep()
DECADES = log_sweep(start=1e6, stop=1e9)


def moved(freq, index, factor):
    freq = freq.copy()
    freq[index] *= factor
    return freq


# Two pulses in one: a narrow early one (RC^2, 5 ns) and a wide late one
# (RC^3, 20 ns, peaking near 40 ns). The post script reads 7.78 mV/fC at
# 6.2 ns for a late weight of 4, and 10.66 mV/fC at 40 ns for a weight of 8.
def lobes(weight):
    return rc(SWEEP, 5e-9, 2) + weight * rc(SWEEP, 20e-9, 3)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    channel = np.loadtxt(CASES / "channel_ac.txt")
    nan = cr_rc2(SWEEP)
    nan[9] = complex(float("nan"), 0.0)
    zero = cr_rc2(SWEEP)
    zero[5] = 0
    cases = {
        "hand":              case(SWEEP, cr_rc2(SWEEP)),
        "hand_negative":     case(SWEEP, cr_rc2(SWEEP), trip_mv=-2.0),
        "channel":           case(channel[:, 0], channel[:, 1] + 1j * channel[:, 2]),
        "sharp":             case(SWEEP, cr_rc2(SWEEP, 3e-9, 1.27e5)),
        "first_larger":      case(SWEEP, lobes(4.0)),
        "second_larger":     case(SWEEP, lobes(8.0)),
        "five_a_decade":     case(log_sweep(5, 1e6, 1e9), cr_rc2(log_sweep(5, 1e6, 1e9))),
        "four_a_decade":     case(log_sweep(4, 1e6, 1e9), cr_rc2(log_sweep(4, 1e6, 1e9))),
        "three_points":      case(SWEEP[:3], cr_rc2(SWEEP[:3])),
        "even_enough":       case(moved(SWEEP, 12, 1 + 0.5e-6), cr_rc2(moved(SWEEP, 12, 1 + 0.5e-6))),
        "uneven":            case(moved(SWEEP, 12, 1 + 2e-6), cr_rc2(moved(SWEEP, 12, 1 + 2e-6))),
        "no_multiple":       case(log_sweep(stop=333.1e6), cr_rc2(log_sweep(stop=333.1e6))),
        "zero":              case(SWEEP, zero),
        "turn_under":        case(SWEEP, turned(SWEEP, cr_rc2(SWEEP), 0.99 * math.pi / 2)),
        "turn_over":         case(SWEEP, turned(SWEEP, cr_rc2(SWEEP), 1.01 * math.pi / 2)),
        "window_inside":     case(SWEEP, rc(SWEEP, 24e-9, 5)),
        "window_past":       case(SWEEP, rc(SWEEP, 26e-9, 5)),
        "follower_zero":     case(SWEEP, cr_rc2(SWEEP), follower_gain=0.0),
        "follower_negative": case(SWEEP, cr_rc2(SWEEP), follower_gain=-0.8),
        "no_follower":       case(SWEEP, cr_rc2(SWEEP), follower_gain=None),
        "no_trip":           case(SWEEP, cr_rc2(SWEEP), trip_mv=None),
        "no_vector":         case(SWEEP, cr_rc2(SWEEP), vector="g"),
        "nan":               case(SWEEP, nan),
    }
    return run_cases(tmp_path_factory.mktemp("offset_bench"), cases)


def passed(result):
    assert result.ok, result.reason
    return result.figures


def failed(result, says=None):
    assert not result.ok
    assert not result.figures
    if says:
        assert says in result.reason


# ---------------------------------------------------------------------------
#  Against the hand calculation and the Python post script
# ---------------------------------------------------------------------------
# H(s) = R s tau / (1 + s tau)^3 with R = 100 kOhm and tau = 10 ns answers
# 1 fC with 2.306 mV at 5.86 ns (tests/test_offset.py works it by hand).
# With A_f = 0.8 and a trip of 2 mV at the pins the channel fires at
# -0.8 * 2 / 2.306 = -0.694 fC, and at +0.694 fC for a trip of -2 mV.

def test_gain_and_offset_by_hand(runs):
    figures = passed(runs["hand"])
    assert figures["ac_gain_mv_fc"] == pytest.approx(2.306, rel=0.01)
    assert figures["offset_fc"] == pytest.approx(-0.694, rel=0.01)
    assert figures["offset_fc"] == pytest.approx(-0.8 * 2.0 / figures["ac_gain_mv_fc"], rel=1e-5)
    assert passed(runs["hand_negative"])["offset_fc"] == pytest.approx(0.694, rel=0.01)


@pytest.mark.parametrize("name", ["hand", "channel", "first_larger", "second_larger"])
def test_gain_equals_the_post_script(runs, name):
    if name == "channel":
        data = np.loadtxt(CASES / "channel_ac.txt")
        freq, h = data[:, 0], data[:, 1] + 1j * data[:, 2]
    elif name == "hand":
        freq, h = SWEEP, cr_rc2(SWEEP)
    else:
        freq, h = SWEEP, lobes(4.0 if name == "first_larger" else 8.0)
    # six digits printed
    assert passed(runs[name])["ac_gain_mv_fc"] == pytest.approx(python_gain(freq, h), rel=2e-6)


# The parabola through the largest fine sample and its neighbours lifts the
# sample to the peak. For a 3 ns CR-RC^2 pulse sampled every 0.02 ns the
# sample lies 9e-6 under the peak and the parabola 3e-7 over it; the peak
# of a 0.0005 ns sampling is the reference, and 127 kOhm puts the gain
# near 9.7 mV/fC, where six printed digits resolve 1e-6.

def test_the_parabola_lifts_the_largest_sample_to_the_peak(runs):
    h = cr_rc2(SWEEP, 3e-9, 1.27e5)
    reference = python_gain(SWEEP, h, fine=0.0005e-9)
    assert passed(runs["sharp"])["ac_gain_mv_fc"] == pytest.approx(reference, rel=3e-6)


def test_the_greater_lobe_is_the_peak_in_either_order(runs):
    early = passed(runs["first_larger"])["ac_gain_mv_fc"]
    late = passed(runs["second_larger"])["ac_gain_mv_fc"]
    assert early == pytest.approx(7.78, rel=0.002)
    assert late == pytest.approx(10.66, rel=0.002)


# ---------------------------------------------------------------------------
#  Limits of the sweep and of the pulse window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("good, bad, says", [
    ("five_a_decade", "four_a_decade", "fewer than five points a decade"),
    ("even_enough", "uneven", "not logarithmic"),
    ("turn_under", "turn_over", "quarter turn"),
    ("window_inside", "window_past", "end of its window"),
])
def test_a_case_just_past_each_limit_fails(runs, good, bad, says):
    assert passed(runs[good])["ac_gain_mv_fc"] > 0
    failed(runs[bad], says)


@pytest.mark.parametrize("name, says", [
    ("three_points", "fewer than four points"),
    ("no_multiple", "no whole multiple"),
    ("zero", "zero at a swept frequency"),
    ("follower_zero", "follower gain is not positive"),
    ("follower_negative", "follower gain is not positive"),
])
def test_a_bad_sweep_or_gain_fails(runs, name, says):
    failed(runs[name], says)


@pytest.mark.parametrize("name", ["no_follower", "no_trip", "no_vector", "nan"])
def test_a_missing_or_garbled_input_fails(runs, name):
    failed(runs[name])
