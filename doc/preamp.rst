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
     - detector node, positive charge raises it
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

The table below gives the rows of the project's own on the extracted netlist, from `signoff sim signoff/channel.toml preamp` at commit f37c0c2. The limits are the peak of at least 3.1 mV/fC, a peaking time from 15 ns to 20 ns after the start of the charge, and a power of at most 1.56 mW, as signoff/channel.toml explains.

.. list-table:: Table 2. Preamplifier, 1 fC into 20 pF, extracted
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Peak (mV/fC)
     - Peaking time (ns)
     - Power (mW)
   * - tt
     - 3.0 / 3.3
     - 3.673 / 3.676
     - 17.85 / 17.75
     - 1.319 / 1.464
   * - ss_hot
     - 3.0 / 3.3
     - 3.444 / 3.448
     - 19.74 / 19.61
     - 1.313 / 1.457
   * - ff_cold
     - 3.0 / 3.3
     - 3.939 / 3.943
     - 15.38 / 15.29
     - 1.326 / 1.474
   * - sf
     - 3.0 / 3.3
     - 3.687 / 3.691
     - 17.94 / 17.83
     - 1.319 / 1.463
   * - fs
     - 3.0 / 3.3
     - 3.657 / 3.661
     - 17.77 / 17.66
     - 1.320 / 1.465

The peaking time uses 4.5 ns of its 5 ns window, with 0.29 ns to spare at ff_cold and 0.26 ns at ss_hot. The spread comes from the temperature of the corners, which moves gm of M1 (the loop's rise) and gm of Mf1 (the decay) the same way, and from the MIM corner, which moves CF1 and with it the decay.

4 Prediction
============

`llampsizer predict` computes gm of M1 from the gm/ID tables and the pulse from the small-signal network of IN, the drain of M1 and OUT, with every capacitance and conductance from the tables at the operating point that the equations find. At commit f37c0c2 gm of M1 lies within 1.1 % of ngspice's operating point of the schematic at every corner and supply, the peak within 2.3 % of the preamplifier bench, and the peaking time within 0.5 ns.

The gate capacitance of M1 with its overlaps is 3.7 pF at tt (3.5 pF to 3.9 pF over the corners, read from the tables of commit 74b8664 at 415 uA and 0.55 V across M1). The plan's noise budget uses 1.9 pF, which is the intrinsic part alone, so its total input capacitance of 23 pF is nearer 25 pF. Gamma at the same point is 0.68 to 0.70.

