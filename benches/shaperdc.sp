stage-1 offset to comparator input bench
* ---------------------------------------------------------------------------
*  shaperdc.sp : DC gain from the stage-1 input to the comparator input
* ---------------------------------------------------------------------------
* A DC current into the gate of M8 moves that gate through RB1 as an offset
* of stage 1 would. The gate is reached by its schematic name, so this bench
* needs the net labelled once the channel is laid out.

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
Vthn  VTH_N 0 {supply - 0.3}
Vthp  VTH_P 0 {supply - 0.3}
Cdet  IN 0 20p

Xdut  IN OUT VDD VDDD 0 0 IREF_IN IREF_FB IREF_SH IREF_CMP VTH_P VTH_N channel
Ioff  0 xdut.xsh.g8 dc 0

.control
set num_threads=1
dc Ioff -50n 50n 100n
let diff = v(xdut.cmp_p) - v(xdut.cmp_n)
let gate = v(xdut.xsh.g8)
let change_diff = diff[1] - diff[0]
let change_gate = gate[1] - gate[0]
let dc_gain = abs(change_diff / change_gate)
let gate_mv = change_gate * 1e3
echo "gate_step_mv = $&gate_mv"
echo "dc_gain = $&dc_gain"
.endc
.end
