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
     - M2 to M6, the IREF_IN mirrors, the VCN and VCP diodes and the MOS decoupling of their gates; the preamplifier's headroom and ENC estimate are then checked at every corner
     - tt for the sizes, every corner and supply for the checks
   * - feedback
     - CF1 from the preamplifier's gain, Mf1 at the shortest length that gives the decay time's gm, Mf2, MB5 and RBP
     - tt
   * - shaper
     - the IREF_SH mirrors, M8 with its replica and M9, R3 and R4 from the DC levels, CC1 and RB1, the threshold followers, R11 and R12, M12 and M13 from their offset share, the degeneration and the RF low-pass
     - tt
   * - chain
     - C1 centring the preamplifier's peaking in its window, C3 for the fastest corner, and the stage-2 gain raised until the lowest-gain point holds 50 mV/fC
     - every corner and supply
   * - comparator
     - the stage currents from the budget, stage B and C at their gm/ID, the diode MK, and the narrowest pair M17 and M18 whose predicted offset holds 0.08 fC at the lowest-gain point, with the stage-A level checked against the pair and the stage-B tail
     - tt for the sizes, every corner and supply for the offset
   * - power
     - the preamplifier and channel totals against preamp_power and power
     - 3.3 V

Every size is rounded to the 5 nm grid and split into fingers of at most 10 um (75 um for M1, in four devices), and the sized channel is rendered and drawn in a scratch folder before the file is written. A size that the layout cannot draw therefore ends the run. The shaper's layout cannot draw a MIM of the kit's 1.14 um minimum side (a Metal5 space fault, listed as miss:mim_minimum_side), so the smallest side of the bounds is 1.5 um.

The chain equations put the peaking time early, by 3.4 ns to 4.2 ns on the committed design and by 1.3 ns to 1.9 ns on the sized one. The setting chain_model_error_ns aims C3 3.4 ns under the 19 ns target of the fastest corner. On the sized design no C3 reaches that aim, so C3 stays at its smallest side.

2 Sized design
==============

The table below sets the main sizes of the sized design beside the committed ones. The sized design is the output of `llampsizer size` on the tables of `make tables` (five corners), at commit 5f6fa15.

.. list-table:: Table 2. Main sizes, sized and committed
   :header-rows: 1

   * - Device
     - Sized
     - Committed
   * - M1
     - 2216.8 um / 0.45 um, 32 fingers, 431.8 uA
     - 3000 um / 0.5 um, 40 fingers, 415 uA
   * - M6
     - 84.4 um / 0.5 um
     - 100 um / 0.5 um
   * - Mf1
     - 1.34 um / 10 um
     - 1 um / 6 um
   * - C1, C3
     - 8.735 um and 1.5 um square
     - 9.75 um and 3 um square
   * - M8, M9
     - 20.985 um and 35.48 um, 0.5 um long
     - 40 um and 20 um, 0.5 um long
   * - M12, M13
     - 79.76 um / 3 um
     - 84 um / 3 um
   * - M17, M18
     - 5.5 um / 0.5 um
     - 8 um / 0.5 um
   * - MK
     - 7.375 um / 1 um
     - 8 um / 1 um

The sized channel draws 557.3 um by 78.755 um, inside the 80 um pitch (committed: 510.1 um by 78.22 um).

3 Figures
=========

The table below gives the worst figure of every row with its corner and supply, for the sized design and the committed one, both on the schematic. Both columns are from `signoff sim signoff/channel.toml preamp response noise shaperdc offset timewalk cmpdelay --schematic` on the design files of commit 5f6fa15, the sized column with `-D netlist=build/size/netlist` (`make sized-sim`). The offset is the sigma of 40 mismatch samples. For a row with two bounds both ends are given.

.. list-table:: Table 3. Worst figure of each row on the schematic, sized and committed design
   :header-rows: 1

   * - Row
     - Limit
     - Sized
     - Committed
   * - peaking_time
     - 15 ns to 30 ns
     - 18.47 ns (ff_cold 3.3 V) to 22.17 ns
     - 19.36 ns (ff_cold 3.3 V) to 23.73 ns
   * - gain
     - at least 40 mV/fC
     - 66.91 mV/fC (ss_hot 3.0 V)
     - 60.72 mV/fC (ss_hot 3.0 V)
   * - enc
     - at most 1600 e
     - 1506 e (ss_hot 3.3 V)
     - 1490 e (ss_hot 3.3 V)
   * - offset_spread
     - at most 0.1 fC
     - 0.0781 fC (ss_hot 3.0 V)
     - 0.0714 fC (ss_hot 3.0 V)
   * - time_walk
     - at most 16 ns
     - 10.71 ns (ss_hot 3.0 V)
     - 11.50 ns (ss_hot 3.0 V)
   * - power
     - at most 2.5 mW
     - 2.103 mW (ff_cold 3.3 V)
     - 2.048 mW (ff_cold 3.3 V)
   * - preamp_peak
     - at least 3.1 mV/fC
     - 3.485 mV/fC (ss_hot 3.0 V)
     - 3.500 mV/fC (ss_hot 3.0 V)
   * - preamp_peaking
     - 15 ns to 20 ns
     - 14.26 ns (ff_cold 3.3 V) to 18.45 ns, missed
     - 14.54 ns (ff_cold 3.3 V) to 18.79 ns, missed
   * - preamp_power
     - at most 1.56 mW
     - 1.531 mW (ff_cold 3.3 V)
     - 1.474 mW (ff_cold 3.3 V)
   * - stage1_dc_gain
     - at most 1
     - 5.6e-11 (fs 3.0 V)
     - 1.2e-10 (fs 3.3 V)
   * - out_polarity, quiet_at_zero, fires_at_3p5
     - 1
     - 1 at every point
     - 1 at every point
   * - comparator_delay
     - at most 3 ns (ss_hot 3.0 V)
     - no figure, missed
     - 10.10 ns, missed

The sized design misses two rows on its schematic. preamp_peaking is 14.26 ns at ff_cold 3.3 V. C1 is centred for the extracted channel, whose preamplifier peaks about 0.8 ns later (setting preamp_extraction_ns), and the committed design, which misses by the same amount on its schematic, meets the row after extraction at 15.31 ns. The sized layout has not been extracted, so this is not shown for the sized design. comparator_delay gives no figure, because at ss_hot 3.0 V the sized comparator does not fire within the bench's window at 8 mV of peak overdrive. Its static trip point there lies 2.4 mV from balance at the comparator input, where the committed comparator's lies 0.12 mV from it. The delay has no equation in the sizing, and the row stays out of reach on the committed design too. Both misses are left to the refinement.

4 Predictions
=============

The predictions of acceptance check 1 hold on the sized design as well. The table below is from `make sized-predict` (`llampsizer predict --sizes build/size/channel.toml --netlist build/size/netlist --jobs 3`) and `llampsizer predict --jobs 3` for the committed design, on the same files. The chain pulse of the prediction is computed with the exact matrix exponential of the preamplifier and the stages as one state-space system. The earlier form fed the charge pulse to a linear-interpolating simulation of the samples, which lost 2.5 % of the charge, so the committed design's gain error now reads 5.7 % to 9.5 % where the shaper notes give 5.7 % at most.

.. list-table:: Table 4. Largest prediction error over the corners and supplies (gate 20 %)
   :header-rows: 1

   * - Figure
     - Sized
     - Committed
   * - gm of M1
     - 0.8 %
     - 1.1 %
   * - chain gain
     - 13.4 % (ss_hot 3.0 V)
     - 9.5 % (ff_cold 3.0 V)
   * - offset spread in fC against the sensitivity run
     - 13.2 % (ss_hot 3.0 V)
     - 9.3 % (ff_cold 3.0 V)

The offset budget in mV lies within 1 % of the sensitivity run on both designs, and the error in fC is that of the predicted gain. The sizing holds the predicted offset at 0.066 fC at the lowest-gain point, ss_hot 3.0 V, and the sensitivity run gives 0.076 fC there.

5 Input-device study against the noise bench
============================================

At tt the study gives 1065 e for M1 of the sized design (2216.8 um / 0.45 um at 431.8 uA, CR-RC at 20 ns). The noise bench on the sized design (`llampsizer noise --netlist build/size/netlist/channel.spice --corner tt`) gives 1414 e in all at 3.0 V, 67.7 % of its noise power from M1, which is 1164 e. The study reads 8.5 % under the bench. The bench shapes with the channel itself, whose peaking at tt is about 20.6 ns, and with the feedback network at IN.
