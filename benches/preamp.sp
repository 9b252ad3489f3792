preamplifier pulse response bench
* ---------------------------------------------------------------------------
*  preamp.sp : preamplifier pulse response, 1 fC into 20 pF
* ---------------------------------------------------------------------------

* KLU solves the extracted preamplifier about twice as fast as SPARSE, with
* equal figures. The direct Newton attempt at the operating point never
* converges on this circuit and costs 100 iterations before gmin stepping
* finds the point, so it is skipped.
.options klu noopiter

* Supply and references, drawn from VDD so that their power counts
Vdd   VDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u

* Detector, and 1 fC in 1 ns from 20 ns
Cdet  IN 0 20p
Iq    0 IN pulse(0 1u 20n 0.1n 0.1n 0.9n 1)

Xdut  IN OUT VDD 0 IREF_IN IREF_FB preamp

.control
set num_threads=1

* The pulse peaks within 20 ns of the charge at every corner, so the run
* ends at 150 ns
tran 0.05n 150n 0 0.25n
let supply_w = -i(vdd) * v(vdd)
meas tran quiet_w avg supply_w from=10n to=19n
meas tran base_v  avg v(out) from=10n to=19n
meas tran low_v   min v(out) from=20n to=150n
meas tran rough_t min_at v(out) from=20n to=150n
* peak time where the slope turns near the lowest sample, interpolated
* between time points, so an early blip of feedthrough is not taken
let slope = deriv(v(out))
let turn_from = rough_t - 1n
meas tran low_t   when slope=0 rise=1 from=$&turn_from
let peak_mv_fc = (base_v - low_v) * 1e3
let peaking_ns = (low_t - 20n) * 1e9
let power_mw   = quiet_w * 1e3
echo "peak_mv_fc = $&peak_mv_fc"
echo "peaking_ns = $&peaking_ns"
echo "power_mw = $&power_mw"
.endc
.end
