=====================
Timing of the CI runs
=====================

1 Extracted preamplifier transient
==================================

The extracted netlist of the preamplifier holds 103 device instances (40 fingers of M1, 59 other MOS fingers and 4 MIM capacitors) and 60 wiring capacitors, extracted by `signoff extract` with the default parasitics "c". One transient of benches/preamp.sp runs 300 ns. The figures below are the ngspice CPU times of one run at tt and 3.3 V on one thread, from `make extracted-time` at commit 74b8664 on an AMD EPYC machine, and from the same deck with the step limit taken out.

.. list-table:: Table 1. One transient of the extracted preamplifier at tt
   :header-rows: 1

   * - Largest time step
     - ngspice CPU time
     - Peak (mV/fC)
     - Peaking time (ns)
   * - 0.05 ns (the ngspice default for a 0.05 ns print step)
     - 6.9 s
     - 3.588
     - 17.764
   * - 0.25 ns (as committed in benches/preamp.sp)
     - 2.0 s
     - 3.588
     - 17.766

The peak time is read where the slope of the output turns, interpolated between time points, so the 0.25 ns limit moves it by 0.002 ns. The plan's probe figure of 6 s for a 150-finger M1 is close to the 0.05 ns row.

2 Tables and sign-off run
=========================

The runs below were made at commit 74b8664 under `taskset -c 0,1`, which stands for the 2-core CI machine.

.. list-table:: Table 2. Build and sign-off on two cores
   :header-rows: 1

   * - Step
     - Wall time
   * - `python -m llampsizer.tables --jobs 2`, five corners
     - 16 s
   * - `signoff run signoff/channel.toml`, whole run
     - 30 s
   * - of which drc
     - 14 s
   * - of which lvs and pex
     - 2 s each
   * - of which spec (10 extracted transients)
     - 20 s
   * - of which faults (the strong-inversion fault, a copy of the project twice)
     - 9 s

The checks overlap in time, so the parts do not add up to the whole. .ci/run prints the time of each of its stages, and of pytest and `signoff run` inside `make test`.

3 Budget
========

The extracted transient of the preamplifier alone costs about 2 s of one core with the step limit, against the plan's 3 s for one offset run of the whole channel. The whole channel adds the shaper and comparator, so the offset bench keeps to one .dc sweep and one AC sweep, as planned, and its time is measured again when the comparator is in. Each [[fault]] entry copies the project with its .venv (about 400 MB) and build/tables (about 80 MB), which costs a few seconds per fault.
