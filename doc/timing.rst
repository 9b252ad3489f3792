=====================
Timing of the CI runs
=====================

1 Extracted preamplifier transient
==================================

The extracted netlist of the preamplifier holds 101 device instances (40 fingers of M1, 59 other MOS fingers and 2 MIM capacitors) and 59 wiring capacitors, extracted by `signoff extract` with the default parasitics "c". One transient of benches/preamp.sp runs 300 ns. The figures below are the ngspice CPU times of one run at tt and 3.3 V, on one thread, from `make extracted-time` at commit 0c589df on an AMD EPYC machine.

.. list-table:: Table 1. One transient of the extracted preamplifier at tt
   :header-rows: 1

   * - Largest time step
     - ngspice CPU time
     - Peak (mV/fC)
     - Peaking time (ns)
   * - 0.05 ns (the ngspice default for a 0.05 ns print step)
     - 7.3 s
     - 3.438
     - 17.625
   * - 0.25 ns (as committed in benches/preamp.sp)
     - 1.7 s to 2.0 s
     - 3.438
     - 17.598

The 0.25 ns limit changes the peak by nothing and the peaking time by 0.03 ns, so the bench keeps it. The plan's probe figure of 6 s for a 150-finger M1 is close to the 0.05 ns row.

2 Sign-off run
==============

The whole `signoff run signoff/channel.toml` at commit 0c589df (the 8-core row at the next commit, which only added this file), with the preamplifier as the only drawn cell and its three rows at five corners and two supplies, took the times below. The 2-core row was run under `taskset -c 0,1` to stand for the CI machine.

.. list-table:: Table 2. `signoff run` with the preamplifier
   :header-rows: 1

   * - Cores
     - Wall time
     - drc
     - lvs
     - pex
     - spec (10 extracted transients)
   * - 8
     - 9 s
     - 8 s
     - 2 s
     - 2 s
     - 8 s
   * - 2
     - 19 s
     - 14 s
     - 2 s
     - 2 s
     - 18 s

The checks overlap in time, so the columns do not add up to the wall time. .ci/run prints the time of each of its stages, and of pytest and `signoff run` inside `make test`.

3 Budget
========

The extracted transient of the preamplifier alone costs about 2 s of one core with the step limit, against the plan's 3 s for one offset run of the whole channel. The whole channel adds the shaper and comparator, so the offset bench keeps to one .dc sweep and one AC sweep, as planned, and its time is measured again when the comparator is in.
