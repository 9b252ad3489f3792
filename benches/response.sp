channel pulse response bench
* ---------------------------------------------------------------------------
*  response.sp : pulse at the comparator input, 3.5 fC into 20 pF
* ---------------------------------------------------------------------------
* Long form: benches/long/response.sp, with SPARSE and a 0.25 ns step limit.

* KLU solves the extracted channel about five times faster than SPARSE, with
* equal figures. The direct Newton attempt at each operating point never
* converges on this circuit and costs 100 iterations before gmin stepping
* finds the point, so it is skipped.
.options klu noopiter

* Supplies and references, drawn from VDD so that their power counts.
Vdd   VDD  0 {vdd}
Vddd  VDDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Ish   VDD IREF_SH 5u
Icmp  VDD IREF_CMP 5u

.param supply = {vdd}

* Threshold of 70 mV at the pins, about 1 fC, so that the comparator rests
* and its quiescent power is counted; common mode 0.3 V under the supply
Vthn  VTH_N 0 {supply - 0.335}
Vthp  VTH_P 0 {supply - 0.265}

* Detector, and 3.5 fC in 1 ns from 20 ns
Cdet  IN 0 20p
Iq    0 IN pulse(0 3.5u 20n 0.1n 0.1n 0.9n 1)

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel

.control
set num_threads=1

* The pulse peaks within 27 ns of the charge at every corner and then falls
* under its base, so the run ends at 150 ns
tran 0.05n 150n 0 0.5n
let supply_w = -i(vdd) * v(vdd) - i(vddd) * v(vddd)
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas tran quiet_w avg supply_w from=10n to=19n
meas tran base_v  avg diff from=10n to=19n
meas tran high_v  max diff from=20n to=150n
meas tran rough_t max_at diff from=20n to=150n
* peak time where the slope turns near the largest sample, interpolated
* between time points, so an early blip of feedthrough is not taken
let slope = deriv(diff)
let turn_from = rough_t - 1n
meas tran high_t  when slope=0 fall=1 from=$&turn_from
let gain_mv_fc = (high_v - base_v) / 3.5 * 1e3
let peaking_ns = (high_t - 20n) * 1e9
let power_mw   = quiet_w * 1e3
echo "gain_mv_fc = $&gain_mv_fc"
echo "peaking_ns = $&peaking_ns"
echo "power_mw = $&power_mw"
.endc
.end
