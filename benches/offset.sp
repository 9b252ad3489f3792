channel offset bench
* ---------------------------------------------------------------------------
*  offset.sp : comparator trip point referred to the input charge
* ---------------------------------------------------------------------------
* One mismatch sample a run. A coarse .dc sweep of the threshold at zero
* charge gives the follower gain A_f between -40 mV and 40 mV and the 4 mV
* step that holds the trip point. It spans 60 mV either way, so that a copy
* with a weak comparator pair still finds its trip point. A fine sweep over
* that step, on the 0.2 mV grid of the long form (benches/long/offset.sp),
* gives the trip point at the pins. An AC sweep from IN to the comparator
* input, ten points a decade, gives the transfer function, from which the
* control block computes the pulse peak of a 1 fC charge and the offset.

* KLU solves the extracted channel about five times faster than SPARSE, with
* equal figures. The nodeset lets Newton find each operating point in a few
* steps. With it the default reltol stops Newton up to 0.2 % off in the AC
* gain, so reltol is tightened.
.options klu reltol=1e-4

Vdd   VDD  0 {vdd}
Vddd  VDDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Ish   VDD IREF_SH 5u
Icmp  VDD IREF_CMP 5u

.param supply = {vdd}
.include netlist/channel.nodeset

* Threshold VTH_P - VTH_N from one floating source, common mode 0.3 V under
* the supply through 1 Ohm on each pin. With a VCVS in its place the
* operating point of the extracted channel failed every stepping method in
* 20 of 400 runs, and ngspice's transient fallback took up to 20 minutes.
Vcm   TCM  0 {supply - 0.3}
Vdth  VTH_P VTH_N 0
Rthp  VTH_P TCM 1
Rthn  VTH_N TCM 1

* Detector; the charge enters only as the AC stimulus
Cdet  IN 0 20p
Iq    0 IN dc 0 ac 1

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
Cout  OUT 0 20f

.control
set num_threads=1

* Only the nets that the control block reads are kept. Every `let` looks
* its names up among the vectors of the current plot, and with the 2500
* nets of the extracted channel the pulse arithmetic took 2.5 s instead of
* 0.1 s.
save v(out) v(vddd) v(vth_p) v(vth_n) v(xdut.cmp_p) v(xdut.cmp_n)

* Coarse sweep from the quiet side: follower gain, and the step where OUT
* rises. Each operating point of the run then starts with the comparator
* at rest, as in the nodeset.
dc Vdth 0.06 -0.06 -0.004
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
let pins = v(vth_p) - v(vth_n)
let half = v(vddd)[0] / 2
set half_v = "$&half"
meas dc coarse_v when v(out)=$half_v rise=1
let follower_gain = -(diff[25] - diff[5]) / (pins[25] - pins[5])
echo "follower_gain = $&follower_gain"
set follower_gain = "$&follower_gain"
* one grid point past each end, because meas misreads a crossing in the
* first interval of a sweep
let step_high = 0.06 - 0.004 * floor((0.06 - coarse_v) / 0.004) + 0.0002
let step_low  = step_high - 0.0044

* Trip point: OUT rises as the threshold falls through it
dc Vdth $&step_high $&step_low -0.0002
meas dc trip_v when v(out)=$half_v rise=1
let trip_mv = trip_v * 1e3
echo "trip_mv = $&trip_mv"
set trip_mv = "$&trip_mv"

* Transfer function at the resting threshold of the response bench
alter vdth dc = 0.07
ac dec 10 0.25meg 500meg
let h = v(xdut.cmp_p) - v(xdut.cmp_n)

* ---------------------------------------------------------------------------
*  Pulse of 1 fC from the transfer function
* ---------------------------------------------------------------------------
* The logarithmic sweep is resampled onto the linear grid of its first
* frequency by not-a-knot cubic splines of ln |H| and of the phase against
* log f, and the pulse is the inverse Fourier sum of H times the spectrum
* of the charge over that grid. The arithmetic is that of
* llampsizer.offset, which the long form runs as its post script, except
* that the peak is searched in the first 100 ns. A failed check prints no
* figure, so the run fails.

* sweep checks
let freq   = real(frequency)
let points = length(freq)
let okay   = 1
if points lt 4
  echo "offset error: the AC sweep holds fewer than four points"
  let okay = 0
end
if okay
  let ratio  = freq[1] / freq[0]
  let uneven = vecmax(abs(freq[1, points - 1] / freq[0, points - 2] - ratio))
  let count  = nint(freq[points - 1] / freq[0])
  let miss   = abs(count * freq[0] - freq[points - 1])
  let turn   = cph(h)
  let jump   = vecmax(abs(turn[1, points - 1] - turn[0, points - 2]))
  if (freq[0] le 0) or (ratio le 1) or (uneven gt 1e-6 * ratio)
    echo "offset error: the AC sweep is not logarithmic"
    let okay = 0
  end
  if ratio gt exp(ln(10) / 5) * (1 + 1e-6)
    echo "offset error: the AC sweep has fewer than five points a decade"
    let okay = 0
  end
  if (count lt 2) or (miss gt 1e-6 * freq[points - 1])
    echo "offset error: the last frequency is no whole multiple of the first"
    let okay = 0
  end
  if vecmin(mag(h)) le 0
    echo "offset error: the transfer function is zero at a swept frequency"
    let okay = 0
  end
  if jump ge pi / 2
    echo "offset error: the phase turns by a quarter turn or more between two points"
    let okay = 0
  end
end

* spline bends, one tridiagonal solve for ln |H| and phase; the not-a-knot
* end rows are folded into the first and last inner rows
if okay
  let x       = log10(freq)
  let level   = ln(mag(h))
  let step    = x[1, points - 1] - x[0, points - 2]
  let rows    = points - 2
  let slope_l = (level[1, points - 1] - level[0, points - 2]) / step
  let slope_t = (turn[1, points - 1] - turn[0, points - 2]) / step
  let rhs_l   = 6 * (slope_l[1, points - 2] - slope_l[0, points - 3])
  let rhs_t   = 6 * (slope_t[1, points - 2] - slope_t[0, points - 3])
  let below   = step[0, points - 3]
  let above   = step[1, points - 2]
  let diag    = 2 * (below + above)
  let first   = step[0]
  let second  = step[1]
  let before  = step[points - 3]
  let last    = step[points - 2]
  let diag[0]         = first * (first + second) / second + 2 * (first + second)
  let above[0]        = second - first * first / second
  let diag[rows - 1]  = 2 * (before + last) + last * (before + last) / before
  let below[rows - 1] = before - last * last / before
  let row = 1
  while row lt rows
    let factor     = below[row] / diag[row - 1]
    let diag[row]  = diag[row] - factor * above[row - 1]
    let rhs_l[row] = rhs_l[row] - factor * rhs_l[row - 1]
    let rhs_t[row] = rhs_t[row] - factor * rhs_t[row - 1]
    let row = row + 1
  end
  let bend_l = vector(points) * 0
  let bend_t = vector(points) * 0
  let bend_l[rows] = rhs_l[rows - 1] / diag[rows - 1]
  let bend_t[rows] = rhs_t[rows - 1] / diag[rows - 1]
  let row = rows - 2
  while row ge 0
    let bend_l[row + 1] = (rhs_l[row] - above[row] * bend_l[row + 2]) / diag[row]
    let bend_t[row + 1] = (rhs_t[row] - above[row] * bend_t[row + 2]) / diag[row]
    let row = row - 1
  end
  let bend_l[0] = ((first + second) * bend_l[1] - first * bend_l[2]) / second
  let bend_t[0] = ((first + second) * bend_t[1] - first * bend_t[2]) / second
  let bend_l[points - 1] = ((before + last) * bend_l[points - 2] - last * bend_l[points - 3]) / before
  let bend_t[points - 1] = ((before + last) * bend_t[points - 2] - last * bend_t[points - 3]) / before

* transfer function on the linear grid, one interval of the sweep at a time
  let grid  = freq[0] * (vector(count) + 1)
  let at    = log10(grid)
  let fit_l = at * 0
  let fit_t = at * 0
  let span  = 0
  while span lt points - 1
    let width  = step[span]
    let inside = (at ge x[span]) and (at lt x[span + 1])
    if span eq 0
      let inside = at lt x[1]
    end
    if span eq points - 2
      let inside = at ge x[points - 2]
    end
    let left  = x[span + 1] - at
    let right = at - x[span]
    let fit_l = fit_l + inside * (bend_l[span] * left * left * left / (6 * width) + bend_l[span + 1] * right * right * right / (6 * width) + (level[span] / width - bend_l[span] * width / 6) * left + (level[span + 1] / width - bend_l[span + 1] * width / 6) * right)
    let fit_t = fit_t + inside * (bend_t[span] * left * left * left / (6 * width) + bend_t[span + 1] * right * right * right / (6 * width) + (turn[span] / width - bend_t[span] * width / 6) * left + (turn[span + 1] / width - bend_t[span + 1] * width / 6) * right)
    let span = span + 1
  end

* charge of 1 fC, a 1 ns trapezoid with 0.1 ns edges as in the transient
* benches
  let top      = 1e-9
  let edge     = 0.1e-9
  let rect     = sin(pi * grid * top) / (pi * grid * top) * sin(pi * grid * edge) / (pi * grid * edge)
  let spectrum = exp(fit_l + j(fit_t)) * 1e-15 * rect * exp(j(-pi * grid * (top + edge)))

* largest sample every 0.5 ns over the first 100 ns
  let coarse  = 0.5e-9
  let ticks   = 200
  let turning = exp(j(2 * pi * grid * coarse))
  let phasor  = spectrum
  let best    = -1e30
  let peak_at = 0
  let tick    = 0
  while tick lt ticks
    let value = 2 * freq[0] * count * mean(real(phasor))
    if value gt best
      let best    = value
      let peak_at = tick
    end
    let phasor = phasor * turning
    let tick   = tick + 1
  end
  if (peak_at eq 0) or (peak_at eq ticks - 1)
    echo "offset error: the pulse peaks at an end of its window"
    let okay = 0
  end
end

* then every 0.02 ns over the two coarse steps round it
if okay
  let fine    = 0.02e-9
  let start   = (peak_at - 1) * coarse
  let samples = vector(51) * 0
  let best    = -1e30
  let tick    = 0
  while tick lt 51
    let samples[tick] = 2 * freq[0] * count * mean(real(spectrum * exp(j(2 * pi * grid * (start + tick * fine)))))
    if samples[tick] gt best
      let best    = samples[tick]
      let peak_at = tick
    end
    let tick = tick + 1
  end
  if (peak_at eq 0) or (peak_at eq 50)
    echo "offset error: the pulse has no single peak round its largest sample"
    let okay = 0
  end
end

* peak of the parabola through the largest fine sample and its neighbours
if okay
  let lower = samples[peak_at - 1]
  let upper = samples[peak_at + 1]
  let curve = lower - 2 * best + upper
  let shift = 0
  if curve lt 0
    let shift = 0.5 * (lower - upper) / curve
  end
  let ac_gain_mv_fc = (best - 0.25 * (lower - upper) * shift) * 1e3
  if ac_gain_mv_fc gt 0
    echo "ac_gain_mv_fc = $&ac_gain_mv_fc"
  else
    echo "offset error: the pulse gain is not positive"
    let okay = 0
  end
end

* ---------------------------------------------------------------------------
*  Offset referred to the input charge
* ---------------------------------------------------------------------------
* The charge at which a channel with zero threshold at its pins fires:
*     offset_fc = -A_f * trip / gain
if okay
  let gain_f = $follower_gain
  if gain_f gt 0
    let offset_fc = -gain_f * $trip_mv / ac_gain_mv_fc
    echo "offset_fc = $&offset_fc"
  else
    echo "offset error: the follower gain is not positive"
  end
end
.endc
.end
