======================
Channel layout notes
======================

1 Floorplan
===========

The channel cell places the preamplifier, the shaper and the comparator as subcells in a row, from IN on the left edge to OUT on the right edge, on a ground rail along the lower edge and under a supply rail along the upper edge. It is drawn by llampsizer/layout/channel.py from the three block cells as `make layout` draws them, and the connections between the blocks come from the channel subcircuit of netlist/channel.spice. The blocks lose their own labels inside the channel, so that every name in the extracted channel is one of its own ports or probe labels.

The cell is 511.5 um wide and 79.17 um high, 40494 um2 in the sign-off run of commit 9f96b59, which is its pitch in a tile column (the row channel_pitch holds it at 80 um or less). Both rails are Metal1 strips 1.5 um wide, joined to the guard ring of M1, to the ntap rings and to the tap rails of the blocks by Metal1 straps 1 um wide. The straps to the upper rail cross the routing channels of the blocks, which hold no Metal1. The bias and threshold lines leave each block on its Metal3 pin and run down on Metal2 in the gap after that block to the lower edge, so that a tile can run vertical bias lines across a column. PA_OUT, CMP_P and CMP_N are joined on Metal2 in the gaps and labelled there for the benches.

The pins are listed below.

.. list-table:: Table 1. Pins of the channel cell
   :header-rows: 1

   * - Pin
     - Place
     - Layer
   * - IN
     - left edge, a 2.5 um by 10 um pad on the input track
     - Metal3
   * - OUT
     - right edge, on the comparator's output track
     - Metal3
   * - VSS
     - full-width rail along the lower edge
     - Metal1
   * - VDD
     - full-width rail along the upper edge
     - Metal1
   * - VDDD
     - rail under VDD over the comparator, fed from the right side of its output-stage well
     - Metal2
   * - IREF_IN, IREF_FB
     - lower edge, in the gap after the preamplifier
     - Metal2
   * - IREF_SH, VTH_N, VTH_P
     - lower edge, in the gap after the shaper
     - Metal2
   * - VSSD
     - right edge, under OUT, carried from the comparator's own pin; untapped, never joined to VSS in the channel
     - Metal3
   * - IREF_CMP
     - lower edge, in the gap after the comparator
     - Metal2
   * - PA_OUT, CMP_P, CMP_N
     - probe labels on the links between the blocks
     - Metal2 and Metal3

The second channel of the cell channel_pair is the channel mirrored about the ground rail, so the two ground rails abut and the bias and threshold pins of both meet on that edge. Its schematic, netlist/channel_pair.spice, joins the bias and threshold lines of the two channels and keeps IN, OUT and the two supplies apart. The two VDD and VDDD rails lie on the outer edges, the two VSSD pins on the right edge, and each of the three is declared joined by the level above. DRC and LVS of the pair pass in every sign-off run.

Two block sizes were changed for the pitch and for the extracted figures. CB2, the MOS capacitor of 400 um2 on the cascode gate VCP, is drawn in two fingers of 10 um instead of one of 20 um, which lowers the preamplifier from 79.95 um to 71.95 um and keeps its capacitance. The other two changes are in section 3.

CB1 and MCF, the MOS capacitors of 400 um2 on VCN and on G13, are drawn in two fingers of 10 um as well. Each NMOS row has its ptap rail along one side only, and the kit's latch-up rule LU.b holds each part of N+ active within 20 um of a substrate tie, which a finger of 20 um does not meet.

2 Layout checks and faults
==========================

The guard ring round M1 and the straps of its fingers are checked on the channel cell by `python -m llampsizer.checks build/layout/channel.gds --cell channel`, which is clean on the committed layout. Two faults of signoff/channel.toml plant what LVS cannot see. Each patch was applied to a copy of the tree of commit 75799f8, the layout rebuilt and `signoff run signoff/channel.toml --only lvs,drc` run on the copy (2026-12-23).

.. list-table:: Table 2. Layout faults
   :header-rows: 1

   * - Fault
     - Patch
     - DRC and LVS of the patched copy
     - Project check
   * - input_strap_removed
     - the lowest row of M1 loses its gate contacts at the left end, so ten fingers reach IN only through their poly from the right end
     - both pass, 10 of 10 LVS items
     - straps: ten lines "input finger at (x, y): gate strap missing at the left end", exit 1
   * - guard_ring_removed
     - a 1 um gap at the right end of the ring's lower side
     - both pass, 10 of 10 LVS items
     - guard_ring: "the guard ring around the input device is open", exit 1

The strap check reads connectivity. A source strip that keeps its via to one strap only still reaches VSS, and the check cannot see it; tests/test_checks.py holds that case as an expected failure, and signoff/pending lists it (miss:straps_second_strap).

The latch-up check (`--only latchup`) measures the distance from each part of N+ active outside NWell to the nearest contacted ptap outside NWell, and reports each part past LU.b's 20 um with its greatest distance. The kit's KLayout deck, which signoff's drc runs, flags an N+ active polygon only when no part of it lies within 20 um of a ptap, so it passes a device whose far end is out of reach. tests/test_layout.py holds the five cells to the check, and tests/test_latchup.py holds it to distances computed from the coordinates of a few drawn boxes. Run with its limit set to 15 um on the layout of design/channel.toml as committed with this text (2026-12-26), it reads the middle rows of M1 in the preamplifier at 19.76 um from the guard ring, the nearest to LU.b, and no part of the shaper or the comparator past 15 um.

3 Figures after RC extraction
=============================

Every cell is extracted with wire resistance. The table below gives the worst figure of each row, with its corner and supply, on the schematic and on the RC-extracted netlist, for the design that the refinement adopted (refinement notes, section 4.1). The extracted column is from `signoff run signoff/channel.toml` on the working tree after commit f8c78e7 with that design (2026-12-24, SIGNOFF OPEN), and the schematic column from the refinement's batch decks for the same design (trial 44), whose figures agree with the sign-off benches on the schematic within 0.06 % (refinement notes, section 4.4). The offset of the schematic column is that of the sensitivity run, and the extracted one the sigma of 40 mismatch samples.

.. list-table:: Table 3. Worst figure of each row, schematic and RC-extracted
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - RC-extracted
   * - peaking_time (ns)
     - 15 to 30
     - 20.57 (ff_cold, 3.3 V) to 25.40 (ss_hot, 3.0 V)
     - 21.65 (ff_cold, 3.3 V) to 26.65 (ss_hot, 3.0 V)
   * - gain (mV/fC)
     - at least 40
     - 66.05 (ss_hot, 3.0 V)
     - 65.58 (ss_hot, 3.0 V)
   * - enc (e rms)
     - at most 1600
     - 1444 (ss_hot, 3.3 V)
     - 1428 (ss_hot, 3.3 V)
   * - offset_spread (fC rms)
     - at most 0.1
     - 0.0621 (ss_hot, 3.0 V), sensitivity run
     - 0.0722 (ss_hot, 3.0 V), 40 samples
   * - time_walk (ns)
     - at most 16
     - 12.35 (ss_hot, 3.0 V)
     - 14.28 (ss_hot, 3.0 V)
   * - power (mW)
     - at most 2.5
     - 2.034 (ff_cold, 3.3 V)
     - 2.034 (ff_cold, 3.3 V)
   * - preamp_peak (mV/fC)
     - at least 3.1
     - 3.506 (ss_hot, 3.0 V)
     - 3.454 (ss_hot, 3.0 V)
   * - preamp_peaking (ns)
     - 15 to 20
     - 14.44 (ff_cold, 3.3 V) to 18.66 (ss_hot, 3.0 V), not met on the schematic
     - 15.22 (ff_cold, 3.3 V) to 19.50 (ss_hot, 3.0 V)
   * - preamp_power (mW)
     - at most 1.56
     - 1.474 (ff_cold, 3.3 V)
     - 1.475 (ff_cold, 3.3 V)
   * - stage1_dc_gain (V/V)
     - at most 1
     - 1.8e-10 (sf, 3.3 V)
     - 2.0e-4 (ff_cold, 3.0 V)
   * - out_polarity, quiet_at_zero, fires_at_3p5
     - 1
     - 1 at every point
     - 1 at every point
   * - comparator_delay (ns)
     - at most 3 (ss_hot, 3.0 V)
     - not run
     - no figure, the comparator does not fire at 8 mV of overdrive
   * - channel_pitch (um)
     - at most 80
     - none
     - 79.17

On the design before the refinement (commit 75799f8, the same commands) the extracted column read: peaking 20.71 ns to 25.44 ns, gain 59.96 mV/fC, ENC 1442 e, offset 0.0779 fC, walk 13.52 ns, power 2.048 mW, preamplifier peak 3.449 mV/fC and peaking 15.31 ns to 19.62 ns, stage-1 DC gain 1.1e-4 and a height of 78.22 um, all at the same corners. The least normalised margin of the binding rows on the extracted channel, the offset judged against 0.08 fC, rose from +0.026 (the offset) to +0.098 (the offset), and on the ENC from +0.099 to +0.108.

The wiring slows the chain by 1.1 ns to 1.3 ns of peaking time and adds 1.9 ns of walk at ss_hot (1.7 ns and 2.0 ns on the design before the refinement, which set the refinement's extraction settings). The ENC falls by 1 % with the slower pulse (3 % on the design before); its contributions were not broken down on the extracted netlist. The 40-sample offset spread is a draw of 40 fixed seeds over a netlist with other devices than the schematic's, so it scatters by about 11 % between the two. 160 samples at tt and 3.3 V read 0.0714 fC on the schematic and 0.0758 fC on the extracted channel, 6 % apart (2026-12-23, scratch runs of benches/offset.sp).

Three changes were made for the extracted channel. The first sign-off run on the RC-extracted channel (2026-12-23, before commit 75799f8) read a preamplifier peaking time of 20.16 ns at ss_hot and 3.0 V, over its 20 ns row, so C1 was cut from 10.25 um to 9.75 um square, which moves the window to 15.31 ns to 19.62 ns. The same run read 0.0998 fC of offset spread at ss_hot and 3.0 V, 0.2 % under the row, so RD1 and RD2, which gave 2.1 mV of the 4.6 mV at the comparator input (comparator notes, table 2), were drawn 2.5 um wide and 31 um long instead of 1 um and 12.5 um, at the same resistance. The noise bench now sets the threshold to 70 mV at the pins, as the response bench does: at zero threshold the comparator of the extracted channel rests within its own offset of the trip point, and .noise read 164 e where the transient of the same deck gave the normal gain.

The rows single_pulse and no_chatter were locked after that run. Before the fix below, in the run of the comparator notes' table 5 (commit 6341c70), single_pulse read 1 and no_chatter 0 at every corner and supply on the extracted channel, and both read 1 on the schematic. The output inverter's current returns through the channel's VSS rail, which lifts the references of the shaper by up to 4 mV while OUT is high, and stage 1 turns that into a kick of 19 mV to 32 mV at the comparator input that makes OUT fire again (comparator notes, section 6.4). Since commit df542b6 the comparator returns that current through VSSD, a pin of its own, and no_chatter is met at every point (comparator notes, section 6.6, with every row before and after).

The comparator does not fire on the extracted channel when a 1 fC pulse peaks 8 mV over its static trip level, so the cmpdelay bench prints no figure there. On the three extracted blocks joined without their wiring, the threshold search of the time-walk bench fired a 1 fC pulse only at about 12 mV over that level (scratch runs of the bench study, 2026-12-23). The row stays in signoff/pending, with three recorded attempts under doc/attempts.
