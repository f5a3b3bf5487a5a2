==================================
SG13G2 op-amp, first cut
==================================

1. Design
=========

The SG13G2 op-amp is the three-stage composite cascode op-amp in the complement of the SKY130 form: an NMOS composite input pair, a PMOS composite load, a PMOS composite driver over an NMOS current-source load, and a PMOS source follower in its own n-well tied to out. It has no compensation capacitor. It runs from 1.2 V with VCM at 0.535 V and a 1.0 uA reference drawn out of ibias, which still enters through the PMOS diode MP6, so MP11 and MN11 give the NMOS reference of the tail and of the stage-2 load.

Every device is drawn in unit fingers, and the netlist writes each finger as its own instance. The table below is the header of cells/opamp_sg13g2.spice, written by ``paperpad size --kit sg13g2`` from designs/opamp_sg13g2.toml with I0 read from the IC tables at tt at each device's own VDS and VSB. MN3, MN4, MP3 and MP4 take the sizes of MN1, MN2, MP1 and MP2.

======  =====  ======  =======  =====  ======  ========  ========  ==========================
Device  L um   Finger  Fingers  W um   ID nA   IC asked  IC drawn  Role
======  =====  ======  =======  =====  ======  ========  ========  ==========================
MP6     0.50   1.00    28       28.0   1000    0.145     0.144     reference diode
MP10    0.50   1.00    222      222.0  8000    0.145     0.145     follower source
MP11    0.50   1.00    14       14.0   500     0.145     0.144     NMOS reference leg
MN11    8.00   2.00    29       58.0   500     0.143     0.144     NMOS reference diode
MN5     8.00   2.00    1        2.0    17      0.143     0.142     tail
MN7     8.00   2.00    233      466.0  4000    0.143     0.143     stage-2 load, sets R2
MN1     4.00   2.00    2        4.0    8.5     0.02      0.0191    input composite, lower
MN2     1.00   2.00    10       20.0   8.5     0.001     0.00104   input composite, upper
MP1     4.00   0.30    1        0.3    8.5     1         0.762     load composite, lower
MP2     2.00   1.00    1        1.0    8.5     0.1       0.136     load composite, upper
MP7     0.50   1.00    15       15.0   4000    1         0.992     stage-2 driver, lower
MP8     0.13   1.00    274      274.0  4000    0.01      0.01      stage-2 driver, upper
MP9     0.50   2.00    161      322.0  8000    0.1       0.0998    source follower
======  =====  ======  =======  =====  ======  ========  ========  ==========================

2. Form and driver
==================

The IC tables give sg13_lv_nmos an intrinsic gain gm/gds of 34 to 71 at IC 0.1 from L 1 um to 8 um, against 1008 to 4665 for sg13_lv_pmos, and the NMOS threshold falls to about 0.1 V at ff_hot on long devices. The composite load and the stage-2 driver, which set the output resistance of both gain stages, are therefore PMOS.

The SKY130 form was sized first on SG13G2 (tests/cases/opamp_sg13g2_pmos_input.toml, ``paperpad size --kit sg13g2 --design`` at commit e9f5905). Its window held at VCM 0.40 V, but the NMOS load with a short upper device, which its diode-side headroom needs, kept A1 at 17.7 to 30.6 dB over the seven corners. The table gives the n1 margin of both forms at the two hot corners of the window from those runs: n1 - x is the VDS of the n1-side upper load device, and the margin is that VDS less its EKV saturation voltage.

=========================  =========  ===========  ===========  ===========
Form                       Corner     n1 - x mV    Margin mV    A1 dB
=========================  =========  ===========  ===========  ===========
SKY130 form (trial)        ff_hot     207          83           17.7
SKY130 form (trial)        sf_hot     292          168          25.0
complement (this design)   ff_hot     238          107          22.8
complement (this design)   sf_hot     254          123          26.9
=========================  =========  ===========  ===========  ===========

The dominant pole is set at n1 by the gate of the driver, and the gate current of the thin-oxide driver loads n1 as well. Both grow with the gate area, so the driver trades A1 against phase margin. A driver of a few um2 at 1 uA (tests/cases/opamp_sg13g2_small_driver.toml, at commit e9f5905) kept A1 at 39.7 to 49.4 dB, but the loop bench on its schematic, run by a script outside the repository at each corner with the kit's models, gave a phase margin of -60.9 to -66.4 degrees at UGBs of 1.6 to 2.2 MHz. This design takes the larger driver at 4 uA, which holds the margin and gives up gain, so the gain row is not met.

3. Common-mode window
=====================

``paperpad check-design`` sweeps VCM in unity feedback in 10 mV steps at every corner, as on SKY130. The table gives the window of each corner and, at VCM, n1 - x, the least saturation margin and the stage gains at 0.1 Hz, from ``paperpad size --kit sg13g2`` at commit e9f5905, which held these checks before they moved to ``paperpad check-design``.

=======  =======  =======  =========  ================  ======  ======
Corner   Low V    High V   n1 - x mV  Least margin mV   A1 dB   A2 dB
=======  =======  =======  =========  ================  ======  ======
tt       0.400    0.830    325        136 (MN7)         33.8    29.8
ss_cold  0.480    0.770    417        58 (MN7)          41.0    28.8
ss_hot   0.420    0.640    320        94 (MN4)          37.6    28.6
ff_hot   0.320    0.650    238        72 (MP2)          22.8    30.5
ff_cold  0.390    1.040    331        154 (MN7)         28.0    31.0
sf_hot   0.340    0.700    254        92 (MP2)          26.9    29.9
fs_cold  0.460    0.980    396        81 (MN7)          41.7    30.0
=======  =======  =======  =========  ================  ======  ======

MN7 sets every lower edge and MN4 every upper edge. VCM of 0.535 V lies 55 mV inside the lower edge at ss_cold and 105 mV inside the upper edge at ss_hot.

4. Loop bench on the schematic
==============================

The loop, ac and op benches were run on the schematic at all seven corners before sign-off, with ``signoff sim signoff/opamp_sg13g2.toml BENCH --schematic`` at commit e9f5905. The table gives the figures of those runs.

=======  ============  =========  =========  ==========  ===========  ======
Corner   UGB kHz       PM deg     GM dB      Gain dB     ac UGB kHz   IDD uA
=======  ============  =========  =========  ==========  ===========  ======
tt       357.4         60.9       17.1       63.6        360.0        14.17
ss_cold  399.0         61.4       17.6       69.8        401.1        13.46
ss_hot   304.8         61.9       17.4       66.1        306.9        14.15
ff_hot   354.0         60.9       17.1       53.3        356.9        15.34
ff_cold  450.6         59.4       17.0       59.0        454.3        14.30
sf_hot   308.5         62.0       17.5       56.8        310.5        14.54
fs_cold  450.2         59.3       16.7       71.7        452.7        13.94
=======  ============  =========  =========  ==========  ===========  ======

No corner lies under 50 degrees or 100 kHz. The UGB of the loop and ac benches agree within 1% at every corner.

5. Sign-off
===========

``signoff run signoff/opamp_sg13g2.toml`` at commit e9f5905 ended SIGNOFF OPEN, with the gain row listed in signoff/pending. DRC (the kit's KLayout deck), LVS (1005 devices, 6 ports) and extraction passed, and both layout faults were caught (sg13g2_output_open by LVS, sg13g2_poly_spacing by DRC). The sizing faults came later and are in section 7. The layout is 49.36 um by 492.22 um (24296 um2), over the 20000 um2 stretch row, because every row is held to 36 um so that each device lies within the kit's latch-up distance of its ring. It carries 3686 fF of extracted wiring capacitance.

The table gives every binding figure on the extracted netlist at each corner, from ``signoff sim`` of the loop, ac and op benches on that run's extraction.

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

Over 40 fixed-seed mismatch samples at tt the offset was -6.80 mV to 6.68 mV at the mean minus and plus 3 sigma, against plus and minus 10 mV, and the largest magnitude was 4.90 mV (stretch row). The extraction lowers the UGB by about 55% against the schematic, through 3.7 pF of wiring capacitance, and the phase margin by 6 to 7 degrees.

6. Further benches
==================

The table gives the cmrr, psrr, noise and step benches on the extracted netlist at each corner, from ``signoff sim signoff/opamp_sg13g2.toml BENCH`` on the extraction of the sign-off run for the design of commit 0c36140. The step figures are the worse of the rising and falling 100 mV steps, and startup_us counts from the start of the 10 us supply ramp.

=======  ========  ========  =========  =========  ======  ======  ==========  ==========
Corner   CMRR dB   PSRR dB   vn 1 kHz   vn 10 Hz   Slew    Settle  Overshoot   Start-up
                             nV/rtHz    nV/rtHz    V/us    us      %           us
=======  ========  ========  =========  =========  ======  ======  ==========  ==========
tt       74.5      63.0      701        5945       0.045   6.8     13.0        14.3
ss_cold  71.6      64.2      627        5459       0.045   6.2     12.0        12.9
ss_hot   75.6      63.4      838        7118       0.041   7.7     12.7        14.9
ff_hot   68.6      55.7      717        5950       0.049   6.7     13.7        13.6
ff_cold  74.1      61.2      525        4389       0.050   5.7     13.1        13.8
sf_hot   69.2      57.9      776        6430       0.042   7.5     12.9        14.5
fs_cold  79.7      67.5      592        5152       0.049   5.8     12.9        13.4
=======  ========  ========  =========  =========  ======  ======  ==========  ==========

The noise row is missed at every corner, the cmrr row at ff_hot and sf_hot and the psrr row at ff_hot and sf_hot, where the open-loop gain is lowest, and all three stand in signoff/pending.

7. Sizing faults
================

Each sizing fault was run on the schematic at the seven corners when its patch was written, with ``paperpad check-design --kit sg13g2 --design`` on the patched design at commit 39f9f38. The patches pick the devices by role, so on this form mn2_weak_inversion cuts the NMOS input pair's upper devices MN2 and MN4, and mn2_load_min_width the PMOS load's MP2 and MP4. The table gives the range over the corners of the figure that the fault must fail.

======================  ======================================  ====================
Fault                   Cut                                     Schematic
======================  ======================================  ====================
none                    the design                              gain 53.3 to 71.7 dB
mn2_weak_inversion      MN2, MN4 to one 0.3 um finger           gain 50.8 to 64.0 dB
mn2_load_min_width      MP2, MP4 to one 0.3 um finger           gain 53.3 to 71.4 dB
tail_mirror_doubled     MP6 at half its fingers                 IDD 25.8 to 28.5 uA
======================  ======================================  ====================

In ``signoff run`` on the design of commit 0c36140, tail_mirror_doubled was caught by the idd row (25.8 to 28.5 uA on the extracted netlist). The gain row fails without any fault, so neither mn2 fault can turn it from pass to fail, and both stand in signoff/pending. The upper load device is one 1 um finger, so its cut to 0.3 um is only 3.3-fold.

8. Open items
=============

The gain row is not met at any corner, and its best figure stands in signoff/pending. The noise, cmrr, psrr and area stretch rows are missed and stand in signoff/pending. The kit's LU.b and wide-line rules are not checked on the GDS by the project's own check, and the latch-up distance is held only by the 36 um row length. The extraction is capacitance only, and antenna rules are not run.
