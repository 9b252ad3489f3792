channel time-walk bench
* ---------------------------------------------------------------------------
*  timewalk.sp : time walk at this netlist's 1 fC threshold
* ---------------------------------------------------------------------------
* The threshold is searched on this netlist: the highest threshold at the
* pins at which a 1 fC pulse still fires, by bisection. At that threshold
* walk_ns is the delay of OUT at 1.2 fC minus its delay at 10 fC, both timed
* from the start of the charge to the first edge of OUT after it.
*
* Also printed, at the same threshold:
*   rising_on_hit   1 when OUT rests low and its first edge after a 1.2 fC
*                   hit rises before it falls back (second review S2)
*   quiet_at_zero   1 when a run without charge leaves OUT low
*   fires_at_3p5    1 when a 3.5 fC pulse fires (design review R2)
*   single_pulse    1 when each hit of 1.2, 2, 3.5 and 10 fC rises once and,
*                   once under a tenth of VDDD after its fall, stays there
*                   to 400 ns after the hit; each hit's rise count and
*                   highest level from then on as hitN_rises and hitN_after_v
*   no_chatter      1 when OUT rises once and falls once on a ramp of the
*                   threshold at 30 mV/us from 30 mV over the static trip
*                   point to 30 mV under it and back; the edges seen, at most
*                   three, as ramp_edges, and the threshold at the first rise
*                   and the first fall from the trip point as ramp_fire_mv
*                   and ramp_release_mv
*
* A search that never saw a pulse fire and never saw one stay quiet has not
* bracketed the firing threshold, and then, as after a negative walk, no
* figure is printed and the run fails.
*
* Long form: benches/long/timewalk.sp, with SPARSE, gmin stepping at every
* operating point, a 0.25 ns step limit, a 0.2 mV trip sweep over the whole
* range, a bracket of 0.5 to 1.05 times the pulse, both ends of it run on
* their own, eleven halvings and the ramp run whole.

* With the nodeset every operating point converges without gmin stepping.
* Near its threshold the comparator fires up to 80 ns after the charge and
* amplifies the smallest error, and at the default reltol the walk moved by
* up to 0.37 ns, so reltol is 1e-4.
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
* the supply through 1 Ohm on each pin. With a VCVS in the circuit, KLU's
* transient steps shrink to a few ps in ngspice 45.
Vcm   TCM  0 {supply - 0.3}
Vdth  VTH_P VTH_N 0
Rthp  VTH_P TCM 1
Rthn  VTH_N TCM 1

* Detector, and a charge in 1 ns from 10 ns; the .control block sets it
Cdet  IN 0 20p
Iq    0 IN pulse(0 1u 10n 0.1n 0.1n 0.9n 1)

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
Cout  OUT 0 20f

.control
set num_threads=1

* Every `let` searches the plot's vectors, so keep only these
save v(out) v(vddd) v(vth_p) v(vth_n) v(xdut.cmp_p) v(xdut.cmp_n)

* ---------------------------------------------------------------------------
*  Static trip point and follower gain, without charge
* ---------------------------------------------------------------------------
* Both sweeps start on the quiet side, where the nodeset was taken. The
* coarse one gives A_f and the 4 mV step where OUT rises, the fine one that
* step on the 0.2 mV grid, one point past each end because meas misreads a
* crossing in the first interval of a sweep.
alter @iq[pulse] = [ 0 0 10n 0.1n 0.1n 0.9n 1 ]
dc Vdth 0.04 -0.04 -0.004
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
let pins = v(vth_p) - v(vth_n)
let half_v = v(vddd)[0] / 2
let low_v  = v(vddd)[0] / 10
meas dc coarse_pin when v(out)=$&half_v rise=1
let last = length(diff) - 1
let gain_f = -(diff[last] - diff[0]) / (pins[last] - pins[0])
let step_high = -0.04 + 0.004 * ceil((coarse_pin + 0.04) / 0.004) + 0.0002
let step_low  = step_high - 0.0044
set half = "$&half_v"
set low  = "$&low_v"
set af   = "$&gain_f"
dc Vdth $&step_high $&step_low -0.0002
meas dc trip_pin when v(out)=$half rise=1
set trip = "$&trip_pin"

* ---------------------------------------------------------------------------
*  Peak of a 1 fC pulse at the comparator input, with the comparator at rest
* ---------------------------------------------------------------------------
* The nodeset moves to this run's operating point at rest, and the reset
* that sets it clears every alter. 100 mV over the trip holds the
* comparator under a 1 fC pulse; at 50 mV it fired, and its kickback read
* the peak 1 mV high (fs, 3.0 V).
let rest_v = $trip + 0.1
set rest = "$&rest_v"
alter vdth dc = $rest
.include netlist/channel.renodeset
save v(out) v(vddd) v(vth_p) v(vth_n) v(xdut.cmp_p) v(xdut.cmp_n)

alter vdth dc = $rest
alter @iq[pulse] = [ 0 1u 10n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 80n 0 1n
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas tran base avg diff from=2n to=9.5n
meas tran top  max diff from=10n to=80n
let peak_v = top - base
set peak = "$&peak_v"

* ---------------------------------------------------------------------------
*  Bisection on the threshold at 1 fC: lo fires, hi does not
* ---------------------------------------------------------------------------
* The extracted comparator fires on 11 mV to 13 mV of overdrive at its
* input at every corner, so the search starts on 6 mV to 22 mV and halves
* six times, to 0.3 mV at the pins. Should only one outcome be seen there,
* the far end moves out to the long form's bracket and eight more halvings
* follow. A run stops once OUT has fired, because only quiet runs need the
* whole window.
let lo_v = $trip + ($peak - 0.022) / $af
let hi_v = $trip + ($peak - 0.006) / $af
set lo = "$&lo_v"
set hi = "$&hi_v"
set fires_seen = 0
set quiet_seen = 0
set widened = 0
set limit = 6
stop when v(out) > $half

* The widened search's halvings stand at the end of the list
foreach halving 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $halving le $limit
    let mid_v = ($lo + $hi) / 2
    set mid = "$&mid_v"
    alter vdth dc = $mid
    tran 0.05n 110n 0 1n
    meas tran orest avg v(out) from=2n to=9.5n
    meas tran omax  max v(out) from=10n to=110n
    let fired = (orest lt $low) and (omax gt $half)
    if fired = 1
      set lo = "$mid"
      set fires_seen = 1
    else
      set hi = "$mid"
      set quiet_seen = 1
    end
    let seen_v = $fires_seen * $quiet_seen
    if ($halving = $limit) and (seen_v = 0) and ($widened = 0)
      if $fires_seen = 1
        let hi_v = $trip + 1.05 * $peak / $af
        set hi = "$&hi_v"
      else
        let lo_v = $trip + 0.5 * $peak / $af
        set lo = "$&lo_v"
      end
      set limit = 14
      set widened = 1
    end
  end
end
let bracket_v = $fires_seen * $quiet_seen
set bracket = "$&bracket_v"

* ---------------------------------------------------------------------------
*  Hits of 1.2, 2, 3.5 and 10 fC at that threshold, each watched for 400 ns
* ---------------------------------------------------------------------------
* The first rises at 1.2 fC and 10 fC give the walk, and the 3.5 fC hit
* design review R2's firing. OUT is read at half VDDD on the points of the
* transient. Once it has fallen under a tenth of VDDD after its last fall,
* no peak of it may reach a tenth again to the end of the window, and a fall
* that never gets there counts as no fall. The figure is the highest peak,
* so that the points of the falling edge itself do not count.
delete all
alter vdth dc = $lo
set charges = ( 1.2 2 3.5 10 )
set names   = ( hit1p2 hit2 hit3p5 hit10 )
set rise_counts = ( )
set after_levels = ( )
set single = 1
foreach hit 1 2 3 4
  let amp = $charges[$hit] * 1e-6
  alter @iq[pulse] = [ 0 $&amp 10n 0.1n 0.1n 0.9n 1 ]
  tran 0.05n 410n 0 1n

*  Rises of OUT, and its highest level after the last fall
  let o      = v(out)
  let last   = length(o) - 1
  let index  = vector(length(o))
  let up     = o gt $half
  let rose   = up[1,last] gt up[0,last-1]
  let fell   = up[0,last-1] gt up[1,last]
  let rises  = floor(mean(rose) * last + 0.5)
  let first  = vecmin(index[1,last] + (1 - rose) * length(o))
  let final  = vecmax(index[1,last] * fell)
  let rest   = vecmax(o * (time lt 10n))
  let below  = o lt $low
  let settle = vecmin(index + ((1 - below) + (index lt final)) * length(o))
  let from   = (settle lt length(o)) * settle + (settle ge length(o)) * final
  let peak   = (o[1,last-1] ge o[0,last-2]) and (o[1,last-1] ge o[2,last])
  let inner  = vecmax(o[1,last-1] * peak * (index[1,last-1] ge from))
  let end_v  = o[last] * (o[last] ge o[last-1]) * (last ge from)
  let after  = inner + (end_v gt inner) * (end_v - inner)
  let once   = (rest lt $low) and (rises eq 1) and (final gt first) and (after lt $low)
  let rising = (rest lt $low) and (rises ge 1)
  let edge   = 0
  if rises ge 1
    let edge = time[first-1] + ($half - o[first-1]) * (time[first] - time[first-1]) / (o[first] - o[first-1])
  end
*  End of the count

  set rise_counts  = ( $rise_counts $&rises )
  set after_levels = ( $after_levels $&after )
  if once eq 0
    set single = 0
  end
  if $hit eq 1
    set small = "$&edge"
    set sense = "$&rising"
  end
  if $hit eq 3
    set fires = "$&rising"
  end
  if $hit eq 4
    set large = "$&edge"
  end
end

* ---------------------------------------------------------------------------
*  Design review R2 at the same threshold: no charge
* ---------------------------------------------------------------------------
alter @iq[pulse] = [ 0 0 10n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 150n 0 1n
meas tran zero_max max v(out) from=2n to=150n
let quiet = zero_max lt $half
set quiet_zero = "$&quiet"

* ---------------------------------------------------------------------------
*  Threshold ramp through the static trip point and back, without charge
* ---------------------------------------------------------------------------
* 30 mV/us from 30 mV above the trip point to 30 mV under it and back. The
* run stops at OUT's third edge, because the figure is then 0 and a
* chattering channel would otherwise step through every edge of 4 us. With
* a 2 ns step limit the first three edges lie within 0.5 ns of those of a
* 0.25 ns run at every corner and supply.
let top_v    = $trip + 0.03
let bottom_v = $trip - 0.03
alter vdth dc = $&top_v
alter @vdth[pwl] = [ 0 $&top_v 2u $&bottom_v 4u $&top_v ]
set edges = 0
delete all
stop when v(out) > $half
tran 0.05n 4u 0 2n
let ramp_rest = v(out)[0]
let stopped = time[length(time) - 1] lt 3.999u
if stopped
  set edges = 1
  let pins = v(vth_p) - v(vth_n)
  let fire_v = (pins[length(pins) - 1] - $trip) * 1e3
  set fire = "$&fire_v"
  delete all
  stop when v(out) < $half
  resume
  let stopped = time[length(time) - 1] lt 3.999u
  if stopped
    set edges = 2
    let pins = v(vth_p) - v(vth_n)
    let release_v = (pins[length(pins) - 1] - $trip) * 1e3
    set release = "$&release_v"
    delete all
    stop when v(out) > $half
    resume
    let stopped = time[length(time) - 1] lt 3.999u
    if stopped
      set edges = 3
    end
  end
end
let calm = (ramp_rest lt $low) and ($edges eq 2)
set chatter_free = "$&calm"

* ---------------------------------------------------------------------------
*  Figures, only from a bracketed search
* ---------------------------------------------------------------------------
* A negative walk means that an edge other than the first was timed
let walk_check = ($small - $large)
if walk_check lt 0
  set bracket = 0
  echo "the 1.2 fC pulse fired before the 10 fC pulse"
end
if $bracket = 1
  let walk_ns = ($small - $large) * 1e9
  let threshold_mv = $lo * 1e3
  let trip_mv = $trip * 1e3
  let rising_on_hit = $sense
  let quiet_at_zero = $quiet_zero
  let fires_at_3p5 = $fires
  let follower_gain = $af
  let single_pulse = $single
  let no_chatter = $chatter_free
  let ramp_edges = $edges
  echo "threshold_mv = $&threshold_mv"
  echo "trip_mv = $&trip_mv"
  echo "follower_gain = $&follower_gain"
  echo "walk_ns = $&walk_ns"
  echo "rising_on_hit = $&rising_on_hit"
  echo "quiet_at_zero = $&quiet_at_zero"
  echo "fires_at_3p5 = $&fires_at_3p5"
  foreach hit 1 2 3 4
    echo "$names[$hit]_rises = $rise_counts[$hit]"
    echo "$names[$hit]_after_v = $after_levels[$hit]"
  end
  echo "single_pulse = $&single_pulse"
  echo "ramp_edges = $&ramp_edges"
  if $edges ge 1
    echo "ramp_fire_mv = $fire"
  end
  if $edges ge 2
    echo "ramp_release_mv = $release"
  end
  echo "no_chatter = $&no_chatter"
else
  echo "the threshold search did not bracket the firing threshold of a 1 fC pulse"
end
.endc
.end
