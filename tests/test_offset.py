# ---------------------------------------------------------------------------
#  test_offset.py : pulse peak from an AC sweep, and the offset in charge
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from llampsizer import offset

TAU_S = 10e-9
OHMS  = 1e5


def cr_rc2(freq, tau=TAU_S, ohms=OHMS):
    s = 2j * math.pi * freq
    return ohms * s * tau / (1 + s * tau) ** 3


def write_ac(path, freq, h):
    rows = [f" {f:.8e} {v.real:.8e} {v.imag:.8e} " for f, v in zip(freq, h)]
    path.write_text("\n".join(rows) + "\n")


def sweep(points=2000, step=0.25e6):
    return step * np.arange(1, points + 1)


def log_sweep(per_decade=10, start=0.25e6, stop=500e6):
    # as ngspice's ac dec: a constant ratio that lands on the stop frequency
    count = round(per_decade * math.log10(stop / start))
    return start * (stop / start) ** (np.arange(count + 1) / count)


# ---------------------------------------------------------------------------
#  Pulse peak, against the CR-RC^2 pulse worked by hand
# ---------------------------------------------------------------------------
# H(s) = R s tau / (1 + s tau)^3 answers a charge Q at t = 0 with
#     v(t) = (Q R / tau) x (1 - x / 2) exp(-x),  x = t / tau,
# whose slope is zero where 1 - 2x + x^2 / 2 = 0, at x = 2 - sqrt(2) = 0.586:
#     v = 0.586 * 0.707 * exp(-0.586) = 0.2306 Q R / tau.
# With Q = 1 fC, R = 100 kOhm and tau = 10 ns that is 2.306 mV at 5.86 ns.
# The 1 ns charge pulse of the bench moves the peak about 0.55 ns later and
# lowers it by well under 1 %.

def test_peak_of_a_cr_rc2_pulse_by_hand():
    freq = sweep()
    peak, time = offset.pulse_peak(freq, cr_rc2(freq))
    assert peak == pytest.approx(2.306e-3, rel=0.01)
    assert time == pytest.approx(5.86e-9 + 0.55e-9, abs=0.15e-9)


def test_peak_scales_with_the_charge_and_not_the_grid():
    freq = sweep()
    one, _ = offset.pulse_peak(freq, cr_rc2(freq))
    three, _ = offset.pulse_peak(freq, cr_rc2(freq), charge=3e-15)
    assert three == pytest.approx(3 * one, rel=1e-9)
    finer = sweep(points=4000, step=0.125e6)
    again, _ = offset.pulse_peak(finer, cr_rc2(finer))
    assert again == pytest.approx(one, rel=0.005)


def test_a_pulse_that_peaks_at_the_window_end_fails():
    freq = sweep()
    slow = cr_rc2(freq, tau=2e-6)
    with pytest.raises(offset.OffsetError):
        offset.pulse_peak(freq, slow, span=100e-9)


# The same pulse sampled twice gives its largest fine sample inside the
# window, so the fine grid's ends are reached only by samples that disagree
# with the coarse ones. The stand-in pulse below peaks at 100 ns on the coarse
# grid and keeps rising or falling across the fine window.

@pytest.mark.parametrize("slope", [1.0, -1.0], ids=["rising", "falling"])
def test_a_fine_window_that_peaks_at_its_end_fails(monkeypatch, slope):
    def disagreeing(freq, h, times, charge=offset.CHARGE_C):
        if times[1] - times[0] > 2 * offset.FINE_S:
            return -np.abs(times - 100e-9)
        return slope * times

    monkeypatch.setattr(offset, "pulse", disagreeing)
    with pytest.raises(offset.OffsetError, match="no single peak"):
        offset.pulse_peak(sweep(), None)


# ---------------------------------------------------------------------------
#  Offset in charge: sense and limits
# ---------------------------------------------------------------------------
# A trip at +5 mV at the pins means that the channel at zero threshold
# already fires: its threshold lies below zero charge.

def test_offset_sense_and_size():
    assert offset.offset_fc(5.0, 0.8, 60.0) == pytest.approx(-4.0 / 60.0)
    assert offset.offset_fc(-5.0, 0.8, 60.0) == pytest.approx(4.0 / 60.0)
    assert offset.offset_fc(5.0, 0.8, 40.0) < offset.offset_fc(5.0, 0.8, 60.0)


@pytest.mark.parametrize("gain_f, gain", [(0.0, 60.0), (-0.8, 60.0), (0.8, 0.0), (0.8, -60.0)])
def test_a_gain_that_is_not_positive_fails(gain_f, gain):
    with pytest.raises(offset.OffsetError):
        offset.offset_fc(1.0, gain_f, gain)


# ---------------------------------------------------------------------------
#  Reading the sweep and the log
# ---------------------------------------------------------------------------

def test_read_ac_round_trip(tmp_path):
    freq = sweep(200)
    write_ac(tmp_path / "ac.txt", freq, cr_rc2(freq))
    read_freq, read_h = offset.read_ac(tmp_path / "ac.txt")
    assert np.allclose(read_freq, freq)
    assert np.allclose(read_h, cr_rc2(freq), rtol=1e-6)


@pytest.mark.parametrize("case", ["missing", "columns", "word", "nan", "short", "uneven", "zero"])
def test_bad_ac_sweeps_fail(tmp_path, case):
    path = tmp_path / "ac.txt"
    freq = sweep(200)
    h = cr_rc2(freq)
    if case != "missing":
        write_ac(path, freq, h)
        lines = path.read_text().splitlines()
        if case == "columns":
            lines[5] = " ".join(lines[5].split()[:2])
        elif case == "word":
            lines[5] = lines[5].replace(lines[5].split()[1], "garbled")
        elif case == "nan":
            lines[5] = lines[5].replace(lines[5].split()[1], "nan")
        elif case == "short":
            lines = lines[:50]
        elif case == "uneven":
            del lines[7]
        elif case == "zero":
            lines[0] = " 0.0 0.0 0.0"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.OffsetError):
        offset.read_ac(path)


# ---------------------------------------------------------------------------
#  Logarithmic sweeps, resampled onto the linear grid
# ---------------------------------------------------------------------------

def test_a_log_sweep_gives_the_peak_of_the_linear_one(tmp_path):
    linear = sweep()
    long_peak, long_time = offset.pulse_peak(linear, cr_rc2(linear))
    freq = log_sweep()
    write_ac(tmp_path / "ac.txt", freq, cr_rc2(freq))
    grid, h = offset.read_ac(tmp_path / "ac.txt")
    assert len(freq) == 34
    assert np.allclose(grid, linear, rtol=1e-9)
    assert np.allclose(h, cr_rc2(linear), rtol=0.01)
    peak, time = offset.pulse_peak(grid, h)
    assert peak == pytest.approx(long_peak, rel=5e-4)
    assert time == pytest.approx(long_time, abs=0.05e-9)


def test_the_spline_passes_its_points_and_holds_a_cubic():
    x = np.array([0.0, 0.4, 1.0, 1.7, 2.5, 3.0])
    cubic = lambda at: 2 * at ** 3 - at ** 2 + 0.5 * at - 3
    at = np.linspace(0, 3, 61)
    assert np.allclose(offset.spline(x, cubic(x), at), cubic(at), rtol=1e-10, atol=1e-10)
    wavy = np.sin(3 * x)
    assert np.allclose(offset.spline(x, wavy, x), wavy, rtol=1e-12, atol=1e-12)
    with pytest.raises(offset.OffsetError):
        offset.spline(x[:3], wavy[:3], at)


@pytest.mark.parametrize("case", ["sparse", "gap", "zero", "turn", "stop"])
def test_bad_log_sweeps_fail(tmp_path, case):
    freq = log_sweep(per_decade=3 if case == "sparse" else 10,
                     stop=333.1e6 if case == "stop" else 500e6)
    h = cr_rc2(freq)
    if case == "gap":
        freq, h = np.delete(freq, 7), np.delete(h, 7)
    elif case == "zero":
        h[5] = 0
    elif case == "turn":
        # a delay of 50 ns turns the phase by more than a quarter turn a step
        h = h * np.exp(-2j * math.pi * freq * 50e-9)
    write_ac(tmp_path / "ac.txt", freq, h)
    with pytest.raises(offset.OffsetError):
        offset.read_ac(tmp_path / "ac.txt")


def test_five_points_a_decade_pass_and_four_fail(tmp_path):
    for per_decade, passes in ((5, True), (4, False)):
        freq = log_sweep(per_decade=per_decade, start=1e6, stop=1e9)
        write_ac(tmp_path / "ac.txt", freq, cr_rc2(freq))
        if passes:
            offset.read_ac(tmp_path / "ac.txt")
        else:
            with pytest.raises(offset.OffsetError, match="a decade"):
                offset.read_ac(tmp_path / "ac.txt")


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_v = 1e-3 from=0\ntrip_mv = 1.5\nfollower_gain = 0.82\n")
    assert offset.read_figures(log, ("trip_mv", "follower_gain")) == {"trip_mv": 1.5, "follower_gain": 0.82}


@pytest.mark.parametrize("text", ["trip_mv = 1.5\n",
                                  "trip_mv = 1.5\ntrip_mv = 1.6\nfollower_gain = 0.8\n",
                                  "trip_mv = 1.5x\nfollower_gain = 0.8\n",
                                  "trip_mv = nan\nfollower_gain = 0.8\n",
                                  "trip_mv = 1.5\nfollower_gain = 0.8\nsimulation(s) aborted\n"])
def test_bad_logs_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(offset.OffsetError):
        offset.read_figures(log, ("trip_mv", "follower_gain"))


def test_post_script_prints_both_figures(tmp_path, capsys):
    freq = sweep()
    write_ac(tmp_path / offset.AC_FILE, freq, cr_rc2(freq))
    (tmp_path / "run.log").write_text("trip_mv = 2.0\nfollower_gain = 0.8\n")
    offset.main(["--folder", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    gain = float(printed["ac_gain_mv_fc"])
    assert gain == pytest.approx(2.306, rel=0.01)
    assert float(printed["offset_fc"]) == pytest.approx(-0.8 * 2.0 / gain, rel=1e-4)


def test_post_script_reads_a_log_sweep_as_the_linear_one(tmp_path, capsys):
    printed = []
    for folder, freq in (("linear", sweep()), ("log", log_sweep())):
        (tmp_path / folder).mkdir()
        write_ac(tmp_path / folder / offset.AC_FILE, freq, cr_rc2(freq))
        (tmp_path / folder / "run.log").write_text("trip_mv = 2.0\nfollower_gain = 0.8\n")
        offset.main(["--folder", str(tmp_path / folder)])
        printed.append(dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()))
    for name in ("ac_gain_mv_fc", "offset_fc"):
        assert float(printed[1][name]) == pytest.approx(float(printed[0][name]), rel=5e-4)


def test_post_script_without_a_sweep_fails(tmp_path):
    (tmp_path / "run.log").write_text("trip_mv = 2.0\nfollower_gain = 0.8\n")
    with pytest.raises(SystemExit) as stop:
        offset.main(["--folder", str(tmp_path)])
    assert stop.value.code != 0


# The parabola through the largest fine sample and its neighbours lifts the
# sample to the peak: for a 3 ns CR-RC^2 pulse sampled every 0.02 ns the
# sample lies 9e-6 under the peak of a 0.0005 ns sampling, the parabola
# 3e-7 over it, and a parabola of the wrong sense 1.8e-5 under it.

def test_the_parabola_lifts_the_largest_sample_to_the_peak():
    freq = sweep()
    h = cr_rc2(freq, tau=3e-9)
    reference, _ = offset.pulse_peak(freq, h, fine=0.0005e-9)
    peak, _ = offset.pulse_peak(freq, h)
    assert peak == pytest.approx(reference, rel=3e-6)
