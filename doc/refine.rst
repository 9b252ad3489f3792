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

`make JOBS=2` in a scratch copy of the working tree whose sizing, refinement and design files became commit 004ad33 (two cores, its own virtual environment) sized the channel and refined it with the default counts: 48 trials in 6 batches, 18 of them failed, 1739 s of batch time. The start (C1 at 10.975 um) missed the preamplifier's window by the extraction setting, and the search ended at trial 34 with a least binding margin of +0.0944 on the ENC (1449 e at ss_hot and 3.3 V), the offset at 0.0600 fC from the sensitivity run and the preamplifier's extracted peaking judged 0.0006 inside the window. It moved C1 to 10.535 um, C3 to 2.675 um and the comparator pair from 5.5 um to 14.72 um, and its quarter-area copy read 0.0928 fC from the sensitivity run. Its layout is clean in signoff's drc and lvs (`signoff run signoff/channel.toml -D netlist=build/refine/netlist -D layout=build/refine/layout --only drc,lvs`, 5 of 5 and 10 of 10 items), as is the sized design's. The extracted figures and the whole sign-off of this design belong to the next step and were not run here.

5 Tests and checks
==================

tests/test_refine.py holds the refinement's checks. The cases are listed below.

.. list-table:: Table 4. Tests of the refinement
   :header-rows: 1

   * - Test
     - Case
   * - test_figure_just_past_a_limit_gives_a_negative_margin
     - a figure 0.01 past each limit of gain, ENC and both sides of the peaking window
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
   * - test_short_refinement_on_the_channel
     - two candidates of the committed design at tt and 3.3 V through the real decks, the start's objective equal to the least margin of its figures
