==============================
Design review of the channel
==============================

1 Findings of the first review
==============================

The plan was read by three reviewers before any design work, and their findings R1 to R8 are kept below with the fix in the plan and the test or run that covers each one. Steps are those of the order of work in the plan (section 9 of the architecture). A finding whose cover belongs to a later step stays open in signoff/pending under doc:design_review until that step is in.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A chain gain taken as the product of step gains reads 60 mV/fC, but the preamplifier pulse peaks at well under Q/Cf because it decays with Cf1 / gm(Mf1), so the real chain gives 33 to 43 mV/fC and the offset row fails with it.
     - high
     - Every gain is the peak of the pulse response of the whole chain. Mid-band gains raised to 5.6 mV/fC, 8 and 2.5. Gain resistors are rppd.
     - Now: benches/preamp.sp and benches/response.sp read every gain as the peak of a pulse at every corner and supply, and `llampsizer predict` sets the chain's gain, computed from the preamplifier's network and the shaper's poles and zeros, beside the response bench. tests/test_predict.py holds it within 20 % (acceptance check 1, gain part).
   * - R2
     - Shaper stage 1 as two common-source stages latches when its feedback returns to the gate of M8, and a threshold on the wrong side never fires or fires at zero charge.
     - high
     - Stage 1 is non-inverting with R3 parallel C3 to the source of M8 and R4 to ground. A sign table fixes every node, and VTH_N drives the M12 side.
     - Now: tests/test_shaper.py holds every transistor of the preamplifier and shaper 100 mV beyond VDSAT and every shaper node 0.2 V from the rails at every corner and supply and at ss, -30 C and 3.0 V, and shows a 3.5 fC pulse driving the M12 side up and the M13 side down. benches/timewalk.sp runs no charge and 3.5 fC at the searched 1 fC threshold at every corner and supply, and the project's rows quiet_at_zero and fires_at_3p5 hold them (met on the schematic; doc/comparator.rst, table 4).
   * - R3
     - The threshold followers have a gain near 0.85, so a bench that ignores it reads the offset 18 % high and the time walk 1.4 ns to 3 ns low.
     - high
     - A_f is measured on the same netlist and sample, and the walk bench searches for the threshold at which the 1 fC pulse just fires. A measurement that never triggers fails the run.
     - tests/test_comparator.py at tt and 3.3 V: the offset bench against a hand calculation from its own written sweep and against a planted 2 mV input offset, its AC pulse gain against the transient gain of the response bench, and the walk bench's searched threshold against a bisection on the charge, which finds 1 fC within 0.02 fC. The runner fails a run with a measurement that never triggers (tests/test_ngspice.py), and the walk bench prints nothing when its search does not bracket the threshold.
   * - R4
     - The quarter-area comparator fault sat inside the 11 % scatter of a 40-sample sigma and escaped for a quarter to a half of seed sets.
     - high
     - The comparator pair carries about two thirds of the offset variance, so the faulty copy reads 0.136 fC. The prediction is also held against a deterministic sensitivity run.
     - The [[fault]] comparator_quarter_area shrinks M17 and M18 to a quarter of their area (the width quartered, because half of their 0.5 um length is under the kit's minimum) and must fail spec:offset_spread at 40 samples, five corners and two supplies. In the sign-off run of 2026-12-23 (comparator notes, table 4) it was caught at all ten: the faulty copy read 0.103 fC rms at ff_cold to 0.126 fC rms at ss_hot and 3.0 V, against 0.1 fC, where the design reads 0.066 fC to 0.080 fC. The pair carries about half of the offset variance in this design, not two thirds, so the fault's margin at ff_cold is small. The patch now acts on the netlist and layout generators and leaves design/channel.toml alone, so it applies to any sizes file. llampsizer/netlist.py renders the pair with each finger a quarter as wide, snapped down to the 5 nm grid and never under 0.3 um, and the layout compares the netlist with the same quartered sizes before it draws them. On the committed design, `signoff run signoff/channel.toml --only faults` (commit 004ad33 with the working tree's patch) caught it with 0.12996 fC rms at ss_hot and 3.0 V, and all ten corners and supplies read 0.10796 fC to 0.12996 fC, against 0.07218 fC for the clean copy. The offset prediction is held within 20 % of the deterministic sensitivity run at every corner and supply in tests/test_offset_budget.py.
   * - R5
     - One deck holding a whole refinement batch loses the batch to one non-converging candidate, and a transient that stops early still prints the figures of earlier events.
     - medium
     - One ngspice process for each corner and supply steps through the candidates with alterparam and reset. A run counts only with a clean exit, no error or abort in its log and every figure printed exactly once.
     - tests/test_ngspice.py feeds the runner an aborted transient, a missing figure, a figure printed twice, a garbled line and a non-zero exit, and each fails. The refinement runs one ngspice process for each corner and supply and netlist, and tests/test_refine.py plants a candidate with a singular operating point in an RC batch (tests/cases/refine): it fails alone and the others return their figures (test_candidate_that_cannot_converge_fails_alone).
   * - R6
     - A loop-gain probe can't be inserted into the flat extracted netlist.
     - medium
     - The schematic keeps the probe, and the extracted netlist gives the phase margin from the labelled preamplifier output. The preamplifier output is labelled in the layout.
     - Step 7: the loop-gain bench both ways at tt on the schematic, within 5 degrees. Now: the layout check of tests/test_layout.py holds every port of the preamplifier, its output among them, labelled.
   * - R7
     - The CI budget of about 890 sign-off runs did not fit, and a transient of a 150-finger extracted M1 took 6 s of one core.
     - high
     - A run table is in the plan, the offset bench takes its gain from an AC sweep, and M1 is drawn with few fingers. The first step measures one extracted transient.
     - Now: .ci/run prints the time of each stage, and doc/timing.rst records one transient of the extracted preamplifier and the whole sign-off run.
   * - R8
     - Peaking time and walk were budgeted at tt only, so ss_hot stretches the walk past 16 ns and ff_cold shortens the peaking under 15 ns.
     - medium
     - The refinement holds peaking time and walk at their worst corners, shaper time constants use rppd, and the comparator delay at 8 mV overdrive has its own 3 ns line.
     - Now: the peaking_time row runs at five corners and two supplies on the schematic (longest 23.4 ns at ss_hot and 3.0 V, shortest 19.1 ns at ff_cold and 3.3 V), and so does the preamplifier's own peaking row on its extracted netlist. The walk row runs at five corners and two supplies on the schematic. The comparator delay row at ss_hot and 3.0 V (benches/cmpdelay.sp) is not met: 10.1 ns against 3 ns, out of reach with the offset budget's device sizes after the attempts of doc/comparator.rst (section 4), and it stays in signoff/pending.

2 Cases of the second review
============================

A second reading of the plan and the specification gave the four cases below. S4 concerns a bench that is not built yet, so its rule is written here for the step that builds it, and it stands in signoff/pending as its own row. S1 is built into the shaper and measured by benches/shaperdc.sp, and S2 into the comparator and benches/timewalk.sp. S3 concerns the preamplifier and was run on its schematic at tt with doc/probes/loop_peaking.py (table 2).

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - No.
     - Case
     - Rule for the part
     - Where it stands
   * - S1
     - Only the coupling into stage 1 is AC. If stage 1 drives M12 directly and M13 sits on a fixed reference, the offset of M8 reaches the comparator with a DC gain near 20, which alone gives about 0.28 fC for a 100 um2 M8 and is missing from the offset budget.
     - As built, M12 takes stage 1 directly and M13 takes it through a 500 ns low-pass (RF and a MOS capacitor), so the DC level of stage 1 reaches both gates and the pulse reaches M12 alone. This needs one long resistor instead of the two that AC coupling with matched gate resistors would, and puts no capacitive divider in the signal path. The low-pass enters the chain equations as the stage-2 differentiator, and the project's row stage1_dc_gain holds the DC gain from the stage-1 input to the comparator input under 1.
     - Met on the schematic (below 1e-10), channel:spec:stage1_dc_gain until the channel is laid out.
   * - S2
     - The sense of OUT is not given. If OUT idles high and falls on a hit while the bench times a rising edge, the walk bench reads the trailing edges, near -64 ns, and a walk of 20 ns passes.
     - OUT is low at rest and rises on a hit. The walk bench checks the resting level and times the first rising edge after the injection, and the project's row out_polarity holds it. A negative walk fails, because the sign-off command refuses a figure that meets a lone maximum only by being negative.
     - Built in benches/timewalk.sp and measured by the row out_polarity at every corner and supply on the schematic (met); channel:spec:out_polarity until the channel is laid out.
   * - S3
     - On the extracted netlist the closed-loop peaking at the preamplifier output is multiplied by the feedback roll-off 1/(1 + s Cf1/gm), which hides the peaking of a loop with 45 degrees or even 30 degrees of margin.
     - The extracted method divides the output response by the same netlist's feedback roll-off before reading the peaking, and both methods are also compared on a schematic copy set near 45 degrees, within 5 degrees (the project's row loopgain_methods).
     - Step 7, bench:loopgain and channel:spec:loopgain_methods. The case holds on the preamplifier (table 2).
   * - S4
     - The yield row needs a verdict for each sample, but the offset limit is a spread over 40 samples, so a per-sample test of the offset either fails about 5 of 40 good samples or leaves the offset out.
     - Each yield sample passes on the other five binding rows. Yield counts as met only while the offset spread over the same 40 seeds at tt and 3.0 V is at most 0.1 fC, which the locked offset_spread row already runs.
     - Step 7. It stands in signoff/pending as bench:yield, a 'tool:' row, because the sign-off command refuses a pending row on a stretch row that no bench measures yet.

The run of doc/probes/loop_peaking.py below breaks the preamplifier loop at the gate of M1, with the gate capacitance replicated on IN, and lowers the margin by adding capacitance at the drain of M1. The closed-loop transimpedance at OUT shows no peak above its low-frequency value at any margin, while the response divided by the feedback roll-off rises with falling margin. Its resolution is poor near 45 degrees, so the loop-gain bench must calibrate the corrected peaking against the probe rather than read a margin from a second-order formula. The margins are this estimate's only, and the Tian probe of the loop-gain bench is still to be compared with them.

.. list-table:: Table 2. Preamplifier schematic at tt and 3.3 V, commit 74b8664
   :header-rows: 1

   * - Added capacitance at the drain of M1
     - Phase margin (deg)
     - Peak over low-frequency value, OUT
     - Peak over low-frequency value, divided by the roll-off
   * - none (1 fF)
     - 64.0
     - 1.00
     - 1.02
   * - 2 pF
     - 52.0
     - 1.00
     - 1.02
   * - 5 pF
     - 42.7
     - 1.00
     - 1.04
   * - 10 pF
     - 35.5
     - 1.00
     - 1.16

3 Findings of the review of the changed plan
============================================

The plan's sections from the commands to the later blocks were rewritten once the preamplifier, shaper and comparator had been measured on their schematics, and one reader who had no part in the rewrite gave the findings A1 to A5 (Design review of the channel plan, section 4). The table below keeps each with the fix in the plan and names the test or run that covers it, or the step of the order of work that will. A1 is covered by the timing notes and A4 in part by a test in this repository, so doc:design_review stays in signoff/pending until the steps named below are in.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - A1
     - The run table left out whole stages of CI (install, build, pytest, extraction and the other faults). It priced a yield sample below the cost of its three benches, and an offset run from a measurement with capacitance-only extraction, no wiring and cut sweeps, so CI on two cores would overrun its budget.
     - high
     - Every stage has a budget line, each line is a limit on its item, and each item is measured on the RC-extracted, wired channel and recorded when its bench is added. The yield sample uses a shorter walk search, compared once with the timewalk bench.
     - Step 5, the channel layout: doc/timing.rst gives one run of each bench on the RC-extracted, wired channel against the budget lines of the plan (section 8), the short forms against their long forms, and the stages of `.ci/run` on a clean clone under two cores. Each later bench adds its measured line there.
   * - A2
     - The S-curve needs many pulses at each charge to fix its width, and a trnoise transient that long on the extracted channel costs many times its budget line.
     - high
     - The long form runs outside CI and is recorded. The CI short form uses one charge and the pulses that its budget line buys, and its ENC window is set from the scatter of that count before its first run.
     - Step 9, the S-curve bench, records one long-form run and the cost and scatter of the short form. Until then bench:scurve stands in signoff/pending.
   * - A3
     - One ngspice process steps through a batch of candidates, so one candidate that fails its operating point leaves an error in the log and the acceptance rule of a whole run rejects the batch. alterparam cannot change instance counts, so a batch that varies them simulates sizes other than those the optimiser records.
     - high
     - Each candidate is framed by begin and end markers and accepted on its own, the unfinished candidates of a crashed process run again alone, and a batch holds only candidates with equal instance and finger counts.
     - tests/test_refine.py: a missing, doubled or garbled figure fails its candidate and never the others of its log, a singular candidate fails alone (as for R5), candidates left by a crashed process run again alone and fail if they end their process again, a failed candidate is told to the study as the worst objective while its batch keeps its figures, and a batch refuses candidates whose finger counts, or whose sizes outside the variables, differ (test_batch_refuses_candidates_with_other_counts). The refinement notes record the two refinements of the channel that ran on these batches.
   * - A4
     - The offset table of the plan summed lower than the built channel spreads, and a sizing aimed at the gain of the lowest corner would leave the offset well under one standard error of a 40-sample sigma below its limit.
     - medium
     - The built budget holds the second comparator stage and the load resistors. The sizing and the refinement hold the offset at 0.08 fC or less, two standard errors of a 40-sample sigma inside the limit, which eases nothing.
     - tests/test_offset_budget.py holds the offset budget within 20 % of the deterministic sensitivity run at five corners and two supplies. The comparator step of `llampsizer size` widens the pair until the predicted offset is 0.08 fC or less at the lowest-gain point, and tests/test_size.py (test_design_with_more_offset_is_not_returned, with test_offset_held_at_the_lowest_gain_point) shows that a design with more predicted offset is refused and that the returned one holds the target at every corner and supply. The refinement judges the offset row against 0.08 fC from its deterministic sensitivity run, and its report gives the final design's offset and that of its quarter-area copy from the same decks: 0.0621 fC and 0.1066 fC for the adopted design (refinement notes, section 4.1). The adopted design's 40-sample spread is in the channel notes (section 3), from the sign-off run of its extracted channel.
   * - A5
     - The tile's crosstalk row asked for at most 2 % with 2 pF to each neighbour. The neighbour's share is set by the preamplifier's input time constant, so this preamplifier could never meet the row, and a locked row could not be revised.
     - medium
     - The tile row is at most 5 %, derived from that share, and a faster preamplifier is named as the way to 2 %.
     - Step 13, the tile, in its own review before its limits are locked, and with a crosstalk bench on two abutted channels joined by the coupling capacitance. Until then block:tile stands in signoff/pending.

4 Findings of the review of the later blocks
============================================

Section 11 of the plan (trim DAC, injector and tile) was read by one reader who had no part in it, and the findings B1 to B3 were given (Design review of the channel plan, section 5). The table below keeps each with the fix in the plan and the step of the order of work that will cover it. None of the three blocks is built, so all three stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - The channel's items already took the 45-minute hold, and the tile's channel rows with their samples, corners and supplies on an eight-channel netlist, with a code search for each sample, would cost many times that. Rows that show the DAC and the injector cost nothing would repeat every channel run.
     - high
     - The trim DAC and the injector sit inside the channel cell, so the channel's own runs are their no-cost rows. Their rows and the tile's run at tt and the two extreme corners, and the trim code comes from two searches.
     - Steps 11 to 13, each with its measured line in doc/timing.rst and .ci/run within 45 minutes on two cores. The two CI-budget issues before them cut the channel's present items first (section 5, C2).
   * - B2
     - A disabled channel held its injection plate on the shared calibration level, which the enabled plates kick at each strobe edge, so each idle channel received many times the idle_charge limit and could fire at a 1 fC threshold. A net-charge reading over a strobe cycle reads zero and misses it.
     - high
     - A disabled plate parks on its local VSS, both levels are decoupled in each channel, the strobe's return edge is a slow ramp, and idle_charge is the peak at the comparator input over the gain at each edge while a neighbour injects 12 fC.
     - Step 12, the injector: the bench idle on the two-channel cell, reading each edge, and the fault of a disabled plate following the calibration level, caught by spec:idle_charge.
   * - B3
     - A trim full scale sized at the typical resistor value falls short of four sigma at the low-resistor corner.
     - medium
     - The full scale is sized at bcs with the follower's output resistance in series, or from an rppd-referenced unit current, and the magnitude bits are checked against the residual.
     - Step 11, the trim DAC: trim_range at the extreme corners and a test of the trim equation against a hand calculation at bcs.

5 Findings of the review of the CI budget, the main job's sign-off, the trim DAC and the injector
=================================================================================================

The plan's sections on the main job's design, the sign-off budget, the order of work, the trim DAC and the injector were rewritten after the channel had been signed off on its RC-extracted netlist, and one reader who had no part in them gave the findings C1 to C5 (Design review of the channel plan, section 6). The table below keeps each with the fix in the plan and names the test or run that covers it, or the step that will. C2 is covered in part by the offset bench's cut; the other four wait for their steps.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - Signing off the main job's design with `-D netlist=... -D layout=...` ran every fault on the committed design, because the quarter-area patch edited design/channel.toml and the layout faults patched build/layout, so no acceptance check ran on the main job's design.
     - high
     - The main job's design is signed off in a scratch clone after `make adopt-refined` with the configuration unchanged, the quarter-area patch acts on the netlist and layout generators, and the sizing gains the trim DAC and injector steps.
     - The quarter-area patch acts on the netlist and layout generators (R4). Done: `make JOBS=2`, `make adopt-refined` and the whole `signoff run signoff/channel.toml -j 2` in a scratch clone, every fault applied to the main job's design and caught (refinement notes, section 4.6). Open: the sizing's trim DAC and injector steps, which wait for those blocks.
   * - C2
     - The budget lines of the plan's run table could not be met: the spec stage gives about 0.75 s of wall time for each second of one core's work, the quarter-area copy runs its 400 offset runs on one core, and the later blocks were priced below the cost of their runs.
     - high
     - Every line is priced as runs times the measured cost of one run times 0.75 on two cores (1 for a fault), and the cuts go to the cost of a run, never to the number of runs, samples, corners or supplies.
     - doc/timing.rst, sections 1 and 3: one run of each bench on the RC-extracted channel split by analysis from ngspice's rusage, and each item of the run table on a clean clone under two cores. The offset bench runs at under half its former cost, measured side by side with the former bench, with its figures compared with its long form (timing notes, section 2) and its arithmetic tested in tests/test_offset_bench.py. The time-walk search, the other benches and the faults are cut in the next CI-budget issue, and each later bench records its cost before its rows leave signoff/pending.
   * - C3
     - A 12 fC pulse nearly steers stage 2 fully at the comparator input, so an injected charge read there is compressed, and against a reference of equal nominal charge a capacitor 5 % off reads under 1 %.
     - high
     - The injected charge is read at PA_OUT, against a current pulse of the same nominal charge in the same transient.
     - Step 12, the injector: the inject bench run once at tt with the reference charge scaled by 0.97, which must read 3.0 +- 0.3 % at 1 fC and at 12 fC.
   * - C4
     - With a mirrored unit current the full scale follows R, so three magnitude bits step too coarsely at ss_hot and leave a residual near the trimmed_spread limit before any mismatch.
     - medium
     - A sign bit and four magnitude bits, with the residual checked by the sizing at each trimmed_spread corner against 0.0216 fC.
     - Step 11, the trim DAC: a test of the trim equation against the hand figure, and the trimmed bench at ss_hot over 40 samples.
   * - C5
     - A sign bit with magnitude bits gives two zero codes whose step moves only leakage, so the monotonic figure read strictly is 0 at every point and read loosely flips between corners.
     - medium
     - The locked row counts the two zero codes as one and asks every other step to move the trip point the same way by at least half a nominal step.
     - Step 11, the trim DAC: tests of the monotonic figure (zero-code leakage of either sign gives 1, one reversed step or one step under half a nominal step gives 0) and the trim bench at ss_hot and ff_cold.

6 Findings of the review of the one-pulse rows and the comparator's return
==========================================================================

The plan's sections on the specification, the comparator, the benches, the layout, the sign-off budget, the order of work and the risks were changed after the extracted channel was found to fire two or three times for a 2 fC hit and to chatter on a slow threshold ramp, and the rows single_pulse and no_chatter were locked. One reader who had no part in the change gave the findings D1 to D5 (Design review of the channel plan, section 7). The table below keeps each with the fix in the plan and names the test or run that covers it and what is done. D1, D2, D3 and D4 are closed by the comparator's own return and the runs named below; D5 stays open until the injector is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - Hysteresis alone cannot pass no_chatter: the chatter spans 22 mV at the pins, so a hysteresis that covers it releases OUT beyond the ramp, and a fold in the comparator's transfer puts the offset bench's sweeps back on gmin stepping.
     - high
     - Hysteresis only on top of the separate return, sized from the kick that remains, with its release at most 10 mV at the pins from the firing point at every point; the offset bench still runs without gmin stepping.
     - Done: benches/timewalk.sp prints the ramp's firing and first-fall thresholds at all ten points (comparator notes, table 5), and a written waveform that rises and never falls reads 0 (tests/test_timewalk_count.py). With the sources of MIN and M27 on an ideal pin the ramp fires and releases within 2.1 mV of the trip point at every point, an offset that scales with the ramp's slope, so those runs ask for no hysteresis (comparator notes, section 6.4). Closed without a hysteresis: on the fixed channel (`signoff run signoff/channel.toml --only drc,lvs,pex,spec -j 2` in a clone of commit 9f96b59, 2026-12-25) the ramp fires 1.47 mV to 2.07 mV under the trip point and releases 1.65 mV to 2.01 mV over it at all ten points, 3.1 mV to 4.1 mV apart, within the 10 mV of the fix (comparator notes, section 6.6). With no hysteresis built, the nodeset test and the offset bench's timing had nothing new to run against.
   * - D2
     - A tapped VSSD is shorted to VSS through the substrate, so LVS fails or extraction merges it; an untapped one with the bodies on VSS still returns part of the edge current through the substrate, and the pitch holds no second Metal1 rail.
     - high
     - VSSD is an untapped net on Metal3 or above for the sources of the output inverter's NMOS and stage C, with every body and ptap on VSS.
     - Done: the ramp run whole at every point on the extracted netlist with only those sources moved to an ideal pin, two edges at all ten points, and with MIN alone moved two edges too, where M27 alone leaves 24 to 38 (comparator notes, section 6.4). Closed: VSSD drawn untapped on Metal3 for the sources of MIN and M27 with their bodies on VSS; in the same run lvs passed all ten items with VSSD a port of the comparator, the channel and channel_pair, drc the five cells, and channel_pitch read 79.165 um, unchanged (comparator notes, section 6.6).
   * - D3
     - single_pulse can pass the channel that chatters, because its four fixed charges can miss the narrow window where the double firing occurs.
     - medium
     - no_chatter is the guard of the mechanism and single_pulse a sample of four charges; the bench prints each hit's rise count and highest level after its fall.
     - Done on the channel as found: the bench prints both for every hit, and single_pulse is met at all ten points on the extracted channel that chatters (comparator notes, table 5); the scan from 1.2 fC to 4 fC in 0.01 fC steps at the bench's own threshold at tt and ff_cold at 3.3 V finds two or three rises at 2.04 fC to 2.18 fC and 2.28 fC to 2.48 fC (table 7). Closed on the fixed design: the same scan on the fixed channel and on a copy with tests/faults/comparator_shared_return.patch applied (clones of commit 9f96b59, 2026-12-25) gives one rise at every one of the 281 charges at both points on the fixed channel, and two or three rises at 2.03 fC to 2.16 fC (tt) and 2.26 fC to 2.46 fC (ff_cold) on the undone copy, whose single_pulse read 1 at all ten points while no_chatter read 0 (comparator notes, section 6.7, table 11).
   * - D4
     - The one-pulse figures cost more than priced, and a chattering copy's ramp has no bound on its length, so the fault's time is open.
     - medium
     - The figures live in the timewalk bench and share its search and its 1.2 fC and 10 fC transients; the ramp stops at OUT's third edge; the line is 150 s.
     - Done on the channel as found: the ramp at 2 ns against 0.25 ns at every corner and supply, the same figure and the first three edges within 0.5 ns, and two edges at both step limits on the ideal-pin copy (comparator notes, section 6.2); the bench's cost on the extracted netlist (timing notes, section 1.5). Closed: on the same two copies the ramp at 0.25 ns run whole counts two edges at all ten points on the fixed channel and 20 to 50 on the undone copy, and the bench at 2 ns reads the same no_chatter at every point, with its first rise and first fall within 0.05 mV of the long form's (comparator notes, section 6.7, table 10). The fault comparator_shared_return builds with `make netlist layout` in 6 s and its no_chatter run took 386 s on two cores beside the quarter-area copy in the whole sign-off of the main job's design (timing notes, section 1.5).
   * - D5
     - A disabled injector that parks its capacitor on VSSD couples every OUT edge into IN.
     - medium
     - The idle capacitor parks on the analog VSS at the preamplifier; only the injector's switch drivers return on VSSD.
     - Open until the injector is drawn: no_chatter and idle_quiet run with the injector in the channel.
