==========
Comparator
==========

1 Circuit
=========

The comparator follows section II.C of "Fast CMOS Transimpedance Amplifier and Comparator circuit for readout of silicon strip detectors at LHC experiments", ported to sg13_hv devices and drawn again. Its inputs INP and INN are the drains of M12 (CMP_P) and M13 (CMP_N), which sit between 1.09 V (ss_hot, 3.0 V) and 1.51 V (ff_cold, 3.3 V), so the input pair is PMOS, as section 4.4 of the plan asks. OUT rests low and rises while the M12 side is above the M13 side. The netlist is netlist/comparator.spice, generated from templates/comparator.spice.j2 and design/channel.toml.

.. list-table:: Table 1. Stages
   :header-rows: 1
   :widths: 18 52 30

   * - Stage
     - Devices
     - Current
   * - A
     - PMOS pair M17 and M18, 8.97 um / 0.5 um (4.485 um2 each), in one well on their tail node SA; rppd loads RA1 and RA2 (65 kOhm) that return to the diode MK, which lifts A1 and A2 to about 1.15 V for stage B; PMOS swing limiter ML1 and ML2 across the loads
     - 20 uA (MT17)
   * - B
     - PMOS pair M23 and M24, 6 um / 1 um, into the NMOS mirror M25 and M26, with RB (60 kOhm, 116 um of rppd 0.5 um wide) across the mirror so that B1 swings about the diode voltage and never rests at a rail
     - 20 uA (MT23)
   * - C
     - NMOS common source M27 with a current-source pull-up MT27, which limits the current switched; source on VSSD
     - 10 uA
   * - output
     - inverter MIP and MIN on VDDD, MIP in its own well on VDDD, MIN's source on VSSD
     - none at rest
   * - bias
     - IREF_CMP (5 uA) into MC0, MC1 and the PMOS diode MCP
     - 10 uA

The comparator draws 60 uA with its reference, the plan's budget line. `doc/probes/comparator_gain.py` sweeps the threshold of the whole channel and reads the stage gains round the trip point: stage A gains 5.2 at tt and 3.3 V (4.9 at ss_hot and 3.0 V), B1 moves 8.6 times the input and B2 853 times (756 at ss_hot), and the limiter holds stage A within plus or minus 0.98 V (0.87 V at ss_hot) for half a volt at the input. Stage A thus gains 14 dB, not the plan's 28 dB, and the second section about 44 dB before the inverter, not 70 dB: the higher gains cost either the offset or the speed below, and the total still switches OUT within a few tens of microvolts at DC. These gains were read on the design before the refinement changed M17, M18, RA1 and RA2 (refinement notes, section 4).

The limiter's PMOS devices sit in the pair's well on SA, so their threshold carries body effect and they conduct only once the loads are near 1 V apart. With all of the tail current in one 65 kOhm load the swing would reach 1.3 V, so the limiter bounds the last quarter of it. It does not act at the thresholds of the specification.

2 Layout
========

The cell (llampsizer/layout/comparator.py) is 58.5 um wide and 38.7 um high. The NMOS row and the resistors sit on the substrate with ptap taps, the SA well (ML1, M17, M18, ML2) and the VDD well each have an ntap ring on their own body net, and the VDDD well holds MIP. Matched pairs (M17 and M18 between ML1 and ML2, M23 and M24, M25 and M26, RA1 and RA2) sit side by side with equal neighbours. The sources of M27 and MIN leave the NMOS row on stubs of their own to VSSD, which no tap touches, while their bodies sit on the ptap rail of VSS like every other NMOS (section 6.6). Every port is labelled in the top cell. `signoff run` passes its drc, lvs (21 devices, 7 ports) and pex (161 fF of wiring). That run was on the layout before the refinement changed M17, M18, RA1 and RA2 (refinement notes, section 4).

3 Offset
========

The offset at the comparator input is the spread of the trip point over mismatch samples, from benches/offset.sp. `doc/probes/offset_groups.py` runs that bench with the mismatch of only one group of devices switched on at a time (the kit's instance parameter mm_ok=0 switches it off on every other device) and prints each group's share. The groups add in quadrature to the whole within the scatter of 20 samples.

.. list-table:: Table 2. Offset at the comparator input by groups of devices, tt, 3.3 V, in mV rms. Sampled: `doc/probes/offset_groups.py --samples 20` (seeds 1 to 20), run on 2026-12-23 on the design of commit 7466bc5. Budget and sensitivity run: `llampsizer.predict.predicted_offset` and `llampsizer.sensitivity.run`, same day and design.
   :header-rows: 1

   * - Group
     - Sampled
     - Budget
     - Sensitivity run
   * - comparator pair M17, M18
     - 3.14
     - 3.18
     - 3.17
   * - stage-A loads RA1, RA2 (the probe adds MK, ML1, ML2)
     - 0.53
     - 0.43
     - 0.40
   * - stage B, M23 to M26 and RB (the budget leaves RB out)
     - 1.68
     - 1.65
     - 1.67
   * - stage C M27, MT27 (the probe adds the tails, the bias and the inverter)
     - 0.63
     - 0.58
     - 0.61
   * - stage-2 pair M12, M13
     - 1.37
     - 1.48
     - 1.50
   * - stage-2 tails MT12, MT13
     - 0.00
     - not in the budget
     - 0.00
   * - R11, R12, RD1, RD2
     - 2.67
     - 2.21
     - 2.11
   * - threshold followers MFN, MFP
     - 0.61
     - 0.66
     - 0.62
   * - every device
     - 4.61
     - 4.57
     - 4.52

The sample sigma of 20 samples scatters by about 16 %, which covers the differences in the sampled column. In the budget, R11 and R12 give 0.69 mV and RD1 and RD2 2.10 mV: with the tails on the node between the halves of the degeneration, each half carries its side's current, and a mismatch of the halves unbalances stage 2 directly. A wider RD would lower that share; it was not done, because the row is met.

The offset budget of the plan's section 4.5 is in llampsizer.equations: each device's threshold or resistance sigma, read from the kit's mismatch libraries, times its gain to the comparator input from the tables, added in quadrature and divided by the predicted chain gain. The sensitivity run (llampsizer.sensitivity) moves each MOS of the comparator and of shaper stage 2 by one threshold sigma (a gate source) and each rppd by one sigma of its length, one at a time in one deck with the offset bench's own sweep, and adds the shifts in quadrature. `llampsizer predict --offset-samples 40 --jobs 2` sets both beside the sampled spread of the offset bench (seeds 1 to 40, the seeds of the sign-off run, whose figures it repeats to the fourth digit). tests/test_offset_budget.py holds the budget within 20 % of the sensitivity run at every corner and supply.

.. list-table:: Table 2a. Offset spread, budget against sensitivity run and samples, from `llampsizer predict --offset-samples 40 --jobs 2` on 2026-12-23 (design of commit 7466bc5)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Budget (mV)
     - Sensitivity run (mV)
     - Budget (fC)
     - Sensitivity run (fC)
     - Ratio
     - 40 samples (fC)
   * - tt
     - 3.0
     - 4.59
     - 4.57
     - 0.0681
     - 0.0714
     - 0.954
     - 0.0731
   * - tt
     - 3.3
     - 4.57
     - 4.52
     - 0.0678
     - 0.0701
     - 0.967
     - 0.0727
   * - ss_hot
     - 3.0
     - 4.71
     - 4.65
     - 0.0761
     - 0.0786
     - 0.967
     - 0.0801
   * - ss_hot
     - 3.3
     - 4.69
     - 4.65
     - 0.0755
     - 0.0775
     - 0.975
     - 0.0787
   * - ff_cold
     - 3.0
     - 4.46
     - 4.43
     - 0.0591
     - 0.0632
     - 0.935
     - 0.0664
   * - ff_cold
     - 3.3
     - 4.46
     - 4.44
     - 0.0590
     - 0.0629
     - 0.937
     - 0.0662
   * - sf
     - 3.0
     - 4.57
     - 4.52
     - 0.0680
     - 0.0710
     - 0.958
     - 0.0738
   * - sf
     - 3.3
     - 4.55
     - 4.48
     - 0.0676
     - 0.0698
     - 0.969
     - 0.0734
   * - fs
     - 3.0
     - 4.61
     - 4.58
     - 0.0682
     - 0.0711
     - 0.960
     - 0.0724
   * - fs
     - 3.3
     - 4.60
     - 4.55
     - 0.0680
     - 0.0701
     - 0.969
     - 0.0722

Table 2a was made before the budget took the width growth of an rppd from the kit's model file (0.012 um, where a value typed into llampsizer.kit had 0.006 um); with it, the budget in fC moves by at most 0.3 % at every corner and supply, and the sensitivity run and samples, which are ngspice runs, do not change. The budget reads 2.5 % to 6.5 % under the sensitivity run, most of it from the predicted gain, which is 3.5 % to 7.5 % over the AC gain; at the comparator input the two agree within 2 %. The samples read 1.8 % to 5.2 % over the sensitivity run, within the 11 % scatter of a 40-sample sigma.

The first comparator of this work, with the smallest stage B and stage C devices, had 9.5 mV rms from those stages alone (section 4, attempt 5), because stage A's gain near 2 divided them too little. The stage-B devices were made larger and stage A's gain raised with resistive loads. The tails of the shaper's stage 2 sat on the sources of M12 and M13 and gave 1.3 mV rms; they now share one node between the two halves of the degeneration (shaper notes), and their share falls to the scatter of the probe.

4 Delay, and the attempts at the 3 ns line
==========================================

The first design review gives the comparator 3 ns of the walk budget at 8 mV of peak overdrive at ss_hot and 3.0 V (R8). benches/cmpdelay.sp sets the threshold so that a 1 fC pulse peaks 8 mV above the comparator's static trip level and times from the input crossing that level to OUT at half VDDD. The row comparator_delay holds it at 3 ns or less and is not met. The bench reads the 1 fC peak with the threshold 100 mV over the trip point, where the comparator stays quiet, and prints no figure if OUT rises in that run. Up to commit e9be563 it read the peak 50 mV over the trip point, where a 1 fC pulse fires the comparator. Its kickback then raised the peak by 1.05 mV (1.5 %) at fs and 3.0 V on the extracted channel (scratch runs of 2026-12-24 with gmin-stepped operating points at 50 mV, 90 mV and 120 mV, which read 71.66 mV, 70.61 mV and 70.50 mV), so the planted overdrive was about 9 mV and not 8. The attempts of table 3 were run with that former bench and were not run again.

The overdrive of such a pulse grows slowly: the shaper's pulse crosses a level 8 mV under its peak about 12 ns before the peak, so the overdrive is about 1.3 mV/ns at first and 3.5 mV after 3 ns. A comparator that answers within 3 ns must amplify about 2 mV to a logic swing in one or two nanoseconds. The HV devices are slow at the currents of the budget: the tables give a transit frequency of 0.53 GHz for an sg13_hv_pmos of 0.5 um at gm/ID 12 at ss_hot, and 0.13 GHz at 1 um. The pair's area is fixed by the offset budget, and each later stage must be large enough that its mismatch, divided by the gain ahead of it, stays small, which adds gate capacitance to the nodes that set the speed.

.. list-table:: Table 3. Attempts, at tt and ss_hot at 3.0 V on the schematic
   :header-rows: 1
   :widths: 6 44 25 25

   * - No.
     - Comparator
     - Delay of a 1.2 fC pulse at a 70 mV threshold (tt / ss_hot)
     - cmp_delay_ns at 8 mV (tt / ss_hot), and offset
   * - 1
     - pair 4 um / 1 um on 60 kOhm rppd loads to ground, stage B at 10 uA
     - 9.9 ns / 12.5 ns
     - not measured; a 1 fC pulse 7.4 mV over the threshold did not fire
   * - 2
     - pair 8 um / 0.5 um, stage B at 20 uA with devices of 0.4 um to 0.5 um
     - 4.8 ns / 5.7 ns
     - not measured
   * - 3
     - stage A on NMOS diode loads with current sinks
     - 4.4 ns / 5.2 ns
     - not measured
   * - 4
     - RB across the stage-B mirror
     - 4.1 ns / 4.7 ns
     - not measured
   * - 5
     - larger stage-A loads, pair and limiter in the SA well (commit f4a62da)
     - 3.9 ns / 4.5 ns
     - 5.6 ns / 6.1 ns; 11 mV rms at the comparator input, 0.17 fC, over the offset row
   * - 6
     - attempt 5 with every comparator current doubled (0.2 mW more)
     - not measured
     - 5.0 ns / 5.5 ns; offset as attempt 5
   * - 7
     - as committed: stage A on rppd loads to MK, stage-B and stage-C devices sized for the offset budget
     - 6.4 ns / 8.0 ns
     - see table 4

The third column comes from a scratch deck that is not kept: a 1.2 fC pulse into the channel with 70 mV at the pins, timed from the comparator input crossing zero to OUT at 1.5 V. The fourth comes from benches/cmpdelay.sp. The sizes of attempts 1 to 4 and 6 were scratch edits of design/channel.toml that are not kept; attempts 5 and 7 are committed. Doubling the current bought 0.5 ns, and the devices that keep the offset under the row cost about 4 ns. The row stays in signoff/pending as out of reach with its figure, and the walk row, which the delay serves, holds with 4 ns or more to spare (table 4).

5 Benches
=========

benches/long/offset.sp, the long form of the offset bench, runs one mismatch sample: a .dc sweep of the threshold VTH_P minus VTH_N at zero charge, from -40 mV to 40 mV in 0.2 mV steps, gives the trip point at the pins and the follower gain A_f; an AC sweep from IN to the comparator input, 0.25 MHz to 500 MHz in 0.25 MHz steps, gives the transfer function. Its post script (`python -m llampsizer.offset`) takes the inverse Fourier transform of that function times the spectrum of the bench's 1 ns charge pulse, reads the pulse peak as the gain of the same sample, and prints offset_fc = -A_f trip / gain, the charge at which the channel fires with zero threshold at its pins. The short form that signoff runs, benches/offset.sp, sweeps from 60 mV down to -60 mV in 4 mV steps, takes A_f between 40 mV and -40 mV, then sweeps the one 4 mV step that holds the trip point on the same 0.2 mV grid, and sweeps the AC at ten points a decade. Its control block resamples that sweep onto the long form's linear grid by not-a-knot splines of log magnitude and phase and does the post script's arithmetic, with the peak searched in the first 100 ns; tests/test_offset_bench.py holds the two equal to the sixth digit on written sweeps and on one sweep of the extracted channel. Both sweeps start from the quiet side of the comparator and every operating point starts from netlist/channel.nodeset, the schematic channel at rest in the response bench, so Newton converges in a few steps where dynamic gmin stepping took some 350 (timing notes, section 1). The bench sets the threshold from one floating source between the pins (timing notes, section 1). The runner accepts a singular matrix at the first guess of an operating point only when a stepping method then completes it; 8 of the 400 samples of `llampsizer predict --offset-samples 40` met one on the gate of M13 before the nodeset was added. The kit's rppd model prints limit warnings on ngspice's standard output while those first iterations run, and ngspice's own warnings on standard error can land in the middle of them, so the log reader puts such a warning back together and keeps the lines written into it.

benches/long/timewalk.sp searches, by bisection over 11 halvings, the highest threshold at the pins at which a 1 fC pulse still fires, then times OUT for 1.2 fC and 10 fC at that threshold from the start of the charge. It prints walk_ns, and rising_on_hit, quiet_at_zero and fires_at_3p5 at the same threshold. A search whose ends do not bracket the threshold, a pulse whose edge is not found, or a negative walk prints no figure, and the run fails. The short form that signoff runs, benches/timewalk.sp, brackets the threshold from the static trip point, the 1 fC peak at the comparator input and the overdrive that the extracted comparator needs to fire, 11.0 mV to 12.75 mV at every corner and supply in the CI run of commit 8941794 (timing notes, section 3). It halves a bracket of 6 mV to 22 mV of overdrive 6 times, to 0.3 mV at the pins, and runs neither end on its own. Should those halvings see only one outcome, the far end moves out to the long form's bracket and 8 more halvings follow. A search that has not seen a pulse both fire and stay quiet prints no figure. A transient stops once OUT has fired (a `stop when` breakpoint, whose pause the project's log reader accepts only right after the breakpoint's own line), the step limit is 1 ns, and every operating point starts from the nodeset, which the bench first moves to its own operating point (timing notes, section 1). tests/test_timewalk_search.py runs the bench's control block on a stand-in channel whose threshold is known exactly, with the overdrive planted inside the first bracket, just past each of its ends, and inside and just past each end of the widened bracket; the last two must fail. At the threshold found, the bench runs the hits and the threshold ramp of section 6, whose 1.2 fC and 10 fC hits give the walk.

tests/test_comparator.py compares, at tt and 3.3 V: the bench's trip point, follower gain and offset with a hand calculation from the bench's own written sweep; a planted 2 mV source in series with INP, which must move the offset by -2 mV over the gain; the AC pulse gain with the transient gain of benches/response.sp, within 2 %; and the walk bench's threshold with a bisection on the charge at that threshold, which must find 1 fC within 0.02 fC (a bench that applied the 1 fC amplitude at the pins would find about 0.83 fC).

.. list-table:: Table 4. Offset spread and time walk of the sign-off run, on the schematic: `make test` (pytest, then `signoff run signoff/channel.toml`) under `taskset -c 0,1` on 2026-12-23, on the design of commit 7466bc5
   :header-rows: 1

   * - Corner
     - Supply (V)
     - offset_spread (fC rms, 40 samples; at most 0.1)
     - time_walk (ns; at most 16)
   * - tt
     - 3.0
     - 0.0731
     - 10.43
   * - tt
     - 3.3
     - 0.0727
     - 10.36
   * - ss_hot
     - 3.0
     - 0.0801
     - 11.58
   * - ss_hot
     - 3.3
     - 0.0787
     - 11.44
   * - ff_cold
     - 3.0
     - 0.0664
     - 9.11
   * - ff_cold
     - 3.3
     - 0.0662
     - 9.02
   * - sf
     - 3.0
     - 0.0738
     - 10.43
   * - sf
     - 3.3
     - 0.0734
     - 10.36
   * - fs
     - 3.0
     - 0.0724
     - 10.43
   * - fs
     - 3.3
     - 0.0722
     - 10.36

The same run measured OUT resting low and rising on a hit (out_polarity), no firing without charge (quiet_at_zero) and a firing at 3.5 fC (fires_at_3p5) at the searched 1 fC threshold at all ten corners and supplies, and cmp_delay_ns of 10.06 ns at ss_hot and 3.0 V (comparator_delay, at most 3, not met; section 4). The quarter-area fault was caught at all ten: the rebuilt copy read 0.103 fC rms (the least of the ten; the report names only the worst) to 0.126 fC rms (ss_hot, 3.0 V). The worst offset spread is at ss_hot and 3.0 V, where the gain is lowest (59.5 mV/fC), and the worst walk at ss_hot and 3.0 V, 4.4 ns under the row.


6 One pulse per hit
===================

After RC extraction the channel can fire more than once for one hit, and no row looked past the first crossing until single_pulse and no_chatter were locked (plan, section 2). On the extracted channel of commit ae601d3, at the response bench's 70 mV threshold, a 2.0 fC hit fired OUT two or three times at every corner at 3.3 V, and the threshold ramp of the plan changed OUT's state 28 times at tt and 3.3 V instead of twice (plan, section 4.4). The runs below measure the same fault with the time-walk bench's own figures and locate the path by which OUT's edges come back into the comparator's input.

6.1 The bench's one-pulse figures
---------------------------------

benches/timewalk.sp runs four hits of 1.2, 2, 3.5 and 10 fC at its own 1 fC threshold, each for 400 ns after the charge, and counts the rises of OUT at half VDDD on the points of each transient. single_pulse is 1 when every hit rises once and no peak of OUT reaches a tenth of VDDD from the point where it is first back under a tenth to the end of the window. The walk is read from the first rises of the 1.2 fC and 10 fC hits, and on one extraction it equals the former bench's to 0.0001 ns at all ten points (the former and present decks run on the cells of the run of table 5). The ramp moves the threshold at 30 mV/us from 30 mV over the static trip point at the pins to 30 mV under it and back, without charge, and stops at OUT's third edge. no_chatter is 1 when OUT rests low and the ramp sees exactly two edges. tests/test_timewalk_count.py runs the bench's counting lines on written waveforms (one rise, two rises, a glitch of 0.34 V and of 0.32 V, unequal glitches in both orders, no rise, a rise that never falls, a fall that stalls at 0.5 V, a slow fall, OUT high at rest, and a missing, garbled or absent file), and tests/test_timewalk_search.py runs the whole bench on a stand-in channel, once with a kick from OUT's edges that makes it chatter.

The table below gives the bench's figures from `signoff sim signoff/channel.toml timewalk -j 2` at commit 6341c70 on 2026-12-24 (extraction B). The trip point and the edges of the ramp are at the pins, the edges counted from the trip point.

.. list-table:: Table 5. One-pulse figures of the time-walk bench on the extracted channel, extraction B
   :header-rows: 1

   * - Point
     - Threshold (mV)
     - Rises at 1.2, 2, 3.5, 10 fC
     - Highest peak after the fall (mV)
     - single_pulse
     - Ramp: first rise, first fall (mV from the trip point)
     - Ramp edges, no_chatter
   * - tt, 3.0 V
     - 71.85
     - 1, 1, 1, 1
     - 5.0
     - 1
     - -0.44, -0.97
     - 3, 0
   * - tt, 3.3 V
     - 72.20
     - 1, 1, 1, 1
     - 79.0 (2 fC)
     - 1
     - -0.22, -0.73
     - 3, 0
   * - ss_hot, 3.0 V
     - 63.20
     - 1, 1, 1, 1
     - 5.0
     - 1
     - -0.91, -1.46
     - 3, 0
   * - ss_hot, 3.3 V
     - 67.03
     - 1, 1, 1, 1
     - 10.1 (2 fC)
     - 1
     - -0.54, -1.12
     - 3, 0
   * - ff_cold, 3.0 V
     - 79.40
     - 1, 1, 1, 1
     - 4.8
     - 1
     - -0.02, -0.51
     - 3, 0
   * - ff_cold, 3.3 V
     - 79.97
     - 1, 1, 1, 1
     - 5.0
     - 1
     - +0.18, -0.28
     - 3, 0
   * - sf, 3.0 V
     - 71.88
     - 1, 1, 1, 1
     - 4.9
     - 1
     - -0.44, -0.96
     - 3, 0
   * - sf, 3.3 V
     - 72.26
     - 1, 1, 1, 1
     - 115.7 (2 fC)
     - 1
     - -0.27, -0.78
     - 3, 0
   * - fs, 3.0 V
     - 71.80
     - 1, 1, 1, 1
     - 5.0
     - 1
     - -0.43, -0.96
     - 3, 0
   * - fs, 3.3 V
     - 72.12
     - 1, 1, 1, 1
     - 52.9 (2 fC)
     - 1
     - -0.14, -0.66
     - 3, 0

single_pulse is met at all ten points and no_chatter at none. At every point OUT falls again within 0.6 mV of the firing point while the threshold is still going down, which is the chatter. The 2 fC hit leaves peaks of 10 mV to 116 mV at four of the five corners at 3.3 V but stays under a tenth of VDDD, so the four charges miss the windows where the channel fires twice (section 6.3), as design review D3 foresaw. no_chatter stays in signoff/pending; single_pulse is met and cannot stand there, because signoff fails a pending row under which nothing fails.

On the schematic (`signoff sim signoff/channel.toml timewalk --schematic -j 3`, same day) every hit rises once with peaks under 0.6 mV after its fall, and the ramp gives two edges at every point, firing 0.88 mV to 1.23 mV under the trip point and releasing 0.87 mV to 1.05 mV over it. Those offsets are the comparator's lag on a ramp of 30 mV/us, not a hysteresis (section 6.4).

6.2 The ramp run whole, and its step limit
------------------------------------------

`python doc/probes/one_pulse.py ramp FOLDERS --step S` copies each timewalk run folder's deck to the end of its restart and runs the bench's ramp whole, counting every edge of OUT. It ran on the folders of `signoff sim signoff/channel.toml timewalk -j 8` of the working tree before commit 6341c70 (extraction A, the same layout as extraction B), at step limits of 0.25 ns (the long form), 1 ns, 2 ns and 5 ns.

.. list-table:: Table 6. The ramp run whole on the extracted channel, extraction A: edges at two step limits, and the last edge
   :header-rows: 1

   * - Point
     - Edges, 0.25 ns
     - Edges, 2 ns
     - First three edges, 2 ns against 0.25 ns
     - Last edge at 2 ns (ns into the ramp, mV from the trip point)
   * - tt, 3.0 V
     - 42
     - 40
     - within 0.4 ns and 0.02 mV
     - fall at 3926 ns, +27.8
   * - tt, 3.3 V
     - 42
     - 46
     - within 0.3 ns and 0.01 mV
     - fall at 3968 ns, +29.0
   * - ss_hot, 3.0 V
     - 26
     - 24
     - within 0.5 ns and 0.02 mV
     - fall at 3582 ns, +17.5
   * - ss_hot, 3.3 V
     - 34
     - 36
     - within 0.4 ns and 0.01 mV
     - fall at 3766 ns, +23.0
   * - ff_cold, 3.0 V
     - 49
     - 49
     - within 0.2 ns and 0.01 mV
     - rise at 3997 ns, +29.9, OUT left high
   * - ff_cold, 3.3 V
     - 50
     - 54
     - within 0.3 ns and 0.01 mV
     - fall at 3996 ns, +29.9
   * - sf, 3.0 V
     - 42
     - 38
     - within 0.4 ns and 0.01 mV
     - fall at 3835 ns, +25.1
   * - sf, 3.3 V
     - 43
     - 46
     - within 0.5 ns and 0.02 mV
     - fall at 3985 ns, +29.6
   * - fs, 3.0 V
     - 44
     - 40
     - within 0.4 ns and 0.01 mV
     - fall at 3876 ns, +26.3
   * - fs, 3.3 V
     - 42
     - 45
     - within 0.1 ns and 0.01 mV
     - rise at 3990 ns, +29.7, OUT left high

OUT fires within 0.9 mV of the trip point on the way down, falls and fires again two or three times, and stays high through the foot of the ramp. On the way back it chatters from about the trip point to 17.5 mV to 29.9 mV over it, and at two points it is still high when the ramp ends 30 mV over the trip point (ff_cold at 3.0 V and fs at 3.3 V at 2 ns, ff_cold at 3.0 V and sf at 3.3 V at 0.25 ns). At 3 mV/us over 6 mV either side of the trip point (tt, 3.3 V, extraction B) OUT changed state 157 times and was still chattering 6 mV over the trip point when that ramp ended.

The whole count of a chattering channel differs from the 0.25 ns count by up to 4 edges at 2 ns, 4 at 1 ns and 7 at 5 ns, because each retrigger hangs on the exact timing of the one before. The bench's figure is the same at every step limit, since every form sees a third edge, and its first three edges at 2 ns lie within 0.5 ns and 0.02 mV of the 0.25 ns run at every point. The bench therefore runs the ramp at 2 ns. On the copy of section 6.4 whose switching sources sit on an ideal pin, both step limits count exactly two edges at all ten points, with the edges within 1.8 ns and 0.06 mV of each other. The comparison on the fixed design and on the copy with the fix undone is in section 6.7 (design review D4).

6.3 Charge scan at the bench's own threshold
--------------------------------------------

`python doc/probes/one_pulse.py hits FOLDERS --threshold T --charges 1.2:4.0:0.01` ran 281 hits from 1.2 fC to 4 fC in 0.01 fC steps, each counted by the bench's own lines, at tt and at ff_cold at 3.3 V on extraction A, at the thresholds that the bench found there (72.205 mV and 79.975 mV).

.. list-table:: Table 7. Charge scan at the bench's 1 fC threshold, extraction A
   :header-rows: 1

   * - Point
     - Two or three rises
     - One rise, highest peak after the fall of a tenth of VDDD or more
     - Highest peak after the fall elsewhere
   * - tt, 3.3 V
     - 2.04 fC to 2.18 fC (three rises at 2.09 fC to 2.12 fC)
     - none
     - 131 mV at 2.03 fC and 130 mV at 2.19 fC, under 6 mV below 1.99 fC and above 2.20 fC
   * - ff_cold, 3.3 V
     - 2.28 fC to 2.48 fC (three rises at 2.35 fC to 2.41 fC)
     - 2.27 fC, 852 mV
     - 139 mV at 2.26 fC, under 6 mV below 2.22 fC and above 2.50 fC

The channel fires more than once for one hit only in a window of 0.15 fC to 0.21 fC just above 2 fC, a little higher at ff_cold, so a fixed set of four charges is a sample of that behaviour and no_chatter is its guard. That a channel quiet on the ramp is quiet on every tail is shown on the fixed design in section 6.7.

6.4 Where the edges come back
-----------------------------

`python doc/probes/one_pulse.py bounce FOLDER --threshold T --charges Q` runs one hit twice, on the extracted channel as drawn and with the sources of the output inverter's NMOS (MIN) and of stage C (M27) moved to an ideal ground, their bodies left on VSS. It reads the VSS piece at the source of the first device of each group and the differential comparator input. The table gives the runs on extraction B at hits that fire twice (tt and ff_cold at 3.3 V) and at the slow corner.

.. list-table:: Table 8. VSS pieces and comparator input in the 30 ns after OUT's first rise, extraction B
   :header-rows: 1

   * - Run
     - OUT as drawn, and with the ideal pin
     - Rise of the VSS pieces: MIN, M27, comparator reference; shaper reference, stage-2 tail, stage-1 sink, R4 at the source of M8; M1
     - Comparator input, drawn less ideal pin
   * - tt, 3.3 V, 2.1 fC at 72.202 mV
     - rises at 31.2, 69.3 and 106.5 ns; one rise at 31.1 ns
     - 4.3, 3.9, 3.7 mV; 2.4, 2.4, 2.4, 2.4 mV; 0.10 mV
     - -26.3 mV, 16 ns after the rise
   * - ff_cold, 3.3 V, 2.35 fC at 79.971 mV
     - rises at 28.3, 63.0 and 93.4 ns; one rise at 28.3 ns
     - 6.8, 5.7, 5.6 mV; 3.7, 3.7, 3.7, 3.6 mV; 0.15 mV
     - -32.0 mV, 15 ns after the rise
   * - ss_hot, 3.0 V, 2.0 fC at 63.199 mV
     - one rise at 33.6 ns, falls at 86.4 ns; one rise, falls at 87.4 ns
     - 2.6, 2.4, 2.2 mV; 1.5, 1.5, 1.5, 1.4 mV; 0.06 mV
     - -19.4 mV, 18 ns after the rise

While OUT is high, VDDD delivers 16.4 uA on average and up to 108 uA (tt, 3.3 V, 2.1 fC), where the inverter draws nothing once its input has settled. Stage C pulls B2 down with a current-limited stage, so the inverter's input stays between the rails and MIN conducts while OUT is high. That current returns through the channel's Metal1 VSS rail and lifts every VSS piece of the comparator and of the shaper by 1.4 mV to 6.8 mV, while the input device's pieces near the left end move by 0.15 mV at most. The shaper's stage 1 is referred to those pieces (R4 under the source of M8, and the bias of M8's gate), and M13 takes stage 1 through a long low-pass, so a step of its ground reaches the comparator input differentially: 19 mV to 32 mV against the ideal pin, a third to a half of the threshold there, 15 ns to 18 ns after the rise. The pulse then falls back across the trip point, OUT falls, the current stops and the input comes back, which is the retrigger. With the ideal pin each of these hits rises once.

The ramp of the bench, run whole at 2 ns on extraction A with the sources moved, separates the two devices:

- MIN and M27 on the ideal pin: two edges at every point, firing 1.6 mV to 2.1 mV under the trip point and releasing 1.5 mV to 2.0 mV over it (at 0.25 ns as well).
- MIN alone on the ideal pin: two edges at every point, firing 0.1 mV to 0.8 mV under the trip point and releasing 1.4 mV to 1.7 mV over it.
- M27 alone on the ideal pin: 24 to 38 edges, chattering as before.

The offsets of the firing and release points scale with the ramp's slope: at 3 mV/us, with MIN and M27 on the ideal pin, OUT fired 0.28 mV under the trip point and released 0.43 mV over it (tt, 3.3 V), so they are the comparator's lag and no hysteresis. These runs point to the first fix of the plan's section 4.4: a return of the comparator's own for the source of the output inverter's NMOS, with stage C on it as the plan draws it, every body and ptap on VSS, and no hysteresis. The separate return alone, as an ideal pin, gives two edges at all ten points; its drawn form, with the resistance of its own wire, is in sections 6.6 and 6.7.

6.5 Short form against the long form
------------------------------------

benches/long/timewalk.sp carries the same hits at a 0.25 ns step from a charge at 20 ns and runs the ramp whole. At tt and 3.3 V on extraction A (10 min 52 s on one core, 2026-12-24) it read a walk of 12.8691 ns at a threshold of 72.374 mV, one rise for each hit, a highest peak of 54.3 mV after the 2 fC hit, single_pulse 1, a ramp that fired 0.205 mV under the trip point and first fell 0.723 mV under it, 46 edges in all, and no_chatter 0. The short form on the same cells read 12.8493 ns at 72.205 mV, the same rises, 52.0 mV, single_pulse 1, -0.214 mV and -0.732 mV, three edges and no_chatter 0.

6.6 The comparator's own return
-------------------------------

The runs of section 6.4 chose the fix. The sources of the output inverter's NMOS (MIN) and of stage C (M27) return through VSSD, a net of their own, while their bodies stay on VSS with every other NMOS (templates/comparator.spice.j2). The comparator layout takes those sources off the NMOS row on stubs of their own, so no tap touches VSSD, and brings VSSD to a Metal3 pin on the cell's right edge. The channel layout carries it on Metal3 to a pin of the channel on its right edge under OUT, and channel_pair keeps the VSSD pins of its two channels apart, each joined by the level above, as a tile joins VSSD to VSS only at its pads. Every bench ties VSSD to ground beside VSS and returns the detector there, and no_chatter holds for that return only. The fix lives in the templates and the layout generator, so every design the tool draws has it. It needs no hysteresis: at 30 mV/us the ramp fires 1.47 mV to 2.07 mV under the static trip point and releases 1.65 mV to 2.01 mV over it, 4.1 mV apart at most, which is the comparator's lag (section 6.4) and within the plan's 10 mV.

`signoff run signoff/channel.toml -j 6` in a clean clone of commit 9f96b59 (2026-12-24, cores 2 to 7) passed lvs for all ten items with VSSD a port of the comparator, the channel and channel_pair, drc for the five cells and pex, and every fault was caught. The comparator grew from 2266.7 um2 to 2344.5 um2 and the channel from 40417 um2 to 40494 um2 (511.5 um wide), and channel_pitch is unchanged at 79.165 um. The table below sets every row's worst figure after extraction beside that of the clean-clone CI run of commit 6341c70 (.ci/run, 2026-12-24), which holds the same design without the fix.

.. list-table:: Table 9. Worst figure of each row on the extracted channel, before and after the comparator's own return
   :header-rows: 1

   * - Row
     - Limit
     - Before (commit 6341c70)
     - After (commit 9f96b59)
   * - peaking_time (ns)
     - 15 to 30
     - 21.646 (ff_cold, 3.3 V) to 26.651 (ss_hot, 3.0 V)
     - 22.500 (ff_cold, 3.3 V) to 27.361 (ss_hot, 3.0 V)
   * - gain (mV/fC)
     - at least 40
     - 65.581 (ss_hot, 3.0 V)
     - 65.061 (ss_hot, 3.0 V)
   * - enc (e rms)
     - at most 1600
     - 1427.8 (ss_hot, 3.3 V)
     - 1440.3 (ss_hot, 3.3 V)
   * - offset_spread (fC rms, 40 samples)
     - at most 0.1
     - 0.07218 (ss_hot, 3.0 V)
     - 0.06256 (ss_hot, 3.0 V)
   * - time_walk (ns)
     - at most 16
     - 14.340 (ss_hot, 3.0 V)
     - 14.337 (ss_hot, 3.0 V)
   * - power (mW)
     - at most 2.5
     - 2.0338 (ff_cold, 3.3 V)
     - 2.0339 (ff_cold, 3.3 V)
   * - single_pulse
     - 1
     - 1 at every point
     - 1 at every point
   * - no_chatter
     - 1
     - 0 at every point
     - 1 at every point
   * - preamp_peak, preamp_peaking, preamp_power
     - as configured
     - 3.454 mV/fC, 15.22 ns to 19.50 ns, 1.4746 mW
     - unchanged
   * - stage1_dc_gain (V/V)
     - at most 1
     - 1.976e-4 (ff_cold, 3.0 V)
     - 1.975e-4 (ff_cold, 3.0 V)
   * - out_polarity, quiet_at_zero, fires_at_3p5
     - 1
     - 1 at every point
     - 1 at every point
   * - comparator_delay (ns)
     - at most 3 (ss_hot, 3.0 V)
     - no figure
     - no figure
   * - channel_pitch (um)
     - at most 80
     - 79.165
     - 79.165
   * - quarter-area copy's offset_spread (fC rms)
     - over 0.1 to be caught
     - 0.1299 (ss_hot, 3.0 V), over the row at all ten points
     - 0.1070 (ss_hot, 3.0 V), over the row at two points (0.0862 fC to 0.1070 fC)

Every hit now rises once and OUT stays within 0.54 mV of ground after its fall, where it rested at 4.5 mV to 5.0 mV before: MIN sat on a VSS piece that the channel's own current lifts. The other figures moved for two reasons, each shown on one extraction:

- The response bench's 3.5 fC hit fires OUT at its 70 mV threshold, and before the fix the comparator's current lifted the shaper's ground during the pulse. On the run folders of commit 6341c70, moving only the sources of MIN and M27 to an ideal pin read 70.853 mV/fC and 25.069 ns at tt and 3.3 V where the drawn extraction read 71.418 mV/fC and 24.251 ns, and 65.042 mV/fC and 27.347 ns at ss_hot and 3.0 V against 65.581 mV/fC and 26.651 ns. The fixed design reads 70.88 mV/fC, 25.09 ns, 65.06 mV/fC and 27.36 ns, so the peaking times of 0.7 ns to 0.85 ns more, the gains of 0.2 % to 0.8 % less and the ENC of 0.1 % to 0.9 % more at every point are the chain without the comparator's return in it.
- The offset spread fell by 13 % to 18 % at every point, and the return is not the cause: on the same folders the 40 samples at ss_hot and 3.0 V read 0.07218 fC as drawn and 0.07215 fC with the ideal pin. The same 40 samples with the order of the MOS instance lines of that extraction reversed read 0.05826 fC, so the kit's mismatch draws follow the devices' order in the netlist, and the new layout extracts in another order. The 40-sample sigma is one draw of its 11 % scatter (design review, A4), and the quarter-area copy moved with it, from 0.1299 fC to 0.1070 fC: it is still caught, at two of ten points.

6.7 Both copies after the fix: the ramp's step limit, single_pulse and the charge scan
--------------------------------------------------------------------------------------

Two clones of commit 9f96b59 ran `make netlist layout` and `signoff run signoff/channel.toml --only drc,lvs,pex,spec -j 2` on 2026-12-25, each on two cores of its own: the fixed design as committed, and a copy with tests/faults/comparator_shared_return.patch applied, which puts the sources of MIN and M27 back on VSS (the undone copy; its lvs fails on the comparator's port order, because the patch takes VSSD off the comparator's ports). `python doc/probes/one_pulse.py ramp FOLDERS --step 0.25n` then ran the ramp whole at the long form's step limit on each copy's ten timewalk folders. The table sets the bench's short form (2 ns, stopped at OUT's third edge) beside it: edge count, then the first rise and the first fall in mV from the trip point at the pins.

.. list-table:: Table 10. The ramp on both copies, short form against the whole ramp at 0.25 ns (edges, first rise in mV, first fall in mV)
   :header-rows: 1

   * - Point
     - Fixed, bench at 2 ns
     - Fixed, whole at 0.25 ns
     - Undone, bench at 2 ns
     - Undone, whole at 0.25 ns
   * - tt, 3.0 V
     - 2, -1.71, +1.83
     - 2, -1.71, +1.81
     - 3, -0.44, -0.97
     - 40, -0.43, -0.96
   * - tt, 3.3 V
     - 2, -1.77, +1.83
     - 2, -1.72, +1.77
     - 3, -0.22, -0.73
     - 44, -0.21, -0.72
   * - ss_hot, 3.0 V
     - 2, -2.07, +2.01
     - 2, -2.04, +2.01
     - 3, -0.91, -1.46
     - 20, -0.90, -1.44
   * - ss_hot, 3.3 V
     - 2, -1.83, +1.95
     - 2, -1.83, +1.94
     - 3, -0.54, -1.12
     - 38, -0.53, -1.11
   * - ff_cold, 3.0 V
     - 2, -1.53, +1.65
     - 2, -1.50, +1.62
     - 3, -0.02, -0.51
     - 49, -0.01, -0.51
   * - ff_cold, 3.3 V
     - 2, -1.47, +1.65
     - 2, -1.44, +1.62
     - 3, +0.18, -0.28
     - 50, +0.19, -0.28
   * - sf, 3.0 V
     - 2, -1.77, +1.83
     - 2, -1.74, +1.81
     - 3, -0.44, -0.96
     - 44, -0.43, -0.96
   * - sf, 3.3 V
     - 2, -1.71, +1.83
     - 2, -1.71, +1.80
     - 3, -0.27, -0.78
     - 44, -0.26, -0.77
   * - fs, 3.0 V
     - 2, -1.71, +1.83
     - 2, -1.68, +1.83
     - 3, -0.43, -0.96
     - 40, -0.42, -0.96
   * - fs, 3.3 V
     - 2, -1.77, +1.77
     - 2, -1.73, +1.75
     - 3, -0.14, -0.66
     - 44, -0.13, -0.64

On the fixed copy both forms count two edges at every point, and the firing and release points agree within 0.05 mV; they lie 1.44 mV to 2.07 mV under and 1.62 mV to 2.01 mV over the trip point, the comparator's lag of section 6.4. On the undone copy the bench stops at its third edge and reads no_chatter 0 at every point, the whole ramp at 0.25 ns counts 20 to 50 edges, and the first rise and first fall agree within 0.02 mV. The bench's figure is therefore the same at both step limits on both copies, which closes design review D4 together with the fault's time (timing notes).

The undone copy's single_pulse read 1 at all ten points, with no_chatter 0 at all ten, in the same run: its four fixed charges missed the window of double firing at every point, as on the channel as found (section 6.3). The fixed copy read 1 for both at all ten points.

`python doc/probes/one_pulse.py hits FOLDER --threshold T --charges 1.2:4:0.01` then ran the charge scan of section 6.3 on both copies, 281 hits at each of tt and ff_cold at 3.3 V, each at the threshold that its own copy's bench found there.

.. list-table:: Table 11. Charge scan at the bench's 1 fC threshold on both copies, 1.2 fC to 4 fC in 0.01 fC steps
   :header-rows: 1

   * - Copy and point
     - Two or three rises
     - One rise, highest peak after the fall of a tenth of VDDD or more
     - Highest peak after the fall elsewhere
   * - fixed, tt, 3.3 V, 72.059 mV
     - none
     - none
     - under 0.5 mV at every step
   * - fixed, ff_cold, 3.3 V, 79.082 mV
     - none
     - none
     - under 0.5 mV at every step
   * - undone, tt, 3.3 V, 72.206 mV
     - 2.03 fC to 2.16 fC (three rises at 2.08 fC to 2.11 fC)
     - 2.17 fC, 1.062 V
     - 42 mV to 156 mV at 1.98 fC to 2.02 fC, 57 mV at 2.18 fC, under 7 mV elsewhere
   * - undone, ff_cold, 3.3 V, 79.975 mV
     - 2.26 fC to 2.46 fC (three rises at 2.26 fC and at 2.34 fC to 2.39 fC)
     - none
     - 13 mV to 180 mV at 2.21 fC to 2.25 fC, 273 mV at 2.47 fC, 11 mV at 2.48 fC, under 7 mV elsewhere

The fixed channel rises once for every charge of the scan at both points and comes back to ground, where the undone copy repeats the window of section 6.3 (2.04 fC to 2.18 fC and 2.28 fC to 2.48 fC on extraction A of the channel as found), its glitches beside it and its rest level of about 5 mV. A channel quiet on the ramp was quiet on every tail of the scan, and the undone copy, whose single_pulse read 1 at all ten points, fires two or three times in a window 0.14 fC to 0.21 fC wide at both points, which no_chatter catches and single_pulse misses (design review D3).

6.8 The main job's refined design drawn with the fix
-----------------------------------------------------

The refined design of `make JOBS=2` in a scratch clone of commit 9f96b59 (section 4.6 of the refinement notes) is drawn by the same generator, so it carries VSSD. Its whole sign-off (`make adopt-refined`, then `signoff run signoff/channel.toml -j 2`, 2026-12-25) read single_pulse 1 and no_chatter 1 at all ten points, with the ramp firing 1.59 mV to 2.37 mV under the trip point and releasing 1.77 mV to 2.43 mV over it. `python doc/probes/one_pulse.py ramp` on its tt, 3.3 V folder ran the ramp whole: two edges at 2 ns (firing 1.89 mV under the trip point at 1063.1 ns and releasing 2.01 mV over it at 3067.0 ns) and two at 0.25 ns (1.89 mV under, 1.97 mV over), where the main job's design drawn before the fix gave 20 edges. The main job's sign-off (refinement notes, section 4.6) therefore starts from a generator that fires once.
