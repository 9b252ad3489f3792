channel offset bench
* ---------------------------------------------------------------------------
*  offset.sp : comparator trip point referred to the input charge
* ---------------------------------------------------------------------------
* One mismatch sample a run. A .dc sweep of the threshold at zero charge
* gives the trip point at the pins and the follower gain A_f. An AC sweep
* from IN to the comparator input gives the transfer function, from which
* the post script (python -m llampsizer.offset) computes the pulse peak of a
* 1 fC charge and the offset, because a transient of the extracted channel
* costs too much for every sample.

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

* Detector; the charge enters only as the AC stimulus
Cdet  IN 0 20p
Iq    0 IN dc 0 ac 1

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
Cout  OUT 0 20f

.control
set num_threads=1

* Trip point: OUT falls as the threshold rises through it
dc Vdth -0.04 0.04 0.0002
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
let half = v(vddd)[0] / 2
meas dc trip_v when v(out)=$&half fall=1
let last = length(diff) - 1
let follower_gain = -(diff[last] - diff[0]) / (v(dth)[last] - v(dth)[0])
let trip_mv = trip_v * 1e3
echo "trip_mv = $&trip_mv"
echo "follower_gain = $&follower_gain"

* Transfer function at the resting threshold of the response bench
alter vdth dc = 0.07
ac lin 2000 0.25meg 500meg
let h = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata offset_ac.txt h
.endc
.end
