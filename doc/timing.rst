=====================
Timing of the CI runs
=====================

1 One run of each bench on the extracted channel
================================================

Every bench that signoff runs in CI is a short form of a long form kept in benches/long/. The short forms run on KLU where ngspice 45 gives the same figures with it, skip the direct Newton attempt of each operating point (`.options noopiter`, because that attempt never converges on this circuit and costs 100 iterations before gmin stepping), and set the threshold from one floating source between VTH_P and VTH_N. With a VCVS in its place, KLU's transient steps shrink to a few ps, and in 20 of the 400 offset runs of the quarter-area fault the operating point failed every stepping method, after which ngspice's transient fallback took up to 20 minutes for one run.

The table below gives the ngspice CPU time of one run of each bench on the RC-extracted channel of commit 75799f8, on one core, from the run folders of that commit's sign-off run (2026-12-23). The budget lines are those of the plan's run table.

.. list-table:: Table 1. One run on the RC-extracted channel, tt and 3.3 V, one core
   :header-rows: 1

   * - Bench
     - CPU time of the short form
     - Runs in a sign-off run
     - Budget line
   * - offset (ngspice, then the post script)
     - 1.82 s, then 0.35 s
     - 400, and 400 more for the quarter-area fault
     - 2.5 s a run
   * - response
     - 4.36 s
     - 10
     - 1200 s for all of these benches
   * - noise
     - 5.77 s
     - 10
     -
   * - shaperdc
     - 1.64 s
     - 10
     -
   * - timewalk
     - 27.6 s
     - 10
     -
   * - cmpdelay (ss_hot, 3.0 V, no figure)
     - 7.8 s
     - 1
     -
   * - preamp (the extracted preamplifier alone)
     - 2.05 s
     - 10
     -

The benches other than offset come to about 400 s of one core in a sign-off run, and the offset runs to about 870 s each for the design and for the quarter-area copy. The post script runs numpy with one BLAS thread (its command sets OPENBLAS_NUM_THREADS=1); with a thread for each core it took 1.2 s of CPU for 0.37 s of wall time.

2 Short forms against long forms
================================

Each short form was compared once with its long form at tt and 3.3 V on the RC-extracted channel, the long form on SPARSE with its own sweeps and steps. The offset pair ran on the extraction of commit 164281c with mismatch seed 1, the others on the extraction of commit 75799f8 (2026-12-23, scratch run folders built from the sign-off run's decks).

.. list-table:: Table 2. Short and long forms, tt and 3.3 V, RC-extracted channel
   :header-rows: 1

   * - Bench
     - Long form, one core
     - Short form, one core
     - Figures, short against long
   * - offset
     - 45.0 s
     - 2.3 s
     - trip point 6.08089 mV both, A_f 0.829914 both, gain 63.1483 against 63.1477 mV/fC, offset -0.0799169 against -0.0799176 fC, which is 0.001 % of the offset sigma
   * - response
     - 56.1 s
     - 4.36 s
     - 65.659 against 65.637 mV/fC (+0.03 %), 23.147 against 23.132 ns (+0.015 ns), power equal
   * - noise
     - 58.2 s
     - 5.77 s
     - 1367.18 against 1367.66 e (-0.04 %)
   * - timewalk
     - 447.6 s
     - 27.6 s
     - walk 12.252 against 12.228 ns (+0.025 ns), threshold 64.148 against 64.198 mV

The timewalk short form searches with eight halvings instead of eleven and runs no bracket end on its own; the search fails unless it has seen a pulse fire and one stay quiet. Response, noise and timewalk use a 0.5 ns step limit instead of 0.25 ns, because a 1 ns limit broke the peaking-time measure. The offset short form sweeps the threshold in 4 mV steps from -60 mV to 60 mV, takes A_f between -40 mV and 40 mV, finds the trip point on the long form's 0.2 mV grid inside the one step that holds it, and sweeps the AC at ten points a decade, which the post script resamples onto the long form's linear grid. ngspice's meas misreads a crossing in the first interval of a .dc sweep, so the fine sweep starts one grid point before that step.

The plan's further lever, a reduction of Magic's network that eliminates its resistor-only inner nodes exactly, was written and measured on the three extracted blocks joined without wiring and not kept. Magic's network is already dense there (2033 resistors on 253 nodes in the preamplifier, every inner node of degree 4 or more), the elimination removed one node in each of two blocks, and no bench ran faster.

3 CI on a clean clone
=====================

.ci/run ran on a clean clone of commit 57f5180 (the refined design adopted), with a copy of the shared folder beside it and an empty HOME, under `taskset -c 0,1` on 2026-12-24, with the other cores idle.

.. list-table:: Table 3. Stages of .ci/run on two cores
   :header-rows: 1

   * - Stage
     - Wall time
   * - install
     - 21 s
   * - build (tables, netlists and layouts of the committed design, and the sized design)
     - 33 s
   * - pytest, 327 tests and two expected failures
     - 207 s
   * - signoff: drc, lvs and pex of the five cells
     - 39 s, 18 s and 40 s, overlapping
   * - signoff: spec, every row on the extracted netlists
     - 970 s
   * - signoff: faults, the quarter-area copy's 400 offset runs among them
     - 1365 s
   * - signoff, whole
     - 2336 s
   * - whole .ci/run
     - 43 min 33 s, SIGNOFF OPEN, exit 0

The run stays under the 45 minutes that the plan holds CI to, with 1.5 minutes to spare. The refinement's tests add about 27 s to pytest (the short refinement on the channel 22 s of it). An earlier clean-clone run, of commit 360d3f6 on 2026-12-23, took 39 min 49 s with 153 s of pytest, 969 s of spec and 1231 s of faults. The later benches of the plan need time that CI does not have now.

4 Refinement batches
====================

The refinement steps the candidates of a batch through one ngspice process for each corner and supply and netlist (refinement notes, section 3). `python -m llampsizer refine-timing --candidates 8 --corner tt --corner ss_hot --vdd 3.0 --vdd 3.3 --jobs 2` timed that against one process for each candidate, side by side in one run on cores 0 and 1 (taskset), with the same eight candidates drawn from the variables' bounds with the refinement's seed and the same two workers. The figures of the two forms were equal and no candidate failed. The times of that run, on the working tree after commit f8c78e7, are given below.

.. list-table:: Table 4. Eight candidates at four points on two workers
   :header-rows: 1

   * - Form
     - Wall time
   * - one process for each point and netlist, stepping through the batch
     - 132.0 s
   * - one process for each candidate, point and netlist
     - 119.2 s
   * - ratio, one process each over the batch
     - 0.90

The batch saves no time here, and costs 11 % more. A fresh ngspice run of the channel deck without analyses (loading the kit's models and the netlist) takes about 0.6 s of one core, against about 7 s of analyses for each candidate at each point, so the most that reading the models once can save is under a tenth, and the reset before each candidate takes part of that back. The batch's four long channel processes also share two workers less evenly than 32 short ones. The plan (section 5.6) asks for the batch form, and it is kept for its candidate-by-candidate acceptance, which tests/test_refine.py covers. The refinements of the refinement notes ran on it.
