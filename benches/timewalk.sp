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
* A search that never saw a pulse fire and never saw one stay quiet has not
* bracketed the firing threshold, and then, as after a negative walk, no
* figure is printed and the run fails.
*
* Long form: benches/long/timewalk.sp, with SPARSE, gmin stepping at every
* operating point, a 0.25 ns step limit, a 0.2 mV trip sweep over the whole
* range, a bracket of 0.5 to 1.05 times the pulse, both ends of it run on
* their own and eleven halvings.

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

Xdut  IN OUT VDD VDDD 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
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
*  Delays at 10 fC and 1.2 fC, and the sense of OUT
* ---------------------------------------------------------------------------
* The 10 fC run needs only its first rise; the 1.2 fC run runs on to see
* OUT fall back
alter vdth dc = $lo
alter @iq[pulse] = [ 0 10u 10n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 110n 0 1n
meas tran large_rise when v(out)=$half rise=1 from=10n
set large = "$&large_rise"

* ---------------------------------------------------------------------------
*  Design review R2 at the same threshold: 3.5 fC, and no charge
* ---------------------------------------------------------------------------
alter @iq[pulse] = [ 0 3.5u 10n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 110n 0 1n
meas tran hit_rest avg v(out) from=2n to=9.5n
meas tran hit_max  max v(out) from=10n to=110n
let hit = (hit_rest lt $low) and (hit_max gt $half)
set fires = "$&hit"
delete all

alter @iq[pulse] = [ 0 1.2u 10n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 110n 0 1n
meas tran out_rest avg v(out) from=2n to=9.5n
meas tran small_rise when v(out)=$half rise=1 from=10n
meas tran small_fall when v(out)=$half fall=1 from=10n
let rising = (out_rest lt $low) and (small_rise lt small_fall)
set small = "$&small_rise"
set sense = "$&rising"

alter @iq[pulse] = [ 0 0 10n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 150n 0 1n
meas tran zero_max max v(out) from=2n to=150n
let quiet = zero_max lt $half
set quiet_zero = "$&quiet"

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
else
  echo "the threshold search did not bracket the firing threshold of a 1 fC pulse"
end
.endc
.end
