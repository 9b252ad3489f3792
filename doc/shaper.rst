===================
Shaper design notes
===================

1 Design
========

The shaper follows the preamplifier after section II.B of "Fast CMOS Transimpedance Amplifier and Comparator circuit for readout of silicon strip detectors at LHC experiments". Stage 1 is AC coupled to the preamplifier output by CC1 (2 pF) and biased through RB1 (250 kOhm), so the preamplifier's DC level never reaches it. M8 (NMOS) and M9 (PMOS) are two common-source stages that together do not invert. R3 in parallel with C3 runs from the output OUT1 back to the source of M8, and R4 from that source to ground, so the stage gains 1 + R3/R4 up to 1/(2 pi R3 C3). Stage 2 is the pair M12 and M13 with RD between their sources and a 30 uA tail on each. R11 and R12 are its loads, fed from the threshold followers MFN (VTH_N, M12 side) and MFP (VTH_P, M13 side), so a positive VTH_P minus VTH_N holds the M12 side low at zero charge. The netlist is netlist/shaper.spice, the sizes are in design/channel.toml, and every resistor that sets a gain or a time constant is rppd.

The pins are given below.

.. list-table:: Table 1. Pins
   :header-rows: 1

   * - Pin
     - Use
   * - IN
     - preamplifier output
   * - OUTP, OUTN
     - comparator input, drains of M12 and M13; OUTP rises for positive charge
   * - VTH_N, VTH_P
     - threshold, common mode near the supply (0.3 V under it in the benches)
   * - IREF_SH
     - 5 uA into the pin for both stages
   * - VDD, VSS
     - supply and ground

2 Operating point
=================

The gate of M8 is biased by a replica of M8 at the same current density (MR8) stacked on RR8, so the source of M8 sits at a reference current times an rppd resistor and the DC level of OUT1, about 1.3 V at tt, follows resistor ratios rather than thresholds. M12 takes OUT1 directly. M13 takes OUT1 through RF (250 kOhm) and a 400 um2 MOS capacitor, a 500 ns low-pass, so the DC level of stage 1, and with it any offset of M8, reaches both gates alike (case S1 of the design review). benches/shaperdc.sp moves the gate of M8 by about 30 mV and finds less than 1e-10 of it at the comparator input at every corner.

The source of M8 moves with its gate, and its body does not, so M8 passes only gm / (gm + gmb), about 0.8, of its gate signal to its source. R3/R4 is therefore 9.1 rather than 7 for a stage gain near 8. tests/test_shaper.py holds every transistor at least 100 mV beyond VDSAT and every node 0.2 V from both rails at every corner and supply and at ss, -30 C and 3.0 V. The tightest was M12 at ss_hot and 3.0 V, which the wide threshold followers (80 um) keep at 181 mV.

3 Figures
=========

The table below gives the binding rows measured on the schematic, from `signoff sim` of the response and noise benches at commit f37c0c2. The channel is not laid out yet, so these are the rows' schematic items, and the power leaves out the comparator.

.. list-table:: Table 2. Channel through the shaper, schematic, 3.0 V / 3.3 V
   :header-rows: 1

   * - Corner
     - Gain (mV/fC)
     - Peaking time (ns)
     - ENC (e rms)
     - Power (mW)
   * - tt
     - 65.5 / 66.0
     - 21.6 / 21.4
     - 1415 / 1417
     - 1.680 / 1.865
   * - ss_hot
     - 60.3 / 61.2
     - 23.4 / 23.2
     - 1497 / 1500
     - 1.673 / 1.856
   * - ff_cold
     - 71.9 / 72.3
     - 19.4 / 19.1
     - 1258 / 1259
     - 1.688 / 1.876
   * - sf
     - 65.1 / 65.6
     - 21.6 / 21.4
     - 1416 / 1418
     - 1.679 / 1.863
   * - fs
     - 65.8 / 66.3
     - 21.6 / 21.4
     - 1414 / 1417
     - 1.682 / 1.866

The peaking time is longest at ss_hot and 3.0 V and shortest at ff_cold and 3.3 V (design review R8). Two AC couplings of 500 ns leave an undershoot of about 12 % of the peak, which returns within a few microseconds.

4 Noise
=======

The table below gives the largest contributions to the ENC at tt and 3.0 V, from `llampsizer noise` at commit e93b29d.

.. list-table:: Table 3. Noise at the comparator input, tt, 3.0 V, 1415 e rms in all
   :header-rows: 1

   * - Device
     - Share of the noise power
     - ENC alone (e rms)
   * - M1, input device
     - 67.4 %
     - 1162
   * - M5, current source into the drain of M1
     - 9.5 %
     - 436
   * - M3, cascode load
     - 3.5 %
     - 267
   * - M2, cascode
     - 3.2 %
     - 254
   * - R4, stage-1 feedback
     - 2.7 %
     - 232
   * - Mf1, feedback
     - 1.8 %
     - 191

5 Prediction
============

`llampsizer predict` computes the channel's pulse from the preamplifier network followed by the shaper's stages as rational functions: the CC1 coupling with the gate load of M8 and the body capacitance of RB1, stage 1 as 0.8 (1 + R3/R4) with R3 parallel C3 closed through its two-pole loop, the RF low-pass as the stage-2 differentiator, and the degenerated pair with its load pole. At commit f37c0c2 the gain lies within 5.7 % of the response bench at every corner and supply (the gate is 20 %). The peaking time comes out 3 ns to 4 ns short, which is listed in the report and not gated.
