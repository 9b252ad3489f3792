* ---------------------------------------------------------------------------
*  standin.spice : stand-in channel for the time-walk search tests
* ---------------------------------------------------------------------------
* The comparator input is a step of 70 mV/fC at the detector, cut at 60 ns
* so that OUT falls back, less A_f times the pin threshold, plus a planted
* offset. The comparator fires once that input exceeds a reference which is
* zero in DC and the planted overdrive od from 8 ns, so a 1 fC pulse fires
* exactly below
*     trip + (70 mV - od) / A_f,   trip = offset / A_f,
* and the threshold ramp without charge fires and releases od / A_f under
* the trip point. OUT follows the comparator through 1 ns. With kick above
* zero each edge of OUT pulls the input back about 3 ns later through a
* 20 ns high-pass, kick times VDDD at most, so OUT chatters while the input
* lies within that of the reference. The delay is an RC ladder, because a
* lossless line beside the bench's `stop when` runs crashed ngspice 45.

.subckt channel IN OUT VDD VDDD VSS VSSD IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N
.param gain_k = 1400 follower = 0.83 offset = 0.001 od = 0.014 kick = 0
Rin   IN VSS 1g
Rbin  IREF_IN  VSS 100k
Rbfb  IREF_FB  VSS 100k
Rbsh  IREF_SH  VSS 100k
Rbcmp IREF_CMP VSS 100k
Vcut  cut VSS pwl(0 1 59n 1 60n 0)
Bp    cmp_p VSS v = 1.5 + 0.5 * (gain_k * v(in) * v(cut) - follower * (v(vth_p) - v(vth_n)) + offset)
Bn    cmp_n VSS v = 1.5 - 0.5 * (gain_k * v(in) * v(cut) - follower * (v(vth_p) - v(vth_n)) + offset)
Vref  ref VSS pwl(0 0 7n 0 8n {od})
Rd1   OUT d1 1k
Cd1   d1 VSS 1p
Rd2   d1 d2 1k
Cd2   d2 VSS 1p
Rd3   d2 late 1k
Cd3   late VSS 1p
Ckick late back 1p
Rkick back VSS 20k
Bcmp  sw  VSS v = v(vddd) / 2 * (1 + tanh((v(cmp_p) - v(cmp_n) - v(ref) - kick * v(back)) / 1e-4))
Rout  sw  OUT 1k
Cslew OUT VSS 1p
.ends
