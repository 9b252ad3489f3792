channel offset bench
* ---------------------------------------------------------------------------
*  offset.sp : comparator trip point referred to the input charge
* ---------------------------------------------------------------------------
* One mismatch sample a run. A coarse .dc sweep of the threshold at zero
* charge gives the follower gain A_f between -40 mV and 40 mV and the 4 mV
* step that holds the trip point. It runs on to 60 mV either way, so that a
* copy with a weak comparator pair still finds its trip point; a fine sweep over that step, on the 0.2 mV grid of
* the long form (benches/long/offset.sp), gives the trip point at the pins.
* An AC sweep from IN to the comparator input, ten points a decade, gives
* the transfer function, from which the post script (python -m
* llampsizer.offset) computes the pulse peak of a 1 fC charge and the
* offset.

* KLU solves the extracted channel about five times faster than SPARSE, with
* equal figures. The direct Newton attempt at each operating point never
* converges on this circuit and costs 100 iterations before gmin stepping
* finds the point, so it is skipped.
.options klu noopiter

Vdd   VDD  0 {vdd}
Vddd  VDDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Ish   VDD IREF_SH 5u
Icmp  VDD IREF_CMP 5u

.param supply = {vdd}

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

Xdut  IN OUT VDD VDDD 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
Cout  OUT 0 20f

.control
set num_threads=1

* Coarse sweep: follower gain, and the step where OUT falls
dc Vdth -0.06 0.06 0.004
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
let pins = v(vth_p) - v(vth_n)
let half = v(vddd)[0] / 2
set half_v = "$&half"
meas dc coarse_v when v(out)=$half_v fall=1
let follower_gain = -(diff[25] - diff[5]) / (pins[25] - pins[5])
echo "follower_gain = $&follower_gain"
* one grid point past each end, because meas misreads a crossing in the
* first interval of a sweep
let step_low  = -0.06 + 0.004 * floor((coarse_v + 0.06) / 0.004) - 0.0002
let step_high = step_low + 0.0044

* Trip point: OUT falls as the threshold rises through it
dc Vdth $&step_low $&step_high 0.0002
meas dc trip_v when v(out)=$half_v fall=1
let trip_mv = trip_v * 1e3
echo "trip_mv = $&trip_mv"

* Transfer function at the resting threshold of the response bench
alter vdth dc = 0.07
ac dec 10 0.25meg 500meg
let h = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata offset_ac.txt h
.endc
.end
