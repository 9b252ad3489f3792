channel noise bench
* ---------------------------------------------------------------------------
*  noise.sp : equivalent noise charge at the comparator input
* ---------------------------------------------------------------------------

* Supplies and references as in the response bench
Vdd   VDD  0 {vdd}
Vddd  VDDD 0 {vdd}
Iin   VDD IREF_IN 5u
Ifb   VDD IREF_FB 1u
Ish   VDD IREF_SH 5u
Icmp  VDD IREF_CMP 5u
.param supply = {vdd}
* Threshold of 70 mV at the pins, as in the response bench. At zero the
* comparator rests within its own offset of the trip point, where the small
* signal of the extracted channel is that of a comparator in its linear
* region and the .noise figure is meaningless (timing notes).
Vthn  VTH_N 0 {supply - 0.335}
Vthp  VTH_P 0 {supply - 0.265}

* Detector, and 3.5 fC in 1 ns from 20 ns for the gain of this deck
Cdet  IN 0 20p
Iq    0 IN pulse(0 3.5u 20n 0.1n 0.1n 0.9n 1) ac 1

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel

.control
set num_threads=1

* Pulse peak per electron from a transient
tran 0.05n 400n 0 0.25n
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
meas tran base_v avg diff from=10n to=19n
meas tran high_v max diff from=20n to=400n
let volt_per_e = (high_v - base_v) / 3.5e-15 * 1.602176634e-19
set volt_per_e = "$&volt_per_e"

* Output noise integrated over the shaper's band
noise v(xdut.cmp_p, xdut.cmp_n) Iq dec 20 1k 1g
setplot noise2
let noise_v = onoise_total
let enc_e = noise_v / $volt_per_e
echo "enc_e = $&enc_e"
.endc
.end
