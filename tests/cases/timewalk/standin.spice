* ---------------------------------------------------------------------------
*  standin.spice : stand-in channel for the time-walk search tests
* ---------------------------------------------------------------------------
* The comparator input is a step of 70 mV/fC at the detector less A_f times
* the pin threshold, plus a planted offset. The comparator fires once that
* input exceeds a reference which is zero in DC and the planted overdrive od
* from 8 ns, so a 1 fC pulse fires exactly below
*     trip + (70 mV - od) / A_f,   trip = offset / A_f.
* The reference steps to 1 V at 60 ns, so that OUT falls back.

.subckt channel IN OUT VDD VDDD VSS IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N
.param gain_k = 1400 follower = 0.83 offset = 0.001 od = 0.014
Rin   IN VSS 1g
Rbin  IREF_IN  VSS 100k
Rbfb  IREF_FB  VSS 100k
Rbsh  IREF_SH  VSS 100k
Rbcmp IREF_CMP VSS 100k
Bp    cmp_p VSS v = 1.5 + 0.5 * (gain_k * v(in) - follower * (v(vth_p) - v(vth_n)) + offset)
Bn    cmp_n VSS v = 1.5 - 0.5 * (gain_k * v(in) - follower * (v(vth_p) - v(vth_n)) + offset)
Vref  ref VSS pwl(0 0 7n 0 8n {od} 59n {od} 60n 1)
Bout  OUT VSS v = v(vddd) / 2 * (1 + tanh((v(cmp_p) - v(cmp_n) - v(ref)) / 5e-3))
.ends
