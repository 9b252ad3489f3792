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

The runs below were made on 2026-12-23 under `taskset -c 0,1`, which stands for the 2-core CI machine: `make test` on the design of commit 7466bc5 with the offset budget code that the next commit holds. The table times are from commit 74b8664; the tables have not changed since.

.. list-table:: Table 2. Build and sign-off on two cores
   :header-rows: 1

   * - Step
     - Wall time
   * - `python -m llampsizer.tables --jobs 2`, five corners (commit 74b8664)
     - 16 s
   * - pytest, 190 tests
     - 112 s
   * - `signoff run signoff/channel.toml`, whole run
     - 724 s
   * - of which drc
     - 12 s
   * - of which lvs and pex
     - 2 s each
   * - of which spec: the preamplifier rows on its extracted netlist, the channel rows on the schematic, 400 offset samples among them
     - 272 s
   * - of which faults: the strong-inversion fault, and the quarter-area fault with its 400 offset samples again
     - 452 s

The checks overlap in time, so the parts do not add up to the whole. .ci/run prints the time of each of its stages, and of pytest and `signoff run` inside `make test`.

3 Budget
========

The plan gives `signoff run` 40 minutes on two cores, about 3 s of one core for each offset run. On the schematic, one offset run takes 0.6 s of ngspice and 0.2 s of the post script at tt and 3.3 V on one core (2026-12-23), and the whole run above took 12 minutes.

The channel is not laid out yet. To see what its extracted netlist will cost, the three extracted cells that `signoff run` wrote (build/signoff/channel/netlists/preamp.spice, shaper.spice and comparator.spice) were joined by the channel subcircuit of netlist/channel.spice, without the wiring between the cells, and benches/offset.sp was run on them at tt and 3.3 V on one core (2026-12-23):

.. list-table:: Table 3. One offset run, tt, 3.3 V, one core
   :header-rows: 1

   * - Netlist and deck
     - ngspice CPU time
     - trip_mv
   * - schematic
     - 0.60 s
     - 0.760
   * - joined extracted cells
     - 4.97 s
     - 0.785
   * - joined extracted cells, the .dc sweep cut to three points
     - 3.42 s
     -
   * - joined extracted cells, the AC sweep cut to two points
     - 3.58 s
     -
   * - joined extracted cells, both cut
     - 2.06 s
     -
   * - joined extracted cells with `.option rshunt=1e12` (a scratch deck)
     - 2.63 s
     - 0.730

About 2.3 s of each run on the extracted cells (the first row of the extracted cells less the last) is the cost of their operating points: the extracted rppd segments start ngspice on a singular matrix (at a node between two segments of RA2), and dynamic gmin stepping then solves it. A shunt of 1 TOhm on every node avoids the stepping and brings the run to 2.6 s, but it moves the trip point by 0.05 mV at the pins, which is 1 % of the offset sigma; it is not in the committed bench. At 5.0 s, 800 offset runs on the extracted channel would take about 33 minutes of the two cores, most of the 40-minute budget, so the cost of the first operating point is an open item of the channel's layout (signoff/pending, cell:channel).

Each [[fault]] entry copies the project with its .venv (about 400 MB) and build/tables (about 80 MB), which costs a few seconds per fault.

4 CI on a clean clone
=====================

.ci/run on a clean clone of commit 9c0f980, with a copy of the shared folder beside it and an empty HOME, under `taskset -c 0,1` on 2026-12-23 ended green (SIGNOFF OPEN):

.. list-table:: Table 4. Stages of .ci/run on two cores
   :header-rows: 1

   * - Stage
     - Wall time
   * - install (virtual environment and Python packages)
     - 17 s
   * - build (tables, netlists, layout)
     - 16 s
   * - test: pytest, 196 tests
     - 120 s
   * - test: `signoff run signoff/channel.toml` (spec 285 s, faults 466 s, overlapping)
     - 751 s
   * - whole
     - about 15 minutes, against the plan's 60
