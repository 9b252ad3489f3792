=====================
Timing of the CI runs
=====================

1 One run of each bench on the extracted channel
================================================

Every bench that signoff runs in CI is a short form of a long form kept in benches/long/. The short forms run on KLU where ngspice 45 gives the same figures with it and set the threshold from one floating source between VTH_P and VTH_N. With a VCVS in its place, KLU's transient steps shrink to a few ps, and in 20 of the 400 offset runs of the quarter-area fault the operating point failed every stepping method, after which ngspice's transient fallback took up to 20 minutes for one run.

1.1 Where a run's time goes
---------------------------

`python doc/probes/bench_split.py` copies a run folder that signoff left, adds `rusage all` after the parse and after each analysis of the control block, and runs it on one core. The table below gives each run split that way, from the run folders of the sign-off run of commit 746bb31 (the committed design before this change) and, for the present offset bench, of commit ea084d4 (the change below), on core 7 of an otherwise idle machine on 2026-12-24. A transient's or an AC sweep's operating point is the part of ngspice's total analysis time outside its transient or AC time; a .dc sweep's first point and a .noise analysis's operating point are not told apart by rusage. The same runs timed 2.9 s to 3.3 s (former offset), 1.1 s to 1.3 s (present offset), 5.0 s to 5.7 s (response), 6.2 s to 10.8 s (noise), 1.2 s to 2.1 s (shaperdc), 1.9 s to 3.2 s (preamp), 6.9 s to 9.8 s (cmpdelay) and 23.7 s to 29.1 s (timewalk) over four passes in the same hour, so a cost is compared only with one measured beside it.

.. list-table:: Table 1. One run split by analysis, RC-extracted channel, tt and 3.3 V (cmpdelay at ss_hot and 3.0 V), one core
   :header-rows: 1

   * - Bench
     - Parse
     - Analyses in their order (time, Newton iterations, operating point where told apart)
     - Whole run
   * - offset, former (post script 0.2 s to 0.3 s more)
     - 0.78 s
     - dc coarse 0.99 s (554); dc fine 0.78 s (404); ac 0.61 s (302), of which the operating point 0.51 s
     - 3.17 s
   * - offset, present
     - 0.54 s
     - dc coarse 0.23 s (121); dc fine 0.23 s (107); ac with the pulse arithmetic 0.14 s (9), of which the operating point 0.07 s
     - 1.14 s
   * - response
     - 0.59 s
     - tran 5.11 s (2147), of which the operating point 0.51 s (306)
     - 5.70 s
   * - noise
     - 0.53 s
     - tran 3.56 s (2147), of which the operating point 0.49 s (306); noise with its operating point 2.29 s (306)
     - 6.37 s
   * - shaperdc
     - 0.54 s
     - dc 0.67 s (388)
     - 1.21 s
   * - preamp (the preamplifier alone)
     - 0.34 s
     - tran 2.07 s (2506), of which the operating point 0.05 s (56)
     - 2.40 s
   * - cmpdelay
     - 0.70 s
     - dc 0.99 s (510); dc 0.82 s (467); tran 2.50 s (1396), operating point 0.68 s (306); tran 2.59 s (1535), operating point 0.48 s (280)
     - 7.61 s
   * - timewalk
     - 0.53 s
     - dc 0.59 s (344); dc 0.66 s (393); 13 transients of 1.28 s to 2.19 s (762 to 1227), each with an operating point of 0.28 s to 0.57 s (159 to 306)
     - 24.71 s
   * - timewalk, present (sign-off deck of `signoff sim` on the extraction of commit ea084d4)
     - 0.55 s
     - dc 0.20 s (98); dc 0.22 s (106); the restart's operating point 0.06 s (10), then its reset and the peak run together 0.86 s; 10 transients of 0.43 s to 1.14 s (221 to 608), each with an operating point of 0.06 s to 0.09 s (10)
     - 9.53 s

ngspice's counters start again at a reset, so the probe cannot split the time-walk bench's restart from the transient that follows it. Every operating point of the channel without a starting guess takes some 300 Newton iterations of dynamic gmin stepping, 0.5 s to 0.7 s of one core, and the timewalk bench pays that 13 times. The preamplifier alone converges in 56.

1.2 Why the direct Newton attempt fails
---------------------------------------

Without `noopiter` ngspice first tries Newton's method from a guess of zero on every node. On the extracted channel its first iterations already return NaN on every node (seen with itl1 of 2, 3 and 5), with KLU reporting a singular matrix at the internal gate nodes (#GP) of PSP instances of the swing limiter and of the preamplifier's PMOS cascodes, and no later iteration recovers. itl1 of 400 and of 1000 fails the same way. `rshunt = 1e12` does not help either. spice3 gmin stepping with two to eight steps fails, and the source stepping that follows it converges in 850 to 980 iterations; source stepping alone with 20 steps fails, and so does ngspice's transient fallback after it. Dynamic gmin stepping converges from zero in about 350 iterations and is the cheapest of them. The cure is a better start, not another stepping method.

A .nodeset of all 915 nodes from `wrnodev` converges in 11 iterations, but the operating point still took 0.36 s, almost all of it in ngspice's own code and not in the device models (a perf profile of ten such operating points put 2 % in the PSP model). A nodeset of the channel's 40 labelled nets (its ports and the nets of its three blocks, which the layout labels and signoff maps from the schematic names) converges in 8 iterations and 0.05 s. netlist/channel.nodeset holds those nets, written by `llampsizer nodeset` from two operating points of the schematic channel at tt and at rest in the response bench, at 3.0 V and 3.3 V, each a straight line in the supply. A first version taken at zero threshold, where the comparator balances, left 4 of 30 runs (five corners, two supplies, three samples) in gmin stepping at one operating point, the coarse sweep's start or the AC sweep's, because those two find the comparator on opposite sides of its balance. Both sweeps now start from the quiet side and the nodeset is taken at rest. Then no operating point of those 30 runs needed gmin stepping, and of the 800 offset runs of the sign-off run of commit ea084d4 one did, at the coarse sweep's start (the quarter-area copy at ff_cold, 3.3 V, sample 4, whose trip lies at 13 mV). tests/test_nodeset.py runs the offset bench on the schematic and fails if any operating point steps.

With the nodeset, Newton's method stops within the default reltol of 1e-3 up to 0.2 % off in the AC gain: one sample at fs and 3.0 V read 70.025 mV/fC where the former bench read 69.880. reltol = 1e-4 brings both starts to 69.880, so the offset bench sets it. Three runs with it took 1.35 s to 1.89 s against 1.26 s to 1.77 s without it, which is within the scatter of this machine.

1.3 The offset bench at under half its cost
-------------------------------------------

The levers of the plan were measured on one run folder (tt, 3.3 V, seed 1) of the sign-off run of commit ea084d4, each form five times in turn on core 7 of an otherwise idle machine on 2026-12-24, the post script with one BLAS thread. All forms print offset_fc = 0.0107478 fC.

.. list-table:: Table 2. The offset bench's forms side by side, CPU time of one run, five runs each
   :header-rows: 1

   * - Form
     - ngspice
     - Post script
     - Run, median
   * - former: three operating points by gmin stepping, post script
     - 2.80 s to 3.77 s
     - 0.21 s to 0.32 s
     - 3.15 s
   * - with the nodeset, both sweeps from the quiet side and reltol 1e-4
     - 1.18 s to 1.38 s
     - 0.18 s to 0.20 s
     - 1.44 s
   * - the post script's arithmetic in the control block, every net kept
     - 3.87 s to 4.25 s
     - none
     - 3.90 s
   * - present: the arithmetic in the control block, six nets kept (`save`)
     - 1.13 s to 1.44 s
     - none
     - 1.24 s

The present bench costs 39 % of the former one. The nodeset saves about 1.6 s a run, because no operating point steps. Moving the arithmetic into the control block saves the post script's 0.2 s, and only once the plot keeps no more than the six nets that the block reads: each `let` looks its names up among the vectors of the current plot, and with all 2500 nets of the extracted channel the arithmetic alone took 2.6 s. The control block searches the peak in the first 100 ns instead of the post script's 400 ns, because 800 steps of the pulse sum took about 0.22 s in a test deck and 200 take about 0.06 s; a pulse that peaks at the end of that window fails the run, as one at the end of the post script's window did.

The plan's third lever, one operating point a run with the trip point read on a node of the comparator that is still linear at a 4 mV step, was measured and not taken. With the nodeset the fine sweep costs 0.23 s and the AC sweep's operating point 0.07 s. B1, the one comparator node that stays linear over a coarse step (it moves 8.6 times the input, comparator notes, section 1), sets the trip only together with the offset of stage C and the inverter, which the offset row must see.

1.4 The time-walk search and the other benches
-----------------------------------------------

The time-walk bench ran 13 transients of 100 ns to 150 ns, each from an operating point found by gmin stepping, with a 0.5 ns step limit. The present bench runs 11, each for as long as its figure needs:

- The bracket comes from the static trip point, the 1 fC peak at the comparator input and the overdrive that the extracted comparator needs, 11.0 mV to 12.75 mV at every corner and supply in the CI run of section 3. It spans 6 mV to 22 mV of overdrive, and 6 halvings leave 0.3 mV at the pins, where the former 8 halvings of 0.5 to 1.05 times the pulse left 0.2 mV. Should only one outcome be seen, the far end moves out to the former bracket and 8 more halvings follow.
- A run that fires stops there (`stop when v(out) > half`), because only a quiet run needs its whole window. Near the threshold the comparator fires up to 80 ns after the charge, so the window stays 100 ns after the charge.
- The charge starts at 10 ns instead of 20 ns, and the step limit is 1 ns.
- Every operating point starts from the nodeset, after a restart that moves it to the run's own operating point (below), and reltol is 1e-4.

A transient whose operating point Newton's method found from the nodeset drifts from t = 0 when the nodeset is not the solution, though the operating point itself equals the one of gmin stepping to 6 digits on every net and every internal node of the kit's devices. At fs and 3.0 V, with the tt values of the committed nodeset, the comparator input moved 1.35 mV within 10 ns and 4 mV within 20 ns, and a pulse that stayed quiet after gmin stepping fired. The same deck with the nodeset set to that corner's own operating point, or 10 mV, 20 mV or 40 mV of threshold away from it, did not drift, so the transient's first charges seem to come from the iterations that hold the nodeset (scratch runs of 2026-12-24 on the extraction of commit ea084d4). A transient bench therefore includes netlist/channel.renodeset, written with the nodeset by `llampsizer nodeset`, before its first transient: it solves the operating point to a reltol of 1e-6, sets each nodeset parameter to it by `alterparam` and resets the circuit. That costs 0.06 s and 0.36 s. Without it, at reltol 1e-4, the time-walk bench read 6.02 ns instead of 14.18 ns at ss_hot and 3.3 V and 4.80 ns instead of 12.88 ns at sf and 3.0 V. The offset bench has no transient and runs no restart. With the nodeset written as parameters, `signoff sim` of two samples at every corner and supply gave 18 of its 20 offsets equal to the former bench's to the printed digits and the other two 1e-8 fC apart.

The timewalk bench's reltol stays at 1e-4 after the restart: with the default reltol the walk moved by -0.17 ns at tt and 3.3 V and by +0.37 ns at ff_cold and 3.3 V against the run at 1e-4.

The other benches were read for work they repeat:

- response and noise ran their transient to 400 ns, where the pulse peaks within 27 ns of the charge at every corner and then falls under its base (at ss_hot and 3.0 V the largest value after 120 ns is 197 mV under the peak). Both now end at 150 ns.
- noise found its two operating points by gmin stepping. Both now start from the restarted nodeset.
- preamp ran to 300 ns, where the preamplifier's pulse peaks within 20 ns of the charge. It now ends at 150 ns.
- cmpdelay found four operating points by gmin stepping. Its sweeps now run from the quiet side like the time-walk bench's, its transients start from the restarted nodeset, and its peak run sits 100 mV over the trip point, where the comparator stays quiet (comparator notes, section 4).
- shaperdc runs one operating point and one step. Its figure is a gain of 0.0002 from a 100 nA step, read from changes of microvolts, and it was left on gmin stepping.
- response keeps gmin stepping for its one operating point, because the restart costs as much.

The table below gives the forms side by side, each run in the run folder of the sign-off run of commit ea084d4 (the present form's deck from `signoff sim` on the same extraction), the two forms at once on cores 4 and 5 of an otherwise idle machine, in both orders, twice, on 2026-12-24.

.. list-table:: Table 2a. The channel benches before and after, CPU time of one run at tt and 3.3 V (cmpdelay at ss_hot and 3.0 V), four runs each
   :header-rows: 1

   * - Bench
     - Former
     - Present
     - Saving of the median
   * - timewalk
     - 25.4 s to 28.7 s
     - 8.0 s to 8.9 s
     - 18.9 s (69 %)
   * - response
     - 4.8 s to 6.5 s
     - 2.7 s to 3.5 s
     - 2.3 s (44 %)
   * - noise
     - 7.2 s to 8.9 s
     - 3.9 s to 4.6 s
     - 3.6 s (46 %)
   * - preamp
     - 2.3 s to 2.7 s
     - 1.3 s to 1.4 s
     - 1.3 s (50 %)
   * - cmpdelay
     - 7.7 s to 9.8 s
     - 5.2 s to 7.0 s
     - 3.2 s (34 %)
   * - shaperdc (unchanged)
     - 1.2 s to 1.2 s
     - 1.2 s to 1.2 s
     - none

The present timewalk bench was also timed against the former one in the same way, six runs each, with the restart but the peak run still 50 mV over the trip point: 9.0 s to 10.3 s against 25.2 s to 28.3 s.

`signoff sim signoff/channel.toml response noise preamp cmpdelay timewalk` on the extraction of the working tree gave, at every corner and supply, the former bench's figures to the digits that signoff prints for response, noise and preamp (largest change 0.0001 mV/fC of 77.346 mV/fC), follower gains within 0.008 %, the same rising_on_hit, quiet_at_zero and fires_at_3p5 everywhere, thresholds within 0.23 mV and walks within 0.052 ns (14.2824 against 14.3341 ns at ss_hot and 3.0 V). cmpdelay prints no figure in either form, because the comparator does not fire at 8 mV of overdrive on the extracted channel (channel notes).

1.5 The one-pulse figures of the time-walk bench
------------------------------------------------

The time-walk bench now runs four hits of 400 ns at its threshold and the threshold ramp (comparator notes, section 6) in place of the 1.2 fC, 3.5 fC and 10 fC runs of 110 ns, which stopped once OUT fired. The table below gives one run split by `doc/probes/bench_split.py` on the folders of `signoff sim signoff/channel.toml timewalk` at commit 6341c70 (extraction B, tt and 3.3 V): the former deck (commit ae601d3) and the present one side by side on cores 5 and 6, and the present one beside the same deck on the cells with the sources of MIN and M27 on an ideal pin, which fires once and so runs its ramp whole, on cores 6 and 7 twice, with .ci/run on cores 0 and 1, on 2026-12-24.

.. list-table:: Table 2b. The time-walk bench before and after the one-pulse figures, one run at tt and 3.3 V, one core
   :header-rows: 1

   * - Deck and cells
     - Whole run
     - Search (parse, two sweeps, restart, peak run and six halvings)
     - Hits and runs after the search
   * - former deck, extraction B
     - 9.00 s
     - 6.16 s
     - 10 fC and 3.5 fC to their first rise and 1.2 fC to 110 ns, 2.17 s; no charge, 0.68 s
   * - present deck, extraction B
     - 17.73 s, then 15.73 s and 16.49 s
     - 6.55 s
     - four hits of 400 ns, 8.68 s; no charge, 0.58 s; ramp to OUT's third edge at 1.03 us, 1.92 s
   * - present deck, ideal pin
     - 15.90 s and 16.70 s
     - 4.78 s and 5.49 s
     - four hits, 7.33 s and 8.15 s; no charge, 0.82 s and 0.74 s; ramp run whole to 4 us, 2.98 s and 2.31 s

Side by side, the one-pulse figures added 8.7 s of one core at tt and 3.3 V, and a channel that fires once costs about as much as one that chatters, because the ramp stopped at its third edge is only 0.4 s to 1.1 s shorter than the whole ramp. At the plan's rate of 0.75 s of wall for each second of one core's work on two cores, the ten points add about 65 s to 75 s to the spec stage, against the one-pulse line of 150 s. The fault that undoes the comparator's own return (comparator_shared_return) runs the no_chatter row alone, ten timewalk runs on its extracted copy. In the whole sign-off of the main job's refined design (`signoff run signoff/channel.toml -j 2` in a scratch clone of commit 9f96b59, 2026-12-25, cores 2 and 3), its patch and `make netlist layout` took 6 s and its run 386 s, from 01:45:11 to 01:51:37, while the quarter-area copy's 400 offset runs went on beside it; the faults stage took 646 s in all. Its copy chatters, so each ramp stops at OUT's third edge.

The extractions A and B were made by two `signoff sim` runs of the same layout on 2026-12-24, and their netlists differ: 6458 and 6476 lines, with other names on the VSS pieces. The former deck read walks up to 0.06 ns apart on the two (12.9163 ns and 12.8565 ns at fs and 3.3 V) and equal to 0.0001 ns with the present deck on either one. A figure of these notes is therefore compared only with one made on the same extraction.

2 Short forms against long forms
================================

Each short form was compared once with its long form at tt and 3.3 V on the RC-extracted channel, the long form on SPARSE with its own sweeps and steps. The former offset pair ran on the extraction of commit 164281c with mismatch seed 1, the others on the extraction of commit 75799f8 (2026-12-23, scratch run folders built from the sign-off run's decks). The present offset bench was run against its long form by `signoff sim` with six samples at tt and 3.3 V on the extraction of the working tree before commit 2c68798 (2026-12-24), the long form through a scratch configuration that named benches/long/offset.sp with its post script.

.. list-table:: Table 3. Short and long forms, tt and 3.3 V, RC-extracted channel
   :header-rows: 1

   * - Bench
     - Long form, one core
     - Short form, one core
     - Figures, short against long
   * - offset, former
     - 45.0 s
     - 2.3 s
     - trip point 6.08089 mV both, A_f 0.829914 both, gain 63.1483 against 63.1477 mV/fC, offset -0.0799169 against -0.0799176 fC, which is 0.001 % of the offset sigma
   * - offset, present
     - about 45 s
     - 1.1 s to 1.4 s
     - seeds 1 to 6: trip point within 0.00003 mV and A_f equal to six digits, gain 0.0016 % to 0.0017 % under the long form, offset within 0.000002 fC, which is 0.004 % of the 0.0563 fC sigma of those six samples; that sigma 0.0562940 against 0.0562930 fC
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
   * - response, present (150 ns)
     - about 56 s
     - 2.7 s to 3.5 s
     - on the extraction of commit ea084d4: 71.3983 against 71.388 mV/fC (+0.014 %), 24.2585 against 24.2477 ns (+0.011 ns), power 2.02166 mW both
   * - noise, present (150 ns, restarted nodeset)
     - about 58 s
     - 3.9 s to 4.6 s
     - on the extraction of commit ea084d4: 1359.52 against 1359.72 e (-0.015 %)
   * - timewalk, with the one-pulse figures (commit 6341c70)
     - 652 s
     - 15.7 s to 17.7 s
     - on extraction A of the comparator notes (section 6): walk 12.8493 against 12.8691 ns (-0.020 ns), threshold 72.205 against 72.374 mV, rising_on_hit, quiet_at_zero, fires_at_3p5 and single_pulse all 1 in both, one rise for each hit, the highest peak after the 2 fC hit's fall 52.0 against 54.3 mV, the ramp's first rise -0.214 against -0.205 mV and first fall -0.732 against -0.723 mV from the trip point, no_chatter 0 in both (three edges and a stop against 46 edges run whole)

The row of the time-walk search of commit fa0c82c gave the long form's figures on the extraction of commit ea084d4 (12.8619 ns at 72.3015 mV) and left the short form's unfilled; the row above replaces it. The former timewalk short form searched with eight halvings instead of eleven and ran no bracket end on its own, and the present one is described in section 1.4; each fails unless it has seen a pulse fire and one stay quiet. Response and noise use a 0.5 ns step limit instead of 0.25 ns, because a 1 ns limit broke the peaking-time measure. The timewalk bench reads no peaking time and uses 1 ns. The offset short form sweeps the threshold in 4 mV steps from 60 mV down to -60 mV, takes A_f between 40 mV and -40 mV, finds the trip point on the long form's 0.2 mV grid inside the one step that holds it, and sweeps the AC at ten points a decade, which its control block resamples onto the long form's linear grid. ngspice's meas misreads a crossing in the first interval of a .dc sweep, so the fine sweep starts one grid point beyond that step on either side.

The plan's further lever, a reduction of Magic's network that eliminates its resistor-only inner nodes exactly, was written and measured on the three extracted blocks joined without wiring and not kept. Magic's network is already dense there (2033 resistors on 253 nodes in the preamplifier, every inner node of degree 4 or more), the elimination removed one node in each of two blocks, and no bench ran faster.

Both whole sign-off runs below ran `signoff run signoff/channel.toml -j 4` in clean clones beside the shared folder, the first at commit 746bb31 (the former offset bench) and the second at commit ea084d4 (the present one), on 2026-12-24 on four cores while other work ran on the rest, so their stage times are not compared here. Every row's worst figure is the same to the digits that signoff prints, and every offset spread agrees within 0.005 % (sf, 3.0 V: 0.0676955 against 0.0676924 fC). The quarter-area copy of the faults stage read 0.1299238 fC before and 0.1299243 fC after, and was caught both times. A third run, `signoff run signoff/channel.toml -j 6` in a clean clone of commit fa0c82c (the time-walk search and the bench changes of section 1.4) on six cores with nothing else running, gave the last column. Its time walk is 0.052 ns longer, at the same point, the other rows agree within 0.0003 %, and the quarter-area copy read 0.129959 fC and was caught, as were the other three faults.

.. list-table:: Table 4. Worst figure of each measured row, the sign-off runs of commits 746bb31, ea084d4 and fa0c82c
   :header-rows: 1

   * - Row
     - 746bb31
     - ea084d4
     - fa0c82c
     - Where
   * - peaking_time
     - 26.661 ns
     - 26.661 ns
     - 26.6611 ns
     - ss_hot, 3.0 V
   * - gain
     - 65.57 mV/fC
     - 65.57 mV/fC
     - 65.5699 mV/fC
     - ss_hot, 3.0 V
   * - enc
     - 1427.3 e
     - 1427.3 e
     - 1427.3 e
     - ss_hot, 3.3 V
   * - offset_spread, 40 samples
     - 0.0722242 fC
     - 0.0722238 fC
     - 0.0722240 fC
     - ss_hot, 3.0 V
   * - time_walk
     - 14.282 ns
     - 14.282 ns
     - 14.334 ns
     - ss_hot, 3.0 V
   * - power
     - 2.0338 mW
     - 2.0338 mW
     - 2.0338 mW
     - ff_cold, 3.3 V
   * - preamp_peak
     - 3.454 mV/fC
     - 3.454 mV/fC
     - 3.454 mV/fC
     - ss_hot, 3.0 V
   * - preamp_peaking
     - 15.22 ns
     - 15.22 ns
     - 15.22 ns
     - ff_cold, 3.3 V
   * - preamp_power
     - 1.4746 mW
     - 1.4746 mW
     - 1.4746 mW
     - ff_cold, 3.3 V
   * - channel_pitch
     - 79.165 um
     - 79.165 um
     - 79.165 um
     - the channel cell
   * - stage1_dc_gain
     - 0.00019766
     - 0.00019766
     - 0.00019766
     - ff_cold, 3.0 V
   * - out_polarity, quiet_at_zero, fires_at_3p5
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - every point
   * - comparator_delay
     - no figure (out of reach)
     - no figure (out of reach)
     - no figure (out of reach)
     - ss_hot, 3.0 V

3 CI on a clean clone
=====================

.ci/run ran on a clean clone of commit ac2147a (the drawable sizes and the binding corners of the sizing), with a copy of the shared folder beside it and an empty HOME, under `taskset -c 0,1` on 2026-12-24, with the other cores idle. It ended with SIGNOFF OPEN and exit 0 in 21 min 17 s. The same run of commit 4030351 an hour earlier took 24 min 15 s, and that of commit 8941794 20 min 57 s. The table below gives each item of the plan's run table (section 8) beside its line. signoff runs the spec stage's benches side by side on both cores, so the wall time of a bench's item is the span from its first run's start to its last run's end, read from the times of the run folders.

.. list-table:: Table 5. Items of the run table on two cores, clean clones of commits ac2147a, 4030351 and 8941794
   :header-rows: 1

   * - Item
     - ac2147a
     - Line
     - 4030351
     - 8941794
   * - install, build, pytest
     - 20 s, 28 s and 188 s (448 tests, two expected failures), 236 s in all
     - 300 s
     - 22 s, 35 s and 278 s, 335 s in all
     - 21 s, 29 s and 176 s (385 tests), 226 s in all
   * - drc, lvs and extraction of every cell (run side by side as the spec stage starts)
     - 21 s, 26 s and 42 s
     - 150 s
     - 33 s, 19 s and 42 s
     - 26 s, 24 s and 43 s
   * - spec: response, noise, shaperdc, timewalk, cmpdelay and preamp (51 runs)
     - 141 s
     - 200 s
     -
     - 127 s
   * - spec: the offset row (400 runs)
     - 279 s
     - 300 s
     -
     - 311 s
   * - spec stage, whole
     - 420 s
     -
     - 444 s
     - 457 s
   * - faults: the quarter-area copy on one core, the others beside it
     - 604 s (400 offset runs in 590 s, 1.47 s each)
     - 420 s
     - 654 s (1.60 s each)
     - 556 s (1.36 s each)
   * - signoff, whole
     - 1024 s
     -
     - 1099 s
     - 1013 s

Commit 4030351 held pytest's new cases at 278 s, over the line with install and build. Commit ac2147a read the three ends of the preamplifier's window from the sizing's own figures instead of searching C1 again in three tests, ran the design-file refusals in the test process with one through the entry point, and let the sizing read the preamplifier model of each point once for its C1 search (the same design file, 8.6 s against 15.8 s), which brought pytest to 188 s. The faults stage is over its line in every run, by 184 s in the last, for the reason given below for commit 8941794. The quarter-area copy's offset runs and the spec stage's own ran the same bench on the same channel, and between the three runs they took 1.36 s to 1.60 s each, the scatter of this machine.

The items of commit 8941794 were read as follows. The other benches of the spec stage took 127 s against 237 s before the time-walk search was cut, and the time-walk bench's ten runs 108 s of one core against 284 s. Two items were over their lines:

- The offset row took 311 s, 11 s over its line, where the same bench took 265 s on commit b3f9dc8. Its runs averaged 1.52 s against 1.28 s. This issue changed the offset bench only by the nodeset's form (parameters instead of numbers), and side by side on two cores the two forms took 1.04 s to 1.68 s and 1.06 s to 1.38 s (eight runs each, medians 1.14 s and 1.11 s), so the difference lies within the scatter of this machine (section 1.1: one noise run timed 6.2 s to 10.8 s over four passes in one hour). The row's best time is 265 s (commit b3f9dc8).
- The faults stage took 556 s, 136 s over its line. It is the quarter-area copy's 400 offset runs on one core, 1.36 s each, and only a cheaper offset run moves it (table 6). 420 s would need about 1.0 s a run in signoff, where the parse of the extracted channel and the kit's models alone takes 0.54 s and the three analyses 0.6 s (table 1). The plan's levers for the offset run were taken in the issue before this one; a further one, a trip search of three sweeps (8 mV, 1 mV and 0.2 mV steps, 35 points instead of 54), was estimated at about 0.08 s a run once its extra operating point is paid and was not built. The stage's best time is 543 s (commit b3f9dc8).

The faults stage splits as below, from the times of the files that signoff writes for each fault (a fault's copy of the project is made before its patch and takes no time that these files show). The gm fault now runs tests/test_predict.py::test_gm_of_m1_within_the_gate, whose fixture runs the ten operating points of M1 and no bench, and the two layout faults build with `llampsizer layout` instead of `make layout`, which rewrote the netlists and the nodeset first; a build of the channel's layout alone draws all three blocks for it and was no faster (1.78 s against 1.59 s). Each fault was caught in this run and in the sign-off run of table 4, and its clean copy passed.

.. list-table:: Table 6. The faults stage, seconds from its start, clean clone of commit 8941794
   :header-rows: 1

   * - Fault
     - Core
     - Patch and build
     - Extraction
     - Simulation or command
   * - comparator_quarter_area (build `make netlist layout`, the nodeset included)
     - first
     - 0 s to 3.0 s
     - 3.8 s to 11.3 s, the changed channel
     - 11.5 s to 554.7 s, 400 offset runs of 1.36 s
   * - strong_inversion_gm, after the clean copy's run of its command (0 s to 3.7 s)
     - second
     - 4.3 s, no build
     - none
     - 4.3 s to 7.6 s, the gm test (13.1 s for tests/test_predict.py before)
   * - input_strap_removed, after the clean copy's run (to 8.3 s)
     - second
     - 11.4 s to 13.3 s (`llampsizer layout`; 2.9 s for `make layout` before)
     - none
     - 13.5 s to 16.1 s, the strap check
   * - guard_ring_removed, after the clean copy's run (to 16.6 s)
     - second
     - 17.9 s to 19.7 s (`llampsizer layout`)
     - none
     - 19.8 s to 20.6 s, the guard-ring check

The second core is idle from 21 s to the end of the stage, against 40 s before. The former clean-clone runs are kept below for reference.

.. list-table:: Table 7. Stages of .ci/run on two cores, clean clone of commit 57f5180 (2026-12-24)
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

An earlier clean-clone run, of commit 360d3f6 on 2026-12-23, took 39 min 49 s with 153 s of pytest, 969 s of spec and 1231 s of faults.

4 Refinement batches
====================

The refinement steps the candidates of a batch through one ngspice process for each corner and supply and netlist (refinement notes, section 3). `python -m llampsizer refine-timing --candidates 8 --corner tt --corner ss_hot --vdd 3.0 --vdd 3.3 --jobs 2` timed that against one process for each candidate, side by side in one run on cores 0 and 1 (taskset), with the same eight candidates drawn from the variables' bounds with the refinement's seed and the same two workers. The figures of the two forms were equal and no candidate failed. The times of that run, on the working tree after commit f8c78e7, are given below.

.. list-table:: Table 8. Eight candidates at four points on two workers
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
