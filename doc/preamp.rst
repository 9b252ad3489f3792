=========================
Preamplifier design notes
=========================

1 Design
========

The preamplifier is an active-feedback cascode after section II.A of "Fast CMOS Transimpedance Amplifier and Comparator circuit for readout of silicon strip detectors at LHC experiments". M1 (sg13_hv_nmos, 3000 um / 0.5 um in 40 fingers, drawn and netlisted as four devices of ten fingers) is the input device, M2 its NMOS cascode, and M3 with M4 the PMOS cascode load at OUT. M5 with M6 feeds most of the input current straight into the drain of M1, so the main branch carries 40 uA of the 415 uA. Mf1 is a long NMOS source follower from OUT back to IN, biased at 1 uA by Mf2, and stands for a resistor 1/gm of about 5 uS across CF1. C1 from OUT to ground is the loop's compensation. The netlist is netlist/preamp.spice and the sizes are in design/channel.toml.

The pins are given below.

.. list-table:: Table 1. Pins
   :header-rows: 1

   * - Pin
     - Use
   * - IN
     - detector node, positive charge raises it; the detector returns to VSS
   * - OUT
     - preamplifier output, falls for positive charge
   * - VDD, VSS
     - supply, 3.0 V to 3.3 V, and ground with substrate
   * - IREF_IN
     - 5 uA into the pin, mirrored 1:1 to the PMOS master, 75:1 into M5 and 8:1 into M3 through the filter RBP
   * - IREF_FB
     - 1 uA into the pin, mirrored 1:1 into Mf2

2 Operating point
=================

IN settles at the VGS of M1 (about 0.6 V at tt) and OUT one follower VGS higher (about 1.7 V at tt). The cascode gates come from diode-connected devices at about 1.25 uA, VCN for M2 and VCP for M4 and M6. These are high-impedance nodes, so each is decoupled by a MOS capacitor of 400 um2 (CB1 to VSS, CB2 to VDD). Without it the gate of M2 follows its source above a few MHz through Cgs, the cascode loses most of its gain near the loop's crossover, and the pulse peaked 45 % later on the schematic (20.3 ns against 14.1 ns with an ideal 1 pF on VCN, at tt with the sizes of commit c31b068).

M3, M5 and MB6 take their gate from the PMOS master through RBP (200 kOhm rppd), which with their 5 pF of gate capacitance low-passes the master's noise below 200 kHz. Without it the noise of MB0, MB1 and MB2, copied 75 times into the drain of M1 by M5, was 42 % of the channel's noise power, and M3 and M5 were drawn 4 um long to lower their own gm. `llampsizer headroom` and tests/test_shaper.py hold every transistor that is not a diode or a capacitor at least 100 mV beyond VDSAT at every corner and supply.

3 Figures
=========

The table below gives the rows of the project's own on the netlist extracted with wire resistance, from `signoff run signoff/channel.toml` at commit 75799f8 (2026-12-23). The limits are the peak of at least 3.1 mV/fC, a peaking time from 15 ns to 20 ns after the start of the charge, and a power of at most 1.56 mW, as signoff/channel.toml explains.

.. list-table:: Table 2. Preamplifier, 1 fC into 20 pF, RC-extracted
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Peak (mV/fC)
     - Peaking time (ns)
     - Power (mW)
   * - tt
     - 3.0 / 3.3
     - 3.676 / 3.680
     - 17.80 / 17.69
     - 1.320 / 1.465
   * - ss_hot
     - 3.0 / 3.3
     - 3.449 / 3.453
     - 19.62 / 19.49
     - 1.314 / 1.457
   * - ff_cold
     - 3.0 / 3.3
     - 3.942 / 3.946
     - 15.40 / 15.31
     - 1.327 / 1.475
   * - sf
     - 3.0 / 3.3
     - 3.692 / 3.695
     - 17.88 / 17.77
     - 1.319 / 1.464
   * - fs
     - 3.0 / 3.3
     - 3.661 / 3.665
     - 17.71 / 17.61
     - 1.321 / 1.466

The peaking time uses 4.3 ns of its 5 ns window, with 0.31 ns to spare at ff_cold and 0.38 ns at ss_hot. The spread comes from the temperature of the corners, which moves gm of M1 (the loop's rise) and gm of Mf1 (the decay) the same way, and from the MIM corner, which moves CF1 and with it the decay. With wire resistance the preamplifier peaks about 0.4 ns later than with capacitance alone (Kit and flow notes, section 5), and read 20.16 ns at ss_hot and 3.0 V with C1 at 10.25 um square, so C1 was made 9.75 um square. On the schematic the window was then 14.54 ns to 18.79 ns, under the row at ff_cold, which only the extracted netlist is held to. Table 2 and these figures are of that design, before the refinement set C1 to 9.63 um square (refinement notes, section 4).

4 Prediction
============

`llampsizer predict` computes gm of M1 from the gm/ID tables and the pulse from the small-signal network of IN, the drain of M1 and OUT, with every capacitance and conductance from the tables at the operating point that the equations find. At commit f37c0c2 gm of M1 lies within 1.1 % of ngspice's operating point of the schematic at every corner and supply, the peak within 2.3 % of the preamplifier bench, and the peaking time within 0.5 ns.

The gate capacitance of M1 with its overlaps is 3.7 pF at tt (3.5 pF to 3.9 pF over the corners, read from the tables of commit 74b8664 at 415 uA and 0.55 V across M1). The plan's noise budget uses 1.9 pF, which is the intrinsic part alone, so its total input capacitance of 23 pF is nearer 25 pF. Gamma at the same point is 0.68 to 0.70.

5 Input-device study
====================

The study computes the equivalent noise charge (ENC) of the white and flicker noise of M1 alone, for a CR-RC shaper at the 20 ns peaking time of the noise budget, with 20 pF of detector and 1 pF of wiring at IN. gm/ID, the gate capacitance Cgg with its overlaps, the white-noise factor Gamma and the flicker noise are read from the gm/ID tables at 0.55 V across M1, at every corner, and each width is judged at its worst corner. That corner is ss_hot at every width, length and current of the study. The width is swept from 300 um to 12000 um in steps of 2 %, the length over 0.45 um, 0.5 um, 0.7 um and 1 um, and the current from 200 uA to 800 uA. The chosen current is 57 % of the 2.5 mW power row at 3.3 V, that is 431.8 uA.

At the chosen current the least ENC is 1179 e, at 2217 um and 0.45 um. The shortest length of the search gives the least ENC at every study current. M1 then sits at gm/ID 21.6 /V, in moderate inversion close to weak, and its Cgg of 2.46 pF is about an eighth of the detector. The classical width of a device in strong inversion, at which Cgg read at gm/ID 5 is a third of the detector, is 3789 um and gives 1203 e at the same current. In weak inversion gm grows little with width, so width beyond the optimum adds capacitance and hardly any gm, and the optimum lies well below the strong-inversion width. The weak-inversion argument of the reference preamplifier thus holds on this kit. The minimum is shallow, with the ENC within 2 % of its least value from 1300 um to 3780 um, and every study current has its minimum inside the width bounds.

The figure below gives the worst-corner ENC against the width at 0.45 um for every study current and for the chosen one, with the chosen point and the strong-inversion width marked.

.. image:: input_study.png
   :alt: Worst-corner ENC of M1 against its width at 0.45 um, one curve per drain current

The table below gives, for every study current, the width of least worst-corner ENC and the device there, followed by the chosen point and the strong-inversion width at the chosen current. Figure and table were produced by `python doc/study_input.py` at commit 5f6fa15. They are figures of the sizing's derivation and not of the committed sizes in the Design section (3000 um / 0.5 um at 415 uA).

.. list-table:: Table 3. Least worst-corner ENC of M1 at each study current, L = 0.45 um
   :header-rows: 1

   * - Current (uA)
     - Width (um)
     - ENC (e rms)
     - gm/ID (1/V)
     - Cgg (pF)
     - Gamma
     - Corner
   * - 200
     - 1615
     - 1616
     - 22.8
     - 1.70
     - 0.69
     - ss_hot
   * - 300
     - 1930
     - 1365
     - 22.2
     - 2.09
     - 0.69
     - ss_hot
   * - 430
     - 2217
     - 1181
     - 21.6
     - 2.46
     - 0.69
     - ss_hot
   * - 600
     - 2546
     - 1039
     - 21.0
     - 2.89
     - 0.70
     - ss_hot
   * - 800
     - 2812
     - 933
     - 20.3
     - 3.27
     - 0.70
     - ss_hot
   * - 431.8 (chosen)
     - 2217
     - 1179
     - 21.6
     - 2.46
     - 0.69
     - ss_hot
   * - 431.8 (strong-inversion width)
     - 3789
     - 1203
     - 23.0
     - 3.96
     - 0.68
     - ss_hot

At tt the study gives 1065 e for M1 at the chosen point. The noise bench on the design that `llampsizer size` derives (`llampsizer noise --netlist build/size/netlist/channel.spice --corner tt`, 3.0 V) gives 1414 e in all, of which M1 carries 67.7 % of the noise power, that is 1164 e. The study reads 8.5 % under the bench, which shapes with the channel itself (about 20.6 ns peaking at tt) where the study takes a CR-RC at 20 ns. The channel sizing notes give the sized design's figures at every corner.
