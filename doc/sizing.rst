=====================
Channel sizing notes
=====================

1 Design
========

`llampsizer size` derives every device and passive of the channel from the locked limits, the project's own rows in signoff/channel.toml and the gm/ID tables in build/tables. It never reads design/channel.toml. design/sizing.toml holds the topology (the devices of each block, checked against the templates), the bounds of the free sizes, the layout rules and the named settings, each with its reason. The result is build/size/channel.toml with a report of every step in build/size/report.txt. Nothing is written when a row cannot be met, and the error names the row. `make adopt` copies the result over design/channel.toml.

The steps follow the sizing order of the plan (section 5.5) and are listed below.

.. list-table:: Table 1. Steps of the sizing
   :header-rows: 1

   * - Step
     - Sizes
     - Read at
   * - input device
     - M1: the width and length of least worst-corner ENC of its white and flicker noise at the drain current that the power row's share gives (preamplifier notes, input-device study)
     - every corner, the worst taken for each width
   * - cascode and current sources
     - M2 to M6, the IREF_IN mirrors, the VCN and VCP diodes and the MOS decoupling of their gates
     - each corner's table in turn, keeping the reading whose least saturation margin over every corner and supply is greatest (fs on the present tables, 180 mV at ff_cold 3.0 V, against 179 mV read at tt and 131 mV read at ff_cold)
   * - feedback
     - CF1 from the preamplifier's gain, Mf1 at the shortest length that gives the decay time's gm, Mf2, MB5 and RBP
     - CF1 at typical MIM, Mf1 at the corner where its decay is longest (ss_hot), Mf2 and RBP at tt
   * - shaper
     - the IREF_SH mirrors, M8 with its replica and M9, R3 and R4 from the DC levels, CC1 and RB1, the threshold followers, R11 and R12, M12 and M13 from their offset share, the degeneration and the RF low-pass
     - tt
   * - chain
     - C1 for the preamplifier's window, C3 for the fastest corner, and the stage-2 gain raised until the lowest-gain point holds 50 mV/fC
     - every corner and supply, each end where it binds (section 1.2)
   * - comparator
     - the stage currents from the budget, stage B and C at their gm/ID, the diode MK, and the narrowest pair M17 and M18 whose predicted offset holds 0.08 fC at the lowest-gain point, with the stage-A level checked against the pair and the stage-B tail
     - tt for the stage widths, every corner and supply for the pair and the levels
   * - power
     - the preamplifier and channel totals against preamp_power and power
     - 3.3 V

The shaper's sizes and the comparator's stage widths are still read at tt. They are set by inversion levels and DC levels that no row of the sizing binds at another corner. The shaper's DC levels are not yet read at ss_hot 3.0 V, where the margin of stage 2 binds, and the sizing does not check them at the other corners (the shaperdc bench of the sign-off does).

The chain equations put the peaking time early, by 3.1 ns to 3.9 ns on the committed design and by 1.4 ns to 2.0 ns on the sized one (`llampsizer predict` on the files of commit 004ad33, table 4). The setting chain_model_error_ns aims C3 3.4 ns under the 19 ns target of the fastest corner. On the sized design no C3 reaches that aim, so C3 stays at its least side.

1.1 Drawing limits
------------------

Every size is rounded to the kit's 5 nm grid and split into fingers of at most 10 um (75 um for M1, in four devices). The least sizes come from the kit through llampsizer.drawable, and the same limits bound the sizing, the refinement's variables and every design file that a command reads. They are given below.

.. list-table:: Table 1a. Least drawable sizes
   :header-rows: 1

   * - Size
     - Least
     - From
   * - MOS finger width
     - 0.3 um
     - nmosHV_minW, pmosHV_minW
   * - MOS length
     - 0.45 um (NMOS), 0.4 um (PMOS)
     - nmosHV_minL, pmosHV_minL
   * - MIM side
     - 2.4 um
     - TM1.a (1.64 um) over the cmim PCell's top plate
   * - MIM area
     - at most 5625 um2
     - MIM.g
   * - rppd width and length
     - 0.5 um
     - rppd_minW, rppd_minL

The cmim PCell fits its TopMetal1 plate to whole columns of TopVia1, 1.26 um for one column and 2.52 um for two. Every MIM under 2.4 um gets one column, so its plate is narrower than TM1.a at any side down to the kit's 1.14 um, and the layout's strap over the plate cannot widen the part below it. The least side is found by drawing the PCell on the grid, so it follows the kit. The Metal5 space between the top plate's island and the bottom plate's strap in the layout sets 1.24 um, under it. The layout's own metal check now checks widths as well as spaces, so a plate under TM1.a also stops the trial draw.

The sized channel is rendered and drawn in a scratch folder before the file is written, and its height is held to channel_pitch. A size that the layout cannot draw therefore ends the run. The sized design of commit 004ad33 (C3 at 2.4 um) is clean in signoff's drc and lvs (`signoff run signoff/channel.toml -D netlist=build/size/netlist -D layout=build/size/layout --only drc,lvs`, 5 of 5 and 10 of 10 items).

1.2 Preamplifier window
-----------------------

The preamplifier's peaking time is held to 15 ns to 20 ns (preamp_peaking). Its fast end lies at ff_cold and 3.3 V and binds on the schematic, because extraction only delays the peak. Its slow end lies at ss_hot and 3.0 V and binds after extraction, about 0.7 ns later than on the schematic. The equations read 0.4 ns late against the schematic (setting preamp_model_error_ns). C1 centres the schematic's fastest point and the extracted slowest point in the window, and is raised where that leaves the fastest point less than 0.25 ns inside it (preamp_window_margin_ns). The feedback step holds the 36 ns decay at ss_hot, where CF1 is largest and gm of Mf1 least.

The window cannot hold the schematic and the extracted netlist at once. The spread from ff_cold to ss_hot is a quarter of the peaking time whatever the feedback sizes, because temperature and the process corner move gm of M1 (the rise) and gm of Mf1 (the decay) the same way. The scratch runs below started from the sized design of the sizing before its feedback step was changed (C3 at 2.4 um), held every other size and read benches/preamp.sp on the schematic at ff_cold 3.3 V and ss_hot 3.0 V.

.. list-table:: Table 1b. Preamplifier spread against the feedback sizes, schematic
   :header-rows: 1

   * - Change
     - ff_cold 3.3 V
     - ss_hot 3.0 V
     - Spread
   * - none (Mf1 1.34 um / 10 um, C1 8.735 um)
     - 14.26 ns
     - 18.45 ns
     - 4.19 ns, 25.6 % of the mean
   * - shorter decay (Mf1 2.0 um wide)
     - 13.91 ns
     - 17.85 ns
     - 3.94 ns, 24.8 %
   * - longer decay (Mf1 0.9 um wide)
     - 14.69 ns
     - 19.30 ns
     - 4.61 ns, 27.1 %
   * - Mf1 2.695 um / 20 um, C1 8.355 um
     - 15.50 ns
     - 19.65 ns
     - 4.15 ns, 23.6 %, preamp_peak 2.84 mV/fC
   * - Mf1 at 0.5 uA, 3.845 um / 10 um
     - 13.42 ns
     - 17.00 ns
     - 3.58 ns, 23.5 %, preamp_peak 2.93 mV/fC
   * - Mf1 at 0.5 uA, 1.485 um / 4 um
     - 12.46 ns
     - 16.11 ns
     - 3.65 ns, 25.5 %
   * - C1 at 10 um
     - 15.22 ns
     - 19.78 ns
     - 4.56 ns, 26.0 %

Both windows at once ask for a spread of 4.3 ns at most with the peak near 17 ns, 24.5 % of the mean. The two changes that reach it cost the preamplifier's peak more than its 3.1 mV/fC row allows. The sizing therefore keeps the schematic inside the window with its margin, and the sized design reads 15.09 ns to 19.67 ns on the schematic and 15.78 ns to 20.41 ns after extraction (section 3). The extracted slow end is over the row by 0.41 ns. tests/test_size.py holds the sizing's own estimate of it to the row and fails, and the case is listed in signoff/pending (miss:sized_preamp_window). The refinement holds the extracted figure, judged with preamp_extraction_ns.

2 Sized design
==============

The table below sets the main sizes of the sized design beside the committed ones. The sized design is the output of `llampsizer size` on the tables of `make tables` (five corners), at commit 004ad33, and the committed design is that of the same commit.

.. list-table:: Table 2. Main sizes, sized and committed
   :header-rows: 1

   * - Device
     - Sized
     - Committed
   * - M1
     - 2216.8 um / 0.45 um, 32 fingers, 431.8 uA
     - 3000 um / 0.5 um, 40 fingers, 415 uA
   * - M6
     - 86.895 um / 0.5 um
     - 100 um / 0.5 um
   * - Mf1
     - 1.23 um / 6 um
     - 1 um / 6 um
   * - C1, C3
     - 10.975 um and 2.4 um square
     - 9.63 um and 3.475 um square
   * - M8, M9
     - 20.985 um and 35.48 um, 0.5 um long
     - 40 um and 20 um, 0.5 um long
   * - M12, M13
     - 79.76 um / 3 um
     - 84 um / 3 um
   * - M17, M18
     - 5.5 um / 0.5 um
     - 8.97 um / 0.5 um
   * - MK
     - 7.375 um / 1 um
     - 8 um / 1 um, 2 fingers

The sized channel draws 561.685 um by 78.755 um, inside the 80 um pitch (committed: 510.535 um by 79.165 um).

3 Figures
=========

The table below gives the worst figure of every row with its corner and supply, for the sized design and the committed one, both on the schematic. Both columns are from `signoff sim signoff/channel.toml preamp response noise shaperdc offset timewalk cmpdelay --schematic` on the design files of commit 004ad33, the sized column with `-D netlist=build/size/netlist` (`make sized-sim`). The offset is the sigma of 40 mismatch samples. For a row with two bounds both ends are given.

.. list-table:: Table 3. Worst figure of each row on the schematic, sized and committed design
   :header-rows: 1

   * - Row
     - Limit
     - Sized
     - Committed
   * - peaking_time
     - 15 ns to 30 ns
     - 19.30 ns (ff_cold 3.3 V) to 23.50 ns
     - 20.57 ns to 25.39 ns (ss_hot 3.0 V)
   * - gain
     - at least 40 mV/fC
     - 62.20 mV/fC (ss_hot 3.0 V)
     - 66.04 mV/fC (ss_hot 3.0 V)
   * - enc
     - at most 1600 e
     - 1462 e (ss_hot 3.3 V)
     - 1444 e (ss_hot 3.3 V)
   * - offset_spread
     - at most 0.1 fC
     - 0.0839 fC (ss_hot 3.0 V)
     - 0.0646 fC (ss_hot 3.0 V)
   * - time_walk
     - at most 16 ns
     - 11.58 ns (ss_hot 3.0 V)
     - 12.39 ns (ss_hot 3.0 V)
   * - power
     - at most 2.5 mW
     - 2.102 mW (ff_cold 3.3 V)
     - 2.034 mW (ff_cold 3.3 V)
   * - preamp_peak
     - at least 3.1 mV/fC
     - 3.429 mV/fC (ss_hot 3.0 V)
     - 3.506 mV/fC (ss_hot 3.0 V)
   * - preamp_peaking
     - 15 ns to 20 ns
     - 15.09 ns (ff_cold 3.3 V) to 19.67 ns (ss_hot 3.0 V)
     - 14.44 ns (ff_cold 3.3 V) to 18.66 ns, missed
   * - preamp_power
     - at most 1.56 mW
     - 1.531 mW (ff_cold 3.3 V)
     - 1.474 mW (ff_cold 3.3 V)
   * - stage1_dc_gain
     - at most 1
     - 6.7e-11 (fs 3.0 V)
     - 1.5e-10 (fs 3.3 V)
   * - out_polarity, quiet_at_zero, fires_at_3p5
     - 1
     - 1 at every point
     - 1 at every point
   * - comparator_delay
     - at most 3 ns (ss_hot 3.0 V)
     - no figure, missed
     - 10.92 ns, missed

The sized design meets every row on its schematic but comparator_delay. After extraction its preamplifier peaks at 15.78 ns (ff_cold 3.3 V) to 20.41 ns (ss_hot 3.0 V), over the row by 0.41 ns (`signoff sim signoff/channel.toml preamp -D netlist=build/size/netlist -D layout=build/size/layout` on the same files), as section 1.2 explains. The committed design misses preamp_peaking on its schematic and meets it after extraction (channel notes). comparator_delay gives no figure, because at ss_hot 3.0 V the sized comparator does not fire within the bench's window at 8 mV of peak overdrive. The delay has no equation in the sizing, and the row stays out of reach on the committed design too.

4 Predictions
=============

The predictions of acceptance check 1 hold on the sized design as well. The table below is from `make sized-predict` (`llampsizer predict --sizes build/size/channel.toml --netlist build/size/netlist --jobs 2`) and `llampsizer predict --jobs 2` for the committed design, on the files of commit 004ad33. The chain pulse of the prediction is computed with the exact matrix exponential of the preamplifier and the stages as one state-space system. The earlier form fed the charge pulse to a linear-interpolating simulation of the samples, which lost 2.5 % of the charge, so the committed design's gain error now reads 7.0 % to 11.4 % where the shaper notes give 5.7 % at most.

.. list-table:: Table 4. Largest prediction error over the corners and supplies (gate 20 %)
   :header-rows: 1

   * - Figure
     - Sized
     - Committed
   * - gm of M1
     - 0.8 %
     - 1.1 %
   * - chain gain
     - 12.6 % (ss_hot 3.0 V)
     - 11.4 % (ff_cold 3.0 V)
   * - offset spread in fC against the sensitivity run
     - 12.6 % (ss_hot 3.0 V)
     - 11.0 % (ff_cold 3.0 V)

The offset budget in mV lies within 1 % of the sensitivity run on both designs, and the error in fC is that of the predicted gain. The sizing holds the predicted offset at 0.0716 fC at the lowest-gain point, ss_hot 3.0 V, and the sensitivity run gives 0.0819 fC there, while 40 mismatch samples read 0.0839 fC (table 3).

5 Input-device study against the noise bench
============================================

At tt the study gives 1065 e for M1 of the sized design (2216.8 um / 0.45 um at 431.8 uA, CR-RC at 20 ns). The noise bench on the sized design of commit 5f6fa15, whose M1 is the same (`llampsizer noise --netlist build/size/netlist/channel.spice --corner tt`), gives 1414 e in all at 3.0 V, 67.7 % of its noise power from M1, which is 1164 e. The study reads 8.5 % under the bench. The bench shapes with the channel itself, whose peaking at tt is about 20.6 ns, and with the feedback network at IN.
