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
*
*   single_pulse    1 when each hit of 1.2, 2, 3.5 and 10 fC rises once and,
*                   once under a tenth of VDDD after its fall, stays there
*                   to 400 ns after the hit
*   no_chatter      1 when OUT changes state exactly twice on a ramp of the
*                   threshold at 30 mV/us from 30 mV over the static trip
*                   point to 30 mV under it and back, run whole here
*
* A search whose ends do not bracket the firing threshold, or a negative
* walk, prints no figure, so the run fails.

Vdd   VDD  0 {vdd}
Vddd  VDDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Ish   VDD IREF_SH 5u
Icmp  VDD IREF_CMP 5u

.param supply = {vdd}

* Threshold VTH_P - VTH_N = v(DTH), common mode 0.3 V under the supply
Vcm   TCM  0 {supply - 0.3}
Vdth  DTH  0 0
Ethp  VTH_P TCM DTH 0 0.5
Ethn  VTH_N TCM DTH 0 -0.5

* Detector, and a charge in 1 ns from 20 ns; the .control block sets it
Cdet  IN 0 20p
Iq    0 IN pulse(0 1u 20n 0.1n 0.1n 0.9n 1)

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
Cout  OUT 0 20f

.control
set num_threads=1

* ---------------------------------------------------------------------------
*  Static trip point and follower gain, without charge
* ---------------------------------------------------------------------------
alter @iq[pulse] = [ 0 0 20n 0.1n 0.1n 0.9n 1 ]
dc Vdth -0.04 0.04 0.0002
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
let half_v = v(vddd)[0] / 2
let low_v  = v(vddd)[0] / 10
meas dc trip_pin when v(out)=$&half_v fall=1
meas dc trip_diff find diff when v(out)=$&half_v fall=1
let last = length(diff) - 1
let gain_f = -(diff[last] - diff[0]) / (v(dth)[last] - v(dth)[0])
set half = "$&half_v"
set low  = "$&low_v"
set trip = "$&trip_pin"
set level = "$&trip_diff"
set af   = "$&gain_f"

* ---------------------------------------------------------------------------
*  Peak of a 1 fC pulse at the comparator input, with the comparator at rest
* ---------------------------------------------------------------------------
let rest = $trip + 0.05
alter vdth dc = $&rest
alter @iq[pulse] = [ 0 1u 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 100n 0 0.25n
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas tran base avg diff from=10n to=19n
meas tran top  max diff from=20n to=100n
let peak_v = top - base
set peak = "$&peak_v"

* ---------------------------------------------------------------------------
*  Bisection on the threshold at 1 fC: lo fires, hi does not
* ---------------------------------------------------------------------------
let lo_v = $trip + 0.5 * $peak / $af
let hi_v = $trip + 1.05 * $peak / $af
set lo = "$&lo_v"
set hi = "$&hi_v"
set bracket = 1

alter vdth dc = $lo
tran 0.05n 120n 0 0.25n
meas tran orest avg v(out) from=10n to=19n
meas tran omax  max v(out) from=20n to=120n
let fired = (orest lt $low) and (omax gt $half)
if fired = 0
  set bracket = 0
end

alter vdth dc = $hi
tran 0.05n 120n 0 0.25n
meas tran orest avg v(out) from=10n to=19n
meas tran omax  max v(out) from=20n to=120n
let fired = (orest lt $low) and (omax gt $half)
if fired = 1
  set bracket = 0
end

* eleven halvings leave the threshold known to a two-thousandth of the range
foreach halving 1 2 3 4 5 6 7 8 9 10 11
  let mid_v = ($lo + $hi) / 2
  set mid = "$&mid_v"
  alter vdth dc = $mid
  tran 0.05n 120n 0 0.25n
  meas tran orest avg v(out) from=10n to=19n
  meas tran omax  max v(out) from=20n to=120n
  let fired = (orest lt $low) and (omax gt $half)
  if fired = 1
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end

* ---------------------------------------------------------------------------
*  Delays at 1.2 fC and 10 fC, and the sense of OUT
* ---------------------------------------------------------------------------
alter vdth dc = $lo
alter @iq[pulse] = [ 0 1.2u 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 150n 0 0.25n
meas tran out_rest avg v(out) from=10n to=19n
meas tran small_rise when v(out)=$half rise=1 from=20n
meas tran small_fall when v(out)=$half fall=1 from=20n
let rising = (out_rest lt $low) and (small_rise lt small_fall)
set small = "$&small_rise"
set sense = "$&rising"

alter @iq[pulse] = [ 0 10u 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 150n 0 0.25n
meas tran large_rise when v(out)=$half rise=1 from=20n
set large = "$&large_rise"

* ---------------------------------------------------------------------------
*  Design review R2 at the same threshold: no charge, and 3.5 fC
* ---------------------------------------------------------------------------
alter @iq[pulse] = [ 0 0 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 150n 0 0.25n
meas tran zero_max max v(out) from=10n to=150n
let quiet = zero_max lt $half
set quiet_zero = "$&quiet"

alter @iq[pulse] = [ 0 3.5u 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 150n 0 0.25n
meas tran hit_rest avg v(out) from=10n to=19n
meas tran hit_max  max v(out) from=20n to=150n
let hit = (hit_rest lt $low) and (hit_max gt $half)
set fires = "$&hit"

* ---------------------------------------------------------------------------
*  Hits of 1.2, 2, 3.5 and 10 fC at that threshold, each watched for 400 ns
* ---------------------------------------------------------------------------
alter vdth dc = $lo
set charges = ( 1.2 2 3.5 10 )
set names   = ( hit1p2 hit2 hit3p5 hit10 )
set rise_counts = ( )
set after_levels = ( )
set single = 1
foreach hit 1 2 3 4
  let amp = $charges[$hit] * 1e-6
  alter @iq[pulse] = [ 0 $&amp 20n 0.1n 0.1n 0.9n 1 ]
  tran 0.05n 420n 0 0.25n
  let o      = v(out)
  let last   = length(o) - 1
  let index  = vector(length(o))
  let up     = o gt $half
  let rose   = up[1,last] gt up[0,last-1]
  let fell   = up[0,last-1] gt up[1,last]
  let rises  = floor(mean(rose) * last + 0.5)
  let first  = vecmin(index[1,last] + (1 - rose) * length(o))
  let final  = vecmax(index[1,last] * fell)
  let rest   = vecmax(o * (time lt 20n))
  let below  = o lt $low
  let settle = vecmin(index + ((1 - below) + (index lt final)) * length(o))
  let from   = (settle lt length(o)) * settle + (settle ge length(o)) * final
  let peak   = (o[1,last-1] ge o[0,last-2]) and (o[1,last-1] ge o[2,last])
  let inner  = vecmax(o[1,last-1] * peak * (index[1,last-1] ge from))
  let end_v  = o[last] * (o[last] ge o[last-1]) * (last ge from)
  let after  = inner + (end_v gt inner) * (end_v - inner)
  let once   = (rest lt $low) and (rises eq 1) and (final gt first) and (after lt $low)
  set rise_counts  = ( $rise_counts $&rises )
  set after_levels = ( $after_levels $&after )
  if once eq 0
    set single = 0
  end
end

* ---------------------------------------------------------------------------
*  Threshold ramp through the static trip point and back, run whole
* ---------------------------------------------------------------------------
alter @iq[pulse] = [ 0 0 20n 0.1n 0.1n 0.9n 1 ]
let top_v    = $trip + 0.03
let bottom_v = $trip - 0.03
alter vdth dc = $&top_v
alter @vdth[pwl] = [ 0 $&top_v 2u $&bottom_v 4u $&top_v ]
tran 0.05n 4u 0 0.25n
let o      = v(out)
let last   = length(o) - 1
let up     = o gt $half
let rose   = up[1,last] gt up[0,last-1]
let fell   = up[0,last-1] gt up[1,last]
let edges  = floor(mean(rose + fell) * last + 0.5)
let index  = vector(length(o))
let pins   = (v(vth_p) - v(vth_n) - $trip) * 1e3
let first  = vecmin(index[1,last] + (1 - rose) * length(o))
let drop   = vecmin(index[1,last] + (1 - fell) * length(o))
let calm   = (o[0] lt $low) and (edges eq 2)
set ramp_count = "$&edges"
set chatter_free = "$&calm"
set fire = 0
set release = 0
if first lt length(o)
  let fire_v = pins[first]
  set fire = "$&fire_v"
end
if drop lt length(o)
  let release_v = pins[drop]
  set release = "$&release_v"
end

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
  let rising_on_hit = $sense
  let quiet_at_zero = $quiet_zero
  let fires_at_3p5 = $fires
  let follower_gain = $af
  echo "threshold_mv = $&threshold_mv"
  echo "follower_gain = $&follower_gain"
  echo "walk_ns = $&walk_ns"
  echo "rising_on_hit = $&rising_on_hit"
  echo "quiet_at_zero = $&quiet_at_zero"
  echo "fires_at_3p5 = $&fires_at_3p5"
  foreach hit 1 2 3 4
    echo "$names[$hit]_rises = $rise_counts[$hit]"
    echo "$names[$hit]_after_v = $after_levels[$hit]"
  end
  let single_pulse = $single
  let no_chatter = $chatter_free
  echo "single_pulse = $&single_pulse"
  echo "ramp_edges = $ramp_count"
  echo "ramp_fire_mv = $fire"
  echo "ramp_release_mv = $release"
  echo "no_chatter = $&no_chatter"
else
  echo "the threshold search did not bracket the firing threshold of a 1 fC pulse"
end
.endc
.end
