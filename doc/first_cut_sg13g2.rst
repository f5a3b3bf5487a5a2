==================================
SG13G2 op-amp
==================================

1. Design
=========

The SG13G2 op-amp is the three-stage composite cascode op-amp in the complement of the SKY130 form: an NMOS composite input pair, a PMOS composite load, a PMOS composite driver over an NMOS current-source load, and a PMOS source follower in its own n-well tied to out. It has no compensation capacitor. It runs from 1.2 V with VCM at 0.78 V and a 1.0 uA reference drawn out of ibias, which enters through the PMOS diode MP6, so MP11 and MN11 give the NMOS reference of the tail and of the stage-2 load.

Every device whose gate or drain lies on n1 is a thick-oxide device: the input composite (MN1 to MN4), the composite load (MP1 to MP4) and the stage-2 driver (MP7, MP8). The stage-2 load MN7 and with it the NMOS reference MN11 and the tail MN5 are thick-oxide as well. The follower and the PMOS reference stay thin-oxide, because the window needs their low threshold. This design meets every binding row at the seven corners on the extracted netlist. Sections 10 and 11 keep the three thin-oxide sizings that came before it.

2. Form and oxide
=================

Two probes on the thin-oxide first cut, recorded in the project plan (section 2.4), showed that its gain was limited by the device and not by the topology. Feeding the driver's gates from a unity buffer instead of from n1 raised A1 from 22.8 to 44.8 dB at ff_hot, which is the gate current of the thin-oxide driver. Swapping every NMOS, the stage-1 PMOS and the driver to their sg13_hv twins, with nothing resized, gave 107 to 112 dB at the seven corners on the schematic, but a phase margin near 39 degrees.

The IC tables give the intrinsic gain in weak inversion behind the second probe. The table gives gm/gds at IC 0.1, tt, a 2 um finger and VDS 0.6 V, as printed by ``test_weak_inversion_gain_of_the_sg13g2_devices`` at commit 1754b24 (paperpad kit characterisation, section 3).

==============  ==========  ==========
Device          L 1 um      L 4 um
==============  ==========  ==========
sg13_lv_nmos    40          59
sg13_hv_nmos    155         864
sg13_lv_pmos    1214        3230
sg13_hv_pmos    896         4225
==============  ==========  ==========

Both forms were sized again with the thick-oxide tables at the same ICs, lengths and ratios. The SKY130 form (tests/cases/opamp_sg13g2_pmos_input_hv.toml, ``paperpad check-design --kit sg13g2 --design`` at commit 4afb3f0) has a thick-oxide PMOS input whose VSG leaves no window at the low supply. Its lower edge reaches 0.27 V at sf_hot, set by the upper load device MP4, and its upper edge falls to 0.27 V at ss_cold, set by the tail MP5. The complement form holds a window from 0.71 V to 0.90 V over the seven corners (section 4), so it is kept.

The device that sets R2 is chosen for the n2 pole. The first cut's thin-oxide MN7 at L 8 um needs 466 um of width at 4 uA, and its drain capacitance would hold the n2 pole low once the thick-oxide driver's output resistance no longer sets R2. An sg13_hv_nmos at L 1 um and IC 0.7 gives an R2 for A2 of 39 to 41 dB from 32 um, and the n2 pole stays at 7.9 to 8.6 times the UGB on the schematic (section 6). MN11 and MN5 share its model, length and finger, so the tail is a stack of 15 unit fingers.

The driver's VSG at ss_cold is held to 0.70 V or less, because it sets n1 and with it the upper edge of the window. The lower driver device runs at IC 0.15 for a VSG of 0.685 V at ss_cold. The upper driver device does not set R2, so its ratio is set by its other role: its gate-drain capacitance between n1 and n2 is the loop's Miller capacitance. At a ratio of 3 (228 um) the extracted phase margin was 46.5 to 49.7 degrees in ``signoff run`` at commit 0cb879f, and a ratio of 4.5 (685 um) brings it to 53.8 to 56.4 degrees (section 7).

The input and load devices are sized for offset from the thick-oxide Pelgrom coefficients (6.82 mV um for sg13_hv_nmos and 4.43 mV um for sg13_hv_pmos at L 1 um). Each input lower device has 32 um2 of gate and each load lower device 72 um2.

3. Sizes
========

Every device is drawn in unit fingers, and the netlist writes each finger as its own instance. The table below is the header of cells/opamp_sg13g2.spice, written by ``paperpad size --kit sg13g2`` at commit aba46d2 from designs/opamp_sg13g2.toml. I0 is read from the IC tables at tt at each device's own VDS and VSB. MN3, MN4, MP3 and MP4 take the sizes of MN1, MN2, MP1 and MP2.

======  =====  ======  =======  ======  =====  ======  ========  ========  ============  ==========================
Device  L um   Finger  Fingers  Series  W um   ID nA   IC asked  IC drawn  Model         Role
======  =====  ======  =======  ======  =====  ======  ========  ========  ============  ==========================
MP6     0.50   1.00    28       1       28.0   1000    0.145     0.144     sg13_lv_pmos  reference diode
MP10    0.50   1.00    222      1       222.0  8000    0.145     0.145     sg13_lv_pmos  follower source
MP11    0.50   1.00    14       1       14.0   500     0.145     0.144     sg13_lv_pmos  NMOS reference leg
MN11    1.00   2.00    2        1       4.0    500     0.7       0.701     sg13_hv_nmos  NMOS reference diode
MN5     1.00   2.00    1        15      2.0    17      0.7       0.715     sg13_hv_nmos  tail
MN7     1.00   2.00    16       1       32.0   4000    0.7       0.701     sg13_hv_nmos  stage-2 load, sets R2
MN1     4.00   2.00    4        1       8.0    8.5     0.03      0.0337    sg13_hv_nmos  input composite, lower
MN2     2.00   2.00    22       1       44.0   8.5     0.003     0.00296   sg13_hv_nmos  input composite, upper
MP1     4.00   2.00    9        1       18.0   8.5     0.03      0.0292    sg13_hv_pmos  load composite, lower
MP2     2.00   2.00    22       1       44.0   8.5     0.006     0.00592   sg13_hv_pmos  load composite, upper
MP7     0.50   1.00    184      1       184.0  4000    0.15      0.15      sg13_hv_pmos  stage-2 driver, lower
MP8     0.40   1.00    685      1       685.0  4000    0.0333    0.0333    sg13_hv_pmos  stage-2 driver, upper
MP9     0.50   2.00    16       1       32.0   8000    1         0.978     sg13_lv_pmos  source follower
======  =====  ======  =======  ======  =====  ======  ========  ========  ============  ==========================

4. Common-mode window and stage gains
=====================================

``paperpad check-design --kit sg13g2`` at commit aba46d2 sweeps the input in unity feedback from the supply down in 10 mV steps at every corner. The table gives the window of each corner and, at VCM, the driver's VSG, n1 - x, the least saturation margin, the stage gains at 0.1 Hz and the n2 pole (where A2 falls 3 dB with n1 driven).

=======  =======  =======  ========  =========  ================  ======  ======  =======
Corner   Low V    High V   VSG7 mV   n1 - x mV  Least margin mV   A1 dB   A2 dB   p2 kHz
=======  =======  =======  ========  =========  ================  ======  ======  =======
tt       0.620    1.080    536       487        128 (MN5)         68.9    40.0    1268
ss_cold  0.710    0.920    685       646        59 (MN5)          68.7    39.1    1520
ss_hot   0.610    0.900    514       457        93 (MN4)          65.0    39.4    1047
ff_hot   0.520    0.940    386       328        151 (MN4)         66.5    40.5    1079
ff_cold  0.620    1.230    555       516        130 (MN5)         69.3    40.3    1617
sf_hot   0.590    0.940    417       360        147 (MN5)         67.0    40.3    1064
fs_cold  0.640    1.190    654       614        112 (MN5)         69.4    39.4    1604
=======  =======  =======  ========  =========  ================  ======  ======  =======

The tail MN5 sets every lower edge, and the upper input device MN4 or the follower source MP10 every upper edge. VCM of 0.78 V lies 70 mV inside the lower edge at ss_cold and 120 mV inside the upper edge at ss_hot. Every device runs within a factor of 3 of the IC asked at every corner.

5. First-stage current
======================

The first stage runs at 8.5 nA a side. ``paperpad study --kit sg13g2`` at commit aba46d2 sizes the design again at each current a side, with the input pair, the load and the tail scaled at the same ICs, and runs the loop, ac, op and noise benches on the schematic at tt and ff_hot. The table gives the figures of that run.

=========  =======  ======  ======  ========  ========  ======  ======  ========
nA a side  Corner   A1 dB   A2 dB   Gain dB   UGB kHz   PM deg  IDD uA  vn 1 kHz
                                                                        nV/rtHz
=========  =======  ======  ======  ========  ========  ======  ======  ========
8.5        tt       68.9    40.0    108.8     153.4     63.4    13.47   469
8.5        ff_hot   66.5    40.5    106.9     130.4     64.3    13.68   538
25         tt       68.2    40.0    108.1     388.6     58.4    13.50   269
25         ff_hot   65.9    40.5    106.4     333.2     60.2    13.71   309
50         tt       68.1    40.0    108.0     897.0     40.5    13.57   173
50         ff_hot   66.0    40.5    106.5     782.5     43.1    13.79   197
100        tt       68.0    40.0    108.0     1731.9    -8.7    13.69   121
100        ff_hot   66.0    40.5    106.4     1568.1    -10.0   13.91   138
=========  =======  ======  ======  ========  ========  ======  ======  ========

A1 and the supply current hardly move, because gm and gds of weak-inversion devices both scale with the current. The UGB rises with gm1 against the same Miller capacitance, so the phase margin falls, and the noise row (200 nV/rtHz) is met only from 50 nA a side, where the margin is gone. At 25 nA the schematic keeps 58 degrees, but the layout costs the design about 8 degrees (section 7), which leaves no room. The design keeps 8.5 nA, and the noise row stays in signoff/pending.

6. Loop bench on the schematic
==============================

The loop, ac and op benches ran on the schematic at the seven corners in ``paperpad check-design --kit sg13g2`` at commit aba46d2. The table gives their figures with the n2 pole over the UGB.

=======  =========  ======  =======  ======  =======
Corner   UGB kHz    PM deg  Gain dB  IDD uA  p2/UGB
=======  =========  ======  =======  ======  =======
tt       153.4      63.4    108.8    13.47   8.27
ss_cold  183.8      62.4    107.7    12.96   8.27
ss_hot   132.0      63.8    104.4    13.38   7.93
ff_hot   130.4      64.3    106.9    13.68   8.27
ff_cold  187.6      62.8    109.6    13.60   8.62
sf_hot   128.6      64.1    107.2    13.55   8.27
fs_cold  192.3      62.6    108.7    13.40   8.34
=======  =======  ======  =======  ======  =======

The UGB on the schematic is 128.6 to 192.3 kHz, over the 120 kHz of the design gate but under the 225 kHz that the plan sets for SG13G2 (section 2.4), which assumed that extraction takes the UGB to 0.45 of the schematic's. On this layout the extracted UGB is 1.16 to 1.27 times the schematic's (section 7). The extracted devices carry their drawn source and drain areas where the schematic's take the model's pre-layout estimate: with every wiring capacitor taken out of the extraction of commit 0cb879f, the loop bench gave 1176 kHz at tt against 380 kHz on that schematic. That comparison was run on an edited copy of the extracted netlist by a script kept outside the repository.

7. Sign-off
===========

``signoff run signoff/opamp_sg13g2.toml`` at commit aba46d2 ended SIGNOFF OPEN, with only the two sizing faults of section 8 listed. DRC (the kit's KLayout deck) and LVS (Magic and netgen, with sg13_hv_nmos and sg13_hv_pmos) passed, and both layout faults were caught. Each thick-oxide group sits under one ThickGateOx marker that stops 0.27 um (TGO.b) inside its tap ring, so the ring's taps stay thin-oxide active under the thin-oxide well rules, and the pmosHV PCell's own marker and its 0.62 um n-well enclosure (NW.c1) set the ring margin to 0.90 um. The kit's deck, which holds the TGO rules, reported no violation. The layout is 50.63 um by 282.94 um (14325 um2, under the 20000 um2 stretch row) and carries 2329 fF of extracted wiring capacitance.

The table gives the figures on the extracted netlist at each corner from that run.

=======  =======  =======  ======  ======  ========  =======  =======
Corner   Gain dB  UGB kHz  PM deg  IDD uA  vn 1 kHz  CMRR dB  PSRR dB
                                           nV/rtHz
=======  =======  =======  ======  ======  ========  =======  =======
tt       108.78   191.96   55.07   13.47   469       113.6    72.5
ss_cold  107.69   223.26   53.77   12.96   390       102.6    73.9
ss_hot   104.36   162.10   55.15   13.38   561       81.0     70.3
ff_hot   106.93   167.62   56.38   13.68   538       96.1     71.2
ff_cold  109.56   238.74   54.91   13.60   370       124.1    74.4
sf_hot   107.21   163.36   55.89   13.55   554       98.4     71.0
fs_cold  108.72   236.51   54.25   13.40   375       134.5    74.4
=======  =======  =======  ======  ======  ========  =======  =======

Over 40 fixed-seed mismatch samples at tt the offset was -5.53 mV to 4.69 mV at the mean minus and plus 3 sigma, against plus and minus 10 mV, and the largest magnitude was 3.67 mV. Every row is met at every corner except the noise stretch row.

Three findings on the way to this layout are kept here. The first routing ran n1 beside n2 in the driver's channels. Their 119 fF of coupling, multiplied by A2, took the extracted UGB to 110 kHz at ss_hot (``signoff run`` at commit 7962e75), and the layout now keeps the two apart (12 fF). The same routing ran ibias beside out (130 fF), which fed the output back into the bias line. That coupling lifted the extracted phase margin to 60 to 66 degrees (``signoff run`` at commit 4afb3f0), but the step bench rang without end after a 100 mV step at tt and ss_cold (``signoff sim signoff/opamp_sg13g2.toml step`` at the same commit). The layout now keeps ibias and out apart too, and the wider MP8 of section 2 gives the margin back from the device's own capacitance. Last, ngspice's first Newton pass failed on the extracted netlist at ss_cold (``signoff run`` at commit e2fc6a5), and its transient fallback stopped with out near 0.46 V. The configuration starts the operating point from gmin stepping (``noopiter``), which reaches VCM at every corner, as the schematic does without it.

8. Sizing faults
================

Each sizing fault was run on the schematic at the seven corners with ``paperpad check-design --kit sg13g2 --design`` on the patched design at commit 0f65c52, and through ``signoff run`` on the extracted netlist at commit aba46d2, with the same design. The patches pick the devices by role, so on this form mn2_weak_inversion cuts the NMOS input pair's upper devices MN2 and MN4, and mn2_load_min_width the PMOS load's MP2 and MP4. The table gives the range over the corners of the figure that the fault must fail.

======================  ==============================  ====================  ====================  ======
Fault                   Cut                             Schematic             Extracted             Caught
======================  ==============================  ====================  ====================  ======
none                    the design                      gain 104.4 to 109.6   gain 104.4 to 109.6
mn2_weak_inversion      MN2, MN4 to one 0.3 um finger   gain 82.1 to 86.3     gain 82.1 to 86.3     no
mn2_load_min_width      MP2, MP4 to one 0.3 um finger   gain 100.1 to 104.5   gain 100.1 to 104.5   no
tail_mirror_doubled     MP6 at half its fingers         IDD 24.7 to 26.2      IDD 24.7 to 26.2      yes
======================  ==============================  ====================  ====================  ======

Gains are in dB and supply currents in uA. The cut of the input composite takes its ratio from 10 to about 0.1 and A1 from 65.0 to 69.4 dB down to 43.1 to 46.1 dB, but A2 of 39 to 41 dB keeps the total over 80 dB. The cut of the load composite takes 4.2 to 5.6 dB off A1. Neither fault can fail the gain row of this design, and both stand in signoff/pending as listed misses with these figures. The design is not made weaker to catch them.

9. Open items
=============

The noise stretch row is missed at every corner (370 to 561 nV/rtHz) and stands in signoff/pending, with the two sizing faults of section 8. The step bench is not a row of the specification. On the extracted netlist the 100 mV steps overshoot by 26.0% to 27.9% and settle to 1% in 5.7 to 7.6 us, and the output reaches VCM 38 to 95 us after the start of the supply ramp (``signoff sim signoff/opamp_sg13g2.toml step --corner CORNER`` at commit aba46d2, and at commit 0f65c52 for fs_cold, with the same design and layout). An overshoot of this size at a small-signal margin of 54 degrees is put down to the first stage slewing on 17 nA of tail current, by reasoning; no run separates it. The kit's LU.b and wide-line rules are not checked on the GDS by the project's own check. The extraction is capacitance only, and antenna rules are not run.

10. Earlier sizings
===================

Three thin-oxide sizings came before this design. They showed the limit of the thin-oxide devices on n1, not of the topology, and the earlier report's conclusion that the gain row was out of reach in this topology was wrong. Their figures below are kept as they were measured.

The SKY130 form was sized first (tests/cases/opamp_sg13g2_pmos_input.toml, ``paperpad size --kit sg13g2 --design`` at commit e9f5905). Its window held at VCM 0.40 V, but the thin-oxide NMOS load with a short upper device kept A1 at 17.7 to 30.6 dB over the seven corners. A driver of a few um2 at 1 uA in the complement form (tests/cases/opamp_sg13g2_small_driver.toml, at commit e9f5905) kept A1 at 39.7 to 49.4 dB, but the loop bench on its schematic, run by a script kept outside the repository, gave a phase margin of -60.9 to -66.4 degrees at UGBs of 1.6 to 2.2 MHz.

The first cut took a thin-oxide driver of 274 um at L 0.13 um and 4 uA, which held the phase margin at 59 to 62 degrees on the schematic and gave up gain. Its gate current loaded n1, and the thin-oxide NMOS load kept an intrinsic gain of 34 to 71. The table gives its figures on the extracted netlist from ``signoff run`` at commit e9f5905 (1005 devices, 49.36 um by 492.22 um, 3686 fF of wiring).

=======  =========  =======  ======  ======
Corner   Gain dB    UGB kHz  PM deg  IDD uA
=======  =========  =======  ======  ======
tt       66.33      162.0    54.5    14.17
ss_cold  70.38      181.4    54.7    13.46
ss_hot   67.36      138.1    55.4    14.15
ff_hot   56.68      164.1    54.4    15.34
ff_cold  62.45      203.3    53.2    14.30
sf_hot   59.83      142.5    55.2    14.54
fs_cold  73.83      199.1    53.4    13.94
=======  =========  =======  ======  ======

11. Runs of the first cut
=========================

Over 40 fixed-seed mismatch samples at tt the first cut's offset was -6.80 mV to 6.68 mV at the mean minus and plus 3 sigma. On the extraction of the design of commit 0c36140 its CMRR was 68.6 to 79.7 dB, its PSRR 55.7 to 67.5 dB and its noise 525 to 838 nV/rtHz at 1 kHz. Its sizing faults (``paperpad check-design --kit sg13g2 --design`` on the patched designs at commit 39f9f38) took the schematic gain from 53.3 to 71.7 dB down to 50.8 to 64.0 dB (mn2_weak_inversion) and moved it by 0.3 dB at most (mn2_load_min_width), and tail_mirror_doubled took the extracted supply current to 25.8 to 28.5 uA.
