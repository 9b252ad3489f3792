# ---------------------------------------------------------------------------
#  offset.py : pulse peak from an AC sweep, and the offset referred to charge
# ---------------------------------------------------------------------------
# The long form of the offset bench (benches/long/offset.sp) prints the trip
# point of the threshold at the pins and the follower gain A_f from its .dc
# sweep, and writes the transfer function from IN to the comparator input
# from one AC sweep. This module turns that sweep into the peak of the pulse
# that a charge makes, by the inverse Fourier transform of H(f) times the
# spectrum of the bench's charge pulse, and refers the trip point to the
# input:
#
#     offset_fc = -A_f * trip / gain
#
# which is the charge at which a channel with zero threshold at its pins
# fires. It is the long form's post script, `python -m llampsizer.offset`,
# and the sensitivity run's reader. The short form that signoff runs does
# the same arithmetic in its control block, and tests/test_offset_bench.py
# holds the two equal.

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from llampsizer import ngspice

# The bench's charge: a 1 ns trapezoid with 0.1 ns edges, as in the transient
# benches (pulse 0.1n rise, 0.9n top, 0.1n fall carries the charge of 1.0 ns)
CHARGE_C = 1e-15
TOP_S    = 1.0e-9
EDGE_S   = 0.1e-9

# Time grids of the pulse, from the start of the charge: a coarse one over
# the whole pulse, then a fine one round its largest coarse sample
SPAN_S   = 400e-9
COARSE_S = 0.5e-9
FINE_S   = 0.02e-9

AC_FILE = "offset_ac.txt"

# A logarithmic sweep is resampled onto the linear grid of its first
# frequency. It needs this many points a decade, and its phase may turn by
# less than a quarter turn from point to point, so that the spline of log |H|
# and phase follows the transfer function.
PER_DECADE = 5
MOST_TURN  = 0.5 * math.pi


class OffsetError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def read_sweep(path):
    """Frequencies and complex transfer function from ngspice's wrdata of an
    AC sweep, in rising frequency."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: the AC sweep was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise OffsetError(f"{path}:{number}: expected frequency, real and imaginary part")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise OffsetError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise OffsetError(f"{path}: {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise OffsetError(f"{path}: a value is not finite")
    freq, h = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise OffsetError(f"{path}: the frequencies must be positive and rising")
    return freq, h


def is_linear(freq):
    return bool(np.allclose(np.diff(freq), freq[0], rtol=1e-6, atol=0))


def is_logarithmic(freq):
    ratios = freq[1:] / freq[:-1]
    return bool(np.allclose(ratios, ratios[0], rtol=1e-6, atol=0))


def spline(x, y, at):
    """Cubic spline through (x, y) with not-a-knot ends, at the points at.
    Written out, because importing scipy costs more than the rest of the
    post script."""
    x, y, at = (np.asarray(values, dtype=float) for values in (x, y, at))
    count = len(x)
    if count < 4:
        raise OffsetError(f"a spline needs four points, not {count}")
    step = np.diff(x)
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    for index in range(1, count - 1):
        matrix[index, index - 1:index + 2] = (step[index - 1], 2 * (step[index - 1] + step[index]),
                                              step[index])
        right[index] = 6 * ((y[index + 1] - y[index]) / step[index]
                            - (y[index] - y[index - 1]) / step[index - 1])
    # not-a-knot: one cubic over the first two and the last two intervals
    matrix[0, :3] = (step[1], -(step[0] + step[1]), step[0])
    matrix[-1, -3:] = (step[-1], -(step[-2] + step[-1]), step[-2])
    bend = np.linalg.solve(matrix, right)
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, count - 2)
    width = step[index]
    left, right_side = x[index + 1] - at, at - x[index]
    return (bend[index] * left ** 3 / (6 * width) + bend[index + 1] * right_side ** 3 / (6 * width)
            + (y[index] / width - bend[index] * width / 6) * left
            + (y[index + 1] / width - bend[index + 1] * width / 6) * right_side)


def resample(freq, h, per_decade=PER_DECADE):
    """Transfer function of a logarithmic sweep on the linear grid that starts
    at its first frequency, by cubic splines of log |H| and of the unwrapped
    phase against log f."""
    ratio = freq[1] / freq[0]
    if ratio > 10 ** (1 / per_decade) * (1 + 1e-6):
        raise OffsetError(f"{1 / math.log10(ratio):.1f} points a decade, "
                          f"at least {per_decade} needed")
    count = round(freq[-1] / freq[0])
    if count < 2 or abs(count * freq[0] - freq[-1]) > 1e-6 * freq[-1]:
        raise OffsetError("the last frequency is no whole multiple of the first")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise OffsetError("the transfer function is zero at a swept frequency")
    phase = np.unwrap(np.angle(h))
    if np.any(np.abs(np.diff(phase)) >= MOST_TURN):
        raise OffsetError("the phase turns by a quarter turn or more between two points")
    position = np.log10(freq)
    grid = freq[0] * np.arange(1, count + 1)
    level = spline(position, np.log(magnitude), np.log10(grid))
    angle = spline(position, phase, np.log10(grid))
    return grid, np.exp(level + 1j * angle)


def read_ac(path, least=100, per_decade=PER_DECADE):
    """Transfer function on a linear grid that starts at one step above zero:
    a linear sweep as written, or a logarithmic one resampled."""
    freq, h = read_sweep(path)
    if is_linear(freq):
        if len(freq) < least:
            raise OffsetError(f"{path}: {len(freq)} points, at least {least} needed")
        return freq, h
    if len(freq) > 2 and is_logarithmic(freq):
        try:
            return resample(freq, h, per_decade)
        except OffsetError as error:
            raise OffsetError(f"{path}: {error}") from None
    raise OffsetError(f"{path}: the sweep must be linear from one step above zero, "
                      "or logarithmic")


def read_figures(path, names):
    """Each named figure from the 'name = value' lines of a log, read as the
    runner reads its own logs: printed exactly once, a plain finite number, and
    no error or abort message in the log."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: no log")
    found, problems = ngspice.parse_log(path.read_text(errors="replace"), names)
    if problems:
        raise OffsetError(f"{path}: {'; '.join(problems)}")
    return found


# ---------------------------------------------------------------------------
#  Pulse from the transfer function
# ---------------------------------------------------------------------------

def charge_spectrum(freq, charge=CHARGE_C, top=TOP_S, edge=EDGE_S):
    """Fourier transform of a trapezoid current pulse that starts at zero:
    a rectangle of width top convolved with one of width edge."""
    rect = np.sinc(freq * top) * np.sinc(freq * edge)
    return charge * rect * np.exp(-1j * math.pi * freq * (top + edge))


def pulse(freq, h, times, charge=CHARGE_C):
    """Response to the charge at the given times. The sweep has no point at
    zero frequency, where an AC-coupled chain passes nothing, so the one-sided
    sum runs over the swept points only."""
    step = freq[0]
    spectrum = h * charge_spectrum(freq, charge)
    phase = np.exp(2j * math.pi * np.outer(times, freq))
    return 2 * step * np.real(phase @ spectrum)


def pulse_peak(freq, h, charge=CHARGE_C, span=SPAN_S, coarse=COARSE_S, fine=FINE_S):
    """Largest value of the pulse and its time from the start of the charge,
    refined by a parabola through the three fine samples round the largest."""
    times = np.arange(0.0, span, coarse)
    values = pulse(freq, h, times, charge)
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        raise OffsetError("the pulse peaks at an end of its window")
    times = np.arange(times[index - 1], times[index + 1] + fine / 2, fine)
    values = pulse(freq, h, times, charge)
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        raise OffsetError("the pulse has no single peak round its largest sample")
    step = fine
    left, top, right = values[index - 1:index + 2]
    bend = left - 2 * top + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return top - 0.25 * (left - right) * shift, times[index] + shift * step


def offset_fc(trip_mv, follower_gain, gain_mv_fc):
    """Charge at which the channel fires with zero threshold at its pins."""
    if follower_gain <= 0:
        raise OffsetError(f"follower gain {follower_gain:g} is not positive")
    if gain_mv_fc <= 0:
        raise OffsetError(f"pulse gain {gain_mv_fc:g} mV/fC is not positive")
    return -follower_gain * trip_mv / gain_mv_fc


def figures(folder, log):
    """The post script's figures for one run folder."""
    folder = Path(folder)
    printed = read_figures(folder / log, ("trip_mv", "follower_gain"))
    freq, h = read_ac(folder / AC_FILE)
    peak_v, _ = pulse_peak(freq, h)
    gain = peak_v / (CHARGE_C / 1e-15) * 1e3
    return {"ac_gain_mv_fc": gain,
            "offset_fc": offset_fc(printed["trip_mv"], printed["follower_gain"], gain)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llampsizer.offset",
                                     description="post script of benches/long/offset.sp")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--log", default="run.log", help="the deck's output in that folder")
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        values = figures(args.folder, args.log)
    except OffsetError as error:
        sys.exit(f"offset: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
