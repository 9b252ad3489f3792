=========================
Channel refinement notes
=========================

1 Design
========

`llampsizer refine` starts from a complete design, by default the sized design of `llampsizer size`, and searches the free sizes for the design that meets every binding row at every corner and supply with the largest worst-case margin. The free sizes, their bounds and their grid are in the [refine] table of design/channel.toml, with the counts of the search (trials, batch size and the evaluations of stage one). Finger and instance counts are never free, so every candidate of one start has the counts of that start. The result goes to build/refine/channel.toml with a report in build/refine/report.txt and every trial in build/refine/trials.json. `make adopt-refined` copies it over design/channel.toml.

The free sizes are listed below. A variable with two sizes keeps a matched pair equal, and a side sets both sides of a square MIM. Both ends of every bound must be drawable with the start's finger counts, or the refinement stops before its first run with one line that names the variable, the size and the rule. The least sizes are the kit's, read by llampsizer.drawable: the MIM's least side is 2.4 um (sizing notes, section 1), a finger at least 0.3 um wide, and the minimum length and rppd sizes of the kit. The C3 bound started at 1.5 um until the sized design's layout was found to break TM1.a, and the C1 bound reached 10.5 um until the sizing read its preamplifier window at its binding points, which put the sized C1 at 10.975 um.

.. list-table:: Table 1. Free sizes of the refinement (um, on the 5 nm drawing grid)
   :header-rows: 1

   * - Variable
     - Sizes
     - Bounds
     - Moves
   * - c1
     - side of C1
     - 8 to 12.5
     - preamplifier peaking time
   * - cc1, rb1
     - side of CC1, length of RB1
     - 30 to 44, 400 to 560
     - stage-1 differentiator
   * - r3, r4, c3
     - lengths of R3 and R4, side of C3
     - 140 to 210, 15 to 24, 2.4 to 5
     - stage-1 gain and integrator
   * - rf
     - length of RF
     - 400 to 560
     - stage-2 low-pass of the M13 gate
   * - rd
     - lengths of RD1 and RD2
     - 24 to 42
     - stage-2 degeneration, so its gain
   * - pair
     - widths of M17 and M18
     - 5 to 16
     - comparator offset
   * - ra
     - lengths of RA1 and RA2
     - 90 to 150
     - comparator stage-A gain

2 Objective and constraints
===========================

The objective of a candidate is the least normalised margin over the six binding rows at the ten corner and supply points. A row with a least value gives (figure - limit) / limit, one with a greatest value (limit - figure) / limit, and the peaking row takes the smaller of its two. The offset row is judged against 0.08 fC, two standard errors of a 40-sample sigma inside the 0.1 fC limit (design review, A4), and its figure comes from the deterministic sensitivity run of section 3, never from a sampled spread.

The project's own gating rows are constraints of the search, each a violation equal to its largest normalised shortfall: preamp_peak, preamp_peaking, preamp_power, stage1_dc_gain, out_polarity, quiet_at_zero and fires_at_3p5. The search runs on the schematic, and three figures are moved by what RC extraction added on the committed design, so that the margins searched are those of the netlist that is signed off: the preamplifier's peaking by 0.8 ns, the chain's peaking by 1.7 ns and the walk by 2.0 ns (settings preamp_extraction_ns, chain_extraction_ns and walk_extraction_ns of design/sizing.toml). Every other row of the limits and of signoff/channel.toml carries a written reason in llampsizer/refine.py for staying out of the search, and a row that has neither a place nor a reason stops the refinement. channel_pitch is held by drawing the final design before it is written, and comparator_delay, out of reach with three recorded attempts, is not searched.

3 Batch runs
============

Stage one runs scipy's differential evolution on the equations alone, with a fixed seed and a count of evaluations: the chain's gain and peaking time from its poles and zeros, the ENC of M1, M5 and the feedback at the chain's predicted peaking time, the offset budget, the power and the preamplifier's rows. The walk and the stage-1 DC gain have no equation. Stage one's result and the start design are the first two trials of stage two.

Stage two runs optuna's TPE sampler with a fixed seed over batch ngspice runs of the schematic. The candidates of a batch are rendered by Jinja2 (templates/refine_channel.sp.j2 and templates/refine_preamp.sp.j2) into one deck for each corner and supply and each of the two netlists, with the free sizes as netlist parameters. One ngspice process reads the models once and steps through the batch with alterparam and reset. For each candidate the channel deck runs, in turn, the analyses of the response, shaperdc, timewalk and noise benches on one circuit, and the offset sensitivity run, and the preamplifier deck runs the preamplifier bench.

The offset sensitivity run puts a step source on the gate of every MOS of the comparator and of the signal, load and threshold devices of shaper stage 2, and in series with every such resistor, each worth one sigma of the kit's mismatch for that device. A resistor's source is its relative sigma times the drop across it, so the pair of them is the changed resistor. Each source is on only while a selector node is at its own number, so one two-way DC sweep (the threshold on a 0.2 mV grid within 10 mV of the nominal trip point, the selector through every step) finds every step's trip point without a reset. The shares are the trip shifts times the follower gain, summed in quadrature and divided by the candidate's pulse gain.

Each candidate is framed by a begin and an end marker and judged on its own (design review, R5 and A3). It is accepted only if its block is complete, holds no error or abort line and prints each figure exactly once. A candidate that fails anywhere is a failed trial with the objective -1000, and the rest of its batch still returns. Candidates that a crashed process left unfinished run again, each in a process of its own, and fail if they are still unfinished. A batch refuses candidates whose instance or finger counts, or any size outside the variables, differ from the first one's. Before a batch runs, each candidate is drawn in a scratch folder, and one that the layout cannot draw, or draws higher than the 80 um of channel_pitch, is a failed trial without a simulation.

The result is the trial of greatest objective among those that meet every gating row. Objectives within 0.001 of the greatest (0.1 % of a limit) count as equal, and of those the trial with the most margin on the gating rows that have a graded figure is taken, so that a design is not chosen for a margin too small to matter at the cost of a gating row at its edge.

The study is kept in optuna's RDB storage, named by `--storage URL`, an sqlite file under the output folder by default. A run that is stopped resumes from its study, because the trial count is the study's and not the run's. Workers on other machines join one study with `--worker NAME` and a PostgreSQL URL (the driver is the optional dependency `.[postgres]`, and the URL names it, for example postgresql+psycopg2://user@host/db), each running its own batches with a sampler seed of its own, fixed by its name. A worker that ends with trials still running leaves them to be failed by the next worker on its host, and a start or stage-one trial lost that way is queued again. Progress (trials of the study, the best margin so far, its row and its corner and supply) is printed on one line.

4 Results
=========

4.1 Two refinements of the channel
----------------------------------

Two refinements ran on the working tree after commit f8c78e7, side by side on six cores of one machine (`taskset -c 2-4` and `-c 5-7`): `python -m llampsizer refine --start build/size/channel.toml --out build/refine_sized --jobs 3 --trials 64` from the sized design of `llampsizer size`, and the same with `--start design/channel.toml --out build/refine_committed` from the committed design. Each ran stage one (176 evaluations of the equations) and then 64 trials of stage two in eight batches of eight at the ten corner and supply points, with the seed of the [refine] table. The run from the sized design stopped in its report, because the equations could not evaluate its best design (a VDS of 0.16 V at ss_hot, under the tables' 0.2 V); the report now says so and goes on. Both reports, with the tie rule of section 3, were then written by a second run of the same commands on the finished studies, which ran no new trial. The two studies are summed up below.

.. list-table:: Table 2. The two refinements
   :header-rows: 1

   * - Start
     - Trials (failed)
     - Least margin, start
     - Least margin, best
     - Best trial
     - Stage one, predicted start and result
   * - sized design
     - 64 (21)
     - +0.0576 (offset)
     - +0.0871 (ENC)
     - 47
     - +0.1527, +0.1734
   * - committed design
     - 64 (14)
     - +0.0689 (ENC)
     - +0.0968 (ENC)
     - 44, taken over trial 52 (+0.0970)
     - +0.1787, +0.1850

The failed trials are those that the layout could not draw or drew over the pitch, and those whose offset steps left the sweep. The eight batches of the run from the committed design took 1621 s on its three cores, about 25 s of wall time for each trial at ten points. The sized run's batch time was not recorded, because its first report was not written.

Trials 52 and 44 of the committed run lie 0.0002 apart, inside the tie of 0.001, and trial 44 keeps 0.32 ns of the preamplifier's peaking window at ff_cold and 3.3 V where trial 52 keeps 0.03 ns, so trial 44 is the refinement's result. Its rows are given below beside the committed design's, on the schematic. The margins of peaking_time, time_walk and preamp_peaking are those of the figures moved by their extraction settings (section 2), and the predicted margin is that of the equations on the same design (none for the rows without an equation).

.. list-table:: Table 3. Worst figure of each row before and after, refinement from the committed design
   :header-rows: 1

   * - Row
     - Before (committed design)
     - After (trial 44)
     - Margin before, after
     - Predicted after
   * - peaking_time (ns)
     - 23.73 (ss_hot, 3.0 V)
     - 25.40 (ss_hot, 3.0 V)
     - +0.152, +0.097
     - +0.112
   * - gain (mV/fC)
     - 60.73 (ss_hot, 3.0 V)
     - 66.05 (ss_hot, 3.0 V)
     - +0.518, +0.651
     - +0.777
   * - enc (e rms)
     - 1490 (ss_hot, 3.3 V)
     - 1444 (ss_hot, 3.3 V)
     - +0.069, +0.098
     - +0.217
   * - offset_spread (fC, sensitivity run, against 0.08)
     - 0.0685 (ss_hot, 3.0 V)
     - 0.0621 (ss_hot, 3.0 V)
     - +0.144, +0.224
     - +0.281
   * - time_walk (ns)
     - 11.50 (ss_hot, 3.0 V)
     - 12.35 (ss_hot, 3.0 V)
     - +0.156, +0.103
     - none
   * - power (mW)
     - 2.048 (ff_cold, 3.3 V)
     - 2.034 (ff_cold, 3.3 V)
     - +0.181, +0.186
     - +0.200
   * - preamp_peak (mV/fC)
     - 3.500 (ss_hot, 3.0 V)
     - 3.506 (ss_hot, 3.0 V)
     - +0.129, +0.131
     - +0.112
   * - preamp_peaking (ns)
     - 18.79 (ss_hot, 3.0 V)
     - 14.44 (ff_cold, 3.3 V)
     - +0.020, +0.016
     - -0.010
   * - preamp_power (mW)
     - 1.474 (ff_cold, 3.3 V)
     - 1.474 (ff_cold, 3.3 V)
     - +0.055, +0.055
     - +0.086
   * - stage1_dc_gain, out_polarity, quiet_at_zero, fires_at_3p5
     - met at every point
     - met at every point
     - 
     - none

The refinement bought 46 e of ENC at the noisiest point with a longer shaping time (C3 from 3 um to 3.475 um square, RB1 shorter and R3 and R4 longer), spending peaking and walk margin, and gained gain and offset margin with shorter degeneration (RD1 and RD2 from 31 um to 24.97 um) and a wider comparator pair (8 um to 8.97 um). The equations predict the margin of every binding row that has an equation higher than ngspice gives, and those of the preamplifier's peak and peaking lower. Their ENC counts M1, M5 and the feedback devices only, and reads 1253 e against ngspice's 1444 e, so its margin comes out twice as large. The run from the sized design ended at +0.0871 (ENC 1461 e at ss_hot and 3.3 V, trial 47, with the comparator pair at 13.1 um), under the committed run's result, so trial 44 of the committed run was adopted into design/channel.toml with `make adopt-refined REFINED=build/refine_committed`.

The adopted design's offset from the sensitivity run is 0.0621 fC at ss_hot and 3.0 V, and its quarter-area copy's 0.1066 fC, over the 0.1 fC row (design review, A4). The sized run's result would have held the quarter-area copy at 0.0855 fC, under the row, so its comparator_quarter_area fault could have stayed uncaught. The search held neither design back for the fault's sake. `signoff run signoff/channel.toml` on the adopted design, RC-extracted (working tree after commit f8c78e7, 2026-12-24, on six cores), met every binding row at every corner and supply, and every gating row; it ended SIGNOFF OPEN on the two rows that stand in signoff/pending (comparator_delay and loopgain_methods). Its 40-sample offset spread is 0.0722 fC at ss_hot and 3.0 V, and the quarter-area copy of its faults check read 0.1299 fC there, over the row, so that fault is caught, as are the other three. The channel notes (section 3) give every row of that run.

.. figure:: refine_margin.png

   Figure 1. Least normalised margin of every trial of the two refinements of table 2, the best that meets the gating rows so far as a line. Margins under -0.3 are drawn at -0.3, and failed trials (-1000) are left out. Made by doc/plot_refine.py from the two studies.

.. figure:: refine_enc_power.png

   Figure 2. ENC against quiescent power of every trial of the two refinements at ss_hot and 3.3 V, the point of greatest ENC of both results. ENC over 1760 e is drawn at 1760 e. Made by doc/plot_refine.py. The free sizes hold every bias current, so each start keeps its own power within 1.5 %, and the ENC moves with the shaping.

4.2 The first pair of runs
--------------------------

A first pair of runs, on the working tree after commit f8c78e7, judged the schematic's figures as they are. From the committed design it reached a least margin of +0.1116 in 72 trials (trial 59, ENC 1421 e at ss_hot and 3.3 V), and from the sized design +0.1241 after 56 trials, when it was stopped. Both bought the ENC with a longer shaping time, and trial 59 peaked at 26.49 ns and walked 12.83 ns at ss_hot and 3.0 V on the schematic. RC extraction adds about 1.7 ns of peaking and 2.0 ns of walk there (channel notes, table 3), so on the extracted channel trial 59 would keep about 6 % of margin on the peaking row and 7 % on the walk, under the committed design's 9.9 % on its ENC. The objective now moves the schematic's peaking and walk by those two amounts (settings chain_extraction_ns and walk_extraction_ns of design/sizing.toml), as it already moved the preamplifier's peaking, and the runs of section 4.1 were made with it. Rescored that way, the best trials of the first pair read +0.0952 (from the committed design) and +0.1139 (from the sized design). The ENC, which extraction lowered by 3 % on the committed design, is judged as the schematic gives it.

4.3 Two workers on PostgreSQL
-----------------------------

One run shared a study between two workers through a PostgreSQL 15 server started on the loopback address (127.0.0.1, port 55432) for that run alone, outside CI, on the working tree after commit f8c78e7. Two processes, one on each of cores 0 and 1, ran `python -m llampsizer refine --worker a` (and `--worker b`) `--start design/channel.toml --storage postgresql+psycopg2://postgres@127.0.0.1:55432/refine --study loopback --trials 6 --batch 2 --jobs 1`. The study then held six trials, numbered 0 to 5 and each told once: four by one worker and two by the other. None met the gating rows, because six draws of the sampler's random start rarely hit the preamplifier's peaking window. One was drawn 81.36 um high, over the channel pitch, and failed without a simulation, and two failed at ss_hot 3.0 V, where the candidates' follower gains read 0.14 and 0.25 (0.81 on the committed design) and a one-sigma step moved the trip point more than 10 mV, out of the offset sweep. The run shows the shared storage and the failed trials, not the search.

4.4 The decks against the sign-off benches
------------------------------------------

The batch decks run the analyses of the sign-off benches, so the start trial of the first run from the committed design was set beside `signoff sim signoff/channel.toml preamp response noise shaperdc offset timewalk cmpdelay --schematic` on the same design (sizing notes, table 3). At every corner and supply the peaking time, gain, ENC, walk and the preamplifier's figures agree within 0.06 %, and the power and preamplifier figures exactly. The deck's offset, from the sensitivity run, lies within 7.3 % of the bench's 40-sample sigma (0.0568 fC against 0.0612 fC at ff_cold and 3.3 V, the largest difference), inside the 11 % scatter of a 40-sample sigma. At ss_hot and 3.0 V the deck's sensitivity run gives 0.06845 fC, and `llampsizer predict`'s sensitivity run (one sweep for each step, on the long offset bench, with the gain from the AC pulse) 0.06918 fC: 4.157 mV against 4.170 mV at the comparator input, over gains of 60.73 mV/fC from the transient and 60.27 mV/fC from the AC pulse. tests/test_refine.py holds the deck's offset at tt and 3.3 V within 20 % of the offset budget of the equations.

4.5 The main job with drawable bounds
-------------------------------------

`make JOBS=2` in a scratch copy of the working tree whose sizing, refinement and design files became commit 004ad33 (two cores, its own virtual environment) sized the channel and refined it with the default counts: 48 trials in 6 batches, 18 of them failed, 1739 s of batch time. The start (C1 at 10.975 um) missed the preamplifier's window by the extraction setting, and the search ended at trial 34 with a least binding margin of +0.0944 on the ENC (1449 e at ss_hot and 3.3 V), the offset at 0.0600 fC from the sensitivity run and the preamplifier's extracted peaking judged 0.0006 inside the window. It moved C1 to 10.535 um, C3 to 2.675 um and the comparator pair from 5.5 um to 14.72 um, and its quarter-area copy read 0.0928 fC from the sensitivity run. Its layout is clean in signoff's drc and lvs (`signoff run signoff/channel.toml -D netlist=build/refine/netlist -D layout=build/refine/layout --only drc,lvs`, 5 of 5 and 10 of 10 items), as is the sized design's. Its extracted figures and its whole sign-off are in section 4.6.

4.6 The main job's design signed off whole
------------------------------------------

Each run below was made on 2026-12-25 in a scratch clone beside a copy of the shared folder, on two cores of its own, while other runs used the other cores.

- Run A: `make JOBS=2` in a clone of commit 9f96b59 sized the channel and refined it with the default counts: 48 trials in 6 batches (17 failed), 1908 s of batch time, best trial 34 at +0.0944 on the ENC, the same sizes as the run of section 4.5. `make adopt-refined` then put that design in the clone's design file, and `signoff run signoff/channel.toml -j 2` ran the whole sign-off with the configuration unchanged: SIGNOFF OPEN, with lock, lvs (10 of 10 items), drc (5 of 5), pex (5 of 5) and faults (5 of 5) passed, and spec open only on the rows of signoff/pending (the trim DAC, the injector, loopgain_methods and comparator_delay).
- Run B: `signoff run signoff/channel.toml -D netlist=build/size/netlist -D layout=build/size/layout --only drc,lvs,pex,spec -j 2` on the sized design of run A, in a copy of its clone.
- Run C: `make netlist layout` and `signoff run signoff/channel.toml --only drc,lvs,pex,spec -j 2` in a clone of commit 9f96b59, the committed design.
- Run D: `llampsizer predict --jobs 2` in the clone of run A after `make adopt-refined`.
- Run E: the main job again after the offset factor of section 4.7 went into the refinement: `make JOBS=2` in a clone of commit e316716 (48 trials in 6 batches, 18 failed, 1947 s of batch time, best trial 32 at +0.1161 on the ENC, quarter-area copy 0.0958 fC from the sensitivity run), then `make adopt-refined` and `signoff run signoff/channel.toml -j 2`: SIGNOFF OPEN, with lock, lvs (10 of 10), drc (5 of 5), pex (5 of 5) and faults (5 of 5) passed and spec open only on the rows of signoff/pending. This is the main job's design of the present code.
- Run F: `llampsizer predict --sizes build/refine/channel.toml --netlist build/refine/netlist --jobs 2` on trial 32, in a copy of run E's clone.

.. list-table:: Table 5. Worst figure of each row after RC extraction: the sized design (run B), the main job's refined designs before and after the offset factor (runs A and E) and the committed design (run C)
   :header-rows: 1

   * - Row
     - Limit
     - Sized (run B)
     - Refined, trial 34 (run A)
     - Refined, trial 32 (run E)
     - Committed (run C)
   * - peaking_time (ns)
     - 15 to 30
     - 20.754 to 25.010 (ss_hot, 3.0 V)
     - 20.425 to 24.718 (ss_hot, 3.0 V)
     - 21.185 to 26.158 (ss_hot, 3.0 V)
     - 22.485 to 27.342 (ss_hot, 3.0 V)
   * - gain (mV/fC)
     - at least 40
     - 59.962 (ss_hot, 3.0 V)
     - 60.535 (ss_hot, 3.0 V)
     - 61.298 (ss_hot, 3.0 V)
     - 65.066 (ss_hot, 3.0 V)
   * - enc (e rms)
     - at most 1600
     - 1457.2 (ss_hot, 3.3 V)
     - 1458.2 (ss_hot, 3.3 V)
     - 1413.3 (ss_hot, 3.3 V)
     - 1440.9 (ss_hot, 3.3 V)
   * - offset_spread (fC rms, 40 samples)
     - at most 0.1
     - 0.09094 (ss_hot, 3.0 V)
     - 0.06781 (ss_hot, 3.0 V)
     - 0.07511 (ss_hot, 3.0 V)
     - 0.06252 (ss_hot, 3.0 V)
   * - time_walk (ns)
     - at most 16
     - 13.809 (ss_hot, 3.0 V)
     - 13.730 (ss_hot, 3.0 V)
     - 14.385 (ss_hot, 3.0 V)
     - 14.343 (ss_hot, 3.0 V)
   * - power (mW)
     - at most 2.5
     - 2.1020 (ff_cold, 3.3 V)
     - 2.1121 (ff_cold, 3.3 V)
     - 2.1017 (ff_cold, 3.3 V)
     - 2.0339 (ff_cold, 3.3 V)
   * - single_pulse, no_chatter
     - 1
     - 1 at every point
     - 1 at every point
     - 1 at every point
     - 1 at every point
   * - preamp_peak (mV/fC)
     - at least 3.1
     - 3.378 (ss_hot, 3.0 V)
     - 3.398 (ss_hot, 3.0 V)
     - 3.417 (ss_hot, 3.0 V)
     - 3.454 (ss_hot, 3.0 V)
   * - preamp_peaking (ns)
     - 15 to 20
     - 15.775 to 20.408, missed at ss_hot 3.0 V and 3.3 V
     - 15.440 to 19.944
     - 15.113 to 19.492
     - 15.220 to 19.500
   * - preamp_power (mW)
     - at most 1.56
     - 1.5320 (ff_cold, 3.3 V)
     - 1.5320 (ff_cold, 3.3 V)
     - 1.5320 (ff_cold, 3.3 V)
     - 1.4746 (ff_cold, 3.3 V)
   * - stage1_dc_gain (V/V)
     - at most 1
     - 4.44e-4
     - 2.01e-3
     - 2.40e-4
     - 1.98e-4
   * - out_polarity, quiet_at_zero, fires_at_3p5
     - 1
     - 1 at every point
     - 1 at every point
     - 1 at every point
     - 1 at every point
   * - channel_pitch (um)
     - at most 80
     - 78.755
     - 75.305
     - 77.795
     - 79.165
   * - comparator_delay (ns)
     - at most 3
     - no figure
     - no figure
     - no figure
     - no figure
   * - least binding margin, offset against 0.08 fC
     - 
     - -0.137 (offset_spread)
     - +0.08865 (enc)
     - +0.0611 (offset_spread)
     - +0.08861 (peaking_time)
   * - least gating margin
     - 
     - -0.020 (preamp_peaking)
     - +0.0028 (preamp_peaking)
     - +0.0075 (preamp_peaking)
     - +0.0147 (preamp_peaking)
   * - quarter-area copy's offset_spread (fC rms)
     - over 0.1 to be caught
     - not run
     - 0.10196, caught at one point of ten
     - 0.12762, caught at all ten points (0.1053 fC to 0.1276 fC)
     - 0.1070 in the sign-off of commit 9f96b59 (comparator notes, table 9)

The sized design misses the gating row preamp_peaking after extraction at ss_hot (20.41 ns at 3.0 V and 20.29 ns at 3.3 V, the listed miss miss:sized_preamp_window) and its offset is over the refinement's 0.08 fC target, though under the row. Its pulse gain at ss_hot and 3.0 V already spreads from 56.0 mV/fC to 61.0 mV/fC over the 40 samples, the first sign of the edge of section 4.7. Trial 34 meets every binding and gating row after extraction, with 0.06 ns of the preamplifier's window left at ss_hot and 3.0 V. Its least binding margin, +0.08865 on the ENC, and the committed design's, +0.08861 on the peaking time, differ by 0.00004, a tenth of what two extractions of one layout move the ENC (1440.3 e and 1440.9 e, comparator notes, section 6.6).

Trial 32 meets every binding and gating row after extraction too, with 0.11 ns of the preamplifier's window left at ff_cold and 3.3 V. Its least binding margin is +0.0611 on the offset row, whose 40 samples read 0.07511 fC at ss_hot and 3.0 V against the 0.08 fC target; its next least are the walk (+0.1009) and the ENC (+0.1167, 28 e under the committed design's).

The three acceptance checks of the plan's section 5.7 on trial 34:

- Predictions within 20 %: run D passed the command's gate. gm of M1 agreed within 0.8 % and the preamplifier's peak within 3.7 % at every point; the chain's gain was predicted 10.6 % to 16.4 % high (72.2 mV/fC against 62.0 mV/fC at ss_hot and 3.0 V, the largest), over the listed 10 % at all ten points; the offset budget read 17.6 % under the sensitivity run at ss_hot and 3.0 V (0.0507 fC against 0.0615 fC). The gain's error is largest where the stage-2 pair has least headroom (section 4.7).
- The strong-inversion patch: caught in run A (fault strong_inversion_gm, "gm of M1 off by").
- The quarter-area copy's offset row: caught in run A, but only just: 0.10196 fC at ss_hot and 3.0 V over 40 samples, over the row at one point of ten (0.0743 fC to 0.1020 fC). The refinement's own sensitivity run read the same copy at 0.0928 fC (report of run A), under the row. This is listed as a thin catch, not a miss: the row caught it.

The same checks on trial 32:

- Predictions within 20 %: run F passed the command's gate with no listed miss: gm of M1 within 0.8 %, the preamplifier's peak within 3.7 %, the chain's gain 7.0 % to 10.0 % high, and the offset budget 6.4 % to 9.3 % under the sensitivity run at every point.
- The strong-inversion patch: caught in run E ("gm of M1 off by").
- The quarter-area copy's offset row: caught in run E at all ten points, 0.1053 fC to 0.1276 fC.

4.7 The refinement's offset figure against sampled runs
-------------------------------------------------------

The refinement judges the offset by its sensitivity run: one-sigma steps of the delvto of every comparator device and of the stage-2 devices of the shaper, with R11, R12, RD1 and RD2, summed in quadrature and divided by the candidate's pulse gain (section 3). The runs below set that figure beside sampled spreads at ss_hot and 3.0 V, the row's worst point, on the committed design and on trial 34 of run A. The deck's figure is that of `refine.run_batch` on the design alone; "probe" is `doc/probes/offset_groups.py --corner ss_hot --vdd 3.0 --groups 10` (every device mismatched, seeds 1 to N, with `--sensitivity` for the long bench's sensitivity run); "signoff" is `signoff sim signoff/channel.toml offset --corner ss_hot --at vdd=3.0 --samples N -j 2`, with `--schematic` for the schematic and with `-D netlist=build/refine/netlist -D layout=build/refine/layout` for trial 34, in the clones of runs C and A.

.. list-table:: Table 6. Offset at ss_hot and 3.0 V: the refinement's figure against sampled spreads
   :header-rows: 1

   * - Figure
     - Committed design
     - Main job's design (trial 34)
     - Main job's design after the factor (trial 32)
   * - refinement deck, sensitivity run over the pulse gain
     - 0.06205 fC (66.05 mV/fC)
     - 0.05996 fC (61.99 mV/fC)
     - 0.05953 fC (64.12 mV/fC)
   * - long bench's sensitivity run, at the comparator input and over the AC gain
     - 4.04 mV, 0.0616 fC
     - 3.73 mV, 0.0615 fC
     - 3.81 mV, 0.0598 fC (run F)
   * - probe, schematic, at the comparator input
     - 4.17 mV (400 samples), 4.14 mV with delvto alone
     - 3.78 mV (400 samples), 3.83 mV (1000 samples)
     - not run
   * - signoff, schematic
     - 0.06345 fC (400 samples)
     - 0.06736 fC (400 samples), 0.06839 fC (1000 samples)
     - 0.06206 fC (1000 samples)
   * - signoff, RC-extracted
     - 0.06606 fC (400 samples)
     - 0.06841 fC (400 samples)
     - 0.06749 fC (400 samples)
   * - pulse gain over the samples (signoff, RC-extracted)
     - 62.8 to 66.4 mV/fC
     - 25.6 to 62.2 mV/fC
     - 59.8 to 62.6 mV/fC (61.7 to 64.9 mV/fC over the 1000 schematic samples)
   * - extracted spread over the deck's figure
     - 1.065
     - 1.141
     - 1.134

On the committed design the spread at the comparator input agrees with the sensitivity run within 3 %, the kit's factuo, dw and dl add under 1 % to delvto alone, the devices outside the steps add nothing (0.01 mV rms over four samples with only them mismatched), and extraction adds 4 %: the deck's figure reads 6.5 % short, within the scatter of a 40-sample sigma. On trial 34 the spread at the comparator input still agrees, 3.83 mV sampled against 3.73 mV, but the pulse gain does not hold over mismatch: over the 1000 schematic samples it ran from 19.7 mV/fC to 64.2 mV/fC (median 60.5 mV/fC), 306 samples under 58 mV/fC, 95 under 50 mV/fC and 29 under the gain row's 40 mV/fC, and the follower gain fell with it (0.39 in the worst sample against 0.77 to 0.82). A sample's offset in fC is its trip shift over its own gain, so those samples widen the spread in fC by 11 %: over the 694 samples with at least 58 mV/fC it is 0.0615 fC, the sensitivity run's figure. The 40 samples of run A's sign-off show the same at ss_hot and 3.0 V only (46.7 mV/fC to 61.6 mV/fC), where the committed design's samples stay within 2.5 % of their median at all ten points. Trial 32 keeps its gain over mismatch (no sample of 1000 under 61.6 mV/fC on its schematic), and its extracted spread still reads 13 % over the deck's figure: 4 % from the schematic's sampling and 9 % from extraction, where the committed design took 2 % and 4 %. The runs of trial 32 were made in copies of run E's clone with the same commands.

The cause is the headroom of the stage-2 pair. Stage 1's output OUT1 sets the gate of M12 and, through the long low-pass, of M13, and its DC level is the source of M8 times (R3 + R4)/R4, about 9.9, so the mismatch of M8 against its replica MR8 and of R3, R4 and RR8 moves it: over 40 of the samples it read 1.63 V to 1.86 V (1.744 V mean, 52 mV rms). The sources of M12 and M13 follow it, and their drains sit on the comparator input, about 1.0 V, so the pair's drain-to-source voltage ran from 0.35 V down to 0.13 V, and the gain fell under 50 mV/fC wherever it was under 0.19 V (operating points of signoff's samples 1 to 40, 873 and 539, rerun with `op`). The refinement moved R3, R4, RB1, RF and RD with the ENC and raised OUT1 by about 0.23 V: on the committed design OUT1 read 1.514 V mean (48 mV rms) and M12's drain-to-source voltage 0.42 V to 0.59 V over 20 of its schematic samples (clone of run C, same rerun), out of reach of that spread. A linear step of one device about the nominal point cannot see such an edge, and the sensitivity run does not step stage 1 at all, because stage 1's offset does not reach the comparator input.

The refinement now judges its offset figure times offset_extraction_factor of design/sizing.toml, 1.15, the larger of the two designs' ratios rounded up, so that its 0.08 fC target holds for both (trial 32, found with it, reads 1.134); tests/test_refine.py holds the deck's figure times the factor within three standard errors of a 400-sample sigma of the recorded extracted run of the committed design (tests/cases/refine/offset_sampled.toml), which catches a factor of 2 either way. The factor is a calibration on two designs, not a model of the edge: a design further over it reads short again. What the refinement lacks is a gate on the stage-2 pair's headroom under the spread of stage 1's level, and tests/test_refine.py holds it as a failing case, test_design_that_loses_gain_under_mismatch_is_refused on trial 34 (tests/cases/refine/main_job_trial34.toml), listed as miss:mismatch_headroom in signoff/pending; the yield bench, whose stretch row yield_3v0 asks every sample to meet every binding row at 3.0 V, would have failed trial 34 at ss_hot.

With the factor, trial 34's offset margin is (0.08 - 1.15 x 0.05996) / 0.08 = +0.138, above its ENC margin of +0.0944, so its objective is unchanged; the objectives told to the sampler change for other trials, so the main job was run again with the factor (run E, sections 4.6 and 4.9).

4.8 A secondary objective
-------------------------

The refinement grew the comparator pair from 5.5 um to 14.72 um. `doc/probes/pair_sweep.py build/refine/channel.toml --widths 5.5,7,8.5,10,12,14.72 --jobs 2 --delay` on trial 34 (a copy of the working tree that became commit e316716, cores 4 and 5) ran the refinement's decks on copies of it with only the pair's width changed, judged as the refinement judges them (offset times 1.15), and the comparator-delay bench on each schematic at ss_hot and 3.0 V:

.. list-table:: Table 7. Trial 34 against the width of the comparator pair
   :header-rows: 1

   * - Pair width (um)
     - Least binding margin (row)
     - Offset figure (fC)
     - comparator_delay on the schematic (ns)
   * - 5.5
     - -0.1456 (offset)
     - 0.0797
     - no figure: OUT does not fire
   * - 7
     - -0.0551 (offset)
     - 0.0734
     - 13.03
   * - 8.5
     - +0.0147 (offset)
     - 0.0685
     - 12.61
   * - 10
     - +0.0573 (offset)
     - 0.0656
     - 12.34
   * - 12
     - +0.0897 (ENC)
     - 0.0626
     - 12.25
   * - 14.72
     - +0.0944 (ENC)
     - 0.0600
     - 12.50

Up to about 11 um the width buys offset margin, and beyond it the ENC at ss_hot and 3.3 V still improves with the width (12 um gives 0.0047 less margin than 14.72 um), so the search kept the width its least margin favoured; why the ENC follows the comparator pair was not run down here. The comparator delay does not follow the width: it lies between 12.2 ns and 13.0 ns from 7 um to 14.72 um, four times the 3 ns row, whose three recorded attempts found it out of reach; a narrow pair stops firing at 8 mV of overdrive. The pair's area at 14.72 um is 2 x 14.72 um x 0.5 um, 15 um2 of a 42087 um2 channel. Neither the pair's area nor the delay belongs in the search: the area is too small to matter and is bought for the ENC, and the delay has no figure on the extracted channel and does not move with the variable that the search holds.

4.9 The main job's design against the committed one
---------------------------------------------------

The factor moved stage one's result too, because the equations' offset is judged by the same limit, so run E took another path from its second trial and ended at trial 32 (C1 10.095 um, CC1 36.425 um, RB1 477.71 um, R3 144.085 um, R4 18.585 um, C3 3.935 um, RF 467.26 um, RD 24.9 um, the pair 13.465 um, RA 99.605 um). Its stage 1 sits lower: over 20 of its RC-extracted samples at ss_hot and 3.0 V (the 400-sample run of table 6, rerun with `op`) OUT1 read 1.459 V mean (56 mV rms) and M12's drain-to-source voltage 0.37 V to 0.56 V, near the committed design's 0.42 V to 0.59 V, and it is the main job's design that signed off whole: every binding and gating row met after extraction, clean in drc and lvs, every fault caught and every acceptance check passed (section 4.6). sizer:main_job leaves signoff/pending.

The committed design stays in design/channel.toml. The plan adopts the main job's design only where its least margin after extraction, the offset judged against 0.08 fC, is at least the committed design's. Trial 32 reads +0.0611 on the offset's 40 samples (0.07511 fC) against the committed design's +0.08861 on its peaking time, so it is not adopted. Its 400 extracted samples read 0.06749 fC, which would put its least margin at +0.1009 on the walk, and the committed design's 0.06606 fC leaves its own least margin where it is; on that reading trial 32 would lead by 0.012, but the rule is the sign-off's own 40 samples, whose 11 % scatter spans the difference. Trial 32 also keeps 0.11 ns of the preamplifier's window at ff_cold against the committed design's 0.22 ns. Trial 34 (run A) is not adopted either: its margins tie the committed design's within the extraction's scatter, and it loses gain in mismatch samples (section 4.7).

5 Tests and checks
==================

tests/test_refine.py holds the refinement's checks. The cases are listed below.

.. list-table:: Table 4. Tests of the refinement
   :header-rows: 1

   * - Test
     - Case
   * - test_figure_just_past_a_limit_gives_a_negative_margin
     - a figure 0.01 past each limit of gain, ENC and both sides of the peaking window, and an offset of 0.0727 fC and 0.0728 fC judged at 1.1 times against 0.08 fC
   * - test_worst_margin_in_both_orders
     - two points and two rows with unequal margins, in both orders
   * - test_missing_or_doubled_figure_fails_its_candidate_only, test_garbled_figure_or_error_fails_its_candidate_only
     - a missing, doubled or garbled figure or an error line fails that candidate while the others of the log pass
   * - test_garbled_batch_log_fails
     - an error before the first candidate, a candidate that begins twice, an unknown candidate and an end without a begin
   * - test_candidate_that_cannot_converge_fails_alone
     - an RC batch (tests/cases/refine) whose middle candidate has a singular operating point
   * - test_candidates_left_by_a_crash_run_again_alone, test_candidate_that_crashes_alone_too_fails
     - a process that ends after the first candidate, and a candidate that ends its process alone too
   * - test_batch_refuses_candidates_with_other_counts
     - candidates whose finger count of M8, or whose width of M8 outside the variables, differs
   * - test_failed_candidate_is_a_worst_trial_and_never_voids_its_batch
     - a planted failure of one candidate is told as the objective -1000 and the others of its batch keep their figures
   * - test_two_workers_share_one_sqlite_study
     - two worker processes on one sqlite study, every trial evaluated once and none lost
   * - test_offset_figure_against_a_sampled_run
     - the deck's offset figure of the committed design at ss_hot and 3.0 V times offset_extraction_factor, within three standard errors of the recorded 400-sample extracted run
   * - test_missing_or_negative_offset_factor_fails
     - design/sizing.toml without offset_extraction_factor, or with it at -1.1
   * - test_design_that_loses_gain_under_mismatch_is_refused
     - trial 34 of the main job at ss_hot and 3.0 V must show a gating violation; it shows none, an expected failure listed as miss:mismatch_headroom
   * - test_short_refinement_on_the_channel
     - two candidates of the committed design at tt and 3.3 V through the real decks, the start's objective equal to the least margin of its figures
