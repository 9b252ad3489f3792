comparator delay bench
* ---------------------------------------------------------------------------
*  cmpdelay.sp : comparator delay at 8 mV of peak overdrive
* ---------------------------------------------------------------------------
* Design review R8. The threshold is set so that a 1 fC pulse peaks 8 mV
* above the comparator's static trip level at its input, and cmp_delay_ns
* runs from the comparator input crossing that level to OUT crossing half
* of VDDD. The trip level and the follower gain come from a .dc sweep of the
* threshold without charge, the peak from a 1 fC pulse with the comparator
* at rest. A pulse that never fires leaves the measure empty, so the run
* fails.
*
* Long form: benches/long/cmpdelay.sp, with SPARSE, gmin stepping at every
* operating point and a 0.2 mV trip sweep over the whole range.

* KLU solves the extracted channel about five times faster than SPARSE, with
* equal figures. Every operating point starts from the nodeset, and the
* transients' from the nodeset moved to this run's own operating point.
.options klu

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
* Both sweeps start on the quiet side, where the nodeset was taken. The
* coarse one gives A_f and the 4 mV step where OUT rises, the fine one that
* step on the 0.2 mV grid, one point past each end because meas misreads a
* crossing in the first interval of a sweep.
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
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas dc trip_pin when v(out)=$half rise=1
meas dc trip_diff find diff when v(out)=$half rise=1
set trip = "$&trip_pin"
set level = "$&trip_diff"

* ---------------------------------------------------------------------------
*  Peak of a 1 fC pulse at the comparator input, with the comparator at rest
* ---------------------------------------------------------------------------
* 100 mV over the trip holds the comparator under a 1 fC pulse. At 50 mV it
* fired, and its kickback read the peak 1 mV high (fs, 3.0 V).
let rest_v = $trip + 0.1
set rest = "$&rest_v"
alter vdth dc = $rest
.include netlist/channel.renodeset

alter vdth dc = $rest
alter @iq[pulse] = [ 0 1u 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 100n 0 0.25n
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas tran base avg diff from=10n to=19n
meas tran top  max diff from=20n to=100n
meas tran rest_out max v(out) from=20n to=100n
let peak_v = top - base
let quiet_v = rest_out lt $half
set peak  = "$&peak_v"
set quiet = "$&quiet_v"

* ---------------------------------------------------------------------------
*  Design review R8: comparator delay at 8 mV of peak overdrive
* ---------------------------------------------------------------------------
let over_v = $trip + ($peak - 0.008) / $af
alter vdth dc = $&over_v
alter @iq[pulse] = [ 0 1u 20n 0.1n 0.1n 0.9n 1 ]
tran 0.05n 120n 0 0.25n
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas tran cross_in  when diff=$level rise=1 from=20n
meas tran cross_out when v(out)=$half rise=1 from=20n
if $quiet = 1
  let cmp_delay_ns = (cross_out - cross_in) * 1e9
  echo "cmp_delay_ns = $&cmp_delay_ns"
else
  echo "the comparator fired during the peak run"
end

.endc
.end
